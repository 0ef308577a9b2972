package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. .. scripts model_params.tcl]

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# An exponential decay from 0.6 V with a 0.3 ns time constant, sampled every 10 ps.
proc decay_table {tau} {
    set lines [list "time vh"]
    for {set i 0} {$i <= 200} {incr i} {
        set t [expr {$i * 10e-12}]
        lappend lines [format "%.6e %.9e" $t [expr {0.6 * exp(-$t / $tau)}]]
    }
    return [join $lines "\n"]
}

# TABLES
test table-known {a wrdata table reads into columns by name} -body {
    set data [params::read_table "time a b\n0 1 2\n1e-9 3 4"]
    list [params::column $data time] [params::column $data b]
} -result {{0 1e-9} {2 4}}

test table-garbled {a garbled value fails} -body {
    params::read_table "time a\n0 1\n1e-9 x"
} -returnCodes error -match glob -result "garbled value*"

test table-short-row {a row with a missing value fails} -body {
    params::read_table "time a b\n0 1 2\n1e-9 3"
} -returnCodes error -match glob -result "a table row has 2 values*"

test table-backwards {time that runs backwards fails} -body {
    params::read_table "time a\n0 1\n2e-9 1\n1e-9 1"
} -returnCodes error -match glob -result "time runs backwards*"

test table-no-time {a table whose first column is not time fails} -body {
    params::read_table "a b\n0 1\n1 2"
} -returnCodes error -result "the table does not start with time"

test table-missing-column {a column that is not there fails} -body {
    params::column [params::read_table "time a\n0 1\n1 2"] b
} -returnCodes error -result "the table has no column b"

# WAVEFORMS
test crossing-rise {a rising crossing is interpolated between points} -body {
    format %.3g [params::crossing {0 1 2 3} {0 0 1 1} 0.25 rise 0]
} -result 1.25

test crossing-fall-not-rise {the same waveform has no falling crossing} -body {
    params::crossing {0 1 2 3} {0 0 1 1} 0.25 fall 0
} -returnCodes error -match glob -result "no fall*"

test crossing-after {a crossing before t_from is skipped} -body {
    params::crossing {0 1 2 3 4} {0 1 0 1 1} 0.5 rise 1.5
} -result 2.5

test last-crossing {the last of several crossings is taken} -body {
    params::last_crossing {0 1 2 3 4} {0 1 0 1 1} 0.5 0 4
} -result 2.5

test value-at {values between points are interpolated} -body {
    params::value_at {0 1 2} {0 10 30} 1.5
} -result 20.0

test value-outside {a time outside the run fails} -body {
    params::value_at {0 1 2} {0 10 30} 3
} -returnCodes error -match glob -result "time 3 lies outside*"

# ARITHMETIC
test tau-known {a 0.3 ns decay fits 0.3 ns} -body {
    set data [params::read_table [decay_table 0.3e-9]]
    near [params::fit_tau [params::column $data time] [params::column $data vh] 0.2e-9 1.8e-9] 0.3e-9 1e-13
} -result 1

test tau-double {a 0.6 ns decay fits twice as long} -body {
    set data [params::read_table [decay_table 0.6e-9]]
    near [params::fit_tau [params::column $data time] [params::column $data vh] 0.2e-9 1.8e-9] 0.6e-9 1e-13
} -result 1

test tau-negative-error {a decay from below fits the same time constant} -body {
    set errors [lmap t {0 1e-10 2e-10 3e-10 4e-10 5e-10} {expr {-0.1 * exp(-$t / 0.3e-9)}}]
    near [params::fit_tau {0 1e-10 2e-10 3e-10 4e-10 5e-10} $errors 0 5e-10] 0.3e-9 1e-13
} -result 1

test tau-sign-change {an error that changes sign fails} -body {
    params::fit_tau {0 1 2 3 4 5} {0.5 0.4 0.3 -0.2 0.1 0.05} 0 5
} -returnCodes error -match glob -result "the error changes sign*"

