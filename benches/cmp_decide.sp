cmp_decide: comparator decision time at 1 mV from each slice's own trip point

.include ../build/netlist/cmp_p.spice
.include ../build/netlist/cmp_n.spice
.include sg13g2_stdcell.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.param lsb={(vrefp - vrefn) / 16}
.param q_start=0

* SLICE HARNESSES
* The hold node is 1.5 pF of cap_cmim behind a kit NMOS switch that opens at 2.0 ns, so the
* comparator's kick lands on a floating node as in the converter. The switch gate stands at
* vin + vdd, as the bootstrapped switch does. A gate at vdd leaves the switch off near 0.86 V,
* and gate leakage then pulls the held node several mV below the source.
* The tap is four rppd segments (about 400 ohm) with 0.5 pF of cap_cmim on the tap.
* The comparator clock edge reaches the slice at about 2.2 ns through a kit inverter.
.subckt harness_p vdd vss params: vin=0.45 tap=0.45
Vin vin_src 0 {vin}
Rin vin_src vin 50
Vtrk trk_src 0 PULSE({vin + vdd} 0 1.95n 125p 125p 10n 20n)
Rtrk trk_src trk 50
Xsw vh_hold trk vin vss sg13_lv_nmos w=8u l=0.13u ng=1 m=1
Xch vh_hold vss cap_cmim w=31.2e-6 l=31.2e-6 m=1
Vkick_inp vh_hold vh 0
Vtap tap_src 0 {tap}
Xr1 tap_src t1 vss rppd w=4e-6 l=1.3e-6 b=0 m=1
Xr2 t1 t2 vss rppd w=4e-6 l=1.3e-6 b=0 m=1
Xr3 t2 t3 vss rppd w=4e-6 l=1.3e-6 b=0 m=1
Xr4 t3 tap_hold vss rppd w=4e-6 l=1.3e-6 b=0 m=1
Xct tap_hold vss cap_cmim w=18e-6 l=18e-6 m=1
Vkick_inn tap_hold tap 0
Vclk clk_src 0 PULSE(0 {vdd} 2.12n 125p 125p 1.875n 4n)
Rclk clk_src clk_in 50
Xclk clk clk_in vdd vss sg13g2_inv_4
Vsupply vdd vdd_cmp 0
Xdut vh tap clk q qb vdd_cmp vss cmp_p
Xbq q_buf q vdd vss sg13g2_buf_1
Xbqb qb_buf qb vdd vss sg13g2_buf_1
.ends

.subckt harness_n vdd vss params: vin=0.75 tap=0.75
Vin vin_src 0 {vin}
Rin vin_src vin 50
Vtrk trk_src 0 PULSE({vin + vdd} 0 1.95n 125p 125p 10n 20n)
Rtrk trk_src trk 50
Xsw vh_hold trk vin vss sg13_lv_nmos w=8u l=0.13u ng=1 m=1
Xch vh_hold vss cap_cmim w=31.2e-6 l=31.2e-6 m=1
Vkick_inp vh_hold vh 0
Vtap tap_src 0 {tap}
Xr1 tap_src t1 vss rppd w=4e-6 l=1.3e-6 b=0 m=1
Xr2 t1 t2 vss rppd w=4e-6 l=1.3e-6 b=0 m=1
Xr3 t2 t3 vss rppd w=4e-6 l=1.3e-6 b=0 m=1
Xr4 t3 tap_hold vss rppd w=4e-6 l=1.3e-6 b=0 m=1
Xct tap_hold vss cap_cmim w=18e-6 l=18e-6 m=1
Vkick_inn tap_hold tap 0
Vclk clk_src 0 PULSE({vdd} 0 2.12n 125p 125p 1.875n 4n)
Rclk clk_src clk_in 50
Xclk clk clk_in vdd vss sg13g2_inv_4
Vsupply vdd vdd_cmp 0
Xdut vh tap clk q qb vdd_cmp vss cmp_n
Xbq q_buf q vdd vss sg13g2_buf_1
Xbqb qb_buf qb vdd vss sg13g2_buf_1
.ends

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0

* SLICES
* To move a case onto another slice, change its tap and the harness it uses.
.param tap1={vrefn + 1 * lsb} vin1={tap1}
.param tap2={vrefn + 6 * lsb} vin2={tap2}
.param tap3={vrefn + 7 * lsb} vin3={tap3}
.param tap4={vrefn + 8 * lsb} vin4={tap4}
.param tap5={vrefn + 15 * lsb} vin5={tap5}
Xs1 vdd vss harness_p vin={vin1} tap={tap1}
Xs2 vdd vss harness_p vin={vin2} tap={tap2}
Xs3 vdd vss harness_p vin={vin3} tap={tap3}
Xs4 vdd vss harness_n vin={vin4} tap={tap4}
Xs5 vdd vss harness_n vin={vin5} tap={tap5}

* LATCH START STATE
.ic v(xs1.q)={vdd * q_start} v(xs1.qb)={vdd * (1 - q_start)}
.ic v(xs2.q)={vdd * q_start} v(xs2.qb)={vdd * (1 - q_start)}
.ic v(xs3.q)={vdd * q_start} v(xs3.qb)={vdd * (1 - q_start)}
.ic v(xs4.q)={vdd * q_start} v(xs4.qb)={vdd * (1 - q_start)}
.ic v(xs5.q)={vdd * q_start} v(xs5.qb)={vdd * (1 - q_start)}

