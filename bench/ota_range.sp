* runhush ota open-loop gain across the output range
.include ../netlist/runhush.spice
.param vdd=1.8

vdd vdd 0 {vdd}
vss vss 0 0

* common mode through a source resistance
vref refs 0 dc 0.6 ac 1
rref refs inp 1k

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

* EN high: the bias and the dac run
ven ens 0 {vdd}
ren ens en 1k

xbias 0 en iota idac vdd vss runhush_bias
xdac t4 t3 t2 t1 t0 en triml trimr idac vdd vss runhush_trimdac
xota inp inn out triml trimr iota vdd 0 en vdd vss runhush_ota

* dc servo: sets the operating point, open above a nanohertz
* vshift moves the output operating point to vref + vshift
vshift out servo dc 0
rservo servo inn 1g
cservo inn vss 1

* phase-2 load: cf in series with cs and the input, plus the rated load
xcf out fb sky130_fd_pr__cap_mim_m3_1 w=44.4 l=44.4
xcs fb vss sky130_fd_pr__cap_mim_m3_1 w=44.4 l=44.4
xcl out vss sky130_fd_pr__cap_mim_m3_1 w=31.4 l=31.4
rfb fb vss 1g

.control
set num_threads=1
save v(out) v(inp)

* vout from 0.2 V to 1.4 V in 0.1 V steps, each figure named by vout in mV
let step = 0
while step < 13
  let vout_mv = 200 + 100*step
  let shift = vout_mv/1000 - 0.6
  alter vshift dc = $&shift
  ac dec 10 1 10
  let gain = vdb(out) - vdb(inp)
  meas ac gain_{$&vout_mv}_db find gain at=1
  let step = step + 1
end
.endc
.end
