* runhush phase-2 and reset loop margins
.include ../netlist/runhush.spice
.param vdd=1.8

vdd vdd 0 {vdd}
vss vss 0 0

* reference and input through source resistances
vref refs 0 0.6
rref refs ref 50
vin ins 0 0.6
rin ins vin 50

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

* chopper state A (ch high), then state B below
vch chs 0 {vdd}
rch chs ch 1k
vchb chbs 0 0
rchb chbs chb 1k

* phase 2 held: p2 and p2e closed
vh hi 0 {vdd}
rp1 vss p1 1k
rp1b hi p1b 1k
rp1e vss p1e 1k
rp1eb hi p1eb 1k
rp2 hi p2 1k
rp2b vss p2b 1k
rp2e hi p2e 1k
rp2eb vss p2eb 1k
rrs vss rs 1k
rrsb hi rsb 1k

* EN high: the bias and the dac run
ven ens 0 {vdd}
ren ens en 1k

xbias 0 en iota idac vdd vss runhush_bias
xdac t4 t3 t2 t1 t0 en triml trimr idac vdd vss runhush_trimdac
xint vin ref fb out p1 p1b p1e p1eb p2 p2b p2e p2eb rs rsb vdd vss runhush_integrator
xota ref inn out triml trimr iota ch chb en vdd vss runhush_ota
xcl out vss sky130_fd_pr__cap_mim_m3_1 w=31.4 l=31.4

* dc path across cf, pole near 400 Hz
* 100 Mohm, not 1 Gohm: gate and junction leakage of a few pA would move vout by several mV
rdc fb out 100meg

* tian probe at the ota's inn
vprobe inn fb dc 0 ac 1
iprobe vss inn dc 0 ac 0

* reset held: p1, p1e and rs closed, as the clock generator holds them
rq1 hi q1 1k
rq1b vss q1b 1k
rq1e hi q1e 1k
rq1eb vss q1eb 1k
rq2 vss q2 1k
rq2b hi q2b 1k
rq2e vss q2e 1k
rq2eb hi q2eb 1k
rqs hi qs 1k
rqsb vss qsb 1k

xbiasr 0 en iotar idacr vdd vss runhush_bias
xdacr t4 t3 t2 t1 t0 en trimlr trimrr idacr vdd vss runhush_trimdac
xintr vin ref fbr outr q1 q1b q1e q1eb q2 q2b q2e q2eb qs qsb vdd vss runhush_integrator
xotar ref innr outr trimlr trimrr iotar ch chb en vdd vss runhush_ota
xclr outr vss sky130_fd_pr__cap_mim_m3_1 w=31.4 l=31.4
rdcr fbr outr 100meg

vprober innr fbr dc 0 ac 1
iprober vss innr dc 0 ac 0

.control
set num_threads=1
let worst_pm = 1000
let worst_pmr = 1000
op
let high = v(vdd)
set high = "$&high"

set state = a
foreach pass 1 2
  if $pass = 2
    set state = b
    alter vch dc = 0
    alter vchb dc = $high
    alter vprobe acmag=1
    alter iprobe acmag=0
    alter vprober acmag=1
    alter iprober acmag=0
    op
  end
  let vout_op_mv = 1000*(v(out) - v(ref))
  let vout_reset_mv = 1000*(v(outr) - v(ref))
  print vout_op_mv vout_reset_mv
  if abs(vout_op_mv) > 10 or abs(vout_reset_mv) > 10
    echo Error: output operating point more than 10 mV from vref in state $state, so no loop margin
    quit 1
  end

  * voltage injection
  ac dec 40 1k 1g
  let tv = -v(fb)/v(inn)
  let tvr = -v(fbr)/v(innr)
  set vplot = $curplot

  * current injection
  alter vprobe acmag=0
  alter iprobe acmag=1
  alter vprober acmag=0
  alter iprober acmag=1
  ac dec 40 1k 1g
  let ti = i(vprobe)/(1 - i(vprobe))
  let tir = i(vprober)/(1 - i(vprober))
  let tv = {$vplot}.tv
  let tvr = {$vplot}.tvr
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loopr = (tvr*tir - 1)/(tvr + tir + 2)
  let loop_db = db(loop)
  let loop_ph = 180/pi*cph(loop)
  let loopr_db = db(loopr)
  let loopr_ph = 180/pi*cph(loopr)
  meas ac ph_cross find loop_ph when loop_db=0
  meas ac ph_cross_reset find loopr_ph when loopr_db=0
  let pm = 180 + ph_cross
  let pm_reset = 180 + ph_cross_reset
  echo "pm_{$state}_deg = $&pm"
  echo "pm_reset_{$state}_deg = $&pm_reset"
  if pm < const.worst_pm
    let const.worst_pm = pm
  end
  if pm_reset < const.worst_pmr
    let const.worst_pmr = pm_reset
  end

  * curves for the datasheet, in state A
  if $pass = 1
    wrdata loop_gain.dat loop_db loop_ph loopr_db loopr_ph
  end
end

* the rows hold the worse state
echo "pm_deg = $&const.worst_pm"
echo "pm_reset_deg = $&const.worst_pmr"
.endc
.end
