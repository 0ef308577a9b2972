ped_kick: pedestal and comparator kickback on the hold node at DC inputs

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
.param vin_dc=0.6

* The operating point of the drawn core fails at ss_cold with timestep too small, as cmp_decide's
* does. A 1 Tohm shunt on each node lets it converge and draws under 2 pA at any node.
.option rshunt=1e12

* CONVERTER FRONT END
* The clock generator, the ladder and the other eleven slices, as in dauflash_analog. The core is
* placed beside each harness at the top level, because signoff maps the drawn core's inner nets
* only for an instance at the top. The comparator clock nets are ports, so the reset harness can
* hold the slices apart from the generator's outputs.
.subckt front vin vh cmpp_slices cmpn_slices cmpp cmpn trk trk_b tap6 tap7 tap8 tap9 t6 t7 t8 t9 vdd vss
Vclock clock_src 0 pulse({vdd} 0 2n 125p 125p 1.875n 4n)
Rclock clock_src clk 50
Vrefp vrefp_src 0 {vrefp}
Rrefp vrefp_src vrefp 10
Vrefn vrefn_src 0 {vrefn}
Rrefn vrefn_src vrefn 10
Xclkgen clk trk trk_b cmpn cmpp enc_clk vdd vss clkgen
Xladder vrefp vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap9 tap10 tap11 tap12 tap13 tap14 tap15 vss ladder
Xslice1 vh tap1 cmpp_slices t1 t1_b vdd vss cmp_p_wired
Xslice2 vh tap2 cmpp_slices t2 t2_b vdd vss cmp_p_wired
Xslice3 vh tap3 cmpp_slices t3 t3_b vdd vss cmp_p_wired
Xslice4 vh tap4 cmpp_slices t4 t4_b vdd vss cmp_p_wired
Xslice5 vh tap5 cmpp_slices t5 t5_b vdd vss cmp_p_wired
Xslice10 vh tap10 cmpn_slices t10 t10_b vdd vss cmp_n_wired
Xslice11 vh tap11 cmpn_slices t11 t11_b vdd vss cmp_n_wired
Xslice12 vh tap12 cmpn_slices t12 t12_b vdd vss cmp_n_wired
Xslice13 vh tap13 cmpn_slices t13 t13_b vdd vss cmp_n_wired
Xslice14 vh tap14 cmpn_slices t14 t14_b vdd vss cmp_n_wired
Xslice15 vh tap15 cmpn_slices t15 t15_b vdd vss cmp_n_wired

* ESTIMATED WIRE LOADS OUTSIDE THE CORE
Xwire_vh vh vss cparasitic c=60f
Xwire_cmpn cmpn_slices vss cparasitic c=40f
Xwire_cmpp cmpp_slices vss cparasitic c=35f
Xwire_trk trk vss cparasitic c=10f
Xwire_trk_b trk_b vss cparasitic c=10f
Xwire_enc_clk enc_clk vss cparasitic c=20f
Xwire_vin vin vss cparasitic c=20f
Xwire_tap6 tap6 vss cparasitic c=5f
Xwire_tap9 tap9 vss cparasitic c=5f

* START STATE
* The SR latches start in the state that the input gives them. vh starts at the input, because the
* switch hardly conducts before the boost capacitor has been charged in hold, and a floating vh
* fails the operating point at ss_cold near 0.9 V.
.ic v(vh)={vin_dc}
.ic v(t1)={vdd * (vin_dc > vrefn + lsb)} v(t2)={vdd * (vin_dc > vrefn + 2 * lsb)}
.ic v(t3)={vdd * (vin_dc > vrefn + 3 * lsb)} v(t4)={vdd * (vin_dc > vrefn + 4 * lsb)}
.ic v(t5)={vdd * (vin_dc > vrefn + 5 * lsb)} v(t6)={vdd * (vin_dc > vrefn + 6 * lsb)}
.ic v(t7)={vdd * (vin_dc > vrefn + 7 * lsb)} v(t8)={vdd * (vin_dc > vrefn + 8 * lsb)}
.ic v(t9)={vdd * (vin_dc > vrefn + 9 * lsb)} v(t10)={vdd * (vin_dc > vrefn + 10 * lsb)}
.ic v(t11)={vdd * (vin_dc > vrefn + 11 * lsb)} v(t12)={vdd * (vin_dc > vrefn + 12 * lsb)}
.ic v(t13)={vdd * (vin_dc > vrefn + 13 * lsb)} v(t14)={vdd * (vin_dc > vrefn + 14 * lsb)}
.ic v(t15)={vdd * (vin_dc > vrefn + 15 * lsb)}
.ends

