* runhush output range: last step into each end and the hold drift there
.include ../netlist/runhush.spice
.param vdd=1.8

vdd vdd 0 {vdd}
vss vss 0 0

* clock, 1 MHz, high from 0.5 us in each period
vclk clks 0 pulse(0 {vdd} 0.5u 3n 3n 497n 1u)
rclk clks clk 200

* three runs from reset, each reset released while CLK is low
vrst rsts 0 pwl(0 {vdd} 2.2u {vdd} 2.203u 0 15.2u 0 15.203u {vdd} 16.2u {vdd} 16.203u 0
+ 25.2u 0 25.203u {vdd} 26.2u {vdd} 26.203u 0)
rrst rsts rst 200

* up: +0.1 V for 8 cycles to 1.4 V, then held at vref for 4
* down: -0.1 V for 4 cycles to 0.2 V, then held at vref for 4
* at vref: held for 4 cycles from reset
* each change falls in a phase 2, while s1 is open
vin ins 0 pwl(0 0.7 10.2u 0.7 10.21u 0.6 15.5u 0.6 15.51u 0.5 20.2u 0.5 20.21u 0.6)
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

* CHOP low: the signed-off mode, choppers straight (state A)
vchop chops 0 0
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
save v(out)
tran 2n 31u 0 10n

* phase 1 ends 10 ns before each CLK fall
meas tran vup0 find v(out) at=2.99u
meas tran vup7 find v(out) at=9.99u
meas tran vup8 find v(out) at=10.99u
meas tran vuphold find v(out) at=14.99u
meas tran vdown0 find v(out) at=16.99u
meas tran vdown3 find v(out) at=19.99u
meas tran vdown4 find v(out) at=20.99u
meas tran vdownhold find v(out) at=24.99u
meas tran vref0 find v(out) at=26.99u
meas tran vref4 find v(out) at=30.99u

let drift_ref = (vref4 - vref0)/4
let step_error_high_pct = abs((vup8 - vup7 - drift_ref)/0.1 - 1)*100
let step_error_low_pct = abs((vdown4 - vdown3 - drift_ref)/(-0.1) - 1)*100
let hold_drift_high_uv = abs((vuphold - vup8)/4 - drift_ref)*1e6
let hold_drift_low_uv = abs((vdownhold - vdown4)/4 - drift_ref)*1e6
let vout_high = vup8
let vout_low = vdown4
let drift_ref_uv = drift_ref*1e6
print step_error_high_pct step_error_low_pct hold_drift_high_uv hold_drift_low_uv vout_high vout_low drift_ref_uv
.endc
.end
