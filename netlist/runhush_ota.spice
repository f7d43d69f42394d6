.subckt runhush_ota INP INN OUT TRIML TRIMR IBIAS CH CHB EN VDD VSS

* input pair, in a well of its own on its common source; in state A g1 is INN, d1 feeds TRIML
xm1_0 d1 g1 tail tail sky130_fd_pr__pfet_01v8_lvt w=12.5 l=2 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ 20 fingers a side, 500 um^2: pair flicker, well on tail: no gate-to-well path from vdd
xm2_0 d2 g2 tail tail sky130_fd_pr__pfet_01v8_lvt w=12.5 l=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
xm1_1 d1 g1 tail tail sky130_fd_pr__pfet_01v8_lvt w=12.5 l=2 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ l=2: pair gds sets first-stage gain
xm2_1 d2 g2 tail tail sky130_fd_pr__pfet_01v8_lvt w=12.5 l=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
xm1_2 d1 g1 tail tail sky130_fd_pr__pfet_01v8_lvt w=12.5 l=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
xm2_2 d2 g2 tail tail sky130_fd_pr__pfet_01v8_lvt w=12.5 l=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
xm1_3 d1 g1 tail tail sky130_fd_pr__pfet_01v8_lvt w=12.5 l=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
xm2_3 d2 g2 tail tail sky130_fd_pr__pfet_01v8_lvt w=12.5 l=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
xm1_4 d1 g1 tail tail sky130_fd_pr__pfet_01v8_lvt w=12.5 l=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
xm2_4 d2 g2 tail tail sky130_fd_pr__pfet_01v8_lvt w=12.5 l=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
xm1_5 d1 g1 tail tail sky130_fd_pr__pfet_01v8_lvt w=12.5 l=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
xm2_5 d2 g2 tail tail sky130_fd_pr__pfet_01v8_lvt w=12.5 l=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
xm1_6 d1 g1 tail tail sky130_fd_pr__pfet_01v8_lvt w=12.5 l=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
xm2_6 d2 g2 tail tail sky130_fd_pr__pfet_01v8_lvt w=12.5 l=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
xm1_7 d1 g1 tail tail sky130_fd_pr__pfet_01v8_lvt w=12.5 l=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
xm2_7 d2 g2 tail tail sky130_fd_pr__pfet_01v8_lvt w=12.5 l=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
xm1_8 d1 g1 tail tail sky130_fd_pr__pfet_01v8_lvt w=12.5 l=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
xm2_8 d2 g2 tail tail sky130_fd_pr__pfet_01v8_lvt w=12.5 l=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
xm1_9 d1 g1 tail tail sky130_fd_pr__pfet_01v8_lvt w=12.5 l=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
xm2_9 d2 g2 tail tail sky130_fd_pr__pfet_01v8_lvt w=12.5 l=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
xm1_10 d1 g1 tail tail sky130_fd_pr__pfet_01v8_lvt w=12.5 l=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
xm2_10 d2 g2 tail tail sky130_fd_pr__pfet_01v8_lvt w=12.5 l=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
xm1_11 d1 g1 tail tail sky130_fd_pr__pfet_01v8_lvt w=12.5 l=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
xm2_11 d2 g2 tail tail sky130_fd_pr__pfet_01v8_lvt w=12.5 l=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
xm1_12 d1 g1 tail tail sky130_fd_pr__pfet_01v8_lvt w=12.5 l=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
xm2_12 d2 g2 tail tail sky130_fd_pr__pfet_01v8_lvt w=12.5 l=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
xm1_13 d1 g1 tail tail sky130_fd_pr__pfet_01v8_lvt w=12.5 l=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
xm2_13 d2 g2 tail tail sky130_fd_pr__pfet_01v8_lvt w=12.5 l=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
xm1_14 d1 g1 tail tail sky130_fd_pr__pfet_01v8_lvt w=12.5 l=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
xm2_14 d2 g2 tail tail sky130_fd_pr__pfet_01v8_lvt w=12.5 l=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
xm1_15 d1 g1 tail tail sky130_fd_pr__pfet_01v8_lvt w=12.5 l=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
xm2_15 d2 g2 tail tail sky130_fd_pr__pfet_01v8_lvt w=12.5 l=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
xm1_16 d1 g1 tail tail sky130_fd_pr__pfet_01v8_lvt w=12.5 l=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
xm2_16 d2 g2 tail tail sky130_fd_pr__pfet_01v8_lvt w=12.5 l=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
xm1_17 d1 g1 tail tail sky130_fd_pr__pfet_01v8_lvt w=12.5 l=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
xm2_17 d2 g2 tail tail sky130_fd_pr__pfet_01v8_lvt w=12.5 l=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
xm1_18 d1 g1 tail tail sky130_fd_pr__pfet_01v8_lvt w=12.5 l=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
xm2_18 d2 g2 tail tail sky130_fd_pr__pfet_01v8_lvt w=12.5 l=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
xm1_19 d1 g1 tail tail sky130_fd_pr__pfet_01v8_lvt w=12.5 l=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
xm2_19 d2 g2 tail tail sky130_fd_pr__pfet_01v8_lvt w=12.5 l=2 ad=3.625 as=3.625 pd=25.58 ps=25.58

