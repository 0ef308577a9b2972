namespace eval parasitics {
    variable supplies {vdd vss 0 gnd}
    variable mirror {oa ob da db pn pp nn np oa_b ob_b q qb qx qbx}
    variable pairs {{oa ob} {da db} {pn pp} {nn np} {oa_b ob_b} {q qb} {qx qbx}}
    variable limit_coupling 2.0   ;# fF between two inner nets
    variable limit_total 5.0      ;# fF on oa and on ob
    variable limit_mismatch 10.0  ;# percent of the pair's mean total
}

# Capacitance in fF between every two nets, summed over parallel capacitors. Only the
# extractor's wiring capacitors count, since the device capacitance stays in the models.
proc parasitics::read_caps {text} {
    set caps [dict create]
    set subckt 0
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {[string match -nocase ".subckt *" $line]} { set subckt 1 }
        if {![regexp -nocase {^c} $line]} continue
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] < 4} { error "garbled capacitor line: $line" }
        lassign $words name a b value
        set farad [to_farad $value]
        if {$farad eq ""} { error "garbled capacitor value in: $line" }
        if {$a eq $b} continue
        set key [lsort [list $a $b]]
        dict set caps $key [expr {([dict exists $caps $key] ? [dict get $caps $key] : 0.0) + $farad * 1e15}]
    }
    if {!$subckt} { error "no .subckt line, so this is no extracted netlist" }
    if {[dict size $caps] == 0} { error "no capacitor found" }
    return $caps
}

proc parasitics::to_farad {text} {
    array set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 a 1e-18}
    set text [string tolower $text]
    if {[string is double -strict $text]} { return [expr {double($text)}] }
    if {[regexp {^([-+0-9.]+(?:e[-+]?\d+)?)([afpnum])f?$} $text -> number unit] && [string is double -strict $number]} {
        return [expr {$number * $scale($unit)}]
    }
    return ""
}

# Net of the core for a slice's inner net. The slice's q and qb are the core's tN and tN_b.
proc parasitics::core_net {slice net} {
    regexp {(\d+)$} $slice -> index
    switch -- $net {
        q { return t$index }
        qb { return t${index}_b }
    }
    return x${slice}_$net
}

proc parasitics::slices {caps} {
    set found {}
    foreach key [dict keys $caps] {
        foreach net $key {
            if {[regexp {^x(slice\d+)_} $net -> slice]} { lappend found $slice }
        }
    }
    return [lsort -dictionary -unique $found]
}

# Inner nets of a slice, as the slice names them.
proc parasitics::inner_nets {caps slice} {
    set nets {}
    foreach key [dict keys $caps] {
        foreach net $key {
            if {[regexp "^x${slice}_(.+)\$" $net -> inner]} { lappend nets $inner }
        }
    }
    regexp {(\d+)$} $slice -> index
    foreach key [dict keys $caps] {
        foreach net $key {
            if {$net eq "t$index"} { lappend nets q }
            if {$net eq "t${index}_b"} { lappend nets qb }
        }
    }
    return [lsort -unique $nets]
}

proc parasitics::between {caps a b} {
    set key [lsort [list $a $b]]
    return [expr {[dict exists $caps $key] ? [dict get $caps $key] : 0.0}]
}

proc parasitics::total {caps net} {
    set sum 0.0
    dict for {key value} $caps {
        if {$net in $key} { set sum [expr {$sum + $value}] }
    }
    return $sum
}

proc parasitics::mirror_of {net} {
    variable mirror
    set index [lsearch -exact $mirror $net]
    if {$index < 0} { return $net }
    return [lindex $mirror [expr {$index ^ 1}]]
}

# Mismatch of two values in percent of their mean, and the larger one's name.
proc parasitics::mismatch {name_a a name_b b} {
    set mean [expr {($a + $b) / 2.0}]
    if {$mean <= 0} { return [list 0.0 -] }
    set percent [expr {100.0 * abs($a - $b) / $mean}]
    return [list $percent [expr {$a >= $b ? $name_a : $name_b}]]
}

