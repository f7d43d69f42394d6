* runhush trim dac transfer through the ota follower
.include ../netlist/runhush_ota.spice
.include ../netlist/runhush_bias.spice
.include ../netlist/runhush_trimdac.spice

.param vdd=1.8

* supply and reference
vsupply supply 0 {vdd}
rsupply supply vdd 10
vref ref 0 0.6
rref ref inp 1k

* trim bits, driven through 1 kOhm
vt4 s4 0 0
vt3 s3 0 0
vt2 s2 0 0
vt1 s1 0 0
vt0 s0 0 0
rt4 s4 t4 1k
rt3 s3 t3 1k
rt2 s2 t2 1k
rt1 s1 t1 1k
rt0 s0 t0 1k

* EN high: the bias and the dac run
ven ens 0 {vdd}
ren ens en 1k

* ota as follower with its rated load
xota inp out out triml trimr iota vdd 0 en vdd 0 runhush_ota
xbias 0 en iota idac vdd 0 runhush_bias
xdac t4 t3 t2 t1 t0 en triml trimr idac vdd 0 runhush_trimdac
xload out 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* top-level wiring between the blocks, estimated until the macro is drawn
cw_triml triml 0 10f
cw_trimr trimr 0 10f
cw_out out 0 30f

.control
set num_threads=1
save v(out) v(supply)
op
let high = v(supply)
set high = "$&high"
set outputs = ( )

* one operating point a code
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let x4 = $high*(floor($code/16))
  let x3 = $high*(floor($code/8) - 2*floor($code/16))
  let x2 = $high*(floor($code/4) - 2*floor($code/8))
  let x1 = $high*(floor($code/2) - 2*floor($code/4))
  let x0 = $high*($code - 2*floor($code/2))
  alter vt4 dc = $&x4
  alter vt3 dc = $&x3
  alter vt2 dc = $&x2
  alter vt1 dc = $&x1
  alter vt0 dc = $&x0
  op
  let vo = v(out)
  set outputs = ( $outputs "$&vo" )
end

let vcode = vector(32)
let index = 0
foreach value $outputs
  let vcode[index] = $value
  let index = index + 1
end

* steps are oriented by the sign of the span, so a reversed step shows as a negative min_step_mv
let span = (vcode[31] - vcode[0])/2
let orient = span/abs(span)
let steps = vector(31)
let k = 0
while k < 31
  let steps[k] = (vcode[k+1] - vcode[k])*orient
  let k = k + 1
end
let span_mv = 1000*span
let max_step_mv = 1000*vecmax(abs(steps))
let min_step_mv = 1000*vecmin(steps)
echo "span_mv = $&span_mv"
echo "max_step_mv = $&max_step_mv"
echo "min_step_mv = $&min_step_mv"

* transfer for the datasheet, indexed by code
let codes = vector(32)
setscale codes
wrdata dac_transfer.dat vcode
.endc
.end
