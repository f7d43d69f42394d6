* runhush steps with supply ripple, integrating vin = vref
.include ../netlist/runhush.spice
.param vdd=1.8

* ripple in series with the supply, set for each run in the control section
vdd vddclean 0 {vdd}
vripple vdd vddclean sin(0 0 10k)
vss vss 0 0

* clock, trim code and input levels come from the mcu's own supply, without the ripple
vclk clks 0 pulse(0 {vdd} 0.5u 3n 3n 497n 1u)
rclk clks clk 200
vrst rsts 0 pwl(0 {vdd} 1.2u {vdd} 1.203u 0)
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

* the first run has no ripple; each ripple's zero crossing, its steepest point, falls mid-run
let frequencies = vector(5)
let frequencies[1] = 10k
let frequencies[2] = 100k
let frequencies[3] = 333k
let frequencies[4] = 500k
let departures = vector(5)
let steps = vector(6)
let mean_step = 0
let run = 0
while run < 5
  let frequency = frequencies[run]
  let amplitude = 50m
  if run = 0
    let amplitude = 0
    let frequency = 10k
  end
  let phase = -360*frequency*5u
  alter @vripple[sin] = [ 0 $&amplitude $&frequency 0 0 $&phase ]
  tran 2n 8u 0 10n

  * released on the clk rise at 1.5 us, phase 1 ends 10 ns before each clk fall
  meas tran vread0 find v(out) at=1.99u
  let cycle = 1
  while cycle <= 6
    let at = 1.99u + cycle*1u
    meas tran vread find v(out) at=$&at
    let steps[cycle - 1] = vread - vread0
    let vread0 = vread
    let cycle = cycle + 1
  end

  if run = 0
    let mean_step = mean(steps)
  else
    let departures[run] = vecmax(abs(steps - mean_step))
  end
  let run = run + 1
end

let departure_uv = vecmax(departures)*1e6
let departure_10k_uv = departures[1]*1e6
let departure_100k_uv = departures[2]*1e6
let departure_333k_uv = departures[3]*1e6
let departure_500k_uv = departures[4]*1e6
let mean_step_uv = mean_step*1e6
print departure_uv departure_10k_uv departure_100k_uv departure_333k_uv departure_500k_uv mean_step_uv
.endc
.end
