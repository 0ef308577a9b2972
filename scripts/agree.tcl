set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts codes.tcl]
source [file join $root scripts sinefit.tcl]
source [file join $root scripts model_run.tcl]

namespace eval agree {
    variable samples 128
    variable cycles 63
}

# TRANSISTOR DECK
# The encoder's cosimulation netlist is copied with the kit's cell library and the compiled
# encoder named by full path, because the command's deck runs in its own folder.
proc agree::write_deck {root dir header netlist} {
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set handle [open [file join $root spice encoder_cosim.spice]]
    set cosim [read $handle]
    close $handle
    set cosim [string map [list ".include sg13g2_stdcell.spice" ".include $kit" "\$ROOT" $root] $cosim]
    set handle [open [file join $dir encoder_cosim.spice] w]
    puts -nonewline $handle $cosim
    close $handle

    set handle [open [file join $dir agree.sp] w]
    puts $handle "* agree: whole converter on transistors, -0.5 dBFS tone at 123.046875 MHz, 128 samples"
    puts $handle ".include $header"
    puts $handle ".include $netlist"
    puts $handle ".include [file join $dir encoder_cosim.spice]"
    puts $handle ".include [file join $root benches include agree_body.spice]"
    puts $handle ".end"
    close $handle
}

proc agree::transistor_codes {root dir} {
    variable samples
    write_deck $root $dir $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST)
    set start [clock seconds]
    set status [catch {exec ngspice -b [file join $dir agree.sp] > [file join $dir transistor.log] 2>@1} message]
    set seconds [expr {[clock seconds] - $start}]
    set handle [open [file join $dir transistor.log]]
    set log [read $handle]
    close $handle
    if {$status != 0} {
        error "the transistor run failed after $seconds s: $message, see [file join $dir transistor.log]"
    }
    if {[regexp -line {^.*(?:[Ee]rror|aborted|simulation interrupted).*$} $log line]} {
        error "the transistor run reported '[string trim $line]', see [file join $dir transistor.log]"
    }
    set codes [codes::read_samples $log $samples]
    puts "transistor run: $samples samples in $seconds s of wall time"
    return $codes
}

proc agree::write_codes {path codes} {
    set handle [open $path w]
    puts $handle [join $codes \n]
    close $handle
}

proc agree::main {arguments} {
    variable cycles
    set root $::root
    set script [file join $root scripts model_params.tcl]
    if {[llength $arguments] > 0} {
        set script [lindex $arguments 0]
    }
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
        if {![info exists ::env($name)]} {
            error "$name is not set; the command runs under signoff"
        }
    }

    # The transistor run is long, so a missing parameter script stops the bench before it.
    if {![file exists $script]} {
        error "no parameter script $script, so the model has no parameters of this corner"
    }
    set dir $::env(SIGNOFF_DIR)
    set seed [expr {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne "" ? $::env(SIGNOFF_SEED) : 0}]

    # BLOCK RUNS
    # The block runs go beside the transistor run in a second process. agree is the sign-off's last
    # run to end, and this takes their few minutes off it.
    set params [file join $dir model.params]
    set blocks [open |[list tclsh $script $params 2>@1] r]

    # TRANSISTORS
    if {[catch {transistor_codes $root $dir} codes]} {
        catch {close $blocks}
        error $codes
    }
    write_codes [file join $dir transistor_codes.txt] $codes
    set transistor [sinefit::record_sndr $codes $cycles]
    puts [format "sndr_transistor_db = %.3f" [dict get $transistor sndr_db]]

    # MODEL
    set output [read $blocks]
    if {[catch {close $blocks} message]} {
        error "the parameter script failed: $output $message"
    }
    puts [string trimright $output]
    set model [model_run::tone $params [file join $dir model]]
    puts [format "sndr_model_db = %.3f" [dict get $model sndr_db]]
    puts [format "delta_db = %.3f" [expr {abs([dict get $model sndr_db] - [dict get $transistor sndr_db])}]]
    puts "agree figure at corner $::env(SIGNOFF_CORNER), seed $seed: the model against the transistors\
        (each cell schematic or extracted as signoff listed it), records in $dir"
}

if {[info exists argv0] && [file tail $argv0] eq "agree.tcl"} {
    if {[catch {agree::main $argv} message]} {
        puts stderr "agree.tcl: $message"
        exit 1
    }
}
