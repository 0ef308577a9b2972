# Output codes of a converter run, read from the lines "sample N code C" that a deck echoes.
#
#   tclsh scripts/codes.tcl ramp LOG SAMPLES
#   tclsh scripts/codes.tcl startup LOG SAMPLES PERIOD_S SUPPLY_90_S
#
# Any missing, repeated or garbled sample line is an error, so a broken run prints no figure.

namespace eval codes {}

proc codes::read_samples {text count} {
    set found [dict create]
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {![string match "sample *" $line]} continue
        if {![regexp {^sample (\d+) code (\d+)(?: expected (\d+))?$} $line -> index code expected]} {
            error "garbled sample line: $line"
        }
        if {[dict exists $found $index]} {
            error "sample $index is read twice"
        }
        if {$code > 15} {
            error "sample $index has code $code, outside 0 to 15"
        }
        dict set found $index $code
    }
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        if {![dict exists $found $index]} {
            error "sample $index is missing"
        }
        lappend result [dict get $found $index]
    }
    if {[dict size $found] != $count} {
        error "[dict size $found] samples read, $count expected"
    }
    return $result
}

proc codes::distinct {samples} {
    return [llength [lsort -unique -integer $samples]]
}

proc codes::decreases {samples} {
    set count 0
    set previous -1
    foreach code $samples {
        if {$code < $previous} {incr count}
        set previous $code
    }
    return $count
}

# Clock cycles from the supply's 90 % point to the hold edge of the first sample after which every
# code is right. Even samples expect low, odd samples high. The hold edge of sample k is at (k + 0.5)
# periods. Returns -1 when one of the last four samples is still wrong.
proc codes::startup_cycles {samples low high period supply_90} {
    set last_wrong -1
    set index 0
    foreach code $samples {
        set expected [expr {$index % 2 ? $high : $low}]
        if {$code != $expected} {set last_wrong $index}
        incr index
    }
    if {$last_wrong >= [llength $samples] - 4} {
        return -1
    }
    set first_right [expr {$last_wrong + 1}]
    set cycles [expr {int(ceil((($first_right + 0.5) * $period - $supply_90) / $period - 1e-9))}]
    return [expr {max($cycles, 0)}]
}

proc codes::main {arguments} {
    lassign $arguments mode log count
    if {$mode ni {ramp startup} || ![string is integer -strict $count] || $count < 1} {
        error "usage: codes.tcl ramp|startup LOG SAMPLES ?PERIOD_S SUPPLY_90_S?"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    set samples [read_samples $text $count]
    if {$mode eq "ramp"} {
        puts "codes_seen = [distinct $samples]"
        puts "decreases = [decreases $samples]"
        return
    }
    lassign [lrange $arguments 3 4] period supply_90
    if {![string is double -strict $period] || ![string is double -strict $supply_90] || $period <= 0} {
        error "startup needs the period and the supply's 90 % time in seconds"
    }
    set cycles [startup_cycles $samples 1 14 $period $supply_90]
    if {$cycles < 0} {
        error "the codes are still wrong at the end of the run"
    }
    puts "cycles = $cycles"
}

if {[info exists argv0] && [file tail $argv0] eq "codes.tcl"} {
    if {[catch {codes::main $argv} message]} {
        puts stderr "codes.tcl: $message"
        exit 1
    }
}
