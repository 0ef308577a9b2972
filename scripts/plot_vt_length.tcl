#!/usr/bin/env tclsh
# Run from the repository root: tclsh scripts/plot_vt_length.tcl

set root [pwd]
set work [file join $root build work cmp vt_length]
set deck [file join $root benches vt_length.sp]
set pdk_ngspice [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
set ::env(PDK) ihp-sg13g2

# CORNERS
set corners {
    tt      {mos_tt 27 1.2}
    ss_cold {mos_ss -40 1.08}
}

# SIMULATION
set data_files {}
foreach {corner setting} $corners {
    lassign $setting section temp vdd
    set folder [file join $work $corner]
    file mkdir $folder
    file copy -force [file join $pdk_ngspice .spiceinit] $folder

    set include [open [file join $folder corner.inc] w]
    puts $include ".lib cornerMOSlv.lib $section"
    puts $include ".temp $temp"
    puts $include ".param vdd=$vdd"
    close $include

    cd $folder
    set log [exec ngspice -b $deck 2>@1]
    cd $root

    set data [file join $folder vt.dat]
    set out [open $data w]
    set rows 0
    foreach line [split $log \n] {
        if {[lindex $line 0] eq "vt_row"} {
            puts $out [lrange $line 1 3]
            incr rows
        }
    }
    close $out
    if {$rows == 0} {
        puts stderr "no threshold rows from $corner:\n$log"
        exit 1
    }
    lappend data_files $corner $data
    puts "$corner: $rows lengths"
}

# PLOT
set png [file join $root doc threshold_vs_length.png]
set script "set terminal pngcairo size 900,560 font ',11'
set output '$png'
set logscale x
set xrange \[0.12:2.2\]
set xlabel 'Channel length (um)'
set ylabel 'Threshold |Vth| (V)'
set grid
set key top right
set title 'sg13\\_lv threshold against length, W = 4 um, input-pair bias'
plot '[dict get $data_files tt]' using 1:2 with linespoints lw 2 pt 7 title 'NMOS tt', \\
     '[dict get $data_files tt]' using 1:3 with linespoints lw 2 pt 5 title 'PMOS tt', \\
     '[dict get $data_files ss_cold]' using 1:2 with linespoints lw 2 pt 7 dt 2 title 'NMOS ss\\_cold', \\
     '[dict get $data_files ss_cold]' using 1:3 with linespoints lw 2 pt 5 dt 2 title 'PMOS ss\\_cold', \\
     0.4975 with lines lc rgb 'black' dt 3 title 'slice 7 Vsg at ss\\_cold'
"
set gp [open |[list gnuplot] w]
puts $gp $script
close $gp
puts "wrote $png"
