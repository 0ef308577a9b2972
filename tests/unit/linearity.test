package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. .. scripts linearity.tcl]

# Codes of a ramp from 0.28 to 0.92 V in 6401 samples (0.1 mV apart) through a quantizer with
# the given transition levels.
proc ramp_codes {levels} {
    set codes {}
    for {set index 0} {$index < 6401} {incr index} {
        set volts [expr {0.28 + $index * 1e-4}]
        set code 0
        foreach level $levels {
            if {$volts >= $level} {incr code}
        }
        lappend codes $code
    }
    return $codes
}

proc ideal_levels {} {
    lmap k {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {expr {0.3 + $k * 0.0375 - 0.00005}}
}

proc rounded {values} {
    lmap value $values {format %.2f [expr {abs($value) < 0.005 ? 0.0 : $value}]}
}

# KNOWN ANSWERS
# Transition 5 raised by a quarter LSB (9.375 mV) widens code 4 and narrows code 5 by as much,
# and the endpoint LSB stays 37.5 mV.
test ideal {an ideal quantizer has no DNL or INL} -body {
    lassign [linearity::dnl_inl [linearity::transitions [ramp_codes [ideal_levels]] 0.28 0.92]] dnl inl lsb
    list [lsort -unique [rounded $dnl]] [lsort -unique [rounded $inl]] [format %.2f [expr {$lsb * 1e3}]]
} -result {0.00 0.00 37.50}

test quarter-lsb {transition 5 a quarter LSB high} -body {
    set levels [lreplace [ideal_levels] 4 4 [expr {[lindex [ideal_levels] 4] + 0.009375}]]
    lassign [linearity::dnl_inl [linearity::transitions [ramp_codes $levels] 0.28 0.92]] dnl inl lsb
    list [rounded [lrange $dnl 2 5]] [rounded [lrange $inl 3 6]]
} -result {{0.00 0.25 -0.25 0.00} {0.00 0.25 0.00 0.00}}

test gain-removed {a gain error alone leaves no DNL} -body {
    set levels [lmap level [ideal_levels] {expr {0.6 + 1.04 * ($level - 0.6)}}]
    lassign [linearity::dnl_inl [linearity::transitions [ramp_codes $levels] 0.28 0.92]] dnl inl lsb
    list [lsort -unique [rounded $dnl]] [format %.2f [expr {$lsb * 1e3}]]
} -result {0.00 39.00}

test missing-code {a code that never appears has a DNL of -1} -body {
    set levels [lreplace [ideal_levels] 6 6 [lindex [ideal_levels] 7]]
    lassign [linearity::dnl_inl [linearity::transitions [ramp_codes $levels] 0.28 0.92]] dnl inl lsb
    lindex [rounded $dnl] 6
} -result -1.00

# WORST VALUE
test worst-first {the worst magnitude is found when it comes first} -body {
    linearity::worst {-0.30 0.10 0.20} 1
} -result {1 -0.30}

test worst-last {the worst magnitude is found when it comes last} -body {
    linearity::worst {0.20 0.10 -0.30} 1
} -result {3 -0.30}

# BROKEN INPUT
test no-end-code {a ramp that misses code 15 fails} -body {
    linearity::transitions [lrepeat 300 7] 0.28 0.92
} -returnCodes error -result "the ramp does not reach both end codes, so the end transitions are unknown"

test garbled {a garbled code fails} -body {
    linearity::transitions [concat [lrepeat 300 0] x 15] 0.28 0.92
} -returnCodes error -result "garbled code 'x'"

test short {a short ramp fails} -body {
    linearity::transitions {0 5 10 15} 0.28 0.92
} -returnCodes error -match glob -result "4 samples are too few*"

cleanupTests
