namespace eval model_run {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable samples 128
    variable cycles 63
    variable scalars {vrefp vrefn tau_ns track_ns memory_frac delay_p_ps delay_n_ps memory_mv
        clock_p_ns clock_n_ns decide_p_ns decide_n_ns regen_p_ns regen_n_ns enc_clk_ns noise_mv}
}
source [file join $model_run::root scripts codes.tcl]
source [file join $model_run::root scripts sinefit.tcl]

# PARAMETER FILE
# Read here only to print it back and to name the run. The model checks the file in full.
proc model_run::read_params {path} {
    if {![file readable $path]} {
        error "cannot read the parameter file '$path'"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set params [dict create]
    foreach line [split $text "\n"] {
        set line [string trim [lindex [split $line "#"] 0]]
        if {$line eq ""} continue
        set values [lassign $line name]
        if {[dict exists $params $name]} {
            error "$path: $name is given twice"
        }
        dict set params $name $values
    }
    foreach name [list source corner seed trip_v ped_vin ped_mv {*}$model_run::scalars] {
        if {![dict exists $params $name]} {
            error "$path: $name is missing"
        }
    }
    if {[llength [dict get $params trip_v]] != 15} {
        error "$path: trip_v takes 15 values"
    }
    return $params
}

# MODEL RUN
# Compiles the testbench for this parameter file and returns the codes of its samples. The
# model's noise seed is the file's mismatch seed plus one, so each file gives one record.
proc model_run::simulate {params_path outdir wave samples {overrides {}}} {
    variable root
    set params [read_params $params_path]
    file mkdir $outdir
    set binary [file join $outdir model_$wave.vvp]
    set settings [dict merge [dict create PARAMS "\"[file normalize $params_path]\"" \
        SEED [expr {[dict get $params seed] + 1}] WAVE "\"$wave\"" SAMPLES $samples] $overrides]
    set options {}
    dict for {name value} $settings {
        lappend options -Pmodel_tb.$name=$value
    }
    if {[catch {exec iverilog -g2012 -s model_tb {*}$options -o $binary \
            [file join $root model model_tb.sv] [file join $root model dauflash_model.sv] \
            [file join $root rtl encoder.sv] 2>@1} message]} {
        error "iverilog failed: $message"
    }
    set status [catch {exec vvp -n $binary} output]
    set log [file join $outdir model_$wave.log]
    set handle [open $log w]
    puts $handle $output
    close $handle
    if {$status != 0 || [regexp -line {^(FATAL|ERROR|VVP ERROR).*$} $output line]} {
        error "the model run failed: [expr {[info exists line] ? $line : $output}]"
    }
    return [codes::read_samples $output $samples]
}

proc model_run::tone {params_path outdir} {
    variable samples
    variable cycles
    set codes [simulate $params_path $outdir sine $samples [dict create CYCLES $cycles]]
    set handle [open [file join $outdir codes.txt] w]
    puts $handle [join $codes \n]
    close $handle
    set result [sinefit::record_sndr $codes $cycles]
    dict set result codes $codes
    return $result
}

# Trip point minus tap k, in mV.
proc model_run::offsets_mv {params} {
    set vrefp [dict get $params vrefp]
    set vrefn [dict get $params vrefn]
    set offsets {}
    set k 1
    foreach trip [dict get $params trip_v] {
        lappend offsets [expr {($trip - $vrefn - $k * ($vrefp - $vrefn) / 16.0) * 1e3}]
        incr k
    }
    return $offsets
}

proc model_run::print_params {params} {
    variable scalars
    puts "model parameters: source [dict get $params source], corner [dict get $params corner],\
        seed [dict get $params seed]"
    foreach name $scalars {
        puts "$name = [dict get $params $name]"
    }
    set k 1
    foreach trip [dict get $params trip_v] {
        puts "trip_${k}_v = $trip"
        incr k
    }
    set level 1
    foreach vin [dict get $params ped_vin] mv [dict get $params ped_mv] {
        puts "ped_${level}_vin = $vin"
        puts "ped_${level}_mv = $mv"
        incr level
    }
}

proc model_run::main {arguments} {
    if {[llength $arguments] != 2} {
        error "usage: model_run.tcl PARAMS OUTDIR"
    }
    lassign $arguments params_path outdir
    set params [read_params $params_path]
    set result [tone $params_path $outdir]
    puts [format "sndr_db = %.3f" [dict get $result sndr_db]]
    puts [format "amplitude_codes = %.4f" [dict get $result amplitude]]
    set k 1
    foreach offset [offsets_mv $params] {
        puts [format "offset_%d_mv = %.2f" $k $offset]
        incr k
    }
    print_params $params
    puts "model figure: -0.5 dBFS tone at 123.046875 MHz, 63 cycles in 128 samples, corner\
        [dict get $params corner], seed [dict get $params seed], [dict get $params source] block runs,\
        codes in [file join $outdir codes.txt]"
}

if {[info exists argv0] && [file tail $argv0] eq "model_run.tcl"} {
    if {[catch {model_run::main $argv} message]} {
        puts stderr "model_run.tcl: $message"
        exit 1
    }
}
