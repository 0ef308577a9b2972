package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. .. scripts core_parasitics.tcl]

proc netlist {lines} {
    return ".subckt core vh t6 vdd vss\n[join $lines \n]\n.ends"
}

# oa carries 2.5 fF (2.0 to vss, 0.5 to ob), ob 2.0 fF
set heavy_oa {
    "Cw0 vss xslice6_oa 2.0f"
    "Cw1 xslice6_oa xslice6_ob 5e-16"
    "Cw2 vss xslice6_ob 1.5e-15"
}

# TOTALS AND COUPLING
test totals-known {wiring per net is summed over every capacitor on it} -body {
    set nets [dict get [parasitics::slice_figures [parasitics::read_caps [netlist $heavy_oa]] slice6] nets]
    list [format %.2f [lindex [dict get $nets oa] 0]] [format %.2f [lindex [dict get $nets ob] 0]] \
        [lindex [dict get $nets oa] 1] [format %.2f [lindex [dict get $nets oa] 2]]
} -result {2.50 2.00 ob 0.50}

test parallel-summed {parallel capacitors between two nets add up} -body {
    set caps [parasitics::read_caps [netlist {"C1 a b 1f" "C2 b a 0.5f"}]]
    format %.2f [parasitics::between $caps a b]
} -result 1.50

# PAIR MISMATCH
test worse-first {the worse side listed first gives 22.2 % with oa named} -body {
    set pairs [dict get [parasitics::slice_figures [parasitics::read_caps [netlist $heavy_oa]] slice6] pairs]
    lassign [dict get $pairs oa/ob] total_a total_b percent larger
    list [format %.1f $percent] $larger
} -result {22.2 oa}

test worse-last {the worse side listed last gives the same figure with ob named} -body {
    set lines {
        "Cw2 vss xslice6_oa 1.5e-15"
        "Cw1 xslice6_oa xslice6_ob 5e-16"
        "Cw0 vss xslice6_ob 2.0f"
    }
    set pairs [dict get [parasitics::slice_figures [parasitics::read_caps [netlist $lines]] slice6] pairs]
    lassign [dict get $pairs oa/ob] total_a total_b percent larger
    list [format %.1f $percent] $larger
} -result {22.2 ob}

test one-sided-coupling {db on oa without da on ob is a coupling mismatch through db} -body {
    set lines [concat $heavy_oa {"Cw3 xslice6_db xslice6_oa 1f" "Cw4 xslice6_da xslice6_ob 0.2f"}]
    set pairs [dict get [parasitics::slice_figures [parasitics::read_caps [netlist $lines]] slice6] pairs]
    lassign [dict get $pairs oa/ob] total_a total_b percent larger via coupling
    list $via [format %.2f $coupling]
} -result {db 0.80}

test ports-as-q {the core's t6 and t6_b are slice 6's q and qb} -body {
    set caps [parasitics::read_caps [netlist {"C1 vss t6 1f" "C2 vss t6_b 1f" "C3 vss xslice6_qx 1f"}]]
    parasitics::inner_nets $caps slice6
} -result {q qb qx}

test report-counts {a matched slice within the targets misses none} -body {
    set lines {"C1 vss xslice6_oa 2f" "C2 vss xslice6_ob 2f" "C3 xslice6_oa xslice6_ob 0.5f"}
    lindex [parasitics::report [parasitics::read_caps [netlist $lines]]] 1
} -result 0

# BROKEN INPUT
test missing-file {a missing netlist fails} -body {
    parasitics::main /nonexistent/core.spice
} -returnCodes error -match glob -result "*no such file*"

test garbled-value {a capacitor with a garbled value fails} -body {
    parasitics::read_caps [netlist {"Cw0 vss xslice6_oa 2.0x"}]
} -returnCodes error -match glob -result "garbled*"

test garbled-line {a capacitor line cut short fails} -body {
    parasitics::read_caps [netlist {"Cw0 vss xslice6_oa"}]
} -returnCodes error -match glob -result "garbled*"

test not-a-netlist {text with no .subckt fails} -body {
    parasitics::read_caps "Cw0 vss xslice6_oa 2f"
} -returnCodes error -match glob -result "no .subckt*"

test no-slices {a netlist without slice nets fails} -body {
    parasitics::report [parasitics::read_caps [netlist {"C1 a b 1f"}]]
} -returnCodes error -match glob -result "no slice nets*"

cleanupTests