# One slice's figures: per net {total coupled_net coupling} and per pair
# {total_a total_b total_percent larger coupling_net coupling_difference coupling_percent}.
proc parasitics::slice_figures {caps slice} {
    variable supplies
    variable pairs
    set inner [inner_nets $caps $slice]
    set nets [dict create]
    foreach net $inner {
        set own [core_net $slice $net]
        set largest 0.0
        set partner -
        foreach other $inner {
            if {$other eq $net} continue
            set value [between $caps $own [core_net $slice $other]]
            if {$value > $largest} {
                set largest $value
                set partner $other
            }
        }
        dict set nets $net [list [total $caps $own] $partner $largest]
    }
    set result [dict create]
    foreach pair $pairs {
        lassign $pair a b
        if {$a ni $inner || $b ni $inner} continue
        set total_a [lindex [dict get $nets $a] 0]
        set total_b [lindex [dict get $nets $b] 0]
        lassign [mismatch $a $total_a $b $total_b] percent larger

        # coupling of each side to the other side's mirror images and to shared nets
        set worst_net -
        set worst 0.0
        set others {}
        dict for {key value} $caps {
            foreach net $key { lappend others $net }
        }
        foreach other [lsort -unique $others] {
            if {$other in $supplies} continue
            set name $other
            if {[regexp "^x${slice}_(.+)\$" $other -> inner_name]} { set name $inner_name }
            if {$other eq [core_net $slice q]} { set name q }
            if {$other eq [core_net $slice qb]} { set name qb }
            if {$name in [list $a $b]} continue
            set from_a [between $caps [core_net $slice $a] $other]
            set image [mirror_of $name]
            set mirrored [expr {$image eq $name ? $other : [core_net $slice $image]}]
            set from_b [between $caps [core_net $slice $b] $mirrored]
            set difference [expr {abs($from_a - $from_b)}]
            if {$difference > $worst} {
                set worst $difference
                set worst_net $name
            }
        }
        set mean [expr {($total_a + $total_b) / 2.0}]
        set coupling_percent [expr {$mean > 0 ? 100.0 * $worst / $mean : 0.0}]
        dict set result pairs "$a/$b" [list $total_a $total_b $percent $larger $worst_net $worst $coupling_percent]
    }
    dict set result nets $nets
    return $result
}

# Report text and the count of missed targets.
proc parasitics::report {caps} {
    variable limit_coupling
    variable limit_total
    variable limit_mismatch
    set lines {}
    set missed 0
    set slices [slices $caps]
    if {![llength $slices]} { error "no slice nets (xsliceN_...) in the netlist" }
    foreach slice $slices {
        set figures [slice_figures $caps $slice]
        lappend lines "$slice"
        lappend lines [format "  %-8s %9s  %-8s %9s" net total_fF coupled coupling_fF]
        dict for {net values} [dict get $figures nets] {
            lassign $values total partner coupling
            set flag ""
            if {$coupling > $limit_coupling} { set flag " over" ; incr missed }
            if {$net in {oa ob} && $total > $limit_total} { set flag "$flag total_over" ; incr missed }
            lappend lines [format "  %-8s %9.2f  %-8s %9.2f%s" $net $total $partner $coupling $flag]
        }
        lappend lines [format "  %-9s %8s %8s %9s %-6s  %-8s %9s %9s" pair total_a total_b mismatch larger via coupling_fF coupling]
        dict for {pair values} [dict get $figures pairs] {
            lassign $values total_a total_b percent larger via worst coupling_percent
            set flag ""
            if {$percent > $limit_mismatch || $coupling_percent > $limit_mismatch} { set flag " over" ; incr missed }
            lappend lines [format "  %-9s %8.2f %8.2f %8.1f%% %-6s  %-8s %9.2f %8.1f%%%s" \
                $pair $total_a $total_b $percent $larger $via $worst $coupling_percent $flag]
        }
    }
    lappend lines "targets missed: $missed"
    return [list [join $lines "\n"] $missed]
}

proc parasitics::main {arguments} {
    set path [expr {[llength $arguments] ? [lindex $arguments 0] : "build/extracted/core.spice"}]
    set handle [open $path]
    set text [read $handle]
    close $handle
    lassign [report [read_caps $text]] text missed
    puts $text
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {parasitics::main $argv} message]} {
        puts stderr "core_parasitics: $message"
        exit 1
    }
}
