set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts model_run.tcl]

namespace eval linearity {
    variable samples 4096
    variable vstart 0.28
    variable vstop 0.92
}

# Transition levels T1..T15 in V of a ramp from vstart to vstop, one code a sample, equally spaced.
proc linearity::transitions {codes vstart vstop} {
    set count [llength $codes]
    if {$count < 256} {
        error "$count samples are too few for a histogram, at least 256 are needed"
    }
    set histogram [lrepeat 16 0]
    foreach code $codes {
        if {![string is integer -strict $code] || $code < 0 || $code > 15} {
            error "garbled code '$code'"
        }
        lset histogram $code [expr {[lindex $histogram $code] + 1}]
    }
    if {[lindex $histogram 0] == 0 || [lindex $histogram 15] == 0} {
        error "the ramp does not reach both end codes, so the end transitions are unknown"
    }
    set spacing [expr {double($vstop - $vstart) / ($count - 1)}]
    set below 0
    set levels {}
    for {set code 1} {$code <= 15} {incr code} {
        incr below [lindex $histogram [expr {$code - 1}]]
        lappend levels [expr {$vstart + ($below - 0.5) * $spacing}]
    }
    return $levels
}

# DNL of codes 1..14 and INL of transitions 1..15 in endpoint LSB.
proc linearity::dnl_inl {levels} {
    set lsb [expr {([lindex $levels 14] - [lindex $levels 0]) / 14.0}]
    if {$lsb <= 0} {
        error "the end transitions are not in order"
    }
    set dnl {}
    for {set k 0} {$k < 14} {incr k} {
        lappend dnl [expr {([lindex $levels [expr {$k + 1}]] - [lindex $levels $k]) / $lsb - 1.0}]
    }
    set inl {}
    set k 0
    foreach level $levels {
        lappend inl [expr {($level - [lindex $levels 0]) / $lsb - $k}]
        incr k
    }
    return [list $dnl $inl $lsb]
}

# Largest magnitude of a list whose first entry is code first, as code and value.
proc linearity::worst {values first} {
    if {[llength $values] == 0} {
        error "no values"
    }
    set worst_code $first
    set worst_value [lindex $values 0]
    set code $first
    foreach value $values {
        if {abs($value) > abs($worst_value)} {
            set worst_code $code
            set worst_value $value
        }
        incr code
    }
    return [list $worst_code $worst_value]
}

proc linearity::measure {params_path outdir} {
    variable samples
    variable vstart
    variable vstop
    set codes [model_run::simulate $params_path $outdir ramp $samples \
        [dict create VSTART $vstart VSTOP $vstop STEP_PS 20.0]]
    lassign [dnl_inl [transitions $codes $vstart $vstop]] dnl inl lsb
    return [dict create dnl $dnl inl $inl lsb $lsb \
        dnl_worst [worst $dnl 1] inl_worst [worst $inl 1]]
}

proc linearity::print {result} {
    set code 1
    foreach value [dict get $result dnl] {
        puts [format "dnl_%d_lsb = %.3f" $code $value]
        incr code
    }
    set code 1
    foreach value [dict get $result inl] {
        puts [format "inl_%d_lsb = %.3f" $code $value]
        incr code
    }
    puts [format "lsb_mv = %.3f" [expr {[dict get $result lsb] * 1e3}]]
    lassign [dict get $result dnl_worst] code value
    puts [format "dnl_worst_lsb = %.3f" $value]
    puts "dnl_worst_code = $code"
    lassign [dict get $result inl_worst] code value
    puts [format "inl_worst_lsb = %.3f" $value]
    puts "inl_worst_code = $code"
}