test tau-growth {an error that grows fails} -body {
    params::fit_tau {0 1 2 3 4 5} {0.1 0.2 0.3 0.4 0.5 0.6} 0 5
} -returnCodes error -result "the error does not decay"

test regeneration-known {1.4 ns at 1 mV and 80 ps per e-fold come back} -body {
    set overdrives {1e-3 10e-3 100e-3}
    set times [lmap ov $overdrives {expr {1.4e-9 - 0.08e-9 * log($ov / 1e-3)}}]
    lassign [params::regeneration $overdrives $times] decide regen
    list [near $decide 1.4e-9 1e-15] [near $regen 0.08e-9 1e-15]
} -result {1 1}

test regeneration-order {the points in the other order give the same} -body {
    set overdrives {100e-3 10e-3 1e-3}
    set times [lmap ov $overdrives {expr {1.4e-9 - 0.08e-9 * log($ov / 1e-3)}}]
    lassign [params::regeneration $overdrives $times] decide regen
    list [near $decide 1.4e-9 1e-15] [near $regen 0.08e-9 1e-15]
} -result {1 1}

test regeneration-swapped {times that grow with overdrive fail} -body {
    params::regeneration {1e-3 10e-3 100e-3} {1.0e-9 1.2e-9 1.4e-9}
} -returnCodes error -result "the decision does not get faster with overdrive"

test regeneration-zero {a zero overdrive fails} -body {
    params::regeneration {0 10e-3} {1e-9 0.8e-9}
} -returnCodes error -result "an overdrive must be positive"

test larger-magnitude-first {the larger magnitude wins when it comes first} -body {
    params::larger_magnitude -2.1 1.3
} -result -2.1

test larger-magnitude-last {and when it comes last} -body {
    params::larger_magnitude 1.3 -2.1
} -result -2.1

test nearest-slice {inputs are read against the nearest threshold} -body {
    lmap level {0.3 0.3375 0.45 0.6 0.75 0.8625 0.9} {params::nearest_slice $level 0.3 0.0375}
} -result {1 1 4 8 12 15 15}

# CORE TAPS
# Taps from sources by the node equations, solved here by Gauss-Seidel for a known chain.
proc chain_taps {sources segments conductance} {
    lassign $segments h67 h78 h89
    set taps $sources
    for {set n 0} {$n < 2000} {incr n} {
        lassign $taps a b c d
        lassign $sources s6 s7 s8 s9
        set a [expr {($conductance * $s6 + $h67 * $b) / ($conductance + $h67)}]
        set b [expr {($conductance * $s7 + $h67 * $a + $h78 * $c) / ($conductance + $h67 + $h78)}]
        set c [expr {($conductance * $s8 + $h78 * $b + $h89 * $d) / ($conductance + $h78 + $h89)}]
        set d [expr {($conductance * $s9 + $h89 * $c) / ($conductance + $h89)}]
        set taps [list $a $b $c $d]
    }
    return $taps
}

test segments-known {a chain of 100, 110 and 90 ohm comes back from one operating point} -body {
    set conductance [expr {1 / 400.0}]
    set segments [list [expr {1 / 100.0}] [expr {1 / 110.0}] [expr {1 / 90.0}]]
    set sources {0.50 0.55 0.60 0.65}
    set found [params::segments $sources [chain_taps $sources $segments $conductance] $conductance]
    lmap h $found {format %.3f [expr {1 / $h}]}
} -result {100.000 110.000 90.000}

test sources-for-taps {the sources solved for wanted taps give those taps} -body {
    set conductance [expr {1 / 400.0}]
    set segments [list [expr {1 / 100.0}] [expr {1 / 110.0}] [expr {1 / 90.0}]]
    set wanted {0.63 0.5785 0.5812 0.53}
    set sources [params::tap_sources $wanted $segments $conductance]
    lmap tap [chain_taps $sources $segments $conductance] {format %.6f $tap}
} -result {0.630000 0.578500 0.581200 0.530000}

