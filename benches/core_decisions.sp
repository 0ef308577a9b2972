core_decisions: the drawn core's four slices decide with the held input 10 mV from their own taps

.include ../build/netlist/clkgen.spice
.include ../build/netlist/ladder.spice
.param lsb={(vrefp - vrefn) / 16} offset=0.01
.csparam vrefn={vrefn} lsb={lsb} offset={offset} vdd={vdd}

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0

* CLOCKS
* The clocks match core_settle's. Each 4 ns period tracks from about 0.2 ns to 2.2 ns and
* decides near 2.5 ns.
Vclock clock_src 0 PULSE({vdd} 0 2n 125p 125p 1.875n 4n)
Rclock clock_src clk 50
Xclkgen clk trk trk_b cmpn cmpp enc_clk vdd vss clkgen

* INPUT
* Period 0 sits at vrefn. Periods 1 to 8 put each tap in turn 10 mV below and then 10 mV
* above the input, so every slice's own decisions follow a sample on the other side.
Vin vin_src 0 PWL(0 {vrefn}
+ 3.9n {vrefn} 4n {vrefn + 6 * lsb + offset} 7.9n {vrefn + 6 * lsb + offset} 8n {vrefn + 6 * lsb - offset}
+ 11.9n {vrefn + 6 * lsb - offset} 12n {vrefn + 7 * lsb + offset} 15.9n {vrefn + 7 * lsb + offset} 16n {vrefn + 7 * lsb - offset}
+ 19.9n {vrefn + 7 * lsb - offset} 20n {vrefn + 8 * lsb + offset} 23.9n {vrefn + 8 * lsb + offset} 24n {vrefn + 8 * lsb - offset}
+ 27.9n {vrefn + 8 * lsb - offset} 28n {vrefn + 9 * lsb + offset} 31.9n {vrefn + 9 * lsb + offset} 32n {vrefn + 9 * lsb - offset})
Rin vin_src vin 50

* TAPS
* The rest of the ladder feeds taps 6 and 9 from the bench reference, and taps 7 and 8 are reached
* only through the core's own segments, as in the converter.
Vrefp vrefp_src 0 {vrefp}
Rrefp vrefp_src vrefp 10
Vrefn vrefn_src 0 {vrefn}
Rrefn vrefn_src vrefn 10
Xladder vrefp vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap9 tap10 tap11 tap12 tap13 tap14 tap15 vss ladder

* DEVICE UNDER TEST
Xcore vin vh trk trk_b cmpn cmpp tap6 tap7 tap8 tap9 t6 t7 t8 t9 vdd vss core

.control
set num_threads=1
save v(cmpp) v(cmpn) v(vh) v(tap6) v(tap7) v(tap8) v(tap9) v(t6) v(t7) v(t8) v(t9)
tran 5p 38n

* DECISIONS
* Every slice's output is read 1.5 ns, the specification's decision time, after its own comparator
* clock edge. The SR latch holds it until the next decision.
let levels = vector(9)
let levels[1] = vrefn + 6 * lsb + offset
let levels[2] = vrefn + 6 * lsb - offset
let levels[3] = vrefn + 7 * lsb + offset
let levels[4] = vrefn + 7 * lsb - offset
let levels[5] = vrefn + 8 * lsb + offset
let levels[6] = vrefn + 8 * lsb - offset
let levels[7] = vrefn + 9 * lsb + offset
let levels[8] = vrefn + 9 * lsb - offset
let wrong_decisions = 0
let read_failures = 0
let own_margin_mv = 1000
let k = 1
while k < 9
  let t_hold = 4e-9 * k + 2.5e-9
  let t_period = 4e-9 * k + 2e-9
  let half = vdd / 2
  let t_cmpp = -1
  let t_cmpn = -1
  meas tran t_cmpp when v(cmpp)=$&half fall=1 td=$&t_period
  meas tran t_cmpn when v(cmpn)=$&half rise=1 td=$&t_period
  let level = levels[k]
  foreach slice 6 7 8 9
    let tap = vrefn + $slice * lsb
    let t_read = t_cmpn + 1.5e-9
    if $slice < 8
      let t_read = t_cmpp + 1.5e-9
    end
    let out = -1
    if t_cmpp > 0 & t_cmpn > 0
      meas tran out find v(t$slice) at=$&t_read
    end
    let vh_held = -1
    meas tran vh_held find v(vh) at=$&t_hold
    if out < -0.5 | vh_held < -0.5
      let read_failures = read_failures + 1
    else
      let expected = level gt tap
      let decided = out gt vdd / 2
      if expected ne decided
        let wrong_decisions = wrong_decisions + 1
        echo core_decisions: period $&k slice $slice wrong, vh $&vh_held
      end
      if abs(level - tap) < 0.02
        let margin = 1000 * (vh_held - tap)
        if expected = 0
          let margin = -margin
        end
        if margin < own_margin_mv
          let own_margin_mv = margin
        end
      end
    end
  end
  let k = k + 1
end

* FIGURES
if read_failures = 0
  print wrong_decisions own_margin_mv
else
  echo core_decisions: $&read_failures reads found nothing, no figures printed
end
.endc

.end
