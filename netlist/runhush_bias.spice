.subckt runhush_bias IOTA IDAC VDD VSS

* pmos mirror
xmp1 n1 p1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ long: small mirror error
xmp2 p1 p1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt: headroom at ss, -40 C, 1.62 V

* nmos pair and resistor
xmn1 n1 n1 VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ wide: moderate inversion at 2.3 uA
xmn2 p1 n1 rs VSS sky130_fd_pr__nfet_01v8 w=320 l=4 ad=92.8 as=92.8 pd=640.58 ps=640.58 $ eight times xmn1: n vt ln8 across the resistor
xr1 rs VSS VSS sky130_fd_pr__res_high_po w=0.69 l=64.5 $ 30 kOhm: core current 2.3 uA, ptat over r

* output mirrors
xmo1 IOTA n1 VSS VSS sky130_fd_pr__nfet_01v8 w=160 l=4 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ four times xmn1: 10 uA
xmo2 IDAC n1 VSS VSS sky130_fd_pr__nfet_01v8 w=48.5 l=4 ad=14.065 as=14.065 pd=97.58 ps=97.58 $ 2.97 uA: trim span 6.3 mV at 30 uA a pair side

* start-up
xms1 p1 kick VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the pmos gates down while n1 is low
xms2 kick n1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ releases kick once the core runs
xms3 kick n1 pu VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, tens of nA when running
xms4 pu n1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends runhush_bias
