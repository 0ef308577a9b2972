* dauflash analog top: clock generator, ladder, core and the other eleven slices

.include core.spice
.include ../build/netlist/cmp_p_wired.spice
.include ../build/netlist/cmp_n_wired.spice
.include ../build/netlist/ladder.spice
.include ../build/netlist/clkgen.spice

.subckt dauflash_analog vin vrefp vrefn clk enc_clk t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vdd vss
.include dauflash_analog_body.spice
.ends dauflash_analog
