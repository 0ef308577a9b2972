# Simulation cases of tests/cases, run by tests/run.tcl with root, passed, failed and failures set.

# ENCODER VIEWS AT TT
set status [catch {exec make -s -C $root encoder-test 2>@1} output]
puts $output
set case_passes [regexp -all -line {^encoder_\w+ passed$} $output]
incr passed $case_passes
if {$status != 0 || $case_passes != 2} {
    incr failed [expr {2 - $case_passes}]
    lappend failures "encoder-test: [expr {2 - $case_passes}] of 2 decks failed or did not run"
}
