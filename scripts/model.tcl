set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts model_run.tcl]

proc model_main {arguments} {
    set script [file join $::root scripts model_params.tcl]
    if {[llength $arguments] > 0} {
        set script [lindex $arguments 0]
    }
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set; the command runs under signoff"
    }
    if {![file exists $script]} {
        error "no parameter script $script, so the model has no parameters of this corner"
    }
    set dir $::env(SIGNOFF_DIR)
    set params [file join $dir model.params]

    # BLOCK RUNS
    if {[catch {exec tclsh $script $params 2>@1} output]} {
        error "the parameter script failed: $output"
    }
    puts $output

    # TONE RUN
    model_run::main [list $params [file join $dir model]]
}

if {[info exists argv0] && [file tail $argv0] eq "model.tcl"} {
    if {[catch {model_main $argv} message]} {
        puts stderr "model.tcl: $message"
        exit 1
    }
}
