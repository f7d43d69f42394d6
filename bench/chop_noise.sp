* runhush chopped mode: ota input noise in state A for the chopper's folding, and the pair's gate capacitance
.include ../netlist/runhush.spice
.param vdd=1.8

vdd vdd 0 {vdd}
vss vss 0 0

* common mode through a source resistance
vref refs 0 dc 0.6 ac 1
rref refs inp 50

* trim code 16, CHOP high for the dac's chopped range, the choppers held in state A
vt4 t4s 0 {vdd}
rt4 t4s t4 1k
vchop chops 0 {vdd}
rchop chops chop 1k

* EN high: the macro runs
ven ens 0 {vdd}
ren ens en 1k

xbias chop en iota idac vdd vss runhush_bias
xdac t4 vss vss vss vss en triml trimr idac vdd vss runhush_trimdac
xota inp out out triml trimr iota vdd vss en vdd vss runhush_ota

* rated load
xcl out vss sky130_fd_pr__cap_mim_m3_1 w=31.4 l=31.4

* one side of the pair at 30 uA: xside finds its source voltage, and xgate is held there for the ac run
vg g 0 dc 0.6 ac 0
vd d 0 0.5
iside 0 sf 30u
xside d g sf sf sky130_fd_pr__pfet_01v8_lvt w=250 l=2
vs s 0 1
xgate d g s s sky130_fd_pr__pfet_01v8_lvt w=250 l=2

.control
set num_threads=1
op
let source = v(sf)
alter vs dc = $&source

* gate capacitance of one side with its source, drain and well held
alter vref acmag = 0
alter vg acmag = 1
ac lin 1 100k 100k
let cg_pf = abs(imag(i(vg)))/(2*pi*100e3)*1e12
echo "cg_pf = $&cg_pf"
echo "$&cg_pf" > chop_gate.dat

* input noise in state A, from below the band to well past the chopper's harmonics
alter vg acmag = 0
alter vref acmag = 1
op
noise v(out) vref dec 20 1 100meg
setplot previous
wrdata chop_noise_spectrum.dat inoise_spectrum
.endc
.end
