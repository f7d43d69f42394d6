* runhush first step after a reset released 30 ns before a CLK rise
.include ../netlist/runhush.spice
.param vdd=1.8

vdd vdd 0 {vdd}
vss vss 0 0

vclk clks 0 pulse(0 {vdd} 0.5u 3n 3n 497n 1u)
rclk clks clk 200

* RST falls while CLK is low, 30 ns before it rises
vrst rsts 0 pwl(0 {vdd} 1.4685u {vdd} 1.4715u 0)
rrst rsts rst 200

vin ins 0 1.0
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
tran 1n 3u 0 5n

* the first phase 2 runs from 2 to 2.5 us, the phase 1 after it ends at 3 us
meas tran vrelease find v(out) at=1.47u
meas tran vfirst find v(out) at=2.99u
let first_step_error_mv = abs(vfirst - vrelease - 0.4)*1000
print first_step_error_mv
.endc
.end
