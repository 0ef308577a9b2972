ped_kick: pedestal and comparator kickback on the hold node at DC inputs

.include ../spice/core.spice
.include ../build/netlist/ladder.spice
.include sg13g2_stdcell.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.param vin_dc=0.6 clocked=1

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0

* CLOCK PHASES
* 125 ps ramps are 100 ps from 10 to 90 %.
Vtrk trk_src 0 PULSE(0 {vdd} 0 125p 125p 1.875n 4n)
Vtrkb trk_b_src 0 PULSE({vdd} 0 0 125p 125p 1.875n 4n)
Rtrk trk_src trk_in 50
Rtrkb trk_b_src trk_b_in 50
Xtrk1 trk_n trk_in vdd vss sg13g2_inv_2
Xtrk2 trk trk_n vdd vss sg13g2_inv_8
Xtrkb1 trk_b_n trk_b_in vdd vss sg13g2_inv_2
Xtrkb2 trk_b trk_b_n vdd vss sg13g2_inv_8

* INPUT
Vin vin_src 0 {vin_dc}
Rin vin_src vin 50

* DEVICE UNDER TEST
Xcore vin vh trk trk_b cmpn cmpp tap6 tap7 tap8 tap9 q6 q7 q8 q9 vdd vss core

* REFERENCE LADDER
Vrefp vrefp_src 0 {vrefp}
Vrefn vrefn_src 0 {vrefn}
Rrefp vrefp_src vrefp 50
Rrefn vrefn_src vrefn 50
Xladder vrefp vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap9 tap10 tap11 tap12 tap13 tap14 tap15 vss ladder

* COMPARATOR CLOCKS
Vcmpp cmpp_src 0 PULSE({vdd} {vdd * (1 - clocked)} 2.1n 125p 125p 1.875n 4n)
Vcmpn cmpn_src 0 PULSE(0 {vdd * clocked} 2.1n 125p 125p 1.875n 4n)
Rcmpp cmpp_src cmpp_in 50
Rcmpn cmpn_src cmpn_in 50
Xcmpp1 cmpp_n cmpp_in vdd vss sg13g2_inv_2
Xcmpp2 cmpp cmpp_n vdd vss sg13g2_inv_8
Xcmpn1 cmpn_n cmpn_in vdd vss sg13g2_inv_2
Xcmpn2 cmpn cmpn_n vdd vss sg13g2_inv_8

* HOLD NODE LOAD
Xcmp1 vh tap1 cmpp q1 qb1 vdd vss cmp_p
Xcmp2 vh tap2 cmpp q2 qb2 vdd vss cmp_p
Xcmp3 vh tap3 cmpp q3 qb3 vdd vss cmp_p
Xcmp4 vh tap4 cmpp q4 qb4 vdd vss cmp_p
Xcmp5 vh tap5 cmpp q5 qb5 vdd vss cmp_p
Xcmp10 vh tap10 cmpn q10 qb10 vdd vss cmp_n
Xcmp11 vh tap11 cmpn q11 qb11 vdd vss cmp_n
Xcmp12 vh tap12 cmpn q12 qb12 vdd vss cmp_n
Xcmp13 vh tap13 cmpn q13 qb13 vdd vss cmp_n
Xcmp14 vh tap14 cmpn q14 qb14 vdd vss cmp_n
Xcmp15 vh tap15 cmpn q15 qb15 vdd vss cmp_n
* The core carries 30 fF of its own vh trunk. This is the rest, along the other eleven slices.
Cwire vh vss 60f

.control
set num_threads=1
save v(vh) v(vdd) v(cmpp) v(cmpn) v(xcmp1.oa) v(xcmp1.ob) v(xcmp4.oa) v(xcmp4.ob) v(xcore.xslice8.oa) v(xcore.xslice8.ob) v(xcmp12.oa) v(xcmp12.ob) v(xcmp15.oa) v(xcmp15.ob)

