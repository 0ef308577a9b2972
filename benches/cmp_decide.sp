cmp_decide: comparator decision time at 1 mV from each slice's own trip point under either history, on the core's slices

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
.param shift=0 level=0.6
.csparam lsb={lsb} reference_low={vrefn}

* The operating point after alterparam and reset fails at ss_cold with the SR latches set, because
* the hold switch hardly conducts before the boost capacitor has been charged and vh is left nearly
* floating. A 1 Tohm shunt on each node lets it converge and draws a few pA at most at any node.
.option rshunt=1e12

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0

* INPUT
* The control section moves the level in every hold phase. The 100 ps filter keeps the ideal buffer
* from stepping the 50 ohm source.
Vlevel level_src 0 {level}
Rsmooth level_src level_rc 1k
Csmooth level_rc 0 0.1p
Ebuffer input_src 0 level_rc 0 1
Rin input_src vin 50

* CLOCK AND REFERENCES
* The core's taps hang on a ladder of their own whose reference is moved by shift, so the four core
* taps keep their spacing and the real ladder's impedance while the tested slice sits at another
* threshold. The eleven other slices stay on a ladder at the nominal reference.
Vclock clock_src 0 pulse({vdd} 0 2n 125p 125p 1.875n 4n)
Rclock clock_src clk 50
Vrefp vrefp_src 0 {vrefp}
Rrefp vrefp_src vrefp 10
Vrefn vrefn_src 0 {vrefn}
Rrefn vrefn_src vrefn 10
Vmovedp movedp_src 0 {vrefp + shift}
Rmovedp movedp_src movedp 10
Vmovedn movedn_src 0 {vrefn + shift}
Rmovedn movedn_src movedn 10

* CONVERTER FRONT END
* One core with its clock generator and the other eleven slices on vh, as in dauflash_analog.
Xclkgen clk trk trk_b cmpn cmpp enc_clk vdd vss clkgen
Xcore vin vh trk trk_b cmpn cmpp tap6 tap7 tap8 tap9 t6 t7 t8 t9 vdd vss core
Xmoved movedp movedn moved1 moved2 moved3 moved4 moved5 tap6 tap9 moved10 moved11 moved12 moved13 moved14 moved15 vss ladder
Xladder vrefp vrefn tap1 tap2 tap3 tap4 tap5 ladder6 ladder9 tap10 tap11 tap12 tap13 tap14 tap15 vss ladder
Xladder_mid ladder6 ladder7 ladder8 ladder9 vss ladder_mid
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
Xwire_vin vin vss cparasitic c=20f
Xwire_tap6 tap6 vss cparasitic c=5f
Xwire_tap9 tap9 vss cparasitic c=5f

* LATCH START STATE
* Every SR latch starts in the state that the first input gives it.
.ic v(t1)={vdd * (level > vrefn + lsb)} v(t2)={vdd * (level > vrefn + 2 * lsb)}
.ic v(t3)={vdd * (level > vrefn + 3 * lsb)} v(t4)={vdd * (level > vrefn + 4 * lsb)}
.ic v(t5)={vdd * (level > vrefn + 5 * lsb)} v(t6)={vdd * (level > vrefn + shift + 6 * lsb)}
.ic v(t7)={vdd * (level > vrefn + shift + 7 * lsb)} v(t8)={vdd * (level > vrefn + shift + 8 * lsb)}
.ic v(t9)={vdd * (level > vrefn + shift + 9 * lsb)} v(t10)={vdd * (level > vrefn + 10 * lsb)}
.ic v(t11)={vdd * (level > vrefn + 11 * lsb)} v(t12)={vdd * (level > vrefn + 12 * lsb)}
.ic v(t13)={vdd * (level > vrefn + 13 * lsb)} v(t14)={vdd * (level > vrefn + 14 * lsb)}
.ic v(t15)={vdd * (level > vrefn + 15 * lsb)}

