cmp_decide: comparator decision time at 1 mV from each slice's own trip point, on the core's slices

.include ../spice/core.spice
.include ../build/netlist/ladder.spice
.include ../build/netlist/clkgen.spice
.include sg13g2_stdcell.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.param lsb={(vrefp - vrefn) / 16}

* Five cores with their latches make the operating point after alterparam and reset fail at tt
* and ss_cold, through every stepping method. A 1 Tohm shunt on each node lets it converge and draws
* under 1.5 pA at any node.
.option rshunt=1e12

* CORE HARNESS
* One core with its clock generator, its own ladder for the eleven other slices, and the four
* core taps each driven through four rppd segments (about 400 ohm) with 0.5 pF of cap_cmim, as a
* mid-ladder tap is. The slice under test is moved to another threshold through its tap source.
.subckt tap_source tap vss params: level=0.6
Vtap tap_src 0 {level}
Xr1 tap_src t1 vss rppd w=4e-6 l=1.3e-6 b=0 m=1
Xr2 t1 t2 vss rppd w=4e-6 l=1.3e-6 b=0 m=1
Xr3 t2 t3 vss rppd w=4e-6 l=1.3e-6 b=0 m=1
Xr4 t3 tap vss rppd w=4e-6 l=1.3e-6 b=0 m=1
Xct tap vss cap_cmim w=18e-6 l=18e-6 m=1
.ends

.subckt harness vdd vss params: vin=0.6 vpre=0.6 tap6=0.525 tap7=0.5625 tap8=0.6 tap9=0.6375
* The first hold takes vpre, so the latch holds the opposite decision when the second hold takes vin.
Vin vin_src 0 pwl(0 {vpre} 4.2n {vpre} 4.3n {vin})
Rin vin_src vin 50
Vclock clock_src 0 pulse({vdd} 0 2n 125p 125p 1.875n 4n)
Rclock clock_src clk 50
Vrefp vrefp_src 0 {vrefp}
Rrefp vrefp_src vrefp 10
Vrefn vrefn_src 0 {vrefn}
Rrefn vrefn_src vrefn 10

Xclkgen clk trk trk_b cmpn cmpp enc_clk vdd vss clkgen
Xladder vrefp vrefn tap1 tap2 tap3 tap4 tap5 ladder6 ladder9 tap10 tap11 tap12 tap13 tap14 tap15 vss ladder
Xtap6 tap6 vss tap_source level={tap6}
Xtap7 tap7 vss tap_source level={tap7}
Xtap8 tap8 vss tap_source level={tap8}
Xtap9 tap9 vss tap_source level={tap9}
Xcore vin vh trk trk_b cmpn cmpp tap6 tap7 tap8 tap9 t6 t7 t8 t9 vdd vss core

Xslice1 vh tap1 cmpp t1 t1_b vdd vss cmp_p
Xslice2 vh tap2 cmpp t2 t2_b vdd vss cmp_p
Xslice3 vh tap3 cmpp t3 t3_b vdd vss cmp_p
Xslice4 vh tap4 cmpp t4 t4_b vdd vss cmp_p
Xslice5 vh tap5 cmpp t5 t5_b vdd vss cmp_p
Xslice10 vh tap10 cmpn t10 t10_b vdd vss cmp_n
Xslice11 vh tap11 cmpn t11 t11_b vdd vss cmp_n
Xslice12 vh tap12 cmpn t12 t12_b vdd vss cmp_n
Xslice13 vh tap13 cmpn t13 t13_b vdd vss cmp_n
Xslice14 vh tap14 cmpn t14 t14_b vdd vss cmp_n
Xslice15 vh tap15 cmpn t15 t15_b vdd vss cmp_n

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
* 0.3375 and 0.525 V on slice 6, 0.5625 V on slice 7, 0.6 V on slice 8 and 0.8625 V on slice 9.
.param level1={vrefn + 1 * lsb} vin1={level1} vpre1={level1}
.param level2={vrefn + 6 * lsb} vin2={level2} vpre2={level2}
.param level3={vrefn + 7 * lsb} vin3={level3} vpre3={level3}
.param level4={vrefn + 8 * lsb} vin4={level4} vpre4={level4}
.param level5={vrefn + 15 * lsb} vin5={level5} vpre5={level5}
.csparam level1={level1} level2={level2} level3={level3} level4={level4} level5={level5}
.param nominal6={vrefn + 6 * lsb} nominal7={vrefn + 7 * lsb} nominal8={vrefn + 8 * lsb} nominal9={vrefn + 9 * lsb}
Xs1 vdd vss harness vin={vin1} vpre={vpre1} tap6={level1} tap7={nominal7} tap8={nominal8} tap9={nominal9}
Xs2 vdd vss harness vin={vin2} vpre={vpre2} tap6={level2} tap7={nominal7} tap8={nominal8} tap9={nominal9}
Xs3 vdd vss harness vin={vin3} vpre={vpre3} tap6={nominal6} tap7={level3} tap8={nominal8} tap9={nominal9}
Xs4 vdd vss harness vin={vin4} vpre={vpre4} tap6={nominal6} tap7={nominal7} tap8={level4} tap9={nominal9}
Xs5 vdd vss harness vin={vin5} vpre={vpre5} tap6={nominal6} tap7={nominal7} tap8={nominal8} tap9={level5}

