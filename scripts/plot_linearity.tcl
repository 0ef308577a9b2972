set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts linearity.tcl]

namespace eval plot_linearity {}

proc plot_linearity::main {arguments} {
    if {[llength $arguments] != 2} {
        error "usage: plot_linearity.tcl PARAMS PNG"
    }
    lassign $arguments params_path png
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not installed"
    }
    set png [file normalize $png]
    set params [model_run::read_params $params_path]
    # The model's run folder goes under build/, so a plot written into doc/ leaves no run output there.
    set outdir [file join $::root build model linearity_run]
    set result [linearity::measure $params_path $outdir]

    # DATA: CODE, DNL, INL
    set data [file join $outdir linearity.txt]
    set handle [open $data w]
    set dnl [dict get $result dnl]
    set inl [dict get $result inl]
    for {set code 1} {$code <= 15} {incr code} {
        set d NaN
        if {$code <= 14} {set d [lindex $dnl $code-1]}
        puts $handle "$code $d [lindex $inl $code-1]"
    }
    close $handle

    set title [format "Model, corner %s, seed %s" [dict get $params corner] [dict get $params seed]]
    set script [join [list \
        "set terminal pngcairo noenhanced size 640,360 font ',9'" "set output '$png'" \
        "set multiplot layout 2,1 title '$title'" "set grid" "unset key" \
        "set xrange \[0.5:15.5\]" "set yrange \[-0.5:0.5\]" "set style fill solid 0.6" "set boxwidth 0.6" \
        "set ylabel 'DNL (LSB)'" "plot '$data' using 1:2 with boxes" \
        "set ylabel 'INL (LSB)'" "set xlabel 'Code (DNL) or transition (INL)'" \
        "plot '$data' using 1:3 with linespoints pointtype 7 pointsize 0.6" \
        "unset multiplot"] "\n"]
    exec gnuplot << $script 2>@1
    puts "DNL and INL of the model at corner [dict get $params corner], seed [dict get $params seed]: $png"
}

if {[info exists argv0] && [file tail $argv0] eq "plot_linearity.tcl"} {
    if {[catch {plot_linearity::main $argv} message]} {
        puts stderr "plot_linearity.tcl: $message"
        exit 1
    }
}