.control
set num_threads=1
save vdd vh cmpp cmpn t6 t7 t8 t9 xcore.t6_b xcore.t7_b xcore.t8_b xcore.t9_b
save xcore.xslice6.oa xcore.xslice6.ob xcore.xslice7.oa xcore.xslice7.ob
save xcore.xslice8.oa xcore.xslice8.ob xcore.xslice9.oa xcore.xslice9.ob

* CASES
* Slice 6 at 0.3375 V and 0.525 V, slice 7 at 0.5625 V, slice 8 at 0.6 V and slice 9 at 0.8625 V.
* Thresholds and ladder shifts are in LSB above vrefn.
set tags = ( "6_338" "6_525" "7_563" "8_600" "9_863" )
set thresholds = ( 1 6 7 8 15 )
set shifts = ( -5 0 0 0 6 )
* Whole net names, because signoff maps the drawn core's inner nets only where they are written out.
set outputs_a = ( xcore.xslice6.oa xcore.xslice6.oa xcore.xslice7.oa xcore.xslice8.oa xcore.xslice9.oa )
set outputs_b = ( xcore.xslice6.ob xcore.xslice6.ob xcore.xslice7.ob xcore.xslice8.ob xcore.xslice9.ob )
set outputs = ( t6 t6 t7 t8 t9 )
set complements = ( xcore.t6_b xcore.t6_b xcore.t7_b xcore.t8_b xcore.t9_b )
set clocks = ( cmpp cmpp cmpp cmpn cmpn )
set evaluate = ( fall fall fall rise rise )
set release = ( rise rise rise fall fall )
let unit = lsb
let base_level = reference_low
set unit = "$&unit"
set base_level = "$&base_level"
set worst = -1
set worst_memory = 0
set cases_right = 0
set start_offset = 0
set type_starts = ( 1 0 0 1 0 )
set late_above = 0
set late_below = 0

* SEQUENCE
* Each test sample follows a pre-sample 10 mV above (history above) or 10 mV below (history below)
* the trip point of its own history. The first sample only charges the boost capacitor, which the
* operating point leaves empty, and its decision differs too much from the others' to serve as a
* pre-sample. A search round is four samples (pre-sample above, test, pre-sample below, test). The
* first round tests at the threshold moved by the last case's trip point, which lies near this
* case's at the same corner. A verification block is eight samples (above: -1 mV, +1 mV, below:
* +1 mV, -1 mV, each after its own pre-sample). One transient runs a case and pauses 1 ns into
* every hold phase, where the finished sample before is measured and the input of the next one is
* set.
*
* The trip point comes from the latch's output difference (oa - ob) against vh at the comparator
* clock. The difference is read when the history's pre-sample has grown its own to a twentieth of
* the supply, where it is still linear in vh, so the zero of the line through two samples is where
* the decision turns. A block is taken when the line through its own two tests of each history puts
* the trip point within 0.05 mV of the one it tested from. Otherwise the next block tests from that
* line's zero.
foreach c 1 2 3 4 5
  if $type_starts[$c] eq 1
    set late_above = 0
    set late_below = 0
  end
  let shift_now = $shifts[$c] * $unit
  let threshold_now = $base_level + $thresholds[$c] * $unit
  let start_now = threshold_now + $start_offset
  let level_first = start_now + 10m
  set start_text = "$&start_now"
  set threshold_text = "$&threshold_now"
  alterparam shift = $&shift_now
  alterparam level = $&level_first
  reset
  delete all
  let rounds_max = 3
  let blocks_max = 3
  let samples_max = 1 + 4 * rounds_max + 8 * blocks_max + 1
  let sample = 1
  while sample le samples_max
    let t_stop = 2n + (sample - 1) * 4n + 1n
    stop when time = $&t_stop
    let sample = sample + 1
  end
  tran 20p 156n

