offset_p: PMOS-input comparator offset at 0.3375 V and 0.5625 V

.include ../build/netlist/cmp_p_wired.spice
.include sg13g2_stdcell.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.param lsb={(vrefp - vrefn) / 16}

* SLICE HARNESS
* The hold node is a 1.5 pF cap_cmim driven through 50 ohm, so no switch pedestal enters the trip point.
* The tap is four rppd segments (about 400 ohm) with 0.5 pF of cap_cmim on the tap.
.subckt harness vdd vss params: vin=0.6 tap=0.6
Vin vin_src 0 {vin}
Rin vin_src vh 50
Xch vh vss cap_cmim w=31.2e-6 l=31.2e-6 m=1
Vtap tap_src 0 {tap}
Xr1 tap_src t1 vss rppd w=4e-6 l=1.3e-6 b=0 m=1
Xr2 t1 t2 vss rppd w=4e-6 l=1.3e-6 b=0 m=1
Xr3 t2 t3 vss rppd w=4e-6 l=1.3e-6 b=0 m=1
Xr4 t3 tap vss rppd w=4e-6 l=1.3e-6 b=0 m=1
Xct tap vss cap_cmim w=18e-6 l=18e-6 m=1
Vclk clk_src 0 PULSE(0 {vdd} 2.12n 125p 125p 1.875n 4n)
Rclk clk_src clk_in 50
Xclk clk clk_in vdd vss sg13g2_inv_4
Xdut vh tap clk q qb vdd vss cmp_p_wired
Xbq q_buf q vdd vss sg13g2_buf_1
Xbqb qb_buf qb vdd vss sg13g2_buf_1
.ends

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0

* SLICES
.param tap1={vrefn + 1 * lsb} vin1={tap1}
.param tap2={vrefn + 7 * lsb} vin2={tap2}
Xs1 vdd vss harness vin={vin1} tap={tap1}
Xs2 vdd vss harness vin={vin2} tap={tap2}

* LATCH START STATE
.ic v(xs1.q)=0 v(xs1.qb)={vdd} v(xs2.q)=0 v(xs2.qb)={vdd}

.control
set num_threads=1
save vdd xs1.q xs2.q xs1.tap_src xs2.tap_src
let span = 0.04
let steps = 12
let lo = vector(2)
let hi = vector(2)
let mid = vector(2)
let taps = vector(2)
let decided = vector(2)

* TRIP POINTS BY BISECTION
* Both slices bisect together, one transient per step. The first step runs at the taps.
let step = 0
while step lt steps
  if step gt 0
    let value = mid[0]
    alterparam vin1 = $&value
    let value = mid[1]
    alterparam vin2 = $&value
    reset
  end
  tran 10p 3.9n
  let half = vdd[0] / 2
  foreach s 1 2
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

* A trip point at the edge of the search range is no measurement.
let vos = (mid - taps) * 1000
let limit = span * 1000 - 0.1
let vos_mv = vos[0]
let vos_center_mv = vos[1]
if abs(vos_mv) lt limit
  echo vos_mv = $&vos_mv
end
if abs(vos_center_mv) lt limit
  echo vos_center_mv = $&vos_center_mv
end
.endc
.end