* Each input is read against the slice whose threshold is nearest to it. Results are kept in
* shell variables, because every tran opens a new plot and vectors of the last one go out of scope.
set levels = ( 0.3 0.3375 0.45 0.6 0.75 0.8625 0.9 )
set tags = ( 300 338 450 600 750 863 900 )
set slices = ( xcmp1 xcmp1 xcmp4 xcore.xslice8 xcmp12 xcmp15 xcmp15 )
set clocks = ( cmpp cmpp cmpp cmpn cmpn cmpn cmpn )
set edges = ( fall fall fall rise rise rise rise )
set worst = 0
set worst_pedestal = 0
set worst_kick = 0
set found = 0
set k = 1
repeat 7

* CLOCKED: HELD AT THE DECISION
  alterparam vin_dc = $levels[$k]
  alterparam clocked = 1
  reset
  tran 5p 8.2n
  let half = 0.5 * vecmax(v(vdd))
  let tracked = -1
  let t_clock = -1
  let t_decide = -1
  let held = -1
  meas tran tracked find v(vh) at=6.0n
  meas tran t_clock when v($clocks[$k])=$&half $edges[$k]=1 td=6.0n
  let spread = abs(v($slices[$k].oa) - v($slices[$k].ob))
* A slice with its threshold on the input may not regenerate, so it is read 1.5 ns after its clock.
  let peak = -1
  if t_clock > 0
    let t_limit = t_clock + 1.5n
    meas tran peak max spread from=$&t_clock to=$&t_limit
    if peak > half
      meas tran t_decide when spread=$&half rise=1 td=$&t_clock
    else
      let t_decide = t_limit
    end
  end
* The figure is the largest excursion from the clock edge until the latch regenerates, because the
* slice's result is set while its input drains are still moving.
  let excursion = -1
  if t_decide > 0
    meas tran held find v(vh) at=$&t_decide
    meas tran window_max max v(vh) from=$&t_clock to=$&t_decide
    meas tran window_min min v(vh) from=$&t_clock to=$&t_decide
    let excursion = 1000 * abs(window_max - tracked)
    if abs(window_min - tracked) * 1000 > excursion
      let excursion = 1000 * abs(window_min - tracked)
    end
  end
  set tracked_clocked = "$&tracked"
  set held_clocked = "$&held"
  set decide = "$&t_decide"
  set excursion = "$&excursion"

* RESET: PEDESTAL ALONE
  alterparam clocked = 0
  reset
  tran 5p 8.2n
  let tracked = -1
  let held = -1
  meas tran tracked find v(vh) at=6.0n
  if $decide > 0
    meas tran held find v(vh) at=$decide
  end

  if $tracked_clocked > 0 & $held_clocked > 0 & $excursion >= 0 & tracked > 0 & held > 0
    let total = 1000 * ($held_clocked - $tracked_clocked)
    let pedestal = 1000 * (held - tracked)
    let kick = total - pedestal
    echo pedestal_$tags[$k]_mv = $&pedestal
    echo kick_$tags[$k]_mv = $&kick
    echo total_$tags[$k]_mv = $&total
    echo window_$tags[$k]_mv = $excursion
    let worst = $worst
    if abs(total) > worst
      let worst = abs(total)
    end
    if $excursion > worst
      let worst = $excursion
    end
    if abs(pedestal) > worst
      let worst = abs(pedestal)
    end
    let worst_pedestal = $worst_pedestal
    if abs(pedestal) > worst_pedestal
      let worst_pedestal = abs(pedestal)
    end
    let worst_kick = $worst_kick
    if abs(kick) > worst_kick
      let worst_kick = abs(kick)
    end
    let found = $found + 1
    set worst = "$&worst"
    set worst_pedestal = "$&worst_pedestal"
    set worst_kick = "$&worst_kick"
    set found = "$&found"
  end
  let next = $k + 1
  set k = "$&next"
end

* FIGURES
if $found = 7
  echo error_mv = $worst
  echo pedestal_mv = $worst_pedestal
  echo kick_mv = $worst_kick
else
  echo ped_kick: a measure found nothing, no figures printed
end
.endc

.end
