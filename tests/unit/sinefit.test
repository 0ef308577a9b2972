package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. .. scripts sinefit.tcl]

set pi [expr {acos(-1.0)}]

# Ideal 4-bit quantizer (LSB 37.5 mV from 0.3 V) on 0.6 V + amplitude * sin(2 pi 63 k / 128 + 0.3).
proc ideal_codes {scale} {
    set amplitude [expr {0.3 * pow(10.0, -0.5 / 20.0) * $scale}]
    set codes {}
    for {set index 0} {$index < 128} {incr index} {
        set volts [expr {0.6 + $amplitude * sin(2.0 * acos(-1.0) * 63 * $index / 128.0 + 0.3)}]
        lappend codes [expr {min(15, max(0, int(floor(($volts - 0.3) / 0.0375))))}]
    }
    return $codes
}

proc write_record {text} {
    set path [makeFile $text record.txt]
    return $path
}

# KNOWN SNDR
# The expected figures come from the DFT of the same 128 codes, not from a fit: the power in bins
# 63 and 65 against the total power less DC (Parseval). They give 26.002 dB at -0.5 dBFS and
# 19.977 dB at half that amplitude, and fitted amplitudes of 7.5734 and 3.7230 codes.
test ideal-full {an ideal quantized -0.5 dBFS tone gives 26.00 dB} -body {
    set result [sinefit::record_sndr [ideal_codes 1.0] 63]
    list [format %.2f [dict get $result sndr_db]] [format %.3f [dict get $result amplitude]]
} -result {26.00 7.573}

test ideal-half {the same tone at half amplitude gives 19.98 dB, about 6 dB lower} -body {
    set result [sinefit::record_sndr [ideal_codes 0.5] 63]
    list [format %.2f [dict get $result sndr_db]] [format %.3f [dict get $result amplitude]]
} -result {19.98 3.723}

# AMPLITUDE, PHASE AND OFFSET
# An unquantized sine of amplitude 3, phase 0.7 rad and offset 7.25: a = 3 cos 0.7, b = -3 sin 0.7.
test known-sine {amplitude, phase and both coefficients of an exact sine} -body {
    set samples {}
    for {set index 0} {$index < 128} {incr index} {
        lappend samples [expr {7.25 + 3.0 * cos(2.0 * $pi * 63 * $index / 128.0 + 0.7)}]
    }
    set result [sinefit::fit $samples 63]
    set values {}
    foreach name {a b c amplitude phase} {
        lappend values [format %.6f [dict get $result $name]]
    }
    set values
} -result [list [format %.6f [expr {3.0 * cos(0.7)}]] [format %.6f [expr {-3.0 * sin(0.7)}]] \
    7.250000 3.000000 0.700000]

test not-coherent {a record that is not coherent is still fitted exactly} -body {
    set samples {}
    for {set index 0} {$index < 100} {incr index} {
        lappend samples [expr {2.0 + 1.5 * sin(2.0 * $pi * 7.3 * $index / 100.0)}]
    }
    set result [sinefit::fit $samples 7.3]
    list [format %.6f [dict get $result amplitude]] [format %.6f [dict get $result c]]
} -result {1.500000 2.000000}

# WORST OF SEVERAL RESULTS
test worst-ascending {the lowest SNDR is found when it comes first} -body {
    sinefit::worst {tt 21.5 ss_hot 23.0 ff_cold 24.2}
} -result {tt 21.5}

test worst-descending {the lowest SNDR is found when it comes last} -body {
    sinefit::worst {ff_cold 24.2 ss_hot 23.0 tt 21.5}
} -result {tt 21.5}

test worst-empty {no results fail} -body {
    sinefit::worst {}
} -returnCodes error -result "no results to compare"

# BROKEN RECORDS
test garbled {a garbled line fails with its line number} -body {
    sinefit::read_record "[join [lrepeat 20 7] \n]\n7x\n8\n"
} -returnCodes error -result "garbled line 21: '7x' is not an output code"

test short {a record of five samples fails} -body {
    sinefit::read_record "1\n5\n9\n13\n9\n"
} -returnCodes error -result "5 samples are too few, at least 16 are needed"

test empty {an empty record fails} -body {
    sinefit::read_record "\n"
} -returnCodes error -result "the record is empty"

test empty-line {an empty line inside a record fails} -body {
    sinefit::read_record "[join [lrepeat 10 3] \n]\n\n[join [lrepeat 10 4] \n]"
} -returnCodes error -result "line 11 is empty"

test negative {a negative code fails} -body {
    sinefit::read_record "[join [lrepeat 20 7] \n]\n-1\n"
} -returnCodes error -match glob -result "garbled line 21:*"

test no-signal {a record of one code holds no signal} -body {
    sinefit::record_sndr [lrepeat 128 8] 63
} -returnCodes error -match glob -result "the record holds no signal*"

test cycles-not-coprime {64 cycles in 128 samples fail} -body {
    sinefit::record_sndr [ideal_codes 1.0] 62
} -returnCodes error -match glob -result "*not coprime*"

test cycles-out-of-range {cycles at or above half the record fail} -body {
    sinefit::record_sndr [ideal_codes 1.0] 65
} -returnCodes error -match glob -result "cycles 65 is out of range*"

test missing-file {a missing record fails} -body {
    sinefit::main {/nonexistent/codes.txt 63}
} -returnCodes error -match glob -result "*no such file"

test command-line {the command prints the SNDR of a record} -body {
    set path [write_record [join [ideal_codes 1.0] \n]]
    exec tclsh [file join [file dirname [info script]] .. .. scripts sinefit.tcl] $path 63
} -match glob -result "sndr_db = 26.002\n*"

test command-line-garbled {the command exits non-zero on a garbled record} -body {
    set path [write_record "[join [lrepeat 20 7] \n]\nseven\n"]
    list [catch {exec tclsh [file join [file dirname [info script]] .. .. scripts sinefit.tcl] $path 63} message] \
        $message
} -result {1 {sinefit.tcl: garbled line 21: 'seven' is not an output code}}

cleanupTests
