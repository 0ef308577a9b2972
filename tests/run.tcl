# Runs the project's own tests and prints one closing line of counts.

set root [file normalize [file join [file dirname [info script]] ..]]
set passed 0
set failed 0
set failures {}

# TCL UNIT TESTS
foreach file [lsort [glob -directory [file join $root tests unit] *.test]] {
    set status [catch {exec tclsh $file 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        incr failed
        lappend failures "[file tail $file]: no tcltest summary"
        continue
    }
    incr passed $pass
    incr failed $fail
    if {$skip > 0} {
        incr failed $skip
        lappend failures "[file tail $file]: $skip skipped"
    }
    if {$fail > 0} {lappend failures "[file tail $file]: $fail failed"}
}

# SIMULATION CASES
set cases [file join $root tests cases.tcl]
if {[file exists $cases]} {
    source $cases
}

foreach failure $failures {puts "FAILED: $failure"}
puts "tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
