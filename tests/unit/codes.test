package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. .. scripts codes.tcl]

proc log_of {codes} {
    set lines {}
    set index 0
    foreach code $codes {
        lappend lines "sample $index code $code"
        incr index
    }
    return [join $lines "\n"]
}

# DISTINCT CODES AND MONOTONICITY
test distinct-known {a ramp with repeats holds four distinct codes} -body {
    codes::distinct [codes::read_samples [log_of {0 0 1 2 3 3}] 6]
} -result 4

test decreases-rising {a rising pair has no decrease} -body {
    codes::decreases {1 2}
} -result 0

test decreases-falling {the same pair falling has one} -body {
    codes::decreases {2 1}
} -result 1

test decreases-wrap {a wrap from 15 to 0 counts} -body {
    codes::decreases {14 15 0 15}
} -result 1

# START-UP CYCLES
test startup-right-at-once {codes right from the first sample take no cycle} -body {
    codes::startup_cycles {1 14 1 14 1 14 1 14} 1 14 4e-9 9e-9
} -result 0

test startup-known {last wrong sample 3 with a 4 ns period gives 3 cycles} -body {
    codes::startup_cycles {0 0 0 0 1 14 1 14 1 14} 1 14 4e-9 9e-9
} -result 3

test startup-swapped {swapped low and high codes are all wrong} -body {
    codes::startup_cycles {14 1 14 1 14 1 14 1} 1 14 4e-9 9e-9
} -result -1

test startup-late {a wrong code among the last four samples gives no figure} -body {
    codes::startup_cycles {1 14 1 14 1 14 0 14} 1 14 4e-9 9e-9
} -result -1

# BROKEN INPUT
test garbled {a garbled sample line fails} -body {
    codes::read_samples "sample 0 code 1\nsample 1 code x" 2
} -returnCodes error -match glob -result "garbled*"

test missing-sample {a missing sample fails} -body {
    codes::read_samples "sample 0 code 1\nsample 2 code 3" 3
} -returnCodes error -match glob -result "sample 1 is missing"

test repeated-sample {a sample read twice fails} -body {
    codes::read_samples "sample 0 code 1\nsample 0 code 1" 1
} -returnCodes error -match glob -result "*twice"

test out-of-range {a code above 15 fails} -body {
    codes::read_samples "sample 0 code 16" 1
} -returnCodes error -match glob -result "*outside*"

test missing-log {a missing log fails} -body {
    codes::main [list ramp /nonexistent/run.log 4]
} -returnCodes error -match glob -result "*no such file*"

test empty-log {a log with no samples fails} -body {
    codes::read_samples "" 4
} -returnCodes error -match glob -result "sample 0 is missing"

cleanupTests
