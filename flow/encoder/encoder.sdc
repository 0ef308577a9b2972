current_design encoder

# CLOCK INSTANTS
# From tests/encoder/clock_instants.sp under signoff (bench encoder_clocks, schematic clkgen and
# slices with the drawn core, tt, ss_cold and ff_cold), in ns after the bench clock's rising edge:
#   corner    cmpp    cmpn    enc_clk
#   tt        2.578   2.585   4.740
#   ss_cold   2.826   2.828   5.086
#   ff_cold   2.400   2.404   4.503
# enc_clk captures the decision of the period before it, so its edge lies enc_clk - 4 ns into the
# next period.
set period        4.0
set decide_min    0.2    ;# the specification's decision time, floor
set decide_max    1.5    ;# the specification's decision limit

# CLOCKS
# clk is the converter's clock at the IP's pin, which the user also samples d with.
create_clock -name clk -period $period
create_clock -name enc_clk -period $period [get_ports clk]
set_clock_latency -source 1.086 [get_clocks enc_clk]   ;# ss_cold, the latest enc_clk

# COMPARATOR OUTPUTS
# Input delays count from enc_clk at the same corner, so clkgen's common drift cancels:
# max is cmpn + 1.5 - (enc_clk - 4) at ff_cold, min is cmpp + 0.2 - (enc_clk - 4) at ss_cold.
set_input_delay -clock enc_clk -max 3.401 [get_ports {t[*]}]
set_input_delay -clock enc_clk -min 1.940 [get_ports {t[*]}]
set_input_delay -clock enc_clk 0.0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# CODE OUTPUTS
# d must be valid half a period before the user's next clk edge, which leaves the user the
# other half.
set_output_delay -clock clk -max [expr {$period / 2}] [get_ports {d[*]}]
set_output_delay -clock clk -min 0.0 [get_ports {d[*]}]
set_load 0.02 [get_ports {d[*]}]
set_input_transition 0.1 [all_inputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
