* runhush offset a cycle against the vin source impedance
.include ../netlist/runhush.spice
.param vdd=1.8
.param rsource=100 csource=0 settle=0
.csparam settle={settle}

* tightened from the sign-off's 1e-4, at which the four-cycle offset reads up to 33 uV off
.option reltol=1e-5

vdd vdd 0 {vdd}
vss vss 0 0

* clock, reset and vref as in the production trim
vclk clks 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk clks clk 100
vrst rsts 0 pwl(0 {vdd} 2.2u {vdd} 2.202u 0)
rrst rsts rst 100
vref refs 0 0.6
rref refs ref 100

* vin held at vref through the sensor's resistance
* the sensor is off chip, outside the macro, so its capacitance is ideal
rin ref in {rsource}
cin in vss {csource}

* vin current probe
vpin in pin 0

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

xdut pin ref out clk rst t4 t3 t2 t1 t0 chop en vdd vss runhush

* rated load
xcl out vss sky130_fd_pr__cap_mim_m3_1 w=31.4 l=31.4

.options klu
.control
set num_threads=1
save v(out) i(vpin)

* four cycles from the end of a phase 1, the first after the release unless settle cycles are run before them
let start = 2.99e-6 + settle*1e-6
let stop = start + 4e-6
let last = stop + 5e-9
tran 2n $&last 0 5n
meas tran vstart find v(out) at=$&start
meas tran vend find v(out) at=$&stop
meas tran iin avg i(vpin) from=$&start to=$&stop

* referred to the input with the gain taken as 1, which the gain error row holds within 0.5 %
let offset_uv = (vend - vstart)/4*1e6
let input_current_na = iin*1e9
print offset_uv input_current_na
.endc
.end
