.subckt runhush_bias CHOP EN IOTA IDAC VDD VSS

* pmos mirror, cascoded on the side whose drain would follow vdd
xmp1 cp1 p1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ long: small mirror error
xmp2 p1 p1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt: headroom at ss, -40 C, 1.62 V
xcp1 n1 pc cp1 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ holds xmp1's drain near xmp2's, so the core current stays off vdd

* nmos pair and resistor
xmn1 n1 n1 VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ wide: moderate inversion at 2.3 uA
xmn2 c2 n1 rs VSS sky130_fd_pr__nfet_01v8 w=320 l=4 ad=92.8 as=92.8 pd=640.58 ps=640.58 $ eight times xmn1: n vt ln8 across the resistor
xcn2 p1 nc c2 VSS sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ cascode: p1 follows vdd, xmn2's drain does not
xr1 rs VSS VSS sky130_fd_pr__res_high_po w=0.69 l=57.5 $ 27 kOhm: core current 2.5 uA, ptat over r, 10 uA out of xmo1

* cascode gate lines
xmp3 nc p1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ copy of xmp2, long: nc moves little with vdd
xmnc nc nc VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ narrow and long: nc near 0.96 V, so xmn2 and xmo1 keep 0.3 V
xmnp pc n1 VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ copy of xmn1 into the pmos cascode line
xmpp pc pc VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ narrow: pc near 1 V below vdd, so xmp1 keeps 0.4 V

* output mirrors, cascoded: the ota's diode moves their drains with vdd
xmo1 o1 n1 VSS VSS sky130_fd_pr__nfet_01v8 w=160 l=4 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ four times xmn1: 10 uA
xco1 IOTA nc o1 VSS sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmo2 o2 n1 VSS VSS sky130_fd_pr__nfet_01v8 w=11.08 l=4 ad=3.213 as=3.213 pd=22.74 ps=22.74 $ a quarter of 2.75 uA, the dac's whole current in chopped mode: a step of a quarter
xco2 IDAC nc o2 VSS sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmo3 o3 n1 VSS VSS sky130_fd_pr__nfet_01v8 w=33.24 l=4 ad=9.64 as=9.64 pd=67.06 ps=67.06 $ the other three quarters: 2.75 uA in all, trim span near 6.4 mV with CHOP low
xco3 IDAC nc o3s VSS sky130_fd_pr__nfet_01v8 w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
xsw3 o3s chn o3 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ opens with CHOP high; at the mirror's foot its gate has a volt of overdrive and drops a few mV

* CHOP inverter, static
xchn chn CHOP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long: low leakage, static input
xchp chn CHOP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* start-up
* the pull-up's gates sit on nc, not n1: their channel capacitance to vdd would move n1 with every supply change
xms1 p1 kick VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the pmos gates down while n1 is low
xms5 pc kick VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ and the pmos cascode's gate, which waits for n1
xms2 kick n1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ releases kick once the core runs
xms3 kick nc pu VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, off once nc rises
xms4 pu nc pen VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xms6 pen enb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ opens the pull-up with EN low, when nc at vss would turn it fully on into the kick's hold (design review PD1); a few kOhm beside the pull-up's 0.42/20 pair

* power-down (EN low): the core, its gate lines and both outputs held off, so no mirror multiplies a leakage current
* every switch is standard vt at l=1: off with EN high it leaks pA onto lines that carry uA, and its drain adds under 1 fF
xenn enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long: low leakage, static input
xenp enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpdn n1 enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ n1 at vss: the nmos pair and every output mirror off
xpdp p1 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ p1 at vdd: the pmos mirror off
xpdk kick enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ kick held low, so xms1 and xms5 can't fight the holds
xpdi IOTA EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ the ota's bias line at vdd: its tail and second-stage lines off, not mirroring xco1's leakage
xpdd IDAC EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ the dac's reference at vdd: its units off
.ends runhush_bias
