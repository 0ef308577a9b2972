current_design encoder

# The flow reads the period for synthesis from the line below, so it stays a plain number.
set clk_period 4.0

# CLOCK INSTANTS
# tests/encoder/clock_instants.sp under signoff (bench encoder_clocks, the drawn core extracted and
# the other blocks as schematic), in ns after the bench clock's rising edge.
#                   cmpp   cmpn   enc_clk
set instants {
    tt             {2.578  2.585  4.740}
    ss_cold        {2.826  2.828  5.086}
    ff_cold        {2.400  2.404  4.503}
}
set decide_min 0.2   ;# floor of the decision time
set decide_max 1.5   ;# the specification's decision limit

# t[k] changes from its group's clock plus the decision time until the next decision. enc_clk
# captures the decision of the period before it, so each delay counts from enc_clk one period
# earlier at the same corner, and clkgen's common drift cancels.
set latest {}
set earliest {}
set latency {}
foreach {corner times} $instants {
    lassign $times cmpp cmpn enc_clk
    set edge [expr {$enc_clk - $clk_period}]
    lappend latest [expr {max($cmpp, $cmpn) + $decide_max - $edge}]
    lappend earliest [expr {min($cmpp, $cmpn) + $decide_min - $edge}]
    lappend latency $edge
}
set latency_max [tcl::mathfunc::max {*}$latency]
set latency_min [tcl::mathfunc::min {*}$latency]

# CLOCKS
# clk is the converter's clock at the IP's pin, with which the user also samples d.
create_clock -name clk -period $clk_period
create_clock -name enc_clk -period $clk_period [get_ports clk]
set_clock_latency -source $latency_max [get_clocks enc_clk]

# COMPARATOR OUTPUTS
set_input_delay -clock enc_clk -max [tcl::mathfunc::max {*}$latest] [get_ports {t[*]}]
set_input_delay -clock enc_clk -min [tcl::mathfunc::min {*}$earliest] [get_ports {t[*]}]
set_input_delay -clock enc_clk 0.0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]
set_input_transition 0.1 [all_inputs]

# CODE OUTPUTS
# d must be valid half a period before the user's next clk edge, which leaves the user the other
# half. The latency above is the latest corner's, so the hold check on d asks for the difference
# to the earliest corner's.
set_output_delay -clock clk -max [expr {$clk_period / 2}] [get_ports {d[*]}]
set_output_delay -clock clk -min [expr {$latency_min - $latency_max}] [get_ports {d[*]}]
set_load 0.02 [get_ports {d[*]}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
