* Full-scale ramp through the whole converter, one sample each period. The deck sets period.

.include ../../spice/dauflash_analog.spice
.include ../../spice/encoder_cosim.spice
.include bench_sources.spice

* Only codes are judged here, so a relative tolerance of 1e-3 is enough. It halves the run time.
* Trapezoidal integration and a 20 ps largest step take a third fewer Newton iterations than
* Gear at 10 ps, and gave the same codes (doc/notes/bench-whole-converter-run-time.md). The
* sparse solver finds the operating point at tt, where KLU falls back to a transient one.
.option reltol=1e-3 method=trap sparse

.param warmup=4
.param samples=64
.param vstart=0.25
.param vstop=0.95
.param latency=2
.csparam period={period} warmup={warmup} samples={samples} latency={latency}

* INPUT: 50 OHM SOURCE, RAMP STARTING AT THE FIRST COUNTED HOLD EDGE
vinput input_src 0 pwl(0 {vstart} {warmup*period+period/2} {vstart} {(warmup+samples-1)*period+period/2} {vstop} {(warmup+samples+latency+2)*period} {vstop})
rinput input_src vin 50

xadc vin vrefp vrefn clk enc_clk t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vdd 0 dauflash_analog
xencoder enc_clk rst_n t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 d0 d1 d2 d3 vdd 0 encoder_cosim

.tran 10p {(warmup+samples+latency+1.75)*period} 0 20p

.control
save v(d0) v(d1) v(d2) v(d3) v(vin)
run

* CODES
* Sample k is read three quarters into the period after it reaches d. scripts/codes.tcl counts them.
let nsamples = $&samples
let index = 0
while index lt nsamples
  let time_read = ($&warmup + index + $&latency + 0.75) * $&period
  meas tran bit0 find v(d0) at=$&time_read
  meas tran bit1 find v(d1) at=$&time_read
  meas tran bit2 find v(d2) at=$&time_read
  meas tran bit3 find v(d3) at=$&time_read
  let code = (bit0 gt 0.5) + 2*(bit1 gt 0.5) + 4*(bit2 gt 0.5) + 8*(bit3 gt 0.5)
  echo "sample $&index code $&code"
  let index = index + 1
end
.endc
