* runhush chopped mode: the chopper state after a release while CLK is low and one while CLK is high
.include ../netlist/runhush.spice
.param vdd=1.8

vdd vdd 0 {vdd}
vss vss 0 0

* clock, 1 MHz, high from 0.5 us in each period
vclk clks 0 pulse(0 {vdd} 0.5u 3n 3n 497n 1u)
rclk clks clk 200

* first reset released while CLK is low, the second while CLK is high
vrst rsts 0 pwl(0 {vdd} 2.2u {vdd} 2.203u 0 4.7u 0 4.703u {vdd} 5.7u {vdd} 5.703u 0)
rrst rsts rst 200

* input at vref
vin ins 0 0.6
rin ins in 100
vref refs 0 0.6
rref refs ref 50

* trim code 16
vt4 t4s 0 {vdd}
vt3 t3s 0 0
vt2 t2s 0 0
vt1 t1s 0 0
vt0 t0s 0 0
rt4 t4s t4 1k
rt3 t3s t3 1k
rt2 t2s t2 1k
rt1 t1s t1 1k
rt0 t0s t0 1k

* CHOP high
vchop chops 0 {vdd}
rchop chops chop 1k

* EN high: the macro runs
ven ens 0 {vdd}
ren ens en 1k

xdut in ref out clk rst t4 t3 t2 t1 t0 chop en vdd vss runhush

* rated load
xcl out vss sky130_fd_pr__cap_mim_m3_1 w=31.4 l=31.4

.options klu
.control
set num_threads=1
save v(vdd) v(xdut.ch) v(xdut.chb)
tran 2n 8.6u 0 10n
meas tran vsup find v(vdd) at=1u
let half = vsup/2

* the middle of the first two phase 2s after each release: A (CH high), then B
meas tran cha1 find v(xdut.ch) at=3.25u
meas tran chb1 find v(xdut.ch) at=4.25u
meas tran cha2 find v(xdut.ch) at=7.25u
meas tran chb2 find v(xdut.ch) at=8.25u
let state_ok = (cha1 gt half) and (chb1 lt half) and (cha2 gt half) and (chb2 lt half)
print state_ok

* where CH and CHB cross at the first two toggles, A to B and B to A
meas tran t_ab when v(xdut.ch)=v(xdut.chb) fall=1 from=3.4u
meas tran t_ba when v(xdut.ch)=v(xdut.chb) rise=1 from=4.4u
meas tran cross_ab_v find v(xdut.ch) at=t_ab
meas tran cross_ba_v find v(xdut.ch) at=t_ba
.endc
.end