test segments-equal-taps {equal calibration taps fail} -body {
    params::segments {0.5 0.5 0.6 0.65} {0.55 0.55 0.6 0.65} 0.0025
} -returnCodes error -result "two calibration taps are equal"

# DECISIONS
test history-trips {each history's line through its pre-sample and test gives its trip point} -body {
    # 4 V of metric per volt, trip at 2 mV after a sample above and 3 mV after one below
    set readings [list [dict create metric [expr {4 * (0.010 - 0.002)}]] [dict create metric [expr {4 * (0 - 0.002)}]] \
        [dict create metric [expr {4 * (-0.010 - 0.003)}]] [dict create metric [expr {4 * (0 - 0.003)}]]]
    lmap trip [params::history_trips $readings 0] {format %.4f $trip}
} -result {0.0020 0.0030}

test history-trips-falling {a metric that falls with the input fails} -body {
    set readings [list [dict create metric -0.04] [dict create metric 0] [dict create metric 0.04] [dict create metric 0]]
    params::history_trips $readings 0
} -returnCodes error -match glob -result "*does not rise*"

# LOGS
test echoed-last {the last value printed under a name is taken} -body {
    params::echoed "offset_1 = 0.1\noffset_10 = 5\noffset_1 = 0.2" offset_1
} -result 0.2

test echoed-vector {a printed vector name with parentheses is found} -body {
    params::echoed "v(tap6) = 5.5e-01\nv(tap7) = 5.6e-01" v(tap7)
} -result 5.6e-01

test echoed-missing {a name that was not printed fails} -body {
    params::echoed "offset_10 = 5" offset_1
} -returnCodes error -result "the run printed no offset_1"

test echoed-garbled {a value that is no number fails} -body {
    params::echoed "offset_1 = nan(x)" offset_1
} -returnCodes error -match glob -result "*which is no number"

test log-errors {errors, failed measures and lost initial conditions are caught, notes are not} -body {
    llength [params::log_errors "Note: Starting dynamic gmin stepping\nError: no such vector spread\nmeas tran t_clock failed!\nWarning : IC on non-existent node - q, ignored\nhold_noise = 5e-05"]
} -result 3

proc trip_log {offset bracket {extra ""}} {
    set lines {}
    for {set k 1} {$k <= 15} {incr k} {
        lappend lines "ladder_$k = [expr {0.3 + $k * 0.0375}]" "offset_$k = $offset" "bracket_$k = $bracket"
    }
    return "[join $lines \n]\n$extra"
}

test trips-known {a trip point is the ladder tap plus the offset} -body {
    lassign [params::trip_figures [trip_log 0.002 1e-4] 0.03] trips offsets
    list [format %.4f [lindex $trips 0]] [format %.4f [lindex $trips 14]] [lindex $offsets 7]
} -result {0.3395 0.8645 0.002}

test trips-edge {an offset at the edge of the range fails} -body {
    params::trip_figures [trip_log 0.02995 1e-4] 0.03
} -returnCodes error -match glob -result "slice 1's trip point lies at the edge*"

test trips-open {a bracket that did not close fails} -body {
    params::trip_figures [trip_log 0.002 1e-3] 0.03
} -returnCodes error -match glob -result "slice 1's bracket*"

test trips-early {a differing early reading fails} -body {
    params::trip_figures [trip_log 0.002 1e-4 "trip_early_reading_differs = 1"] 0.03
} -returnCodes error -match glob -result "the early reading*"

# NETLIST
test source-schematic {a core made of instances of th is the schematic} -body {
    params::source_of ".subckt core vin vh vdd vss\nxth vin vh trk trk_b vdd vss th\n.ends core"
} -result schematic

test source-extracted {a flat core of transistors is the extracted layout} -body {
    params::source_of ".subckt core vin vh vdd vss\nX0 vss a a vss sg13_lv_nmos w=1u l=0.5u\n.ends core"
} -result extracted

test source-missing {a netlist with no core fails} -body {
    params::source_of ".subckt th vin vh vdd vss\n.ends th"
} -returnCodes error -result "the netlist holds no subcircuit core"

cleanupTests
