model trip points: the fifteen slices' trip points by bisection in one run

.include @header@
.include @netlist@
.include @stdcells@
.option rshunt=1e12
.param lsb={(vrefp - vrefn) / 16}
.param rtap=400
@levels@

* CORE HARNESSES
* Each core holds its track-and-hold in hold and takes vh from a stiff source, as the decide runs
* do. Each tap comes through 400 ohm, near the ladder's own impedance at taps 6 to 9, and the core's
* segments join the taps, so the control section solves for the source levels that give the taps it
* wants. The middle core searches slices 7 and 8 with vh between their taps, so neither input is
* more than half an LSB from its threshold, and the low and high cores search slices 6 and 9 at
* their own thresholds. The other slice on the same clock keeps 50 mV on its own side, and the
* other group is held in reset. The middle core comes first, so it draws the same mismatch as the
* decide runs' core.
Xcore_mid mid_vin mid_vh mid_trk mid_trk_b cmpn cmpp mid_tap6 mid_tap7 mid_tap8 mid_tap9 mid_t6 mid_t7 mid_t8 mid_t9 vdd vss core
Vmid mid_src 0 {vmid}
Rmid_vh mid_src mid_vh 5
Rmid_vin mid_src mid_vin 50
Rmid_trk mid_trk vss 50
Rmid_trk_b mid_trk_b vdd 50
Vmid6 mid6_src 0 {mid6}
Rmid6 mid6_src mid_tap6 {rtap}
Vmid7 mid7_src 0 {mid7}
Rmid7 mid7_src mid_tap7 {rtap}
Vmid8 mid8_src 0 {mid8}
Rmid8 mid8_src mid_tap8 {rtap}
Vmid9 mid9_src 0 {mid9}
Rmid9 mid9_src mid_tap9 {rtap}

Xcore_low low_vin low_vh low_trk low_trk_b vss cmpp low_tap6 low_tap7 low_tap8 low_tap9 low_t6 low_t7 low_t8 low_t9 vdd vss core
Vlow low_src 0 {vlow}
Rlow_vh low_src low_vh 5
Rlow_vin low_src low_vin 50
Rlow_trk low_trk vss 50
Rlow_trk_b low_trk_b vdd 50
Vlow6 low6_src 0 {low6}
Rlow6 low6_src low_tap6 {rtap}
Vlow7 low7_src 0 {low7}
Rlow7 low7_src low_tap7 {rtap}
Vlow8 low8_src 0 {low8}
Rlow8 low8_src low_tap8 {rtap}
Vlow9 low9_src 0 {low9}
Rlow9 low9_src low_tap9 {rtap}

Xcore_high high_vin high_vh high_trk high_trk_b cmpn vdd high_tap6 high_tap7 high_tap8 high_tap9 high_t6 high_t7 high_t8 high_t9 vdd vss core
Vhigh high_src 0 {vhigh}
Rhigh_vh high_src high_vh 5
Rhigh_vin high_src high_vin 50
Rhigh_trk high_trk vss 50
Rhigh_trk_b high_trk_b vdd 50
Vhigh6 high6_src 0 {high6}
Rhigh6 high6_src high_tap6 {rtap}
Vhigh7 high7_src 0 {high7}
Rhigh7 high7_src high_tap7 {rtap}
Vhigh8 high8_src 0 {high8}
Rhigh8 high8_src high_tap8 {rtap}
Vhigh9 high9_src 0 {high9}
Rhigh9 high9_src high_tap9 {rtap}

* SUPPLIES AND CLOCK
* The bench clock falls once, so the comparators leave reset once in each transient.
Vdd vdd 0 {vdd}
Vss vss 0 0
Vclock clock_src 0 pulse({vdd} 0 0.1n 125p 125p 20n 40n)
Rclock clock_src clk 50
Xclkgen clk trk trk_b cmpn cmpp enc_clk vdd vss clkgen
Xwire_cmpn cmpn vss cparasitic c=40f
Xwire_cmpp cmpp vss cparasitic c=35f
Xload_trk trk vss cparasitic c=15f
Xload_trk_b trk_b vss cparasitic c=40f
Xload_enc_clk enc_clk vss cparasitic c=20f

