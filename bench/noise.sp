* runhush ota input noise
.include ../netlist/runhush.spice
.param vdd=1.8

vdd vdd 0 {vdd}
vss vss 0 0

* common mode through a source resistance
vref refs 0 dc 0.6 ac 1
rref refs inp 50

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

xbias iota idac vdd vss runhush_bias
xdac t4 t3 t2 t1 t0 triml trimr idac vdd vss runhush_trimdac
xota inp out out triml trimr iota vdd vss runhush_ota

* rated load
xcl out vss sky130_fd_pr__cap_mim_m3_1 w=31.4 l=31.4

.control
set num_threads=1
op
noise v(out) vref dec 20 10 10k
setplot noise2
let vn_int_uv = 1e6*inoise_total
print vn_int_uv

noise v(out) vref dec 1 1k 1k
setplot noise3
let vn_1k_nv = 1e9*inoise_spectrum
print vn_1k_nv

* spectrum for the datasheet
noise v(out) vref dec 10 10 10meg
setplot noise4
wrdata noise_spectrum.dat inoise_spectrum
.endc
.end
