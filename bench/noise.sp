* runhush ota input noise at trim codes 0, 16 and 31
.include ../netlist/runhush.spice
.param vdd=1.8

vdd vdd 0 {vdd}
vss vss 0 0

* common mode through a source resistance
vref refs 0 dc 0.6 ac 1
rref refs inp 50

* trim bits, set for each code below
vt4 t4s 0 0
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
xota inp out out triml trimr iota vdd 0 en vdd vss runhush_ota

* rated load
xcl out vss sky130_fd_pr__cap_mim_m3_1 w=31.4 l=31.4

.control
set num_threads=1

op
let high = v(vdd)
set high = "$&high"

* spectrum at code 16 for the datasheet; the current plot after .noise is the integrated one
alter vt4 dc = $high
op
noise v(out) vref dec 10 10 10meg
setplot previous
wrdata noise_spectrum.dat inoise_spectrum
setplot const
let worst_1k = 0
let worst_int = 0

* the shared idac reference cancels only when the units split evenly, so the ends are noisier
foreach code 0 16 31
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
  noise v(out) vref dec 20 10 10k
  let integrated = 1e6*inoise_total
  echo "vn_int_uv_code$code = $&integrated"
  if integrated > const.worst_int
    let const.worst_int = integrated
  end

  * density at 1 kHz as the total over a 1 Hz band, so it is read from the current plot
  noise v(out) vref lin 2 999.5 1000.5
  let density = 1e9*inoise_total
  echo "vn_1k_nv_code$code = $&density"
  if density > const.worst_1k
    let const.worst_1k = density
  end
end
echo "vn_1k_nv = $&const.worst_1k"
echo "vn_int_uv = $&const.worst_int"
.endc
.end