* STATE OF THE CASE
* Vectors live in this transient's plot, so they are made after it has started.
  let threshold = $threshold_text
  let trip_above = $start_text
  let trip_below = $start_text
  let next_above = $start_text
  let next_below = $start_text
  let delay_above = 0
  let delay_below = 0
  let pre_difference = 0
  let pre_hold = 0
  let level_next = trip_above + 10m
  let level_now = trip_above + 10m
  let level_done = trip_above + 10m
  let search_failures = 0
  let rounds = 0
  let move_above = 1
  let move_below = 1
  let block_start = 1000
  let search_above = 0
  let search_below = 0
  let accepted = 0
  let finished = 0
  let blocks = 0
  let check_above = 1
  let check_below = 1
* Slots 0 to 3: above -1 mV, above +1 mV, below +1 mV, below -1 mV.
  let difference_slot = vector(4)
  let hold_slot = vector(4)
  let level_slot = vector(4)
  let t_edge = vector(4)
  let t_resolved = vector(4)
  let t_outputs = vector(4)
  let right = vector(4) * 0

  let sample = 1
  while finished eq 0 and sample le samples_max
    let half = vdd[0] / 2
    let reference = vdd[0] / 20

* MEASURE THE FINISHED SAMPLE
    let done = sample - 1
    let role = 0
    if done ge 2
      let role = 11 + done - 2 - 4 * floor((done - 2) / 4)
    end
    if done ge block_start
      let role = 1 + done - block_start - 8 * floor((done - block_start) / 8)
    end
    if role gt 0
      let t_hold = 2n + (done - 1) * 4n
      let spread = v($outputs_a[$c]) - v($outputs_b[$c])
      let spread_size = abs(spread)
      meas tran t_clock when v($clocks[$c])=$&half $evaluate[$c]=1 td=$&t_hold
      meas tran t_release when v($clocks[$c])=$&half $release[$c]=1 td=$&t_clock
      meas tran hold_at_clock find v(vh) at=$&t_clock

* Pre-samples that open a search or a block's history set its reading delay.
      if role eq 11 or role eq 13 or role eq 1 or role eq 5
        let t_reference = -1
        meas tran t_reference when spread_size=$&reference rise=1 td=$&t_clock
        if t_reference gt t_clock and t_reference lt t_release
          meas tran difference_at find spread at=$&t_reference
          let pre_difference = difference_at
          let pre_hold = hold_at_clock
          if role eq 11 or role eq 1
            let delay_above = t_reference - t_clock
          else
            let delay_below = t_reference - t_clock
          end
        else
          let search_failures = search_failures + 1
        end
      end

* Search tests move the trip point to the zero of the line through the pre-sample and the test.
      if role eq 12 or role eq 14
        if role eq 12
          let t_read = t_clock + delay_above
        else
          let t_read = t_clock + delay_below
        end
        meas tran difference_at find spread at=$&t_read
        let slope = (pre_difference - difference_at) / (pre_hold - hold_at_clock)
        if abs(slope) gt 1
          let move = -difference_at / slope
        else
          let move = 0
          let search_failures = search_failures + 1
        end
        if role eq 12
          let trip_above = level_done + move
          let next_above = trip_above * 1
          let move_above = move
        else
          let trip_below = level_done + move
          let next_below = trip_below * 1
          let move_below = move
          let rounds = rounds + 1
        end
      end

* Verification tests: the decision, its time, and the reading for the block's own lines.
      if role eq 2 or role eq 4 or role eq 6 or role eq 8
        let slot = role / 2 - 1
        let expect_high = role eq 4 or role eq 6
        if role lt 5
          let t_read = t_clock + delay_above
        else
          let t_read = t_clock + delay_below
        end
        meas tran difference_at find spread at=$&t_read
        let difference_slot[slot] = difference_at
        let hold_slot[slot] = hold_at_clock
        let level_slot[slot] = level_done
        let t_edge[slot] = t_clock
        let t_resolve = -1
        meas tran t_resolve when spread_size=$&half rise=1 td=$&t_clock
        let t_resolved[slot] = t_resolve
        let t_end = t_release + 0.3n
        meas tran q_end find v($outputs[$c]) at=$&t_end
        meas tran qb_end find v($complements[$c]) at=$&t_end
        let t_q_last = -1
        let t_qb_last = -1
        meas tran t_q_last when v($outputs[$c])=$&half cross=last from=$&t_clock to=$&t_end
        meas tran t_qb_last when v($complements[$c])=$&half cross=last from=$&t_clock to=$&t_end
        let ok = t_resolve gt t_clock and t_resolve lt t_release
        if expect_high
          let ok = ok and q_end gt half and qb_end lt half
        else
          let ok = ok and q_end lt half and qb_end gt half
        end
