package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. .. scripts spectrum.tcl]

proc tone {amplitude} {
    lmap index [lsearch -all [lrepeat 128 x] x] {expr {7.5 + $amplitude * sin(2.0 * acos(-1.0) * 63 * $index / 128.0)}}
}

# KNOWN ANSWERS
test full-scale {a sine of 8 codes amplitude is 0 dBFS in bin 63} -body {
    format %.2f [lindex [spectrum::bins_dbfs [tone 8.0]] 62]
} -result 0.00

test half-scale {half that amplitude is 6.02 dB lower, and the next bin is empty} -body {
    set bins [spectrum::bins_dbfs [tone 4.0]]
    list [format %.2f [lindex $bins 62]] [expr {[lindex $bins 63] < -100}]
} -result {-6.02 1}

test bin-count {128 samples give 64 bins up to Nyquist} -body {
    llength [spectrum::bins_dbfs [tone 8.0]]
} -result 64

cleanupTests
