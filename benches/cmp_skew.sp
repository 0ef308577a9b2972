cmp_skew: effective sampling delay of the PMOS and NMOS slices against the hold edge, on the core

.include ../spice/core.spice
.include ../build/netlist/cmp_p_wired.spice
.include ../build/netlist/cmp_n_wired.spice
.include ../build/netlist/ladder.spice
.include ../build/netlist/clkgen.spice
.include sg13g2_stdcell.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.param lsb={(vrefp - vrefn) / 16}
.param slope={2 * 3.14159265 * 123.05e6 * (vrefp - vrefn) / 2}
.param tref=1.55n

* The drawn core's operating point fails at ss_cold with timestep too small. A 1 Tohm shunt on
* each node lets it converge and draws under 2 pA at any node.
.option rshunt=1e12

* CORE HARNESS
* The clock generator, the ladder and the eleven other slices around one core, as in the converter.
* Each core is placed at the top level beside its harness, because signoff maps the drawn core's
* inner nets only for an instance at the top.
* The input is held at vbase, or ramps at the slope of a full-scale 123.05 MHz tone from the start
* and passes vbase at tref, near the hold edge, so the track-and-hold lags it in steady state there.
.subckt harness vin vh trk trk_b cmpn cmpp tap6 tap7 tap8 tap9 t6 t7 t8 t9 vdd vss params: vbase=0.6 ramp=0
Vin vin_src 0 pwl(0 {vbase - ramp * slope * tref} {tref + 0.5n} {vbase + ramp * slope * 0.5n})
Rin vin_src vin 50
Vclock clock_src 0 pulse({vdd} 0 1.5n 125p 125p 1.875n 4n)
Rclock clock_src clk 50
Vrefp vrefp_src 0 {vrefp}
Rrefp vrefp_src vrefp 10
Vrefn vrefn_src 0 {vrefn}
Rrefn vrefn_src vrefn 10

Xclkgen clk trk trk_b cmpn cmpp enc_clk vdd vss clkgen
Xladder vrefp vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap9 tap10 tap11 tap12 tap13 tap14 tap15 vss ladder

Xslice1 vh tap1 cmpp t1 t1_b vdd vss cmp_p_wired
Xslice2 vh tap2 cmpp t2 t2_b vdd vss cmp_p_wired
Xslice3 vh tap3 cmpp t3 t3_b vdd vss cmp_p_wired
Xslice4 vh tap4 cmpp t4 t4_b vdd vss cmp_p_wired
Xslice5 vh tap5 cmpp t5 t5_b vdd vss cmp_p_wired
Xslice10 vh tap10 cmpn t10 t10_b vdd vss cmp_n_wired
Xslice11 vh tap11 cmpn t11 t11_b vdd vss cmp_n_wired
Xslice12 vh tap12 cmpn t12 t12_b vdd vss cmp_n_wired
Xslice13 vh tap13 cmpn t13 t13_b vdd vss cmp_n_wired
Xslice14 vh tap14 cmpn t14 t14_b vdd vss cmp_n_wired
Xslice15 vh tap15 cmpn t15 t15_b vdd vss cmp_n_wired

* ENCODER INPUT BUFFERS ON THE CORE SLICES
Xbuf6 t6_buf t6 vdd vss sg13g2_buf_1
Xbuf7 t7_buf t7 vdd vss sg13g2_buf_1
Xbuf8 t8_buf t8 vdd vss sg13g2_buf_1
Xbuf9 t9_buf t9 vdd vss sg13g2_buf_1

* ESTIMATED WIRE LOADS OUTSIDE THE CORE
Xwire_vh vh vss cparasitic c=60f
Xwire_cmpn cmpn vss cparasitic c=40f
Xwire_cmpp cmpp vss cparasitic c=35f
.ends

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0

* CASES
* Slice 7 (PMOS, 0.5625 V) and slice 8 (NMOS, 0.6 V), each held and on the ramp.
.param level_p={vrefn + 7 * lsb} level_n={vrefn + 8 * lsb}
.param base1={level_p} base2={level_p} base3={level_n} base4={level_n}
.csparam level_p={level_p} level_n={level_n} slope={slope} tref={tref}
Xs1 vin_1 vh_1 trk_1 trk_b_1 cmpn_1 cmpp_1 tap6_1 tap7_1 tap8_1 tap9_1 t6_1 t7_1 t8_1 t9_1 vdd vss harness vbase={base1} ramp=0
Xcore1 vin_1 vh_1 trk_1 trk_b_1 cmpn_1 cmpp_1 tap6_1 tap7_1 tap8_1 tap9_1 t6_1 t7_1 t8_1 t9_1 vdd vss core
Xs2 vin_2 vh_2 trk_2 trk_b_2 cmpn_2 cmpp_2 tap6_2 tap7_2 tap8_2 tap9_2 t6_2 t7_2 t8_2 t9_2 vdd vss harness vbase={base2} ramp=1
Xcore2 vin_2 vh_2 trk_2 trk_b_2 cmpn_2 cmpp_2 tap6_2 tap7_2 tap8_2 tap9_2 t6_2 t7_2 t8_2 t9_2 vdd vss core
Xs3 vin_3 vh_3 trk_3 trk_b_3 cmpn_3 cmpp_3 tap6_3 tap7_3 tap8_3 tap9_3 t6_3 t7_3 t8_3 t9_3 vdd vss harness vbase={base3} ramp=0
Xcore3 vin_3 vh_3 trk_3 trk_b_3 cmpn_3 cmpp_3 tap6_3 tap7_3 tap8_3 tap9_3 t6_3 t7_3 t8_3 t9_3 vdd vss core
Xs4 vin_4 vh_4 trk_4 trk_b_4 cmpn_4 cmpp_4 tap6_4 tap7_4 tap8_4 tap9_4 t6_4 t7_4 t8_4 t9_4 vdd vss harness vbase={base4} ramp=1
Xcore4 vin_4 vh_4 trk_4 trk_b_4 cmpn_4 cmpp_4 tap6_4 tap7_4 tap8_4 tap9_4 t6_4 t7_4 t8_4 t9_4 vdd vss core