* Above -1 mV and below +1 mV flip the SR latch, so both outputs must cross.
        if role eq 2 or role eq 6
          let ok = ok and t_q_last gt t_clock and t_qb_last gt t_clock
        end
        let t_outputs[slot] = max(t_q_last, t_qb_last)
        let right[slot] = ok

* The line through a history's two tests gives the next block's trip point and the check. Both
* are read late, when the faster of the two has grown its difference to a tenth of the supply,
* because in an NMOS slice the SR latch drops both outputs early in a weak decision and its kick
* still moves the result after the search's reading time.
        if role eq 4 or role eq 8
          let first = slot - 1
          let late = reference * 2
          let t_first = -1
          let t_second = -1
          let t_from = t_edge[first]
          meas tran t_first when spread_size=$&late rise=1 td=$&t_from
          meas tran t_second when spread_size=$&late rise=1 td=$&t_clock
          let delay_late = min(t_first - t_edge[first], t_second - t_clock)
          if delay_late gt 0
            let t_read = t_edge[first] + delay_late
            meas tran difference_at find spread at=$&t_read
            let difference_slot[first] = difference_at
            let t_read = t_clock + delay_late
            meas tran difference_at find spread at=$&t_read
            let difference_slot[slot] = difference_at
          else
            let search_failures = search_failures + 1
          end
          let zero_hold = (difference_slot[slot] * hold_slot[first] - difference_slot[first] * hold_slot[slot]) / (difference_slot[slot] - difference_slot[first])
          let zero_level = level_slot[first] + zero_hold - hold_slot[first]
          let centre = (level_slot[first] + level_slot[slot]) / 2
          if role eq 4
            let next_above = zero_level * 1
            let check_above = zero_level - centre
          else
            let next_below = zero_level * 1
            let check_below = zero_level - centre
            let blocks = blocks + 1
            if abs(check_above) lt 0.05m and abs(check_below) lt 0.05m
              let accepted = 1
              let finished = 1
            end
            if blocks ge blocks_max
              let finished = 1
            end
          end
        end
      end
    end

* SEARCH OR VERIFICATION
* A search step lands up to about 4 % of its own size away from the trip point, so the search goes
* on while a step is above 1 mV. The sample in hold is the next round's first pre-sample or the
* block's, which are the same. The block starts from the search's trip points moved by what the
* late reading added in the last case of the same slice type.
    if block_start gt 999 and sample ge 6 and sample - 2 - 4 * floor((sample - 2) / 4) eq 0
      if (abs(move_above) lt 1m and abs(move_below) lt 1m) or rounds ge rounds_max
        let block_start = sample
        let search_above = trip_above * 1
        let search_below = trip_below * 1
        let trip_above = trip_above + $late_above
        let trip_below = trip_below + $late_below
        let next_above = trip_above * 1
        let next_below = trip_below * 1
      end
    end

