set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts model_run.tcl]

namespace eval spectrum {}

# Power of each bin up to Nyquist in dB against a full-scale sine (16 codes peak to peak).
# The record is coherent, so no window is used.
proc spectrum::bins_dbfs {codes} {
    set count [llength $codes]
    set mean [expr {[tcl::mathop::+ {*}$codes] / double($count)}]
    set full_scale [expr {8.0 * 8.0 / 2.0}]
    set pi [expr {acos(-1.0)}]
    set result {}
    for {set bin 1} {$bin <= $count / 2} {incr bin} {
        set real 0.0
        set imaginary 0.0
        set index 0
        foreach code $codes {
            set angle [expr {2.0 * $pi * $bin * $index / $count}]
            set real [expr {$real + ($code - $mean) * cos($angle)}]
            set imaginary [expr {$imaginary - ($code - $mean) * sin($angle)}]
            incr index
        }
        set power [expr {2.0 * ($real * $real + $imaginary * $imaginary) / ($count * $count)}]
        if {$bin == $count / 2} {set power [expr {$power / 2.0}]}
        lappend result [expr {10.0 * log10(max($power, 1e-12) / $full_scale)}]
    }
    return $result
}

proc spectrum::plot {data png title} {
    set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    if {![catch {exec $python -c "import matplotlib" 2>@1}]} {
        set program [join [list \
            "import matplotlib" "matplotlib.use('Agg')" "import matplotlib.pyplot as plt" \
            "rows = [tuple(map(float, line.split())) for line in open('$data')]" \
            "figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)" \
            "axes.vlines([r\[0\] for r in rows], -100, [r\[1\] for r in rows], linewidth=1.5)" \
            "axes.set_xlim(0, 125)" "axes.set_ylim(-80, 0)" "axes.set_xlabel('Frequency (MHz)')" "axes.set_ylabel('Power (dBFS)')" \
            "axes.set_title('$title', fontsize=9)" "axes.grid(True, linewidth=0.3)" \
            "figure.tight_layout()" "figure.savefig('$png')"] "\n"]
        exec $python -c $program 2>@1
        return matplotlib
    }
    if {[auto_execok gnuplot] ne ""} {
        set script [join [list \
            "set terminal pngcairo noenhanced size 640,320 font ',9'" "set output '$png'" \
            "set title '$title'" "set xlabel 'Frequency (MHz)'" "set ylabel 'Power (dBFS)'" \
            "set xrange \[0:125\]" "set yrange \[-80:0\]" "set grid" "unset key" \
            "plot '$data' using 1:(-100):(0):(\$2 + 100) with vectors nohead linewidth 1.5"] "\n"]
        exec gnuplot << $script 2>@1
        return gnuplot
    }
    error "neither matplotlib under $python nor gnuplot is installed"
}

proc spectrum::main {arguments} {
    if {[llength $arguments] != 2} {
        error "usage: spectrum.tcl PARAMS PNG"
    }
    lassign $arguments params_path png
    set params [model_run::read_params $params_path]
    # The model's run folder goes under build/, so a plot written into doc/ leaves no run output there.
    set outdir [file join $::root build model spectrum_run]
    set result [model_run::tone $params_path $outdir]
    set data [file join $outdir spectrum.txt]
    set handle [open $data w]
    set bin 1
    foreach power [bins_dbfs [dict get $result codes]] {
        puts $handle [format "%.4f %.2f" [expr {$bin * 250.0 / 128}] $power]
        incr bin
    }
    close $handle
    set title [format "Model, 123.05 MHz at -0.5 dBFS, corner %s, seed %s: SNDR %.1f dB" \
        [dict get $params corner] [dict get $params seed] [dict get $result sndr_db]]
    set tool [plot $data [file normalize $png] $title]
    puts "spectrum of the model at corner [dict get $params corner], seed [dict get $params seed], plotted with $tool: $png"
}

if {[info exists argv0] && [file tail $argv0] eq "spectrum.tcl"} {
    if {[catch {spectrum::main $argv} message]} {
        puts stderr "spectrum.tcl: $message"
        exit 1
    }
}