* SLICE HARNESSES
* As in the offset benches: the hold node is a cap_cmim of Ch's size driven through 50 ohm, and the
* tap comes through four rppd segments (about 400 ohm) with 0.5 pF of cap_cmim.
.subckt harness_p clock vin_src tap_src vdd vss
Rin vin_src vh 50
Xch vh vss cap_cmim w=31.5e-6 l=31.5e-6 m=1
Xr1 tap_src t1 vss rppd w=4e-6 l=1.3e-6 b=0 m=1
Xr2 t1 t2 vss rppd w=4e-6 l=1.3e-6 b=0 m=1
Xr3 t2 t3 vss rppd w=4e-6 l=1.3e-6 b=0 m=1
Xr4 t3 tap vss rppd w=4e-6 l=1.3e-6 b=0 m=1
Xct tap vss cap_cmim w=18e-6 l=18e-6 m=1
Xdut vh tap clock q qb vdd vss cmp_p_wired
Xbq q_buf q vdd vss sg13g2_buf_1
Xbqb qb_buf qb vdd vss sg13g2_buf_1
.ends

.subckt harness_n clock vin_src tap_src vdd vss
Rin vin_src vh 50
Xch vh vss cap_cmim w=31.5e-6 l=31.5e-6 m=1
Xr1 tap_src t1 vss rppd w=4e-6 l=1.3e-6 b=0 m=1
Xr2 t1 t2 vss rppd w=4e-6 l=1.3e-6 b=0 m=1
Xr3 t2 t3 vss rppd w=4e-6 l=1.3e-6 b=0 m=1
Xr4 t3 tap vss rppd w=4e-6 l=1.3e-6 b=0 m=1
Xct tap vss cap_cmim w=18e-6 l=18e-6 m=1
Xdut vh tap clock q qb vdd vss cmp_n_wired
Xbq q_buf q vdd vss sg13g2_buf_1
Xbqb qb_buf qb vdd vss sg13g2_buf_1
.ends

Vin1 in1 0 {vin1}
Vref1 ref1_src 0 {ref1}
Xs1 cmpp in1 ref1_src vdd vss harness_p
Vin2 in2 0 {vin2}
Vref2 ref2_src 0 {ref2}
Xs2 cmpp in2 ref2_src vdd vss harness_p
Vin3 in3 0 {vin3}
Vref3 ref3_src 0 {ref3}
Xs3 cmpp in3 ref3_src vdd vss harness_p
Vin4 in4 0 {vin4}
Vref4 ref4_src 0 {ref4}
Xs4 cmpp in4 ref4_src vdd vss harness_p
Vin5 in5 0 {vin5}
Vref5 ref5_src 0 {ref5}
Xs5 cmpp in5 ref5_src vdd vss harness_p
Vin10 in10 0 {vin10}
Vref10 ref10_src 0 {ref10}
Xs10 cmpn in10 ref10_src vdd vss harness_n
Vin11 in11 0 {vin11}
Vref11 ref11_src 0 {ref11}
Xs11 cmpn in11 ref11_src vdd vss harness_n
Vin12 in12 0 {vin12}
Vref12 ref12_src 0 {ref12}
Xs12 cmpn in12 ref12_src vdd vss harness_n
Vin13 in13 0 {vin13}
Vref13 ref13_src 0 {ref13}
Xs13 cmpn in13 ref13_src vdd vss harness_n
Vin14 in14 0 {vin14}
Vref14 ref14_src 0 {ref14}
Xs14 cmpn in14 ref14_src vdd vss harness_n
Vin15 in15 0 {vin15}
Vref15 ref15_src 0 {ref15}
Xs15 cmpn in15 ref15_src vdd vss harness_n

* SR LATCH START STATE
* Every decision starts from an operating point with q low, as in the offset benches, because an
* operating point found after alter would otherwise start from the last decision's state.
.ic v(xs1.q)=0 v(xs2.q)=0 v(xs3.q)=0 v(xs4.q)=0 v(xs5.q)=0 v(xs10.q)=0 v(xs11.q)=0 v(xs12.q)=0
.ic v(xs13.q)=0 v(xs14.q)=0 v(xs15.q)=0 v(low_t6)=0 v(mid_t7)=0 v(mid_t8)=0 v(high_t9)=0
.ic v(xs1.qb)={vdd} v(xs2.qb)={vdd} v(xs3.qb)={vdd} v(xs4.qb)={vdd} v(xs5.qb)={vdd} v(xs10.qb)={vdd}
.ic v(xs11.qb)={vdd} v(xs12.qb)={vdd} v(xs13.qb)={vdd} v(xs14.qb)={vdd} v(xs15.qb)={vdd}
.ic v(xcore_low.t6_b)={vdd} v(xcore_mid.t7_b)={vdd} v(xcore_mid.t8_b)={vdd} v(xcore_high.t9_b)={vdd}