* START STATE
* The boost capacitor starts charged to vdd, as every hold leaves it, so the first hold is a valid
* sample. Every latch starts with q low.
.ic v(xcore1.xth.top)={base1 + vdd} v(xcore1.xth.bot)={base1}
.ic v(xcore2.xth.top)={base2 - slope * tref + vdd} v(xcore2.xth.bot)={base2 - slope * tref}
.ic v(xcore3.xth.top)={base3 + vdd} v(xcore3.xth.bot)={base3}
.ic v(xcore4.xth.top)={base4 - slope * tref + vdd} v(xcore4.xth.bot)={base4 - slope * tref}
.ic v(t7_1)=0 v(xcore1.t7_b)={vdd} v(t7_2)=0 v(xcore2.t7_b)={vdd}
.ic v(t8_3)=0 v(xcore3.t8_b)={vdd} v(t8_4)=0 v(xcore4.t8_b)={vdd}

.control
set num_threads=1
* Whole net names, because signoff maps the drawn core's inner nets only where they are written out.
set outputs_a = ( xcore1.xslice7.oa xcore2.xslice7.oa xcore3.xslice8.oa xcore4.xslice8.oa )
set outputs_b = ( xcore1.xslice7.ob xcore2.xslice7.ob xcore3.xslice8.ob xcore4.xslice8.ob )
set clocks = ( cmpp_1 cmpp_2 cmpn_3 cmpn_4 )
set edges = ( fall fall rise rise )
let levels = vector(4)
let levels[0] = level_p
let levels[1] = level_p
let levels[2] = level_n
let levels[3] = level_n
* The searches start near the trip points found at tt, which lie about 2 mV above
* the tap held and 20 mV above it on the ramp.
let start = vector(4)
let start[0] = 0.002
let start[1] = 0.02
let start[2] = 0.002
let start[3] = 0.02
let step = vector(4)
let step[0] = 0.0005
let step[1] = 0.004
let step[2] = 0.0005
let step[3] = 0.004
let point = levels + start
let last_point = levels * 0
let last_metric = vector(4) * 0
let read_delay = vector(4) * 0
let hold = vector(4) * 0

* TRIP POINTS BY THE SECANT METHOD
* The metric is ob - oa of the slice under test a fixed time after its clock, the time at which
* the common mode of oa and ob had moved a quarter of the supply in the first run. It has the sign
* of the decision and is close to linear within tens of millivolts of the trip point, so the search
* needs four or five transients where bisection needs ten.
let run = 0
let settled = 0
while run lt 5 and settled = 0
  if run ge 0
    foreach s 1 2 3 4
      let index = $s - 1
      let value = point[index]
      alterparam base{$s} = $&value
    end
    reset
  end
  tran 10p 3.6n
  let half = v(vdd)[0] / 2
  let quarter = v(vdd)[0] / 4
  let metrics = vector(4) * 0
  foreach s 1 2 3 4
    let index = $s - 1
    let t_clock = -1
    let t_read = -1
    meas tran t_clock when v($clocks[$s])=$&half $edges[$s]=1 td=1n
    if run = 0
      let t_hold = -1
      meas tran t_hold when v(trk_b_{$s})=$&half rise=1 td=1n
      let hold[index] = t_hold
      if $s lt 3
        let common = (v($outputs_a[$s]) + v($outputs_b[$s])) / 2
      else
        let common = v(vdd)[0] - (v($outputs_a[$s]) + v($outputs_b[$s])) / 2
      end
      meas tran t_read when common=$&quarter rise=1 td=$&t_clock
      let read_delay[index] = 2 * (t_read - t_clock)
    end
    let t_metric = t_clock + read_delay[index]
    let spread = v($outputs_b[$s]) - v($outputs_a[$s])
    let metric = 0
    meas tran metric find spread at=$&t_metric
    let metrics[index] = metric
  end
  if run = 0
    let next = point + step
  else
    let next = point - metrics * (point - last_point) / (metrics - last_metric)
  end
  let last_point = point * 1
  let last_metric = metrics * 1
  let point = next * 1
  let run = run + 1
  if run gt 1 and vecmax(abs(point - last_point)) lt 1e-4
    let settled = 1
  end
end
let last_step_mv = abs(point - last_point) * 1000
print last_step_mv

* FIGURES
* A search whose last step is above 0.1 mV (0.4 ps), or a time that was not found, gives no figure.
let closed = 1
foreach s 1 2 3 4
  let index = $s - 1
  if abs(point[index] - last_point[index]) gt 1e-4 or read_delay[index] le 0 or hold[index] le 0
    let closed = 0
  end
end
if closed gt 0
  let delay_p_ps = ((point[0] - point[1]) / slope + tref - hold[1]) * 1e12
  let delay_n_ps = ((point[2] - point[3]) / slope + tref - hold[3]) * 1e12
  let skew_ps = delay_p_ps - delay_n_ps
  let trip_p_mv = (point[0] - level_p) * 1000
  let trip_n_mv = (point[2] - level_n) * 1000
  echo delay_p_ps = $&delay_p_ps
  echo delay_n_ps = $&delay_n_ps
  echo skew_ps = $&skew_ps
  echo trip_p_mv = $&trip_p_mv
  echo trip_n_mv = $&trip_n_mv
else
  echo cmp_skew: a search did not settle and no figures are printed
end
.endc
.end