* mirror load; its gates stay on TRIML, and the one whose drain the chopper puts on TRIML is the diode
xm3 m3 TRIML VSS VSS sky130_fd_pr__nfet_01v8_lvt w=120 l=6 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ l=6, lvt, 30 uA a side: load flicker near the pair's
xm4 m4 TRIML VSS VSS sky130_fd_pr__nfet_01v8_lvt w=120 l=6 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ wide: low density sets xm5 near 0.1 V vdsat, mirror pole near 10 MHz

* choppers: ch closes the straight switches (state A), chb the crossed ones (state B)
* TRIML and TRIMR stay outside them, so the trim dac's current is not chopped
xci1 INN CH g1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input: about 0.5 V of overdrive at vref, ss, -40 C, 1.62 V; w=4 keeps ron under 0.5 kOhm, a pole far above the reset loop's crossover and 4kTR well under the white floor
xci2 INP CH g2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ l=0.15: least channel charge for the ron
xci3 INP CHB g1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ equal to the straight ones, so the charge of the closing switch takes back that of the opening one
xci4 INN CHB g2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcd1 TRIML CH d1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pair drains: 30 uA through each, a few mV across it beside the pair's 0.47 V of headroom
xcd2 TRIMR CH d2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcd3 TRIMR CHB d1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcd4 TRIML CHB d2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcm1 TRIML CH m3 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror drains: in series with a current source or a diode's drain, so their noise stays off the input
xcm2 TRIMR CH m4 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcm3 TRIMR CHB m3 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcm4 TRIML CHB m4 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail line: bias diode and tail, apart from the second stage's line
xmb bd bt VDD VDD sky130_fd_pr__pfet_01v8_lvt w=96 l=2 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ 10 uA at the tail's density
xmbc bt IBIAS bd VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ xtc's density: xmb sees xmt's drain voltage, so the tail is six times IBIAS
xrc bt IBIAS VSS sky130_fd_pr__res_high_po w=1 l=48 $ 16 kOhm: the cascode's gate 0.16 V below the diode's, so xmt keeps that across it
xmt_0 tc bt VDD VDD sky130_fd_pr__pfet_01v8_lvt w=96 l=2 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ six units, 60 uA: load noise referred to the input falls with the tail
xmt_1 tc bt VDD VDD sky130_fd_pr__pfet_01v8_lvt w=96 l=2 ad=27.84 as=27.84 pd=192.58 ps=192.58
xmt_2 tc bt VDD VDD sky130_fd_pr__pfet_01v8_lvt w=96 l=2 ad=27.84 as=27.84 pd=192.58 ps=192.58
xmt_3 tc bt VDD VDD sky130_fd_pr__pfet_01v8_lvt w=96 l=2 ad=27.84 as=27.84 pd=192.58 ps=192.58
xmt_4 tc bt VDD VDD sky130_fd_pr__pfet_01v8_lvt w=96 l=2 ad=27.84 as=27.84 pd=192.58 ps=192.58
xmt_5 tc bt VDD VDD sky130_fd_pr__pfet_01v8_lvt w=96 l=2 ad=27.84 as=27.84 pd=192.58 ps=192.58
xtc tail IBIAS tc VDD sky130_fd_pr__pfet_01v8_lvt w=288 l=1 ad=83.52 as=83.52 pd=576.58 ps=576.58 $ cascode at the tail's density: the tail current stays off vdd

