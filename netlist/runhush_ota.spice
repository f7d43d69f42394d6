.subckt runhush_ota INP INN OUT TRIML TRIMR IBIAS VDD VSS

* input pair, well on vdd
xm1_0 TRIML INN tail VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=2 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ 20 fingers a side, 500 um^2: pair flicker
xm2_0 TRIMR INP tail VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
xm1_1 TRIML INN tail VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=2 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ l=2: pair gds sets first-stage gain
xm2_1 TRIMR INP tail VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
xm1_2 TRIML INN tail VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
xm2_2 TRIMR INP tail VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
xm1_3 TRIML INN tail VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
xm2_3 TRIMR INP tail VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
xm1_4 TRIML INN tail VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
xm2_4 TRIMR INP tail VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
xm1_5 TRIML INN tail VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
xm2_5 TRIMR INP tail VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
xm1_6 TRIML INN tail VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
xm2_6 TRIMR INP tail VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
xm1_7 TRIML INN tail VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
xm2_7 TRIMR INP tail VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
xm1_8 TRIML INN tail VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
xm2_8 TRIMR INP tail VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
xm1_9 TRIML INN tail VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
xm2_9 TRIMR INP tail VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
xm1_10 TRIML INN tail VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
xm2_10 TRIMR INP tail VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
xm1_11 TRIML INN tail VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
xm2_11 TRIMR INP tail VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
xm1_12 TRIML INN tail VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
xm2_12 TRIMR INP tail VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
xm1_13 TRIML INN tail VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
xm2_13 TRIMR INP tail VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
xm1_14 TRIML INN tail VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
xm2_14 TRIMR INP tail VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
xm1_15 TRIML INN tail VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
xm2_15 TRIMR INP tail VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
xm1_16 TRIML INN tail VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
xm2_16 TRIMR INP tail VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
xm1_17 TRIML INN tail VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
xm2_17 TRIMR INP tail VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
xm1_18 TRIML INN tail VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
xm2_18 TRIMR INP tail VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
xm1_19 TRIML INN tail VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
xm2_19 TRIMR INP tail VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=2 ad=3.625 as=3.625 pd=25.58 ps=25.58

* mirror load
xm3 TRIML TRIML VSS VSS sky130_fd_pr__nfet_01v8_lvt w=120 l=6 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ l=6, lvt, 30 uA a side: load flicker near the pair's
xm4 TRIMR TRIML VSS VSS sky130_fd_pr__nfet_01v8_lvt w=120 l=6 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ wide: low density sets xm5 near 0.1 V vdsat, mirror pole near 10 MHz

* bias diode and tail
xmb IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=96 l=2 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ 10 uA at low density: xm6 stays saturated at VOUT = 1.4 V and VDD = 1.62 V
xmt_0 tail IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=96 l=2 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ six units, 60 uA: load noise referred to the input falls with the tail
xmt_1 tail IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=96 l=2 ad=27.84 as=27.84 pd=192.58 ps=192.58
xmt_2 tail IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=96 l=2 ad=27.84 as=27.84 pd=192.58 ps=192.58
xmt_3 tail IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=96 l=2 ad=27.84 as=27.84 pd=192.58 ps=192.58
xmt_4 tail IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=96 l=2 ad=27.84 as=27.84 pd=192.58 ps=192.58
xmt_5 tail IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=96 l=2 ad=27.84 as=27.84 pd=192.58 ps=192.58

* second stage
xm5 OUT TRIMR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=200 l=2 ad=58 as=58 pd=400.58 ps=400.58 $ current density of xm4 at 150 uA
xm6_0 OUT IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=650 l=4 ad=188.5 as=188.5 pd=1300.58 ps=1300.58 $ four units: 150 uA, l=4 for second-stage gain
xm6_1 OUT IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=650 l=4 ad=188.5 as=188.5 pd=1300.58 ps=1300.58 $ 13.5 times xmb, not 15, because l=4 carries less current than xmb's l=2
xm6_2 OUT IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=650 l=4 ad=188.5 as=188.5 pd=1300.58 ps=1300.58
xm6_3 OUT IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=650 l=4 ad=188.5 as=188.5 pd=1300.58 ps=1300.58

* miller compensation
xcc cz OUT sky130_fd_pr__cap_mim_m3_1 w=46.5 l=46.5 $ 4.3 pF: gbw near 15 MHz at tt, slew 14 V/us
xrz TRIMR cz VSS sky130_fd_pr__res_high_po w=1 l=6 $ about 2.3 kOhm: zero below the output pole, margin for the extracted core
.ends runhush_ota
