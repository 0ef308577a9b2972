* Instances of the dauflash analog top, also placed at the top level of benches that probe the core

* CLOCKS AND REFERENCE
xclkgen clk trk trk_b cmpn cmpp enc_clk vdd vss clkgen
xladder vrefp vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap9 tap10 tap11 tap12 tap13 tap14 tap15 vss ladder

* CORE
xcore vin vh trk trk_b cmpn cmpp tap6 tap7 tap8 tap9 t6 t7 t8 t9 vdd vss core

* PMOS SLICES 1 TO 5
xslice1 vh tap1 cmpp t1 t1_b vdd vss cmp_p_wired
xslice2 vh tap2 cmpp t2 t2_b vdd vss cmp_p_wired
xslice3 vh tap3 cmpp t3 t3_b vdd vss cmp_p_wired
xslice4 vh tap4 cmpp t4 t4_b vdd vss cmp_p_wired
xslice5 vh tap5 cmpp t5 t5_b vdd vss cmp_p_wired

* NMOS SLICES 10 TO 15
xslice10 vh tap10 cmpn t10 t10_b vdd vss cmp_n_wired
xslice11 vh tap11 cmpn t11 t11_b vdd vss cmp_n_wired
xslice12 vh tap12 cmpn t12 t12_b vdd vss cmp_n_wired
xslice13 vh tap13 cmpn t13 t13_b vdd vss cmp_n_wired
xslice14 vh tap14 cmpn t14 t14_b vdd vss cmp_n_wired
xslice15 vh tap15 cmpn t15 t15_b vdd vss cmp_n_wired

* ESTIMATED WIRE LOADS
* The vh trunk and the comparator clocks run along eleven more slices at about 15 um each,
* the taps are short stubs from the ladder, and enc_clk runs to the encoder.
xwire_vh vh vss cparasitic c=60f
xwire_cmpn cmpn vss cparasitic c=40f
xwire_cmpp cmpp vss cparasitic c=35f
xwire_trk trk vss cparasitic c=10f
xwire_trk_b trk_b vss cparasitic c=10f
xwire_enc_clk enc_clk vss cparasitic c=20f
xwire_vin vin vss cparasitic c=20f
xwire_tap1 tap1 vss cparasitic c=5f
xwire_tap2 tap2 vss cparasitic c=5f
xwire_tap3 tap3 vss cparasitic c=5f
xwire_tap4 tap4 vss cparasitic c=5f
xwire_tap5 tap5 vss cparasitic c=5f
xwire_tap6 tap6 vss cparasitic c=5f
xwire_tap9 tap9 vss cparasitic c=5f
xwire_tap10 tap10 vss cparasitic c=5f
xwire_tap11 tap11 vss cparasitic c=5f
xwire_tap12 tap12 vss cparasitic c=5f
xwire_tap13 tap13 vss cparasitic c=5f
xwire_tap14 tap14 vss cparasitic c=5f
xwire_tap15 tap15 vss cparasitic c=5f