* second stage's own line, which the output kicks through xm6's gate-drain capacitance
xm7 n7 bt VDD VDD sky130_fd_pr__pfet_01v8_lvt w=96 l=2 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ copy of xmb: 10 uA into xm8
xm7c nb IBIAS n7 VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ copy of xmbc
xm8 nb nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=4 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ l=4: mirror accuracy against xm9's drain swing
xm9 pb nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=210 l=4 ad=60.9 as=60.9 pd=420.58 ps=420.58 $ 7 times xm8: 70 uA, so xmd's gm takes back the output's kick on pb inside 300 ns
xmd pb pb sd VDD sky130_fd_pr__pfet_01v8_lvt w=640 l=2 ad=185.6 as=185.6 pd=1280.58 ps=1280.58 $ l=2: a quarter of xm6's gate area per amp, so pb carries less capacitance

* second stage
xm5 OUT TRIMR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=200 l=2 ad=58 as=58 pd=400.58 ps=400.58 $ current density of xm4 at 150 uA
xm6_0 OUT pb s6 VDD sky130_fd_pr__pfet_01v8_lvt w=650 l=4 ad=188.5 as=188.5 pd=1300.58 ps=1300.58 $ four units: about 160 uA, l=4 for second-stage gain
xm6_1 OUT pb s6 VDD sky130_fd_pr__pfet_01v8_lvt w=650 l=4 ad=188.5 as=188.5 pd=1300.58 ps=1300.58 $ the output kicks pb through the gate-drain capacitance and about 0.24 pF of drawn wiring
xm6_2 OUT pb s6 VDD sky130_fd_pr__pfet_01v8_lvt w=650 l=4 ad=188.5 as=188.5 pd=1300.58 ps=1300.58
xm6_3 OUT pb s6 VDD sky130_fd_pr__pfet_01v8_lvt w=650 l=4 ad=188.5 as=188.5 pd=1300.58 ps=1300.58

* power-down (EN low): the second stage's load and its diode cut from vdd, and their line held off
* xm6 off at a gate-source voltage of zero still leaks 0.42 uA into VOUT at ff, 85 C, 1.98 V
xenn enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long: low leakage, static input
xenp enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xh6 s6 enb VDD VDD sky130_fd_pr__pfet_01v8 w=320 l=0.25 ad=92.8 as=92.8 pd=640.58 ps=640.58 $ l=0.25: off 4.7 pA/um at ff, 85 C; 21 Ohm on at ss, -40 C, 1.62 V, 3 mV at 140 uA
xhd sd enb VDD VDD sky130_fd_pr__pfet_01v8 w=160 l=0.25 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ half of xh6 for half its current: the same drop, so xm6 still mirrors xm9
xpdb nb enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ nb at vss: xm9 off, not mirroring the line's leakage up by seven

* miller compensation
xcc cz OUT sky130_fd_pr__cap_mim_m3_1 w=46.5 l=46.5 $ 4.3 pF: gbw near 15 MHz at tt, slew 14 V/us
xrz TRIMR cz VSS sky130_fd_pr__res_high_po w=1 l=6 $ about 2.3 kOhm: zero below the output pole, margin for the extracted core
.ends runhush_ota