.control
set num_threads=1
save vdd xs1.t6 xs2.t6 xs3.t7 xs4.t8 xs5.t9 xs1.xcore.t6_b xs2.xcore.t6_b xs3.xcore.t7_b xs4.xcore.t8_b xs5.xcore.t9_b
save xs1.cmpp xs2.cmpp xs3.cmpp xs4.cmpn xs5.cmpn

set outputs = ( xs1.t6 xs2.t6 xs3.t7 xs4.t8 xs5.t9 )
set complements = ( xs1.xcore.t6_b xs2.xcore.t6_b xs3.xcore.t7_b xs4.xcore.t8_b xs5.xcore.t9_b )
set clocks = ( xs1.cmpp xs2.cmpp xs3.cmpp xs4.cmpn xs5.cmpn )
set edges = ( fall fall fall rise rise )
let taps = vector(5)
let taps[0] = level1
let taps[1] = level2
let taps[2] = level3
let taps[3] = level4
let taps[4] = level5
let span = 0.03
let steps = 11
let lo = vector(5)
let hi = vector(5)
let mid = vector(5)
let decided = vector(5)
let worst = -1
let right_count = 0
let edge_count = 0

* TRIP POINTS
* All five cases bisect together, one transient per step, read on the second decision. The first
* sample starts from the operating point, where the boost capacitor has not been charged in hold.
* The first step runs at the tap level.
let step = 0
while step lt steps
  if step gt 0
    foreach s 1 2 3 4 5
      let index = $s - 1
      let value = mid[index]
      alterparam vin{$s} = $&value
      alterparam vpre{$s} = $&value
    end
    reset
  end
  tran 5p 9.5n
  let half = vdd[0] / 2
  foreach s 1 2 3 4 5
    let index = $s - 1
    let last = length({$outputs[$s]}) - 1
    let decided[index] = {$outputs[$s]}[last] gt half
  end
  if step = 0
    let mid = taps * 1
    let lo = mid - span
    let hi = mid + span
  end
  let hi = decided * mid + (1 - decided) * hi
  let lo = decided * lo + (1 - decided) * mid
  let mid = (lo + hi) / 2
  let step = step + 1
end

* A trip point at the edge of the search range is no measurement.
foreach s 1 2 3 4 5
  let index = $s - 1
  if abs(mid[index] - taps[index]) gt span - 1e-4
    let edge_count = edge_count + 1
  end
end

* DECISIONS AT 1 MV FROM THE TRIP POINT
* The first hold, 10 mV on the other side, leaves the latch opposite to the expected decision, so a
* right decision in the second period always moves both outputs.
foreach sign 1 -1
  foreach s 1 2 3 4 5
    let index = $s - 1
    let value = mid[index] + $sign * 1e-3
    alterparam vin{$s} = $&value
    let value = mid[index] - $sign * 10e-3
    alterparam vpre{$s} = $&value
  end
  reset
  tran 5p 9.5n
  let half = vdd[0] / 2
  foreach s 1 2 3 4 5
    let index = $s - 1
    let last = length({$outputs[$s]}) - 1
    let q_end = {$outputs[$s]}[last]
    let right = 0
    if $sign gt 0
      let right = q_end gt half
    else
      let right = q_end lt half
    end
    let t_clock = -1
    let t_q = -1
    let t_qb = -1
    meas tran t_clock when {$clocks[$s]}=$&half $edges[$s]=1 td=5.5n
    if $sign gt 0
      meas tran t_q when {$outputs[$s]}=$&half rise=1 td=5.5n
      meas tran t_qb when {$complements[$s]}=$&half fall=1 td=5.5n
    else
      meas tran t_q when {$outputs[$s]}=$&half fall=1 td=5.5n
      meas tran t_qb when {$complements[$s]}=$&half rise=1 td=5.5n
    end
    if right gt 0 and t_clock gt 0 and t_q gt t_clock and t_qb gt t_clock
      let right_count = right_count + 1
      let t_case = (max(t_q, t_qb) - t_clock) * 1e9
      if t_case gt worst
        let worst = t_case
      end
      let trip_mv = (mid[index] - taps[index]) * 1000
      if $sign gt 0
        echo t_ns_{$s}_plus = $&t_case
        echo trip_mv_{$s} = $&trip_mv
      else
        echo t_ns_{$s}_minus = $&t_case
      end
    end
  end
end

* A wrong or missing decision in any case leaves the row without a figure.
if right_count = 10 and edge_count = 0
  echo t_ns = $&worst
end
.endc
.end
