.subckt runhush_clkgen CLK RST CHOP EN P1 P1B P1E P1EB P2 P2B P2E P2EB RS RSB CH CHB VDD VSS

* power-down: EN low is a reset (rstn below), and CLK enters through a nand with EN, so a running clock toggles nothing inside
* every short pmos is high vt, as in the kit's standard cells: off at ff, 85 C and 1.98 V a pfet_01v8 of l=0.15 leaks
* 52 nA/um, which summed to 1.4 uA over the held gates, and the high-vt one 0.07 nA/um; 1.45 times wider for the same drive
xenn enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long: low leakage, static input
xenp enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* clock input buffer, ckn = nand(CLK, EN): CLK seen low while EN is low
xckn1 ckn CLK cknx VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ series pair twice the inverter's width: the same fall
xckn3 cknx EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xckn2 ckn CLK VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.45 l=0.15 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
xckn4 ckn EN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.45 l=0.15 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
xckp1 ckp ckn VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xckp2 ckp ckn VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2.9 l=0.15 ad=0.841 as=0.841 pd=6.38 ps=6.38

* reset input buffer, rstn = nor(RST, enb): the internal reset is RST or not EN, and acts as RST alone does
* a rising EN reaches the clock buffer two stages before it ends the reset (ckp against set), so a CLK already high can't release at that edge
xrsn1 rstn RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrsn3 rstn enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrsn2 rstnx RST VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2.9 l=0.15 ad=0.841 as=0.841 pd=6.38 ps=6.38 $ series pair twice the inverter's width: the same rise
xrsn4 rstn enb rstnx VDD sky130_fd_pr__pfet_01v8_hvt w=2.9 l=0.15 ad=0.841 as=0.841 pd=6.38 ps=6.38
xset1 set rstn VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xset2 set rstn VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2.9 l=0.15 ad=0.841 as=0.841 pd=6.38 ps=6.38

* release flip-flop, master transparent while CLK low
* set is also its data input, so the master holds 1 through the rest of a clock-high reset
xmt1 set ckn m VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmt2 set ckp m VDD sky130_fd_pr__pfet_01v8_hvt w=1.45 l=0.15 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
xmx1 mx m VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmx2 mx set VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmx3 mxs m VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2.9 l=0.15 ad=0.841 as=0.841 pd=6.38 ps=6.38
xmx4 mx set mxs VDD sky130_fd_pr__pfet_01v8_hvt w=2.9 l=0.15 ad=0.841 as=0.841 pd=6.38 ps=6.38
xmy1 my mx VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmy2 my mx VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2.9 l=0.15 ad=0.841 as=0.841 pd=6.38 ps=6.38
xmf1 my ckp m VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak: loses to the data path while both gates are on
xmf2 my ckn m VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* release flip-flop, slave transparent while CLK high
xst1 my ckp s VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xst2 my ckn s VDD sky130_fd_pr__pfet_01v8_hvt w=2.9 l=0.15 ad=0.841 as=0.841 pd=6.38 ps=6.38
xqb1 qb s VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xqb2 qb set VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xqb3 qbs s VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2.9 l=0.15 ad=0.841 as=0.841 pd=6.38 ps=6.38
xqb4 qb set qbs VDD sky130_fd_pr__pfet_01v8_hvt w=2.9 l=0.15 ad=0.841 as=0.841 pd=6.38 ps=6.38
xq1 q qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xq2 q qb VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.45 l=0.15 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
xsf1 q ckn s VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak: loses to the master while both gates are on
xsf2 q ckp s VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* phase-1 hold, ck = CLK or q
xck1 ck ckn ckx VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xck2 ckx qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xck3 ck ckn VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.45 l=0.15 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
xck4 ck qb VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.45 l=0.15 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
xckb1 ckb ck VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xckb2 ckb ck VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.45 l=0.15 ad=0.4205 as=0.4205 pd=3.48 ps=3.48

* phase-1 nand, enabled by late phase 2 low
xn11 n1 ck n1x VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn12 n1x f2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn13 n1 ck VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.45 l=0.15 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
xn14 n1 f2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.45 l=0.15 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
xh11 h1 n1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xh12 h1 n1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.45 l=0.15 ad=0.4205 as=0.4205 pd=3.48 ps=3.48

* phase-1 non-overlap delay
xr1 h1 r1 VSS sky130_fd_pr__res_high_po w=0.69 l=50 $ 24 kOhm with c1: about 3 ns
xc1 r1 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xr1b1 r1b r1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xr1b2 r1b r1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.45 l=0.15 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
xe11 e1 r1b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xe12 e1 r1b VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.45 l=0.15 ad=0.4205 as=0.4205 pd=3.48 ps=3.48