* LADDER
* A ladder of its own gives the taps with this sample's resistor mismatch. Taps 6 to 9 are joined
* by segments of the core's size, because the core's own segments are driven above.
Vrefp vrefp_src 0 {vrefp}
Rrefp vrefp_src vrefp 10
Vrefn vrefn_src 0 {vrefn}
Rrefn vrefn_src vrefn 10
Xladder vrefp vrefn lad1 lad2 lad3 lad4 lad5 lad6 lad9 lad10 lad11 lad12 lad13 lad14 lad15 vss ladder
Xsegment7 lad7 lad6 vss rppd w=4e-6 l=1.3e-6 m=1 b=0
Xsegment8 lad8 lad7 vss rppd w=4e-6 l=1.3e-6 m=1 b=0
Xsegment9 lad9 lad8 vss rppd w=4e-6 l=1.3e-6 m=1 b=0

.control
set num_threads=1
save vdd cmpp cmpn
save lad1 lad2 lad3 lad4 lad5 lad6 lad7 lad8 lad9 lad10 lad11 lad12 lad13 lad14 lad15
save xs1.xdut.oa xs1.xdut.ob xs2.xdut.oa xs2.xdut.ob xs3.xdut.oa xs3.xdut.ob xs4.xdut.oa xs4.xdut.ob
save xs5.xdut.oa xs5.xdut.ob xs10.xdut.oa xs10.xdut.ob xs11.xdut.oa xs11.xdut.ob xs12.xdut.oa xs12.xdut.ob
save xs13.xdut.oa xs13.xdut.ob xs14.xdut.oa xs14.xdut.ob xs15.xdut.oa xs15.xdut.ob
save xcore_low.xslice6@sep@oa xcore_low.xslice6@sep@ob xcore_mid.xslice7@sep@oa xcore_mid.xslice7@sep@ob
save xcore_mid.xslice8@sep@oa xcore_mid.xslice8@sep@ob xcore_high.xslice9@sep@oa xcore_high.xslice9@sep@ob
save low_vh low_tap6 low_tap7 low_tap8 low_tap9 mid_vh mid_tap6 mid_tap7 mid_tap8 mid_tap9
save high_vh high_tap6 high_tap7 high_tap8 high_tap9
set slices = ( 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 )
set outputs_a = ( xs1.xdut.oa xs2.xdut.oa xs3.xdut.oa xs4.xdut.oa xs5.xdut.oa xcore_low.xslice6@sep@oa xcore_mid.xslice7@sep@oa xcore_mid.xslice8@sep@oa xcore_high.xslice9@sep@oa xs10.xdut.oa xs11.xdut.oa xs12.xdut.oa xs13.xdut.oa xs14.xdut.oa xs15.xdut.oa )
set outputs_b = ( xs1.xdut.ob xs2.xdut.ob xs3.xdut.ob xs4.xdut.ob xs5.xdut.ob xcore_low.xslice6@sep@ob xcore_mid.xslice7@sep@ob xcore_mid.xslice8@sep@ob xcore_high.xslice9@sep@ob xs10.xdut.ob xs11.xdut.ob xs12.xdut.ob xs13.xdut.ob xs14.xdut.ob xs15.xdut.ob )

* Vectors made before the first analysis stay in reach after every later one.
let g = 1 / tap_ohm
let segments = vector(9)
let ladder = vector(15)
let span = @span@
let steps = @steps@
let lo = vector(15) * 0 - span
let hi = vector(15) * 0 + span
let target = vector(15) * 0
let applied = vector(15) * 0
let decided = vector(15) * 0
let wanted = vector(12)
let read_delay = @read_delay@
let t_stop = 3.5n
let t_read = 0
let step = 0

* TAP SEGMENTS
* One operating point with the core taps apart gives each core's three segment conductances from
* the currents that its tap sources deliver.
foreach core mid low high
  alter v{$core}6 dc = 0.50
  alter v{$core}7 dc = 0.55
  alter v{$core}8 dc = 0.60
  alter v{$core}9 dc = 0.65
end
op
let base = 0
foreach core mid low high
  let t6 = v({$core}_tap6)
  let t7 = v({$core}_tap7)
  let t8 = v({$core}_tap8)
  let t9 = v({$core}_tap9)
  let h67 = g * (0.50 - t6) / (t6 - t7)
  let h89 = g * (0.65 - t9) / (t9 - t8)
  let h78 = (g * (0.55 - t7) - h67 * (t7 - t6)) / (t7 - t8)
  let segments[base] = h67
  let segments[base + 1] = h78
  let segments[base + 2] = h89
  let base = base + 3
