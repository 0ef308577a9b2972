* Coherent -0.5 dBFS tone through the whole converter, 128 samples. scripts/agree.tcl writes the
* deck that includes the corner header, the cells, the encoder's cosimulation copy and this body.

.include ../../build/netlist/ladder_mid.spice
.subckt dauflash_analog vin vrefp vrefn clk enc_clk t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vdd vss
.include ../../spice/dauflash_analog_body.spice
.ends dauflash_analog

.param period=4n
.include bench_sources.spice

* Only codes are judged here, so a relative tolerance of 1e-3 is enough. It halves the run time.
* Trapezoidal integration and a 20 ps largest step take a third fewer Newton iterations than
* Gear at 10 ps, and gave the same codes (doc/notes/bench-whole-converter-run-time.md). KLU finds
* the operating point only by ngspice's transient fallback, but the four warm-up periods set every
* latch before the first counted sample, and the 128 codes equal the sparse solver's.
.option reltol=1e-3 method=trap

.param warmup=4
.param samples=128
.param cycles=63
.param latency=2
.param amplitude={0.3 * pwr(10, -0.5 / 20)}
.param ftone={cycles / (samples * period)}
.csparam period={period} warmup={warmup} samples={samples} latency={latency}

* INPUT: 50 OHM SOURCE, TONE AT 123.046875 MHZ
* The phase is 0.3 rad at the first counted hold edge, so no sample falls on tap 8 at mid-scale.
.param phase_deg={0.3 * 180 / 3.14159265358979 - 360 * cycles / samples * (warmup + 0.5)}
vinput input_src 0 sin(0.6 {amplitude} {ftone} 0 0 {phase_deg})
rinput input_src vin 50

xadc vin vrefp vrefn clk enc_clk t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vdd 0 dauflash_analog
xencoder enc_clk rst_n t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 d0 d1 d2 d3 vdd 0 encoder_cosim

.tran 10p {(warmup+samples+latency+1.75)*period} 0 20p

.control
set num_threads=1
save v(d0) v(d1) v(d2) v(d3) v(vin)
run

* CODES
* Sample k is read three quarters into the period after it reaches d.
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
