* runhush power-down leakage of each block: the macro's wiring with a supply ammeter on every block
.include ../netlist/runhush.spice
.param vdd=1.8

vdd vdd 0 {vdd}
vss vss 0 0

* each block's own supply
vclkgen vdd vdd_clkgen 0
vintegrator vdd vdd_integrator 0
vota vdd vdd_ota 0
vbias vdd vdd_bias 0
vtrimdac vdd vdd_trimdac 0

vclk clks 0 pulse(0 {vdd} 0.5u 3n 3n 497n 1u)
rclk clks clk 200
vrst rsts 0 {vdd}
rrst rsts rst 200
vin in 0 0.6
vref ref 0 0.6

* trim code 16, CHOP low, EN falling at 1 us
vt4 t4s 0 {vdd}
rt4 t4s t4 1k
rt3 vss t3 1k
rt2 vss t2 1k
rt1 vss t1 1k
rt0 vss t0 1k
rchop vss chop 1k
ven ens 0 pwl(0 {vdd} 1u {vdd} 1.003u 0)
ren ens en 1k

* the wiring of netlist/runhush.spice, block supplies apart
xclk clk rst chop en p1 p1b p1e p1eb p2 p2b p2e p2eb rs rsb ch chb vdd_clkgen vss runhush_clkgen
xint in ref inn out p1 p1b p1e p1eb p2 p2b p2e p2eb rs rsb vdd_integrator vss runhush_integrator
xota ref inn out triml trimr iota ch chb en vdd_ota vss runhush_ota
xbias chop en iota idac vdd_bias vss runhush_bias
xdac t4 t3 t2 t1 t0 en triml trimr idac vdd_trimdac vss runhush_trimdac
cw_inn inn vss 20f
cw_out out vss 30f
cw_triml triml vss 10f
cw_trimr trimr vss 10f
xcl out vss sky130_fd_pr__cap_mim_m3_1 w=31.4 l=31.4

.control
set num_threads=1
save i(vdd) i(vclkgen) i(vintegrator) i(vota) i(vbias) i(vtrimdac)
tran 20n 9u 0 20n
meas tran total avg i(vdd) from=4u to=9u
meas tran clkgen avg i(vclkgen) from=4u to=9u
meas tran integrator avg i(vintegrator) from=4u to=9u
meas tran ota avg i(vota) from=4u to=9u
meas tran bias avg i(vbias) from=4u to=9u
meas tran trimdac avg i(vtrimdac) from=4u to=9u
let idd_off_na = -total*1e9
let clkgen_na = clkgen*1e9
let integrator_na = integrator*1e9
let ota_na = ota*1e9
let bias_na = bias*1e9
let trimdac_na = trimdac*1e9
print idd_off_na clkgen_na integrator_na ota_na bias_na trimdac_na
.endc
.end
