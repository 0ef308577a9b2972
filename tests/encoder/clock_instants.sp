* clock_instants: comparator clocks and enc_clk against the bench clock, whole analog top at mid-scale
.param period=4n
.csparam period={period}

.include ../../spice/dauflash_analog.spice
.include sg13g2_stdcell.spice

* SUPPLY, REFERENCE AND CLOCK
.include ../../benches/include/bench_sources.spice

* INPUT AT MID-SCALE THROUGH 50 OHM
vinput input_src 0 {(vrefp + vrefn) / 2}
rinput input_src vin 50

* The converter is placed at the top level, because signoff maps the drawn core's inner nets only
* for an instance at the top.
vss vss 0 0
.include ../../spice/dauflash_analog_body.spice

* ENCODER CLOCK PIN
* enc_clk ends on the encoder's clock buffer, as in the synthesized encoder.
xenc_clk_load enc_clk_buf enc_clk vdd vss sg13g2_buf_1
.tran 10p {3.25*period}

.control
set num_threads=1
save v(vdd) v(clk) v(cmpp) v(cmpn) v(enc_clk) v(trk_b)
run

* INSTANTS OF THE SECOND PERIOD
* Times count from the bench clock's rising edge at its 50 % point on the clkgen input. enc_clk is
* the rising edge that follows the next bench clock edge, so it exceeds one period.
let half = v(vdd)[0] / 2
let t_start = -1
let t_fall = -1
let t_next = -1
let t_hold = -1
let t_cmpp = -1
let t_cmpn = -1
let t_enc = -1
meas tran t_start when v(clk)=$&half rise=1
meas tran t_fall when v(clk)=$&half fall=1 td=$&t_start
meas tran t_next when v(clk)=$&half rise=1 td=$&t_fall
meas tran t_hold when v(trk_b)=$&half rise=1 td=$&t_start
meas tran t_cmpp when v(cmpp)=$&half fall=1 td=$&t_fall
meas tran t_cmpn when v(cmpn)=$&half rise=1 td=$&t_fall
meas tran t_enc when v(enc_clk)=$&half rise=1 td=$&t_next
if t_start gt 0 and t_fall gt t_start and t_next gt t_fall and t_hold gt t_start and t_cmpp gt t_fall and t_cmpn gt t_fall and t_enc gt t_next
  let hold_ns = (t_hold - t_start) * 1e9
  let cmpp_ns = (t_cmpp - t_start) * 1e9
  let cmpn_ns = (t_cmpn - t_start) * 1e9
  let enc_clk_ns = (t_enc - t_start) * 1e9
  echo hold_ns = $&hold_ns
  echo cmpp_ns = $&cmpp_ns
  echo cmpn_ns = $&cmpn_ns
  echo enc_clk_ns = $&enc_clk_ns
else
  echo clock_instants: an edge was not found and no figures are printed
end
.endc
.end
