model noise: kT/C on the hold node and the input-referred noise of one slice

.include @header@
.include @netlist@
* ngspice runs no .noise under KLU, so the sparse solver is named.
.option rshunt=1e12 sparse
.param level=@level@

* The track-and-hold is held in hold and vh is driven from the 50 ohm source, so the noise on vh
* integrates to kT/C of everything on the hold node, as it does through the switch in track. The
* slices are held in reset, where their preamplifiers run as in every track phase. Taps and clocks
* come from bench sources, so only the source resistance and the slices make noise.
Vdd vdd 0 {vdd}
Vss vss 0 0
Vin vin_src 0 dc {level} ac 1
Rvh vin_src vh 50
Rvin vin_src vin 50
Xcore vin vh trk trk_b cmpn cmpp tap6 tap7 tap8 tap9 t6 t7 t8 t9 vdd vss core
Rtrk trk vss 50
Rtrk_b trk_b vdd 50
Rcmpp cmpp vdd 50
Rcmpn cmpn vss 50
Vtap6 tap6 0 {vrefn + 6 * (vrefp - vrefn) / 16}
Vtap7 tap7 0 {vrefn + 7 * (vrefp - vrefn) / 16}
Vtap8 tap8 0 {vrefn + 8 * (vrefp - vrefn) / 16}
Vtap9 tap9 0 {vrefn + 9 * (vrefp - vrefn) / 16}

.control
set num_threads=1

* HOLD NODE
noise v(vh) vin dec 10 1e4 1e12
let hold_v = onoise_total
echo hold_noise = $&hold_v

* PREAMPLIFIER
* The slice is at its own threshold, and its gain is read at 1 MHz, where vh follows the input.
noise v(xcore.xslice@slice@@sep@@plus@, xcore.xslice@slice@@sep@@minus@) vin dec 10 1e4 1e12
let output_v = onoise_total
echo preamp_noise = $&output_v
ac lin 1 1e6 1e6
let gain = mag(v(xcore.xslice@slice@@sep@@plus@) - v(xcore.xslice@slice@@sep@@minus@))
echo preamp_gain = $&gain
.endc
.end
