core_settle: the drawn core's track-and-hold settling after a full-scale step, loaded by its own four slices

.include ../build/netlist/clkgen.spice
.include ../build/netlist/ladder.spice
.param vlow=0.3 vhigh=0.9 lsb={(vrefp - vrefn) / 16}
.csparam vlow={vlow} vhigh={vhigh}

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0

* CLOCKS
* The bench clock is high until 2 ns and rises again at 4 ns, 125 ps edges through 50 ohm, and
* reaches the core through the clock generator's inverters.
Vclock clock_src 0 PULSE({vdd} 0 2n 125p 125p 1.875n 4n)
Rclock clock_src clk 50
Xclkgen clk trk trk_b cmpn cmpp enc_clk vdd vss clkgen

* INPUT
* Steps land in the hold phases at 6.5 ns and 10.5 ns, so the tracks ending near 10.2 ns and
* 14.2 ns see the rising and the falling full-scale step.
Vin vin_src 0 PWL(0 {vlow} 6.5n {vlow} 6.625n {vhigh} 10.5n {vhigh} 10.625n {vlow})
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
Xcore vin vh trk trk_b cmpn cmpp tap6 tap7 tap8 tap9 q6 q7 q8 q9 vdd vss core

.control
set num_threads=1
save v(vin) v(vh) v(trk) v(xcore.xth.gate)
tran 5p 14.6n

* RISING STEP
let vg_rise = -1
let t90_rise = -1
meas tran vg_rise max v(xcore.xth.gate) from=9.0n to=10.0n
let level = 0.9 * vg_rise
meas tran t90_rise when v(xcore.xth.gate)=$&level fall=1 td=9.9n
let vh_rise = -1
if t90_rise > 0
  meas tran vh_rise find v(vh) at=$&t90_rise
end

* FALLING STEP
let vg_fall = -1
let t90_fall = -1
meas tran vg_fall max v(xcore.xth.gate) from=13.0n to=14.0n
let level = 0.9 * vg_fall
meas tran t90_fall when v(xcore.xth.gate)=$&level fall=1 td=13.9n
let vh_fall = -1
if t90_fall > 0
  meas tran vh_fall find v(vh) at=$&t90_fall
end

* FIGURES
if vh_rise > 0 & vh_fall > 0
  let error_rise_mv = 1000 * (vh_rise - vhigh)
  let error_fall_mv = 1000 * (vh_fall - vlow)
  let error_mv = abs(error_rise_mv)
  if abs(error_fall_mv) > error_mv
    let error_mv = abs(error_fall_mv)
  end
  print error_mv error_rise_mv error_fall_mv
else
  echo core_settle: a measure found nothing, no figures printed
end
.endc

.end
