* runhush integrator settling after a 0.4 V input step
.include ../netlist/runhush.spice
.param vdd=1.8
* tight tolerances: at -40 C the defaults let the error drift by about 0.3 mV over 1 us
.option abstol=1e-14 vntol=1e-7

vdd vdd 0 {vdd}
vss vss 0 0

* each step: reset, one phase 1, then phase 2 held 3 us for the final value
vclk clks 0 pwl(0 0 0.5u 0 0.503u {vdd} 1u {vdd} 1.003u 0 1.5u 0 1.503u {vdd} 2u {vdd} 2.003u 0
+ 5.5u 0 5.503u {vdd} 6u {vdd} 6.003u 0 6.5u 0 6.503u {vdd} 7u {vdd} 7.003u 0)
rclk clks clk 200
vrst rsts 0 pwl(0 {vdd} 1.2u {vdd} 1.203u 0 5.1u 0 5.103u {vdd} 6.2u {vdd} 6.203u 0)
rrst rsts rst 200

* input VREF + 0.4 V, then VREF - 0.4 V from the second reset
vin ins 0 pwl(0 1.0 5.3u 1.0 5.31u 0.2)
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
save v(out) v(clk) v(vdd)
tran 0.5n 10u 0 1n

* the time of the last excursion beyond 0.2 mV of the final value
let clkn = v(clk)/v(vdd)
meas tran tup_clk when clkn=0.5 fall=2
meas tran vup_final find v(out) at=4.99u
let errup = abs(v(out) - vup_final)
meas tran tup_last when errup=0.2m fall=last from=2u to=4.99u
meas tran tdown_clk when clkn=0.5 fall=4
meas tran vdown_final find v(out) at=9.99u
let errdown = abs(v(out) - vdown_final)
meas tran tdown_last when errdown=0.2m fall=last from=7u to=9.99u
let t_settle_up_ns = (tup_last - tup_clk)*1e9
let t_settle_down_ns = (tdown_last - tdown_clk)*1e9
let t_settle_ns = t_settle_up_ns
if t_settle_down_ns > t_settle_up_ns
  let t_settle_ns = t_settle_down_ns
end

* the bias tail, read 300 ns after each step's phase 2 starts
let at_up = tup_clk + 300n
let at_down = tdown_clk + 300n
meas tran tail_up find errup at=$&at_up
meas tran tail_down find errdown at=$&at_down
let tail_300ns_mv = tail_up*1e3
if tail_down > tail_up
  let tail_300ns_mv = tail_down*1e3
end
print t_settle_ns t_settle_up_ns t_settle_down_ns tail_300ns_mv

* curves for the datasheet
wrdata settle.dat errup errdown clkn
.endc
.end
