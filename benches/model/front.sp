model front end: track-and-hold steps, pedestal plus kick and clock instants on the whole front end

.include @header@
.include @netlist@
.include @root@/spice/dauflash_analog_body.spice
.option rshunt=1e12

* SUPPLIES, REFERENCE AND CLOCK
Vdd vdd 0 {vdd}
Vss vss 0 0
Vrefp vrefp_src 0 {vrefp}
Rrefp vrefp_src vrefp 10
Vrefn vrefn_src 0 {vrefn}
Rrefn vrefn_src vrefn 10
Vclock clock_src 0 pulse({vdd} 0 2n 125p 125p 1.875n 4n)
Rclock clock_src clk 50

* INPUT
* One level per period, moved at the start of each track, then a falling ramp through the last track.
Vin vin_src 0 pwl(@vin_pwl@)
Rin vin_src vin 50

* START STATE
* The boost capacitor starts charged and every SR latch starts low for the first level. The first
* hold is still no valid sample, so the first level is held for two periods.
.ic v(xcore.xth@sep@top)={@first@ + vdd} v(xcore.xth@sep@bot)=@first@
.ic v(t1)=0 v(t2)=0 v(t3)=0 v(t4)=0 v(t5)=0 v(t6)=0 v(t7)=0 v(t8)=0
.ic v(t9)=0 v(t10)=0 v(t11)=0 v(t12)=0 v(t13)=0 v(t14)=0 v(t15)=0

.control
set num_threads=1
save clk vh trk_b cmpp cmpn enc_clk xcore.xth@sep@gate
save xslice1.oa xslice1.ob xslice4.oa xslice4.ob xcore.xslice8@sep@oa xcore.xslice8@sep@ob
save xslice12.oa xslice12.ob xslice15.oa xslice15.ob
tran 20p @stop@
set wr_singlescale
set wr_vecnames
wrdata @data@ clk vh trk_b cmpp cmpn enc_clk xcore.xth@sep@gate xslice1.oa xslice1.ob xslice4.oa xslice4.ob xcore.xslice8@sep@oa xcore.xslice8@sep@ob xslice12.oa xslice12.ob xslice15.oa xslice15.ob
echo front_done = 1
.endc
.end
