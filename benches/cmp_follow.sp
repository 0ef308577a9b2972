cmp_follow: preamplifier output after the hold node stops at the end of a track ramp

.include ../build/netlist/cmp_p_wired.spice
.include ../build/netlist/cmp_n_wired.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.param slope=0.22e9
* Keep ramp_slope in .control equal to slope.

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0

* SLICES
* inp ramps at the track slope of a full-scale 123 MHz tone and stops at 2.0 ns, when vh is held.
* The latches stay in reset, so only the preamplifiers move.
.subckt slice_p vdd vss params: level=0.45
Vinp inp 0 PWL(0 {level - 2n * slope} 2n {level})
Vinn inn 0 {level}
Xdut inp inn vdd q qb vdd vss cmp_p_wired
.ends
.subckt slice_n vdd vss params: level=0.75
Vinp inp 0 PWL(0 {level - 2n * slope} 2n {level})
Vinn inn 0 {level}
Xdut inp inn vss q qb vdd vss cmp_n_wired
.ends
Xs1 vdd vss slice_p level={vrefn + 1 * (vrefp - vrefn) / 16}
Xs2 vdd vss slice_p level={vrefn + 6 * (vrefp - vrefn) / 16}
Xs3 vdd vss slice_p level={vrefn + 7 * (vrefp - vrefn) / 16}
Xs4 vdd vss slice_n level={vrefn + 8 * (vrefp - vrefn) / 16}
Xs5 vdd vss slice_n level={vrefn + 15 * (vrefp - vrefn) / 16}

.control
set num_threads=1
tran 2p 6n
let ramp_slope = 0.22e9
let worst = -1
foreach s 1 2 3 4 5
  if $s lt 4
    let out = v(xs{$s}.xdut.pp) - v(xs{$s}.xdut.pn)
  else
    let out = v(xs{$s}.xdut.np) - v(xs{$s}.xdut.nn)
  end

* GAIN FROM THE STEADY RAMP
  let rate = deriv(out)
  let rate_ramp = -1
  let final = 0
  let at_clock = 0
  let at_decision = 0
  meas tran rate_ramp find rate at=1.8n
  meas tran final find out at=5.5n
  meas tran at_clock find out at=2.2n
  meas tran at_decision find out at=2.4n

* ERROR AGAINST THE HELD VALUE, REFERRED TO THE INPUT
  if rate_ramp gt 0
    let gain = rate_ramp / ramp_slope
    let error_clock_mv = abs(at_clock - final) / gain * 1000
    let error_mv = abs(at_decision - final) / gain * 1000
    echo gain_{$s} = $&gain
    echo error_clock_mv_{$s} = $&error_clock_mv
    echo error_mv_{$s} = $&error_mv
    if error_mv gt worst
      let worst = error_mv
    end
  end
end
if worst ge 0
  echo error_mv = $&worst
end
.endc
.end
