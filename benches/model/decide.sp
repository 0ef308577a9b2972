model decisions: memory, decision time and sampling lag of the core's slices 7 and 8

.include @header@
.include @netlist@
.include @stdcells@
.option rshunt=1e12

* CORE HARNESS
* The track-and-hold is held in hold and vh comes from a stiff source, so only the slices' own
* memory is seen. Each tap comes through 400 ohm, and the control script solves for the source
* levels that put slices 7 and 8 where each test wants them.
Xcore core_vin vh core_trk core_trk_b cmpn cmpp tap6 tap7 tap8 tap9 t6 t7 t8 t9 vdd vss core
Vvh vh_src 0 pwl(@vh_pwl@)
Rvh vh_src vh 5
Rvin vh_src core_vin 50
Rtrk core_trk vss 50
Rtrk_b core_trk_b vdd 50
Vtap6 tap6_src 0 pwl(@tap6_pwl@)
Rtap6 tap6_src tap6 400
Vtap7 tap7_src 0 pwl(@tap7_pwl@)
Rtap7 tap7_src tap7 400
Vtap8 tap8_src 0 pwl(@tap8_pwl@)
Rtap8 tap8_src tap8 400
Vtap9 tap9_src 0 pwl(@tap9_pwl@)
Rtap9 tap9_src tap9 400
Xbuf6 t6_buf t6 vdd vss sg13g2_buf_1
Xbuf7 t7_buf t7 vdd vss sg13g2_buf_1
Xbuf8 t8_buf t8 vdd vss sg13g2_buf_1
Xbuf9 t9_buf t9 vdd vss sg13g2_buf_1

* SUPPLIES AND CLOCK
Vdd vdd 0 {vdd}
Vss vss 0 0
Vclock clock_src 0 pulse({vdd} 0 2n 125p 125p 1.875n 4n)
Rclock clock_src clk 50
Xclkgen clk trk trk_b cmpn cmpp enc_clk vdd vss clkgen

* CLOCK LOADS
* The wire loads of the converter, the track-and-hold's own inputs, and the clock pins of the
* eleven slices outside the core. Each pin cap gives clkgen the same delay to the sampling edge
* (cmpp falling, cmpn rising) as the five cmp_p_wired or six cmp_n_wired at tt, about 11 fF a slice
* of either kind. Gate areas overstate it, because the tail device has no channel over the first
* part of the edge. The earlier estimate (50f and 100f) put cmpn about 11 ps late against cmpp at
* tt and 18 ps at ss_cold, which these runs read as group skew. Over the corners both equivalent
* caps move together, and the difference they leave stays within 1 ps.
Xwire_cmpn cmpn vss cparasitic c=40f
Xwire_cmpp cmpp vss cparasitic c=35f
Xpins_cmpn cmpn vss cparasitic c=66f
Xpins_cmpp cmpp vss cparasitic c=56f
Xload_trk trk vss cparasitic c=15f
Xload_trk_b trk_b vss cparasitic c=40f
Xload_enc_clk enc_clk vss cparasitic c=20f

* START STATE
* Every source starts at the calibration levels, so the operating point of every run is the same
* and its tap voltages give the core's segment conductances.
.ic v(t7)=0 v(t8)=0

.control
set num_threads=1
save vh cmpp cmpn trk_b t7 xcore.t7_b t8 xcore.t8_b vh_src tap6 tap7 tap8 tap9
save xcore.xslice7@sep@oa xcore.xslice7@sep@ob xcore.xslice8@sep@oa xcore.xslice8@sep@ob
@analysis@
.endc
.end
