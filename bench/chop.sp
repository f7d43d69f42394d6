* runhush chopped mode: gain, offset and supply current as the integrate bench, with the chopper state probed
.include ../netlist/runhush.spice
.param vdd=1.8

vdd vdd 0 {vdd}
vss vss 0 0

* clock, 1 MHz, high from 0.5 us in each period
vclk clks 0 pulse(0 {vdd} 0.5u 3n 3n 497n 1u)
rclk clks clk 200

* first reset released while CLK is low, the second while CLK is high
vrst rsts 0 pwl(0 {vdd} 2.2u {vdd} 2.203u 0 15.2u 0 15.203u {vdd} 17.7u {vdd} 17.703u 0)
rrst rsts rst 200

* input +50 mV in the first run, -25 mV in the second, switched during the second reset
vin ins 0 pwl(0 0.65 15.5u 0.65 15.51u 0.575)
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

* CHOP high: the first stage chopped, its state toggled at every phase 1 after the release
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
save v(out) v(vdd) i(vdd) v(xdut.ch) v(xdut.chb)
tran 2n 31u 0 10n

* read in phase 1, 10 ns before each CLK fall, after an even number of cycles from the release
meas tran vp0 find v(out) at=2.99u
meas tran vp1 find v(out) at=3.99u
meas tran vp2 find v(out) at=4.99u
meas tran vp12 find v(out) at=14.99u
meas tran vn0 find v(out) at=18.99u
meas tran vn12 find v(out) at=30.99u
meas tran iavg avg i(vdd) from=2.99u to=14.99u
let dvp = vp12 - vp0
let dvn = vn12 - vn0
let g = (dvp - dvn)/(12*0.075)
let gain_error_pct = abs(g - 1)*100
let offset_uv = -(dvp + 2*dvn)/(36*g)*1e6
let idd_ua = -iavg*1e6

* the state's own offset: phase 1 after one cycle stands below the mean of the reads after none and two
let vos_state_uv = ((vp0 + vp2)/2 - vp1)/g*1e6

* chopper state in the middle of the first two phase 2s after each release: A (CH high), then B
meas tran cha1 find v(xdut.ch) at=3.25u
meas tran chb1 find v(xdut.ch) at=4.25u
meas tran chl1 find v(xdut.ch) at=14.25u
meas tran cha2 find v(xdut.ch) at=19.25u
meas tran chb2 find v(xdut.ch) at=20.25u
meas tran vsup find v(vdd) at=1u
let half = vsup/2

let state_ok = (cha1 gt half) and (chb1 lt half) and (chl1 lt half) and (cha2 gt half) and (chb2 lt half)
if state_ok = 0
  echo Error: the chopper state is not A in the first phase 2 after a release and B in the second
  quit 1
end
print gain_error_pct offset_uv idd_ua vos_state_uv state_ok
.endc
.end
