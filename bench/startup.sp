* runhush bias start-up on a supply ramp
.include ../netlist/runhush_bias.spice
.include ../netlist/runhush_ota.spice
.include ../netlist/runhush_trimdac.spice

.param vdd=1.8

* supply ramp from 0 to vdd in 100 us
vsupply supply 0 pwl(0 0 100u {vdd})
rsupply supply vdd 10

* EN high: the bias and the dac run, EN following the supply ramp
ren supply en 1k

* bias, with ammeters on its outputs and its own supply
vbias vdd vddbias 0
xbias 0 en iota idac vddbias 0 runhush_bias
viota ibias iota 0
vidac idacdac idac 0

* ota as follower, dac at code 16
vref ref 0 0.6
rref ref inp 1k
xota inp out out triml trimr ibias vdd 0 en vdd 0 runhush_ota
xload out 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31
rt4 vdd t4 1k
rt3 t3 0 1k
rt2 t2 0 1k
rt1 t1 0 1k
rt0 t0 0 1k
xdac t4 t3 t2 t1 t0 en triml trimr idacdac vdd 0 runhush_trimdac

* replica of the start-up's pull-up at the bias's own node voltages, buffered so that it loads nothing
* inside the block: its ammeter reads the current that the pull-up leg still carries once the core runs
egate leggate 0 xbias.nc 0 1
ekick legkick 0 xbias.kick 0 1
xleg6 legpen 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xleg4 legpu leggate legpen vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xleg3 legdrain leggate legpu vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
vleg legdrain legkick 0

* top-level wiring between the blocks, estimated until the macro is drawn
cw_triml triml 0 10f
cw_trimr trimr 0 10f
cw_out out 0 30f

.control
set num_threads=1
save i(viota) i(vidac) i(vbias) i(vleg) v(supply) v(xbias.kick)
tran 50n 200u 0 200n

* final values over the last 10 us, 100 us after the ramp ends
* i_bias_ua is the core and start-up together, and v_kick_mv near zero shows the injector off
meas tran iota_end avg i(viota) from=190u to=200u
meas tran idac_end avg i(vidac) from=190u to=200u
meas tran ibias_end avg i(vbias) from=190u to=200u
meas tran supply_end find v(supply) at=200u
meas tran kick_end avg v(xbias.kick) from=190u to=200u
meas tran leg_end avg i(vleg) from=190u to=200u
let threshold = 0.9*iota_end
meas tran t_reach when i(viota)=$&threshold rise=1
meas tran supply_reach find v(supply) at=t_reach

* t_start is taken from the source ramp crossing 1.62 V, because at vdd = 1.62 V the supplied node
* stays a few mV below it. An IOTA already at 90 % of its final value by then reads 0, never a negative time.
let t_supply = 100u*1.62/supply_end
let t_start_us = 1e6*(t_reach - t_supply)
if t_start_us < 0
  let t_start_us = 0
end
let i_iota_ua = 1e6*iota_end
let i_idac_ua = 1e6*idac_end
let i_bias_ua = 1e6*ibias_end
echo "t_start_us = $&t_start_us"
echo "i_iota_ua = $&i_iota_ua"
echo "i_idac_ua = $&i_idac_ua"
echo "i_bias_ua = $&i_bias_ua"
let v_kick_mv = 1000*kick_end
echo "v_kick_mv = $&v_kick_mv"

* the margin: the supply at which IOTA reaches 90 %, and what the start-up still draws
let v_start_v = supply_reach
let i_leg_na = 1e9*leg_end
echo "v_start_v = $&v_start_v"
echo "i_leg_na = $&i_leg_na"
.endc
.end