* CLOCK LOAD BANK
* Fifteen slices that take the generator's comparator clocks in the reset harness, so its outputs
* carry the same pins as in the clocked one. They compare their own DC input with their own ladder
* and see no vh. The 15 fF pieces stand for the core's own wire on each clock.
.subckt load_bank cmpp cmpn vdd vss
Vinput input_src 0 {vin_dc}
Rinput input_src input 50
Vrefp vrefp_src 0 {vrefp}
Rrefp vrefp_src vrefp 10
Vrefn vrefn_src 0 {vrefn}
Rrefn vrefn_src vrefn 10
Xladder vrefp vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap9 tap10 tap11 tap12 tap13 tap14 tap15 vss ladder
Xladder_mid tap6 tap7 tap8 tap9 vss ladder_mid
Xslice1 input tap1 cmpp t1 t1_b vdd vss cmp_p_wired
Xslice2 input tap2 cmpp t2 t2_b vdd vss cmp_p_wired
Xslice3 input tap3 cmpp t3 t3_b vdd vss cmp_p_wired
Xslice4 input tap4 cmpp t4 t4_b vdd vss cmp_p_wired
Xslice5 input tap5 cmpp t5 t5_b vdd vss cmp_p_wired
Xslice6 input tap6 cmpp t6 t6_b vdd vss cmp_p_wired
Xslice7 input tap7 cmpp t7 t7_b vdd vss cmp_p_wired
Xslice8 input tap8 cmpn t8 t8_b vdd vss cmp_n_wired
Xslice9 input tap9 cmpn t9 t9_b vdd vss cmp_n_wired
Xslice10 input tap10 cmpn t10 t10_b vdd vss cmp_n_wired
Xslice11 input tap11 cmpn t11 t11_b vdd vss cmp_n_wired
Xslice12 input tap12 cmpn t12 t12_b vdd vss cmp_n_wired
Xslice13 input tap13 cmpn t13 t13_b vdd vss cmp_n_wired
Xslice14 input tap14 cmpn t14 t14_b vdd vss cmp_n_wired
Xslice15 input tap15 cmpn t15 t15_b vdd vss cmp_n_wired
Xwire_cmpn cmpn vss cparasitic c=40f
Xwire_cmpp cmpp vss cparasitic c=35f
Xwire_core_cmpn cmpn vss cparasitic c=15f
Xwire_core_cmpp cmpp vss cparasitic c=15f
.ic v(t1)={vdd * (vin_dc > vrefn + lsb)} v(t2)={vdd * (vin_dc > vrefn + 2 * lsb)}
.ic v(t3)={vdd * (vin_dc > vrefn + 3 * lsb)} v(t4)={vdd * (vin_dc > vrefn + 4 * lsb)}
.ic v(t5)={vdd * (vin_dc > vrefn + 5 * lsb)} v(t6)={vdd * (vin_dc > vrefn + 6 * lsb)}
.ic v(t7)={vdd * (vin_dc > vrefn + 7 * lsb)} v(t8)={vdd * (vin_dc > vrefn + 8 * lsb)}
.ic v(t9)={vdd * (vin_dc > vrefn + 9 * lsb)} v(t10)={vdd * (vin_dc > vrefn + 10 * lsb)}
.ic v(t11)={vdd * (vin_dc > vrefn + 11 * lsb)} v(t12)={vdd * (vin_dc > vrefn + 12 * lsb)}
.ic v(t13)={vdd * (vin_dc > vrefn + 13 * lsb)} v(t14)={vdd * (vin_dc > vrefn + 14 * lsb)}
.ic v(t15)={vdd * (vin_dc > vrefn + 15 * lsb)}
.ends

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0

* CLOCKED HARNESS
Vin_clocked in_clocked_src 0 {vin_dc}
Rin_clocked in_clocked_src vin_clocked 50
Xclocked vin_clocked vh_clocked cmpp_clocked cmpn_clocked cmpp_clocked cmpn_clocked trk_clocked trk_b_clocked
+ tap6_clocked tap7_clocked tap8_clocked tap9_clocked t6_clocked t7_clocked t8_clocked t9_clocked vdd vss front
Xcore_clocked vin_clocked vh_clocked trk_clocked trk_b_clocked cmpn_clocked cmpp_clocked tap6_clocked tap7_clocked
+ tap8_clocked tap9_clocked t6_clocked t7_clocked t8_clocked t9_clocked vdd vss core

* RESET HARNESS
* Every slice's clock pin is held at its reset level by a kit inverter, and the generator drives the
* load bank instead, so this harness gives the pedestal alone with the same clock edges.
Vin_reset in_reset_src 0 {vin_dc}
Rin_reset in_reset_src vin_reset 50
Xreset vin_reset vh_reset cmpp_held cmpn_held cmpp_bank cmpn_bank trk_reset trk_b_reset
+ tap6_reset tap7_reset tap8_reset tap9_reset t6_reset t7_reset t8_reset t9_reset vdd vss front
Xcore_reset vin_reset vh_reset trk_reset trk_b_reset cmpn_held cmpp_held tap6_reset tap7_reset
+ tap8_reset tap9_reset t6_reset t7_reset t8_reset t9_reset vdd vss core
Xhold_p cmpp_held vss vdd vss sg13g2_inv_8
Xhold_n cmpn_held vdd vdd vss sg13g2_inv_8
Xbank cmpp_bank cmpn_bank vdd vss load_bank