* phase-1 early to late delay
xr2 e1 r2 VSS sky130_fd_pr__res_high_po w=0.69 l=50 $ 24 kOhm with c2: about 1 ns
xc2 r2 VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xl1b1 f1 r2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xl1b2 f1 r2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.45 l=0.15 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
xl11 l1 f1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xl12 l1 f1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.45 l=0.15 ad=0.4205 as=0.4205 pd=3.48 ps=3.48

* phase-2 nand, enabled by late phase 1 low
xn21 n2 ckb n2x VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn22 n2x f1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn23 n2 ckb VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.45 l=0.15 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
xn24 n2 f1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.45 l=0.15 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
xh21 h2 n2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xh22 h2 n2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.45 l=0.15 ad=0.4205 as=0.4205 pd=3.48 ps=3.48

* phase-2 non-overlap delay
xr3 h2 r3 VSS sky130_fd_pr__res_high_po w=0.69 l=50
xc3 r3 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xr3b1 r3b r3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xr3b2 r3b r3 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.45 l=0.15 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
xe21 e2 r3b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xe22 e2 r3b VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.45 l=0.15 ad=0.4205 as=0.4205 pd=3.48 ps=3.48

* phase-2 early to late delay
xr4 e2 r4 VSS sky130_fd_pr__res_high_po w=0.69 l=50
xc4 r4 VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xl2b1 f2 r4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xl2b2 f2 r4 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.45 l=0.15 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
xl21 l2 f2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xl22 l2 f2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.45 l=0.15 ad=0.4205 as=0.4205 pd=3.48 ps=3.48

* phase drivers
xdp1e1 P1E r1b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sub-ns edges into the switch gates
xdp1e2 P1E r1b VDD VDD sky130_fd_pr__pfet_01v8_hvt w=5.8 l=0.15 ad=1.682 as=1.682 pd=12.18 ps=12.18
xdp1eb1 P1EB e1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdp1eb2 P1EB e1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=5.8 l=0.15 ad=1.682 as=1.682 pd=12.18 ps=12.18
xdp11 P1 f1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdp12 P1 f1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=5.8 l=0.15 ad=1.682 as=1.682 pd=12.18 ps=12.18
xdp1b1 P1B l1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdp1b2 P1B l1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=5.8 l=0.15 ad=1.682 as=1.682 pd=12.18 ps=12.18
xdp2e1 P2E r3b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdp2e2 P2E r3b VDD VDD sky130_fd_pr__pfet_01v8_hvt w=5.8 l=0.15 ad=1.682 as=1.682 pd=12.18 ps=12.18
xdp2eb1 P2EB e2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdp2eb2 P2EB e2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=5.8 l=0.15 ad=1.682 as=1.682 pd=12.18 ps=12.18
xdp21 P2 f2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdp22 P2 f2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=5.8 l=0.15 ad=1.682 as=1.682 pd=12.18 ps=12.18
xdp2b1 P2B l2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdp2b2 P2B l2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=5.8 l=0.15 ad=1.682 as=1.682 pd=12.18 ps=12.18

* reset drivers
* RS = nor(qb, enb): S5 opens in power-down, or a VOUT held high by another circuit would pull INN above VREF
* and forward-bias the drain of S4's pmos into its VREF well
xdrs1 RS qb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrs3 RS enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small: static, adds little to RS's load
xdrs2 RS qb rsx VDD sky130_fd_pr__pfet_01v8_hvt w=5.8 l=0.15 ad=1.682 as=1.682 pd=12.18 ps=12.18 $ RS's rise (into reset) twice as slow; its fall, the release, is xdrs1's as before
xdrs4 rsx enb VDD VDD sky130_fd_pr__pfet_01v8_hvt w=5.8 l=0.15 ad=1.682 as=1.682 pd=12.18 ps=12.18
xdrsb1 RSB q VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrsb2 RSB q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak: the clamp, not vdd, sets rsb's high level

* rsb clamp, two diodes to vss, so the s5 dummy's gate carries far less supply ripple onto inn
xclr1 RSB RSB rc VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ near 1 V at tt: the dummy stays on at vref
xclr2 rc rc VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* chopper state: a toggle flip-flop clocked by the rising edge of p1e (e1, through cs), inside phase 1 with s4 open
* it is held in state A (tb low, CH high) while CHOP is low or while the release flip-flop holds RS (q),
* never by RST alone, so the release edge can't toggle it and the first phase 2 after a release runs in state A
xcpn1 chn CHOP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcpn2 chn CHOP VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.45 l=0.15 ad=0.4205 as=0.4205 pd=3.48 ps=3.48

