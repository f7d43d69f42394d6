* test input written here: a small netlist in the form Magic writes
.subckt pair A B OUT VDD VSS
X0 OUT A VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=2.5 pd=10.5 as=3 ps=12 w=10 l=2
X1 VSS A OUT VSS sky130_fd_pr__nfet_01v8_lvt ad=3 pd=12 as=2.5 ps=10.5 w=10 l=2
X2 OUT A VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=2.5 pd=10.5 as=2.5 ps=10.5
+ w=10 l=2
X3 OUT B VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=2.5 pd=10.5 as=2.5 ps=10.5 w=10 l=2
X4 OUT A VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=2.5 pd=10.5 as=2.5 ps=10.5 w=10 l=4
X5 OUT A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X6 OUT A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X7 OUT A VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=2.75 pd=11.5 as=2.75 ps=11.5 w=11 l=2
X10 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=2.5 pd=10.5 as=2.5 ps=10.5 w=10 l=2
X11 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=2.5 pd=10.5 as=2.5 ps=10.5 w=10 l=2
X8 A B OUT sky130_fd_pr__res_high_po w=1 l=6
X9 A OUT sky130_fd_pr__cap_mim_m3_1 l=20 w=20
Cw0 A OUT 1.5e-15
Cw1 VDD VSS 2.5k
.ends pair