* INPUT OF THE NEXT SAMPLE
* A block's trip point is taken from the lines when its first pre-sample is set.
    let next = sample + 1
    let role = 11 + next - 2 - 4 * floor((next - 2) / 4)
    if next ge block_start
      let role = 1 + next - block_start - 8 * floor((next - block_start) / 8)
    end
    if role eq 1
      let trip_above = next_above * 1
    end
    if role eq 5
      let trip_below = next_below * 1
    end
    if role eq 11 or role eq 1 or role eq 3
      let level_next = trip_above + 10m
    end
    if role eq 12
      let level_next = trip_above * 1
    end
    if role eq 13 or role eq 5 or role eq 7
      let level_next = trip_below - 10m
    end
    if role eq 14
      let level_next = trip_below * 1
    end
    if role eq 2
      let level_next = trip_above - 1m
    end
    if role eq 4
      let level_next = trip_above + 1m
    end
    if role eq 6
      let level_next = trip_below + 1m
    end
    if role eq 8
      let level_next = trip_below - 1m
    end
    if finished eq 0
      alter vlevel dc = $&level_next
    end
    let level_done = level_now * 1
    let level_now = level_next * 1
    let sample = sample + 1
    if finished eq 0
      resume
    end
  end

* FIGURES OF THE CASE
* A test that keeps the SR latch where it is runs to its latch's resolution plus the SR latch's own
* delay, taken from the flipping test that ends in the same state, or to the last output crossing
* where the outputs move on the way.
  let lag_low = t_outputs[0] - t_resolved[0]
  let lag_high = t_outputs[2] - t_resolved[2]
  let times = vector(4)
  let times[0] = (t_outputs[0] - t_edge[0]) * 1e9
  let times[1] = (max(t_resolved[1] + lag_high, t_outputs[1]) - t_edge[1]) * 1e9
  let times[2] = (t_outputs[2] - t_edge[2]) * 1e9
  let times[3] = (max(t_resolved[3] + lag_low, t_outputs[3]) - t_edge[3]) * 1e9
  let count = right[0] + right[1] + right[2] + right[3]
  let shown = times[0]
  if right[0] gt 0
    echo t_ns_$tags[$c]_above_minus = $&shown
  end
  let shown = times[1]
  if right[1] gt 0 and right[2] gt 0
    echo t_ns_$tags[$c]_above_plus = $&shown
  end
  let shown = times[2]
  if right[2] gt 0
    echo t_ns_$tags[$c]_below_plus = $&shown
  end
  let shown = times[3]
  if right[3] gt 0 and right[0] gt 0
    echo t_ns_$tags[$c]_below_minus = $&shown
  end
* Trip points and memory come from the accepted block's own lines.
  let shown = (next_above - threshold) * 1000
  echo trip_mv_$tags[$c]_above = $&shown
  let shown = (next_below - threshold) * 1000
  echo trip_mv_$tags[$c]_below = $&shown
  let shown = check_above * 1000
  echo check_mv_$tags[$c]_above = $&shown
  let shown = check_below * 1000
  echo check_mv_$tags[$c]_below = $&shown
  echo rounds_$tags[$c] = $&rounds
  echo blocks_$tags[$c] = $&blocks

* Memory is positive where the slice leans toward its previous decision.
  let memory = (next_below - next_above) / 2 * 1000
  echo memory_mv_$tags[$c] = $&memory
  if abs(memory) gt abs($worst_memory)
    set worst_memory = "$&memory"
  end
  if count eq 4 and accepted gt 0 and search_failures eq 0
    let t_case = vecmax(times)
    echo t_ns_$tags[$c] = $&t_case
    if t_case gt $worst
      set worst = "$&t_case"
    end
    let cases_right = $cases_right + 1
    set cases_right = "$&cases_right"
    let offset = (next_below + next_above) / 2 - threshold
    set start_offset = "$&offset"
    let late = next_above - search_above
    set late_above = "$&late"
    let late = next_below - search_below
    set late_below = "$&late"
  else
    echo cmp_decide: case $tags[$c] has $&count of 4 decisions right, block taken $&accepted, search failures $&search_failures
  end
end

* FIGURES
* A wrong or missing decision, or a trip point that no block confirmed, leaves the row without t_ns.
echo memory_mv = $worst_memory
if $cases_right eq 5
  echo t_ns = $worst
end
.endc
.end