.control
set num_threads=1
save vdd vh_clocked vh_reset cmpp_clocked cmpn_clocked
save xclocked.xslice1.oa xclocked.xslice1.ob xclocked.xslice4.oa xclocked.xslice4.ob
save xcore_clocked.xslice8.oa xcore_clocked.xslice8.ob xclocked.xslice12.oa xclocked.xslice12.ob
save xclocked.xslice15.oa xclocked.xslice15.ob

* Each input is read against the slice whose threshold is nearest to it. Results are kept in
* shell variables, because every tran opens a new plot and vectors of the last one go out of scope.
set levels = ( 0.3 0.3375 0.45 0.6 0.75 0.8625 0.9 )
set tags = ( 300 338 450 600 750 863 900 )
* Whole net names, because signoff maps the drawn core's inner nets only where they are written out.
set outputs_a = ( xclocked.xslice1.oa xclocked.xslice1.oa xclocked.xslice4.oa xcore_clocked.xslice8.oa xclocked.xslice12.oa xclocked.xslice15.oa xclocked.xslice15.oa )
set outputs_b = ( xclocked.xslice1.ob xclocked.xslice1.ob xclocked.xslice4.ob xcore_clocked.xslice8.ob xclocked.xslice12.ob xclocked.xslice15.ob xclocked.xslice15.ob )
set clocks = ( cmpp_clocked cmpp_clocked cmpp_clocked cmpn_clocked cmpn_clocked cmpn_clocked cmpn_clocked )
set edges = ( fall fall fall rise rise rise rise )
set worst = 0
set worst_pedestal = 0
set worst_kick = 0
set found = 0
set k = 1
repeat 7

* The first hold only charges the boost capacitor, which the operating point leaves empty, so
* the second hold at 6 ns is read.
  alterparam vin_dc = $levels[$k]
  reset
  tran 20p 8.2n
  let half = 0.5 * vecmax(v(vdd))
  let tracked = -1
  let tracked_reset = -1
  let t_clock = -1
  let t_decide = -1
  let held = -1
  let held_reset = -1
  meas tran tracked find v(vh_clocked) at=6.0n
  meas tran tracked_reset find v(vh_reset) at=6.0n
  meas tran t_clock when v($clocks[$k])=$&half $edges[$k]=1 td=6.0n
  let spread = abs(v($outputs_a[$k]) - v($outputs_b[$k]))

* A slice with its threshold on the input may not regenerate, so it is read 1.5 ns after its clock.
  let peak = -1
  if t_clock gt 0
    let t_limit = t_clock + 1.5n
* At the slow corners that runs past the hold phase, so the read stops before the next track.
    if t_limit gt 8.1n
      let t_limit = 8.1n
    end
    meas tran peak max spread from=$&t_clock to=$&t_limit
    if peak gt half
      meas tran t_decide when spread=$&half rise=1 td=$&t_clock
    else
      let t_decide = t_limit
    end
  end

* The figure is the largest excursion from the clock edge until the latch regenerates, because the
* slice's result is set while its input drains are still moving.
  let excursion = -1
  if t_decide gt 0
    meas tran held find v(vh_clocked) at=$&t_decide
    meas tran held_reset find v(vh_reset) at=$&t_decide
    meas tran window_max max v(vh_clocked) from=$&t_clock to=$&t_decide
    meas tran window_min min v(vh_clocked) from=$&t_clock to=$&t_decide
    let excursion = 1000 * abs(window_max - tracked)
    if abs(window_min - tracked) * 1000 gt excursion
      let excursion = 1000 * abs(window_min - tracked)
    end
  end

  if tracked gt 0 and held gt 0 and excursion ge 0 and tracked_reset gt 0 and held_reset gt 0
    let total = 1000 * (held - tracked)
    let pedestal = 1000 * (held_reset - tracked_reset)
    let kick = total - pedestal
    echo pedestal_$tags[$k]_mv = $&pedestal
    echo kick_$tags[$k]_mv = $&kick
    echo total_$tags[$k]_mv = $&total
    echo window_$tags[$k]_mv = $&excursion
    let worst = $worst
    if abs(total) gt worst
      let worst = abs(total)
    end
    if excursion gt worst
      let worst = excursion
    end
    if abs(pedestal) gt worst
      let worst = abs(pedestal)
    end
    let worst_pedestal = $worst_pedestal
    if abs(pedestal) gt worst_pedestal
      let worst_pedestal = abs(pedestal)
    end
    let worst_kick = $worst_kick
    if abs(kick) gt worst_kick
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
if $found eq 7
  echo error_mv = $worst
  echo pedestal_mv = $worst_pedestal
  echo kick_mv = $worst_kick
else
  echo ped_kick: a measure found nothing, no figures printed
end
.endc

.end
