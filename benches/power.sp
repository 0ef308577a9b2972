* power: whole converter at 250 MS/s with a -0.5 dBFS tone at 123.05 MHz, encoder as kit cells
.param period=4n
.param warmup=8
.param periods=16
.param ftone={63/(128*period)}
.param amplitude={0.3*pwr(10,-0.5/20)}
.csparam period={period} warmup={warmup} periods={periods}

.include ../spice/dauflash_analog.spice
.include ../build/encoder/encoder_cells.spice
.include include/bench_sources.spice

* INPUT: 50 OHM SOURCE
vinput input_src 0 sin(0.6 {amplitude} {ftone})
rinput input_src vin 50

xadc vin vrefp vrefn clk enc_clk t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vdd 0 dauflash_analog
xencoder enc_clk rst_n t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 d0 d1 d2 d3 vdd 0 encoder_cells

* Power is an average over whole periods, so a 50 ps largest step and a relative tolerance of 1e-3
* are enough: at tt they moved the figure from 2.2251 mW (signoff run of revision db398c4) to
* 2.2270 mW (signoff sim power --corner tt on revision b1daee5 with this change, the same circuits),
* and the run from 677 s (clean-clone run of revision 52de8c4) to 384 s.
.option reltol=1e-3
.tran 50p {(warmup+periods)*period}

.control
save v(vdd) v(vrefp) v(vrefn) i(vsupply) i(vrefp_src) i(vrefn_src)
run

* POWER INTO THE IP FROM VDD AND BOTH REFERENCE PINS, WHOLE PERIODS AFTER START-UP
let time_start = $&warmup * $&period
let time_stop = ($&warmup + $&periods) * $&period
let power_vdd = -v(vdd) * i(vsupply)
let power_ref = -v(vrefp) * i(vrefp_src) - v(vrefn) * i(vrefn_src)
meas tran supply_w avg power_vdd from=$&time_start to=$&time_stop
meas tran reference_w avg power_ref from=$&time_start to=$&time_stop
let supply_mw = supply_w * 1000
let reference_mw = reference_w * 1000
let total_mw = supply_mw + reference_mw
print supply_mw
print reference_mw
print total_mw
.endc
.end