# TABLE DOCUMENT
proc linearity::document {path files} {
    variable samples
    variable vstart
    variable vstop
    set rows {}
    set runs {}
    foreach file $files {
        set params [model_run::read_params $file]
        set result [measure $file [file join [file dirname $file] linearity]]
        lassign [dict get $result dnl_worst] dnl_code dnl
        lassign [dict get $result inl_worst] inl_code inl
        lappend rows [format "| %s | %s | %s | %.3f (code %d) | %.3f (transition %d) |" \
            [dict get $params corner] [dict get $params seed] [dict get $params source] \
            $dnl $dnl_code $inl $inl_code]
        dict lappend runs [dict get $params corner] [list [dict get $params seed] $result]
    }

    # The revision is read before the document is opened, which would make the tree dirty.
    if {[catch {exec git -C [file dirname [info script]] describe --always --dirty} revision]} {
        set revision "unknown (no git)"
    }
    set root [file normalize [file join [file dirname [info script]] ..]]/
    set folders {}
    foreach file $files {
        set folder [file dirname [file dirname [file normalize $file]]]
        if {[string first $root $folder] == 0} {
            set folder [string range $folder [string length $root] end]
        }
        lappend folders $folder
    }
    set folders [lsort -unique $folders]

    set handle [open $path w]
    puts $handle "# Linearity from the model\n"
    puts $handle "These figures come from the real-number model, with the parameter files that the `model`"
    puts $handle "bench wrote from block runs at each corner and mismatch seed. The model converts a ramp"
    puts $handle "from $vstart to $vstop V in $samples samples at 250 MS/s, and the transition levels follow"
    puts $handle "from the code histogram. DNL and INL are in LSB of the endpoint fit, (T15 - T1) / 14, so"
    puts $handle "offset and gain are not in them. INL is given at each transition, DNL for each inner code.\n"
    puts $handle "`make linearity` runs"
    puts $handle "`signoff sim signoff/dauflash.toml model --corner C --samples 2` at each corner and then"
    puts $handle "`tclsh scripts/linearity.tcl --doc doc/linearity.md` on the parameter files that it wrote."
    puts $handle "This file was written at revision $revision from the parameter files in"
    puts $handle "[join $folders {, }].\n"
    puts $handle "## Worst values\n"
    puts $handle "| Corner | Seed | Block runs | Worst DNL (LSB) | Worst INL (LSB) |"
    puts $handle "|---|---|---|---|---|"
    puts $handle [join $rows \n]

    # EACH CODE
    dict for {corner entries} $runs {
        puts $handle "\n## $corner\n"
        set header "| Code |"
        set rule "|---|"
        foreach entry $entries {
            append header " DNL, seed [lindex $entry 0] | INL, seed [lindex $entry 0] |"
            append rule "---|---|"
        }
        puts $handle $header
        puts $handle $rule
        for {set code 1} {$code <= 15} {incr code} {
            set line "| $code |"
            foreach entry $entries {
                set result [lindex $entry 1]
                set dnl [expr {$code <= 14 ? [format %.3f [lindex [dict get $result dnl] $code-1]] : ""}]
                append line " $dnl | [format %.3f [lindex [dict get $result inl] $code-1]] |"
            }
            puts $handle $line
        }
    }
    close $handle
}

proc linearity::main {arguments} {
    if {[lindex $arguments 0] eq "--doc"} {
        set files [lrange $arguments 2 end]
        if {[llength $files] == 0} {
            error "usage: linearity.tcl --doc DOC PARAMS..."
        }
        document [lindex $arguments 1] $files
        return
    }
    if {[llength $arguments] < 1 || [llength $arguments] > 2} {
        error "usage: linearity.tcl PARAMS ?OUTDIR?"
    }
    set params_path [lindex $arguments 0]
    set outdir [expr {[llength $arguments] == 2 ? [lindex $arguments 1]
        : [file join [file dirname [file normalize $params_path]] linearity]}]
    set params [model_run::read_params $params_path]
    print [measure $params_path $outdir]
    puts "model figure: ramp $linearity::vstart to $linearity::vstop V in $linearity::samples samples,\
        corner [dict get $params corner], seed [dict get $params seed], [dict get $params source] block runs"
}

if {[info exists argv0] && [file tail $argv0] eq "linearity.tcl"} {
    if {[catch {linearity::main $argv} message]} {
        puts stderr "linearity.tcl: $message"
        exit 1
    }
}
