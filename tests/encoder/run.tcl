# Usage: tclsh tests/encoder/run.tcl tb|reset ?MODEL.sv PARAMS?
# A model file and its parameter file may stand in for model/dauflash_model.sv and
# tests/cases/model_typical.params.

set root [file normalize [file join [file dirname [info script]] .. ..]]
set here [file join $root tests encoder]

proc fail {message} {
    puts stderr "encoder $::bench: $message"
    exit 1
}

if {[llength $argv] ni {1 3}} {
    puts stderr "usage: tclsh tests/encoder/run.tcl tb|reset ?MODEL.sv PARAMS?"
    exit 2
}
set bench [lindex $argv 0]
if {[llength $argv] == 3} {
    lassign [lrange $argv 1 2] model params
} else {
    set model [file join $root model dauflash_model.sv]
    set params [file join $root tests cases model_typical.params]
}

if {[info exists env(SIGNOFF_DIR)]} {
    set work $env(SIGNOFF_DIR)
} else {
    set work [file join $root build test encoder_$bench]
    file delete -force $work
}
file mkdir $work

# SOURCES
switch -- $bench {
    tb {
        set top encoder_tb
        set sources [list [file join $here encoder_tb.sv] [file join $root rtl encoder.sv] $model]
        set defines [list -DMODEL_PARAMS=\"[file normalize $params]\"]
        set figure failures
    }
    reset {
        set top encoder_reset_tb
        set sources [list [file join $here encoder_reset_tb.sv] [file join $root rtl encoder.sv]]
        set defines {}
        set figure unknown_outputs
    }
    default {
        fail "unknown bench, expected tb or reset"
    }
}
foreach source $sources {
    if {![file exists $source]} {
        fail "missing $source"
    }
}

# COMPILE AND RUN
set image [file join $work $top.vvp]
if {[catch {exec iverilog -g2012 -Wall -s $top {*}$defines -o $image {*}$sources 2>@1} message]} {
    puts $message
    fail "iverilog failed"
}
cd $work
set status [catch {exec vvp -n $image 2>@1} output]
puts $output
if {$status} {
    fail "vvp failed"
}

# FIGURE
# The figure counts only when the bench reached its summary, and a missing or repeated line fails.
set lines [regexp -all -inline -line "^$figure = (\\d+)\$" $output]
if {[llength $lines] != 2} {
    fail "no single '$figure = N' line in the output"
}
