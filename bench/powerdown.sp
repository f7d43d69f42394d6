* runhush power-down: supply current with EN low and the clock running
.include ../netlist/runhush.spice
.param vdd=1.8

vdd vdd 0 {vdd}
vss vss 0 0

* clock, 1 MHz, running through the whole power-down
vclk clks 0 pulse(0 {vdd} 0.5u 3n 3n 497n 1u)
rclk clks clk 200

* RST high, as the MCU holds it through a power cycle
vrst rsts 0 {vdd}
rrst rsts rst 200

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

* CHOP low
vchop chops 0 0
rchop chops chop 1k

* EN falls at 1 us from a running macro
ven ens 0 pwl(0 {vdd} 1u {vdd} 1.003u 0)
ren ens en 1k

xdut in ref out clk rst t4 t3 t2 t1 t0 chop en vdd vss runhush

* rated load
xcl out vss sky130_fd_pr__cap_mim_m3_1 w=31.4 l=31.4

.options klu
.control
set num_threads=1
save i(vdd)
tran 20n 9u 0 20n

* supply current with EN low, from 3 us after EN falls, VOUT unloaded
meas tran idd_avg avg i(vdd) from=4u to=9u
let idd_off_ua = -idd_avg*1e6
print idd_off_ua
.endc
.end