.control
set num_threads=1
save vdd xs1.clk xs1.q xs1.qb xs2.clk xs2.q xs2.qb xs3.clk xs3.q xs3.qb xs4.clk xs4.q xs4.qb xs5.clk xs5.q xs5.qb
save xs1.tap_src xs2.tap_src xs3.tap_src xs4.tap_src xs5.tap_src
save xs1.xdut.oa xs1.xdut.ob xs2.xdut.oa xs2.xdut.ob xs3.xdut.oa xs3.xdut.ob xs4.xdut.oa xs4.xdut.ob xs5.xdut.oa xs5.xdut.ob
save v.xs1.vkick_inp#branch v.xs2.vkick_inp#branch v.xs3.vkick_inp#branch v.xs4.vkick_inp#branch v.xs5.vkick_inp#branch
save v.xs1.vkick_inn#branch v.xs2.vkick_inn#branch v.xs3.vkick_inn#branch v.xs4.vkick_inn#branch v.xs5.vkick_inn#branch
save v.xs1.vsupply#branch v.xs2.vsupply#branch v.xs3.vsupply#branch v.xs4.vsupply#branch v.xs5.vsupply#branch

let is_p = vector(5)
compose is_p values 1 1 1 0 0
let span = 0.03
let steps = 13
let lo = vector(5)
let hi = vector(5)
let mid = vector(5)
let taps = vector(5)
let decided = vector(5)
let worst = -1

* TRIP POINTS
* All five slices bisect together, one transient per step. The first step runs at the taps.
let step = 0
while step lt steps
  if step gt 0
    foreach s 1 2 3 4 5
      let index = $s - 1
      let value = mid[index]
      alterparam vin{$s} = $&value
    end
    reset
  end
  tran 5p 3.9n
  let half = vdd[0] / 2
  foreach s 1 2 3 4 5
    let index = $s - 1
    let last = length(xs{$s}.q) - 1
    let decided[index] = xs{$s}.q[last] gt half
    if step = 0
      let taps[index] = xs{$s}.tap_src[0]
      let mid[index] = taps[index]
      let lo[index] = taps[index] - span
      let hi[index] = taps[index] + span
    end
  end
  let hi = decided * mid + (1 - decided) * hi
  let lo = decided * lo + (1 - decided) * mid
  let mid = (lo + hi) / 2
  let step = step + 1
end

* DECISIONS AT 1 MV FROM THE TRIP POINT
* q starts opposite to the expected decision, so a right decision always moves both outputs.
foreach sign 1 -1
  foreach s 1 2 3 4 5
    let index = $s - 1
    let value = mid[index] + $sign * 1e-3
    alterparam vin{$s} = $&value
  end
  if $sign gt 0
    alterparam q_start = 0
  else
    alterparam q_start = 1
  end
  reset
  tran 5p 6.3n
  let half = vdd[0] / 2
  let high_start = vdd[0] * 0.9
  let low_start = vdd[0] * 0.1
  foreach s 1 2 3 4 5
    let index = $s - 1
    let last = length(xs{$s}.q) - 1
    let q_end = xs{$s}.q[last]
    let tap_mv = taps[index] * 1000
    let right = 0
    if $sign gt 0
      if q_end gt half
        let right = 1
      end
    else
      if q_end lt half
        let right = 1
      end
    end

    let t_clock = -1
    let t_q = -1
    let t_qb = -1
    let t_regen = -1
    let t_start = -1
    if is_p[index] gt 0
      meas tran t_clock when xs{$s}.clk=$&half fall=1
      meas tran t_start when xs{$s}.clk=$&high_start fall=1
    else
      meas tran t_clock when xs{$s}.clk=$&half rise=1
      meas tran t_start when xs{$s}.clk=$&low_start rise=1
    end
    if $sign gt 0
      meas tran t_q when xs{$s}.q=$&half rise=1
      meas tran t_qb when xs{$s}.qb=$&half fall=1
    else
      meas tran t_q when xs{$s}.q=$&half fall=1
      meas tran t_qb when xs{$s}.qb=$&half rise=1
    end
    let split = abs(xs{$s}.xdut.oa - xs{$s}.xdut.ob)
    meas tran t_regen when split=$&half rise=1

    if right gt 0 and t_clock gt 0 and t_q gt t_clock and t_qb gt t_clock
      let t_ns = (max(t_q, t_qb) - t_clock) * 1e9
      if t_ns gt worst
        let worst = t_ns
      end
      if $sign gt 0
        echo t_ns_{$s}_plus = $&t_ns
      else
        echo t_ns_{$s}_minus = $&t_ns
      end
    end

    if $sign gt 0 and t_start gt 0 and t_regen gt t_start
      meas tran kick_inp integ v.xs{$s}.vkick_inp#branch from=$&t_start to=$&t_regen
      meas tran kick_inn integ v.xs{$s}.vkick_inn#branch from=$&t_start to=$&t_regen
      meas tran charge integ v.xs{$s}.vsupply#branch from=2.1n to=6.1n
      let kick_inp_fc = kick_inp * 1e15
      let kick_inn_fc = kick_inn * 1e15
      let energy_fj = charge * vdd[0] * 1e15
      let trip_offset_mv = (mid[index] - taps[index]) * 1000
      echo kick_inp_fc_{$s} = $&kick_inp_fc
      echo kick_inn_fc_{$s} = $&kick_inn_fc
      echo energy_fj_{$s} = $&energy_fj
      echo trip_mv_{$s} = $&trip_offset_mv
    end
  end
end

if worst gt 0
  echo t_ns = $&worst
end
.endc
.end
