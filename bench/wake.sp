* runhush power cycle: VOUT's leakage with EN low, the wake with RST high, and the first steps after it
.include ../netlist/runhush.spice
.param vdd=1.8

vdd vdd 0 {vdd}
vss vss 0 0

* clock, 1 MHz, high from 0.5 us in each period
vclk clks 0 pulse(0 {vdd} 0.5u 3n 3n 497n 1u)
rclk clks clk 200

* EN low from 1 to 21 us, RST held until 31.2 us (CLK low), so the release comes with the CLK rise at 31.5 us
ven ens 0 pwl(0 {vdd} 1u {vdd} 1.003u 0 21u 0 21.003u {vdd})
ren ens en 1k
vrst rsts 0 pwl(0 {vdd} 31.2u {vdd} 31.203u 0)
rrst rsts rst 200

* +50 mV for the first six steps, -25 mV for the next six, switched in the sixth phase 2
vin ins 0 pwl(0 0.65 37.2u 0.65 37.21u 0.575)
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

xdut in ref out clk rst t4 t3 t2 t1 t0 chop en vdd vss runhush

* rated load
xcl out vss sky130_fd_pr__cap_mim_m3_1 w=31.4 l=31.4

* a source holding VOUT through 1 kOhm while EN is low, from 2 to 20 us: 0.2 V, then 1.4 V from 11 us
* (hc is 1 while it is connected); after it VOUT floats at 1.4 V, far from where the wake must bring it
vhold hold 0 pwl(0 0.2 11u 0.2 11.01u 1.4)
vhc hc 0 pwl(0 0 2u 0 2.001u 1 20u 1 20.001u 0)
bhold out 0 i = v(hc)*(v(out) - v(hold))/1k

* IOTA read by a replica of the ota's bias diode (xmb, xmbc, xrc) held at the bias line's voltage:
* the line carries no other dc current, so the replica carries IOTA, and it loads nothing inside the macro
eiota iotar 0 xdut.iota 0 1
viota iotar iotam 0
xrb rbd rbt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=2 ad=27.84 as=27.84 pd=192.58 ps=192.58
xrbc rbt iotam rbd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
xrrc rbt iotam vss sky130_fd_pr__res_high_po w=1 l=48

.options klu
.control
set num_threads=1
save v(out) v(ref) v(en) v(rst) v(hold) v(hc) i(vdd) i(viota)
tran 50n 44u 0 50n

* the current into the holding source over the last microsecond at each level; each step of VOUT moves the
* floating INN through Cf, and INN's return through the junctions at its node takes a few us
let iout = v(hc)*(v(out) - v(hold))/1e3
meas tran ilow avg iout from=10u to=11u
meas tran ihigh avg iout from=19u to=20u
let vout_off_leak_ua = abs(ilow)*1e6
if abs(ihigh) gt abs(ilow)
  let vout_off_leak_ua = abs(ihigh)*1e6
end
let i_vout_low_na = ilow*1e9
let i_vout_high_na = ihigh*1e9
print vout_off_leak_ua i_vout_low_na i_vout_high_na

* the wake from EN rising at 21 us, within the reset that ends at 31.2 us: the last time IOTA leaves 5 % of its
* value at the end of the bench, and the last time VOUT leaves 1 mV about VREF; one not reached reads 10.2 us
meas tran iota_end avg i(viota) from=43u to=44u
let iota_dev = abs(i(viota)/iota_end - 1)
meas tran t_iota when iota_dev=0.05 cross=last from=21u to=31.2u
let vout_dev = abs(v(out) - v(ref))*1e3
meas tran t_vout when vout_dev=1 cross=last from=21u to=31.2u
meas tran iota_dev_reset avg iota_dev from=30.7u to=31.2u
meas tran vout_reset_mv avg vout_dev from=30.7u to=31.2u
let t_wake_iota_us = (t_iota - 21.003u)*1e6
let t_wake_vout_us = (t_vout - 21.003u)*1e6
if iota_dev_reset ge 0.05
  let t_wake_iota_us = 10.2
end
if vout_reset_mv ge 1
  let t_wake_vout_us = 10.2
end
let t_wake_us = t_wake_iota_us
if t_wake_vout_us gt t_wake_iota_us
  let t_wake_us = t_wake_vout_us
end
let i_iota_ua = -iota_end*1e6
print t_wake_us t_wake_iota_us t_wake_vout_us i_iota_ua

* phase 1 ends 10 ns before each CLK fall; the offset cancels between the two signs, as in the integrate bench
* (the 50 ns step limit moved the gain error by 0.01 % against 10 ns at tt, for a fifth less time)
meas tran v0 find v(out) at=31.99u
meas tran v6 find v(out) at=37.99u
meas tran v12 find v(out) at=43.99u
let g = ((v6 - v0) - (v12 - v6))/(6*0.075)
let gain_error_pct = abs(g - 1)*100
let offset_uv = -((v6 - v0) + 2*(v12 - v6))/(18*g)*1e6
print gain_error_pct offset_uv
wrdata wake_wave.dat v(en) v(rst) v(out) i(vdd) i(viota)
.endc
.end
