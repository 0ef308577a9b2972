package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. .. scripts model_run.tcl]

set typical [file join $model_run::root tests cases model_typical.params]
set scratch [makeDirectory model_runs]

# Parameter file from the typical one with some lines replaced, added (name not in it) or dropped
# (empty value).
proc params_with {changes} {
    set handle [open $::typical]
    set lines [split [string trimright [read $handle]] "\n"]
    close $handle
    set result {}
    foreach line $lines {
        set name [lindex [split [string trim $line]] 0]
        if {[dict exists $changes $name]} {
            if {[dict get $changes $name] ne ""} {lappend result "$name [dict get $changes $name]"}
            dict unset changes $name
        } else {
            lappend result $line
        }
    }
    dict for {name value} $changes {lappend result "$name $value"}
    set path [file join $::scratch params[incr ::params_count].params]
    set handle [open $path w]
    puts $handle [join $result \n]
    close $handle
    return $path
}
set params_count 0

# The model alone on a file, without the Tcl side's own reading of it.
proc bare_run {path name} {
    set binary [file join $::scratch $name.vvp]
    exec iverilog -g2012 -s model_tb -Pmodel_tb.PARAMS="$path" -o $binary \
        [file join $model_run::root model model_tb.sv] [file join $model_run::root model dauflash_model.sv] \
        [file join $model_run::root rtl encoder.sv]
    exec vvp -n $binary
}

proc tone_sndr {path {overrides {}}} {
    set codes [model_run::simulate $path [file join $::scratch run$::params_count] sine 128 \
        [dict merge [dict create CYCLES 63] $overrides]]
    return [dict get [sinefit::record_sndr $codes 63] sndr_db]
}

# An ideal converter: trip points on the taps, a 20 ps pole whose lag the sampling delay takes
# back, and no pedestal, memory or noise. vin is updated every 0.5 ps, because the nearest sample
# passes a tap by 0.25 mV.
set ideal [dict create tau_ns 0.02 track_ns 2.0 memory_frac 0 delay_p_ps 20 delay_n_ps 20 \
    memory_mv 0 noise_mv 0 decide_p_ns 0.5 decide_n_ns 0.5 regen_p_ns 0.05 regen_n_ns 0.05 \
    ped_mv {0 0 0 0 0 0 0} \
    trip_v [lmap k {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {expr {0.3 + $k * 0.0375}}]]

# KNOWN ANSWERS
# The ideal quantizer's 26.00 dB on this record is derived in sinefit.test.
test ideal-converter {the ideal model gives the ideal quantizer's SNDR} -body {
    format %.2f [tone_sndr [params_with $ideal] {STEP_PS 0.5}]
} -result 26.00

test typical-run {the hand-made typical file gives a plausible figure} -body {
    set sndr [tone_sndr $typical]
    expr {$sndr > 22.0 && $sndr < 26.0}
} -result 1

test offsets {offsets are trip points less their taps} -body {
    lrange [lmap value [model_run::offsets_mv [model_run::read_params $typical]] {format %.1f $value}] 0 2
} -result {2.7 -1.9 1.3}

# PEDESTAL TABLE
# A pedestal that is a straight line in vin is only offset and gain, which the fit removes; a bowed
# one of the same size is not.
test pedestal-straight {a straight-line pedestal leaves the SNDR nearly as it was} -body {
    set flat [tone_sndr [params_with $ideal] {STEP_PS 0.5}]
    set straight [tone_sndr [params_with [dict merge $ideal {ped_mv {-8 -7 -4 0 4 7 8}}]] {STEP_PS 0.5}]
    expr {abs($straight - $flat) < 0.3}
} -result 1

test pedestal-bowed {a bowed pedestal of the same size costs SNDR} -body {
    set flat [tone_sndr [params_with $ideal] {STEP_PS 0.5}]
    set bowed [tone_sndr [params_with [dict merge $ideal {ped_mv {9 9 0 -9 0 9 9}}]] {STEP_PS 0.5}]
    expr {$flat - $bowed > 1.0}
} -result 1

# DECISION TIME
test late-group {NMOS slices that cannot decide before enc_clk keep 0, so no code passes 7} -body {
    set path [params_with {decide_n_ns 3.0}]
    set codes [model_run::simulate $path [file join $scratch late] sine 128 {CYCLES 63}]
    tcl::mathfunc::max {*}$codes
} -result 7

# NOISE
test noise-seeded {the same seed repeats a noisy record and another seed does not} -body {
    set path [params_with {noise_mv 5}]
    set first [model_run::simulate $path [file join $scratch noise] sine 128 {CYCLES 63 SEED 7}]
    set again [model_run::simulate $path [file join $scratch noise] sine 128 {CYCLES 63 SEED 7}]
    set other [model_run::simulate $path [file join $scratch noise] sine 128 {CYCLES 63 SEED 8}]
    list [expr {$first eq $again}] [expr {$first eq $other}]
} -result {1 0}

# BROKEN PARAMETER FILES
test unknown-name {an unknown parameter stops the model} -body {
    model_run::simulate [params_with {gain_db 1}] [file join $scratch bad] sine 128
} -returnCodes error -match glob -result "*unknown parameter gain_db*"

test missing-name {a missing parameter stops the model} -body {
    set path [params_with {noise_mv ""}]
    bare_run $path missing
} -returnCodes error -match glob -result "*noise_mv is missing*"

test trip-count {fourteen trip points stop the model} -body {
    set path [params_with {trip_v {0.34 0.37 0.41 0.45 0.49 0.52 0.56 0.60 0.64 0.67 0.71 0.75 0.78 0.83}}]
    bare_run $path trips
} -returnCodes error -match glob -result "*trip_v takes 15 values, 14 given*"

test table-length {a pedestal table shorter than its levels stops the model} -body {
    set path [params_with {ped_mv {0 0 0}}]
    bare_run $path table
} -returnCodes error -match glob -result "*ped_mv has 3 values for 7 levels*"

test missing-file {a missing parameter file fails before the run} -body {
    model_run::main [list /nonexistent/model.params [file join $scratch none]]
} -returnCodes error -match glob -result "cannot read the parameter file*"

cleanupTests
