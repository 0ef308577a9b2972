set root [file normalize [file join [file dirname [info script]] ..]]
if {[info exists env(SIGNOFF_DIR)]} {
    set work [file join $env(SIGNOFF_DIR) orfs]
} else {
    set work [file join $root build encoder_flow]
}
set flow $env(FLOW_HOME)
set platform ihp-sg13g2
set logs [file join $work logs $platform encoder base]
set reports [file join $work reports $platform encoder base]

proc fail {message} {
    puts stderr "encoder_flow: $message"
    exit 1
}

proc read_text {path} {
    if {![file exists $path]} {
        fail "missing report $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# STOCK FLOW THROUGH THE FINAL REPORT
# ABC can hang when TMPDIR is a long path, so the flow runs with TMPDIR=/tmp.
file delete -force $work
file mkdir $work
set env(DAUFLASH_ROOT) $root
set env(TMPDIR) /tmp
set status [catch {
    exec make -C $flow DESIGN_CONFIG=[file join $root flow encoder config.mk] WORK_HOME=$work \
        NUM_CORES=1 [file join $logs 6_report.log] > [file join $work flow.log] 2>@1
} message]
if {$status} {
    fail "the flow stopped, see [file join $work flow.log]"
}

# SLACK AT THE SLOW AND FAST CORNERS
# The final report times both Liberty corners in one session, so each figure is the worse of them.
# The report prints two decimals, which would round a slack of -4 ps to zero, so the figures come
# from the same step's metrics and the report must agree with them.
set metrics [read_text [file join $logs 6_report.json]]
foreach {name key} {setup finish__timing__setup__ws hold finish__timing__hold__ws} {
    if {![regexp "\"$key\": (-?\[0-9.eE+-\]+)" $metrics -> value] || ![string is double -strict $value]} {
        fail "no $key in 6_report.json"
    }
    set slack($name) $value
}

set final [read_text [file join $reports 6_finish.rpt]]
if {![regexp {report_worst_slack\n-+\nworst slack max (-?[0-9.]+)} $final -> reported(setup)]} {
    fail "no worst setup slack in 6_finish.rpt"
}
set start [string first "report_checks -path_delay min" $final]
set end [string first "\n=====" $final $start]
if {$start < 0 || $end < 0} {
    fail "no hold paths in 6_finish.rpt"
}
set holds {}
foreach {line value} [regexp -all -inline -line {^\s*(-?[0-9.]+)\s+slack \((?:MET|VIOLATED)\)} \
        [string range $final $start $end]] {
    lappend holds $value
}
if {[llength $holds] == 0} {
    fail "no hold slack in 6_finish.rpt"
}
set reported(hold) [tcl::mathfunc::min {*}$holds]
foreach name {setup hold} {
    if {abs($reported($name) - $slack($name)) > 0.006} {
        fail "$name slack $reported($name) ns in 6_finish.rpt against $slack($name) ns in 6_report.json"
    }
}

# DETAILED ROUTE VIOLATIONS
# The router's report lists each violation left after its last iteration, and its log gives the count.
set drc [read_text [file join $reports 5_route_drc.rpt]]
set violations [regexp -all -line {^\s*violation type:} $drc]
set counts [regexp -all -inline {Number of violations = (\d+)} [read_text [file join $logs 5_2_route.log]]]
if {[llength $counts] == 0} {
    fail "no violation count in 5_2_route.log"
}
if {[lindex $counts end] != $violations} {
    fail "5_route_drc.rpt lists $violations violations, 5_2_route.log counts [lindex $counts end]"
}

puts "setup_slack_ns = $slack(setup)"
puts "hold_slack_ns = $slack(hold)"
puts "route_violations = $violations"
