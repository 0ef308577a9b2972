th_settle: track-and-hold settling after a full-scale step in hold

.include ../spice/core.spice
.include ../build/netlist/cmp_p_wired.spice
.include ../build/netlist/cmp_n_wired.spice
.include ../build/netlist/ladder.spice
.include ../build/netlist/clkgen.spice
.include sg13g2_stdcell.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
* A 1 Tohm shunt on every node lets the operating point converge with the boost nodes held only by
* off devices, as in the other hold-node benches.
.option rshunt=1e12

* The sparse solver finds the operating point at tt, where KLU falls back to a transient one.
.option sparse
.param vlow=0.3 vhigh=0.9
.csparam vlow={vlow} vhigh={vhigh}

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0

* CLOCKS FROM THE CLOCK GENERATOR
* The bench clock is high until 2 ns and rises again at 4 ns, 100 ps from 10 to 90 % through 50 ohm.
* It starts high, so the operating point is found in track with the comparators in reset.
Vclock clock_src 0 PULSE({vdd} 0 2n 125p 125p 1.875n 4n)
Rclock clock_src clk 50
Xclkgen clk trk trk_b cmpn cmpp enc_clk vdd vss clkgen

* INPUT
* Steps land in the hold phases at 6.5 ns and 10.5 ns, so the tracks ending near 10.2 ns and 14.2 ns
* see the rising and the falling full-scale step.
Vin vin_src 0 PWL(0 {vlow} 6.5n {vlow} 6.625n {vhigh} 10.5n {vhigh} 10.625n {vlow})
Rin vin_src vin 50

* DEVICE UNDER TEST
Xcore vin vh trk trk_b cmpn cmpp tap6 tap7 tap8 tap9 q6 q7 q8 q9 vdd vss core

* REFERENCE LADDER
Vrefp vrefp_src 0 {vrefp}
Vrefn vrefn_src 0 {vrefn}
Rrefp vrefp_src vrefp 50
Rrefn vrefn_src vrefn 50
Xladder vrefp vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap9 tap10 tap11 tap12 tap13 tap14 tap15 vss ladder

* HOLD NODE LOAD
Xcmp1 vh tap1 cmpp q1 qb1 vdd vss cmp_p_wired
Xcmp2 vh tap2 cmpp q2 qb2 vdd vss cmp_p_wired
Xcmp3 vh tap3 cmpp q3 qb3 vdd vss cmp_p_wired
Xcmp4 vh tap4 cmpp q4 qb4 vdd vss cmp_p_wired
Xcmp5 vh tap5 cmpp q5 qb5 vdd vss cmp_p_wired
Xcmp10 vh tap10 cmpn q10 qb10 vdd vss cmp_n_wired
Xcmp11 vh tap11 cmpn q11 qb11 vdd vss cmp_n_wired
Xcmp12 vh tap12 cmpn q12 qb12 vdd vss cmp_n_wired
Xcmp13 vh tap13 cmpn q13 qb13 vdd vss cmp_n_wired
Xcmp14 vh tap14 cmpn q14 qb14 vdd vss cmp_n_wired
Xcmp15 vh tap15 cmpn q15 qb15 vdd vss cmp_n_wired
* The core carries 30 fF of its own vh trunk. This is the rest, along the other eleven slices.
Cwire vh vss 60f

.control
set num_threads=1
save v(vin) v(vh) v(trk) v(trk_b) v(vdd) v(vss) v(xcore.xth.gate) v(xcore.xth.top) v(xcore.xth.bot) v(xcore.xth.pgate) v(xcore.xth.mid)
tran 5p 14.6n
let vcb = v(xcore.xth.top) - v(xcore.xth.bot)

* RISING STEP
let vg_rise = -1
let t90_rise = -1
meas tran vg_rise max v(xcore.xth.gate) from=9.0n to=10.0n
let level = 0.9 * vg_rise
meas tran t90_rise when v(xcore.xth.gate)=$&level fall=1 td=9.9n
let vh_rise = -1
if t90_rise > 0
  meas tran vh_rise find v(vh) at=$&t90_rise
end
let vcb_rise = -1
meas tran vcb_rise find vcb at=10.0n

* FALLING STEP
let vg_fall = -1
let t90_fall = -1
meas tran vg_fall max v(xcore.xth.gate) from=13.0n to=14.0n
let level = 0.9 * vg_fall
meas tran t90_fall when v(xcore.xth.gate)=$&level fall=1 td=13.9n
let vh_fall = -1
if t90_fall > 0
  meas tran vh_fall find v(vh) at=$&t90_fall
end
let vcb_fall = -1
meas tran vcb_fall find vcb at=14.0n

* DEVICE STRESS
* Every terminal pair of every device in th, except the switch's gate to bulk.
set hi = ( xcore.xth.gate xcore.xth.gate vin   xcore.xth.gate xcore.xth.gate xcore.xth.top trk_b    trk_b xcore.xth.bot xcore.xth.gate vin     xcore.xth.pgate xcore.xth.pgate trk       trk     xcore.xth.pgate vdd     xcore.xth.gate trk_b   xcore.xth.mid )
set lo = ( vin      vh       vh    xcore.xth.top  vdd      vdd     xcore.xth.bot  vss   vss     xcore.xth.bot  xcore.xth.bot xcore.xth.gate  xcore.xth.top   xcore.xth.pgate xcore.xth.bot xcore.xth.bot   xcore.xth.mid xcore.xth.mid  xcore.xth.mid vss )
let stress = 0
let k = 1
repeat 20
  let pair = vecmax(abs(v($hi[$&k]) - v($lo[$&k])))
  if pair > stress
    let stress = pair
  end
  let k = k + 1
end

* FIGURES
if vh_rise > 0 & vh_fall > 0 & vcb_rise > 0 & vcb_fall > 0
  let error_rise_mv = 1000 * (vh_rise - vhigh)
  let error_fall_mv = 1000 * (vh_fall - vlow)
  let error_mv = abs(error_rise_mv)
  if abs(error_fall_mv) > error_mv
    let error_mv = abs(error_fall_mv)
  end
  let vcb_v = vcb_rise
  if vcb_fall < vcb_v
    let vcb_v = vcb_fall
  end
  let stress_v = stress
  print error_mv error_rise_mv error_fall_mv vcb_v stress_v
else
  echo th_settle: a measure found nothing, no figures printed
end
.endc

.end
