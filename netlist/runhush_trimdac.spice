* typed out by netlist/trimdac.py; edit that script, not this file
.subckt runhush_trimdac_source D G VDD
xtop mid G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ stacked pair: unit sigma near 1 %
xbot D G mid VDD sky130_fd_pr__pfet_01v8_lvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
.ends runhush_trimdac_source

.subckt runhush_trimdac_unit LEFT RIGHT G SL SR VDD
xsrc d G VDD runhush_trimdac_source
xsl LEFT SL d VDD sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ long: off leakage well under the unit
xsr RIGHT SR d VDD sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.16 as=0.16 pd=1.68 ps=1.68
.ends runhush_trimdac_unit

.subckt runhush_trimdac T4 T3 T2 T1 T0 EN TRIML TRIMR IDAC VDD VSS

* bit buffers; the switch gates are sl and sr, since spice ignores case and t4 would be the port T4
xi4n sl4 T4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long: low leakage, static inputs
xi4p sl4 T4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb4n sr4 sl4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb4p sr4 sl4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi3n sl3 T3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi3p sl3 T3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb3n sr3 sl3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb3p sr3 sl3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi2n sl2 T2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi2p sl2 T2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb2n sr2 sl2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb2p sr2 sl2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi1n sl1 T1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi1p sl1 T1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb1n sr1 sl1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb1p sr1 sl1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi0n sl0 T0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi0p sl0 T0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb0n sr0 sl0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb0p sr0 sl0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* power-down (EN low): TRIMR, the second stage's gate, held at vss, so VOUT is high impedance (design review PD2)
xenn enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long: low leakage, static input
xenp enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpdr TRIMR enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ standard vt, l=1: off with EN high it leaks pA beside a unit's 86 nA

* reference diode, 32 units
xref0 IDAC IDAC VDD runhush_trimdac_source
xref1 IDAC IDAC VDD runhush_trimdac_source
xref2 IDAC IDAC VDD runhush_trimdac_source
xref3 IDAC IDAC VDD runhush_trimdac_source
xref4 IDAC IDAC VDD runhush_trimdac_source
xref5 IDAC IDAC VDD runhush_trimdac_source
xref6 IDAC IDAC VDD runhush_trimdac_source
xref7 IDAC IDAC VDD runhush_trimdac_source
xref8 IDAC IDAC VDD runhush_trimdac_source
xref9 IDAC IDAC VDD runhush_trimdac_source
xref10 IDAC IDAC VDD runhush_trimdac_source
xref11 IDAC IDAC VDD runhush_trimdac_source
xref12 IDAC IDAC VDD runhush_trimdac_source
xref13 IDAC IDAC VDD runhush_trimdac_source
xref14 IDAC IDAC VDD runhush_trimdac_source
xref15 IDAC IDAC VDD runhush_trimdac_source
xref16 IDAC IDAC VDD runhush_trimdac_source
xref17 IDAC IDAC VDD runhush_trimdac_source
xref18 IDAC IDAC VDD runhush_trimdac_source
xref19 IDAC IDAC VDD runhush_trimdac_source
xref20 IDAC IDAC VDD runhush_trimdac_source
xref21 IDAC IDAC VDD runhush_trimdac_source
xref22 IDAC IDAC VDD runhush_trimdac_source
xref23 IDAC IDAC VDD runhush_trimdac_source
xref24 IDAC IDAC VDD runhush_trimdac_source
xref25 IDAC IDAC VDD runhush_trimdac_source
xref26 IDAC IDAC VDD runhush_trimdac_source
xref27 IDAC IDAC VDD runhush_trimdac_source
xref28 IDAC IDAC VDD runhush_trimdac_source
xref29 IDAC IDAC VDD runhush_trimdac_source
xref30 IDAC IDAC VDD runhush_trimdac_source
xref31 IDAC IDAC VDD runhush_trimdac_source

* bit 4, 16 units
xu4_0 TRIML TRIMR IDAC sl4 sr4 VDD runhush_trimdac_unit
xu4_1 TRIML TRIMR IDAC sl4 sr4 VDD runhush_trimdac_unit
xu4_2 TRIML TRIMR IDAC sl4 sr4 VDD runhush_trimdac_unit
xu4_3 TRIML TRIMR IDAC sl4 sr4 VDD runhush_trimdac_unit
xu4_4 TRIML TRIMR IDAC sl4 sr4 VDD runhush_trimdac_unit
xu4_5 TRIML TRIMR IDAC sl4 sr4 VDD runhush_trimdac_unit
xu4_6 TRIML TRIMR IDAC sl4 sr4 VDD runhush_trimdac_unit
xu4_7 TRIML TRIMR IDAC sl4 sr4 VDD runhush_trimdac_unit
xu4_8 TRIML TRIMR IDAC sl4 sr4 VDD runhush_trimdac_unit
xu4_9 TRIML TRIMR IDAC sl4 sr4 VDD runhush_trimdac_unit
xu4_10 TRIML TRIMR IDAC sl4 sr4 VDD runhush_trimdac_unit
xu4_11 TRIML TRIMR IDAC sl4 sr4 VDD runhush_trimdac_unit
xu4_12 TRIML TRIMR IDAC sl4 sr4 VDD runhush_trimdac_unit
xu4_13 TRIML TRIMR IDAC sl4 sr4 VDD runhush_trimdac_unit
xu4_14 TRIML TRIMR IDAC sl4 sr4 VDD runhush_trimdac_unit
xu4_15 TRIML TRIMR IDAC sl4 sr4 VDD runhush_trimdac_unit

* bit 3, 8 units
xu3_0 TRIML TRIMR IDAC sl3 sr3 VDD runhush_trimdac_unit
xu3_1 TRIML TRIMR IDAC sl3 sr3 VDD runhush_trimdac_unit
xu3_2 TRIML TRIMR IDAC sl3 sr3 VDD runhush_trimdac_unit
xu3_3 TRIML TRIMR IDAC sl3 sr3 VDD runhush_trimdac_unit
xu3_4 TRIML TRIMR IDAC sl3 sr3 VDD runhush_trimdac_unit
xu3_5 TRIML TRIMR IDAC sl3 sr3 VDD runhush_trimdac_unit
xu3_6 TRIML TRIMR IDAC sl3 sr3 VDD runhush_trimdac_unit
xu3_7 TRIML TRIMR IDAC sl3 sr3 VDD runhush_trimdac_unit

* bit 2, 4 units
xu2_0 TRIML TRIMR IDAC sl2 sr2 VDD runhush_trimdac_unit
xu2_1 TRIML TRIMR IDAC sl2 sr2 VDD runhush_trimdac_unit
xu2_2 TRIML TRIMR IDAC sl2 sr2 VDD runhush_trimdac_unit
xu2_3 TRIML TRIMR IDAC sl2 sr2 VDD runhush_trimdac_unit

* bit 1, 2 units
xu1_0 TRIML TRIMR IDAC sl1 sr1 VDD runhush_trimdac_unit
xu1_1 TRIML TRIMR IDAC sl1 sr1 VDD runhush_trimdac_unit

* bit 0, 1 unit
xu0_0 TRIML TRIMR IDAC sl0 sr0 VDD runhush_trimdac_unit
.ends runhush_trimdac