* hn = nor(q, chn): high while the state may toggle; hd its complement
xhn1 hn q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhn2 hn chn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhn3 hns q VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2.9 l=0.15 ad=0.841 as=0.841 pd=6.38 ps=6.38
xhn4 hn chn hns VDD sky130_fd_pr__pfet_01v8_hvt w=2.9 l=0.15 ad=0.841 as=0.841 pd=6.38 ps=6.38
xhd1 hd hn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhd2 hd hn VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.45 l=0.15 ad=0.4205 as=0.4205 pd=3.48 ps=3.48

* toggle clocks, never both high: cm opens the master while e1 is low, cs the slave while e1 is high
* a slow rise of r1b at ff with the resistors high opened the master before the slave had closed, and the state raced through
xnm1 cm e1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnm2 cm cs VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnm3 cms e1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2.9 l=0.15 ad=0.841 as=0.841 pd=6.38 ps=6.38
xnm4 cm cs cms VDD sky130_fd_pr__pfet_01v8_hvt w=2.9 l=0.15 ad=0.841 as=0.841 pd=6.38 ps=6.38
xns1 cs r1b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xns2 cs cm VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xns3 css r1b VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2.9 l=0.15 ad=0.841 as=0.841 pd=6.38 ps=6.38
xns4 cs cm css VDD sky130_fd_pr__pfet_01v8_hvt w=2.9 l=0.15 ad=0.841 as=0.841 pd=6.38 ps=6.38
xnmi1 cmb cm VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnmi2 cmb cm VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.45 l=0.15 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
xnsi1 csb cs VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnsi2 csb cs VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.45 l=0.15 ad=0.4205 as=0.4205 pd=3.48 ps=3.48

* master latch, transparent while cm is high: tx takes tb; tm = nor(tx, hd), so a hold clears it
xma1 tb cm tx VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xma2 tb cmb tx VDD sky130_fd_pr__pfet_01v8_hvt w=1.45 l=0.15 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
xmm1 tm tx VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmm2 tm hd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmm3 tms tx VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2.9 l=0.15 ad=0.841 as=0.841 pd=6.38 ps=6.38
xmm4 tm hd tms VDD sky130_fd_pr__pfet_01v8_hvt w=2.9 l=0.15 ad=0.841 as=0.841 pd=6.38 ps=6.38
xmi1 txf tm VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi2 txf tm VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.45 l=0.15 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
xmb1 txf cmb tx VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ feedback while cm is low: during a hold tx is set, so tm stays low after the release
xmb2 txf cm tx VDD sky130_fd_pr__pfet_01v8_hvt w=1.45 l=0.15 ad=0.4205 as=0.4205 pd=3.48 ps=3.48

* slave latch, transparent while cs is high: ty takes tm; tbn = nand(ty, hn), so a hold sets tbn
xsa1 tm cs ty VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsa2 tm csb ty VDD sky130_fd_pr__pfet_01v8_hvt w=1.45 l=0.15 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
xbn1 tbn ty tbnx VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbn2 tbnx hn VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbn3 tbn ty VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.45 l=0.15 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
xbn4 tbn hn VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.45 l=0.15 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
xbi1 tb tbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbi2 tb tbn VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.45 l=0.15 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
xsb1 tb csb ty VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ feedback while cs is low
xsb2 tb cs ty VDD sky130_fd_pr__pfet_01v8_hvt w=1.45 l=0.15 ad=0.4205 as=0.4205 pd=3.48 ps=3.48

xtd1 tbn VDD tbnd VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ always on: the delay of the inverter to tb
xtd2 tbn VSS tbnd VDD sky130_fd_pr__pfet_01v8_hvt w=1.45 l=0.15 ad=0.4205 as=0.4205 pd=3.48 ps=3.48

* chopper drivers: CH = not tb, CHB = not tbnd, whose pass gate matches the inverter to tb, so they cross near mid-supply
xdch1 CH tb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the drive of the first cut: edges near 0.4 ns into six switch gates, which lowered the trimmed chopped offset at ff
xdch2 CH tb VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.45 l=0.15 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
xdchb1 CHB tbnd VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdchb2 CHB tbnd VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.45 l=0.15 ad=0.4205 as=0.4205 pd=3.48 ps=3.48

* estimated wire loads; without those of the state's latches a step of a few ns let the simulator flip them
cw_p1 P1 VSS 20f
cw_p1b P1B VSS 20f
cw_p1e P1E VSS 20f
cw_p1eb P1EB VSS 20f
cw_p2 P2 VSS 20f
cw_p2b P2B VSS 20f
cw_p2e P2E VSS 20f
cw_p2eb P2EB VSS 20f
cw_rs RS VSS 20f
cw_rsb RSB VSS 20f
cw_ch CH VSS 40f
cw_chb CHB VSS 40f
cw_tx tx VSS 2f
cw_tm tm VSS 2f
cw_txf txf VSS 2f
cw_ty ty VSS 2f
cw_tbn tbn VSS 2f
cw_tb tb VSS 2f
.ends runhush_clkgen