end
foreach k $slices
  let ladder[$k - 1] = v(lad{$k})
end
let segment_ohm = 1 / segments
print segment_ohm

* BISECTION
* Sources are moved with alter, so the circuit is never parsed again and keeps its mismatch. Every
* slice moves its own input across its own bracket in each transient. A decision is the sign
* of ob - oa a fixed time after the clock, where the latch has left its integration. The brackets
* are kept in measured vh - tap, because the core taps land where the segment solve puts them.
while step lt steps

* Outer slices: the tap stays at its level and vh moves.
  foreach k 1 2 3 4 5 10 11 12 13 14 15
    let value = ref{$k} + target[$k - 1]
    alter vin{$k} dc = $&value
  end

* Core slices: the taps move, and the sources come from the segment solve.
  let wanted[0] = centre_mid + 0.05
  let wanted[1] = centre_mid - target[6]
  let wanted[2] = centre_mid - target[7]
  let wanted[3] = centre_mid - 0.05
  let wanted[4] = centre_low - target[5]
  let wanted[5] = centre_low - 0.05
  let wanted[6] = centre_low
  let wanted[7] = centre_low
  let wanted[8] = centre_high
  let wanted[9] = centre_high
  let wanted[10] = centre_high + 0.05
  let wanted[11] = centre_high - target[8]
  let base = 0
  foreach core mid low high
    let a = wanted[base + 0]
    let b = wanted[base + 1]
    let c = wanted[base + 2]
    let d = wanted[base + 3]
    let h67 = segments[3 * (base / 4)]
    let h78 = segments[3 * (base / 4) + 1]
    let h89 = segments[3 * (base / 4) + 2]
    let value = a + (h67 * (a - b)) / g
    alter v{$core}6 dc = $&value
    let value = b + (h67 * (b - a) + h78 * (b - c)) / g
    alter v{$core}7 dc = $&value
    let value = c + (h78 * (c - b) + h89 * (c - d)) / g
    alter v{$core}8 dc = $&value
    let value = d + (h89 * (d - c)) / g
    alter v{$core}9 dc = $&value
    let base = base + 4
  end
  tran 20p $&t_stop

* The first transient runs long enough to find the clocks and to check the early reading.
  let half = vdd[0] / 2
  if step eq 0
    meas tran t_cmpp when v(cmpp)=$&half fall=1
    meas tran t_cmpn when v(cmpn)=$&half rise=1
    let t_read = max(t_cmpp, t_cmpn) + read_delay
    set late = 0
    foreach k $slices
      let index = $k - 1
      let spread = v($outputs_b[$k]) - v($outputs_a[$k])
      meas tran early find spread at=$&t_read
      let last = length(spread) - 1
      let same = (early gt 0) eq (spread[last] gt 0)
      if same eq 0
        set late = 1
      end
    end
    if $late eq 1
      echo trip_early_reading_differs = 1
    end
    let t_stop = t_read
  end

  foreach k $slices
    let index = $k - 1
    let spread = v($outputs_b[$k]) - v($outputs_a[$k])
    let last = length(spread) - 1
    let decided[index] = spread[last] gt 0
  end
  foreach k 1 2 3 4 5 10 11 12 13 14 15
    let applied[$k - 1] = target[$k - 1]
  end
  let applied[5] = v(low_vh)[0] - v(low_tap6)[0]
  let applied[6] = v(mid_vh)[0] - v(mid_tap7)[0]
  let applied[7] = v(mid_vh)[0] - v(mid_tap8)[0]
  let applied[8] = v(high_vh)[0] - v(high_tap9)[0]
  let hi = decided * applied + (1 - decided) * hi
  let lo = decided * lo + (1 - decided) * applied
  let target = (lo + hi) / 2
  let step = step + 1
end

* FIGURES
* Each trip point is the ladder's own tap plus the slice's offset. One at the edge of its bracket
* is no measurement, and the script that reads these lines refuses it.
let offset_mv = target * 1000
let width_uv = (hi - lo) * 1e6
foreach k $slices
  let value = ladder[$k - 1]
  echo ladder_$k = $&value
  let value = target[$k - 1]
  echo offset_$k = $&value
  let value = hi[$k - 1] - lo[$k - 1]
  echo bracket_$k = $&value
end
echo trip_read_ns = $&t_stop
.endc
.end
