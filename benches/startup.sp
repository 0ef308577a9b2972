* startup: whole converter from all nodes at 0 V, supply and reference ramped together over 10 ns
.param period=4n
.param samples=16
.param latency=2
.param vlow=0.35625
.param vhigh=0.84375
.csparam period={period} samples={samples} latency={latency}

.include ../spice/dauflash_analog.spice
.include ../spice/encoder_cosim.spice

* Only codes are judged here, so a relative tolerance of 1e-3 is enough. It halves the run time.
.option reltol=1e-3

* SUPPLY AND REFERENCE, RAMPED TOGETHER
vsupply vdd_src 0 pwl(0 0 10n {vdd})
rsupply vdd_src vdd 0.2
vrefp_src vrefp_src 0 pwl(0 0 10n {vrefp})
rrefp vrefp_src vrefp 10
vrefn_src vrefn_src 0 pwl(0 0 10n {vrefn})
rrefn vrefn_src vrefn 10

* CLOCK AND ENCODER RESET
vclock clock_src 0 pulse(0 {vdd} 0 125p 125p {period/2-125p} {period})
rclock clock_src clk 50
vreset reset_src 0 pwl(0 0 10n 0 10.125n {vdd})
rreset reset_src rst_n 50

* INPUT: MID-CODE 1 AND MID-CODE 14 IN TURN
* The input moves 0.9 ns after the bench clock falls, well behind the hold edge at the slow corner.
vinput input_src 0 pulse({vlow} {vhigh} {period/2+900p} 100p 100p {period-100p} {2*period})
rinput input_src vin 50

* The converter is placed at the top level, because signoff maps the drawn core's inner nets only
* for an instance at the top.
vss vss 0 0
.include ../spice/dauflash_analog_body.spice
xencoder enc_clk rst_n t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 d0 d1 d2 d3 vdd 0 encoder_cosim

.tran 10p {(samples+latency+1.75)*period} uic

.control
save v(d0) v(d1) v(d2) v(d3) v(vdd) v(xcore.xth.top) v(xcore.xth.bot)
run

* BOOST CAPACITOR AT EACH HOLD EDGE
let nsamples = $&samples
let index = 0
while index lt nsamples
  let time_hold = (index + 0.5) * $&period
  meas tran vcb_top find v(xcore.xth.top) at=$&time_hold
  meas tran vcb_bottom find v(xcore.xth.bot) at=$&time_hold
  let vcb = vcb_top - vcb_bottom
  echo "hold edge $&index: boost capacitor at $&vcb V"
  let index = index + 1
end

* CODES
* Even samples are mid-code 1 and odd ones mid-code 14. scripts/codes.tcl checks them and counts the cycles.
let index = 0
while index lt nsamples
  let time_read = (index + $&latency + 0.75) * $&period
  meas tran bit0 find v(d0) at=$&time_read
  meas tran bit1 find v(d1) at=$&time_read
  meas tran bit2 find v(d2) at=$&time_read
  meas tran bit3 find v(d3) at=$&time_read
  let code = (bit0 gt 0.5) + 2*(bit1 gt 0.5) + 4*(bit2 gt 0.5) + 8*(bit3 gt 0.5)
  echo "sample $&index code $&code"
  let index = index + 1
end
.endc
.end
