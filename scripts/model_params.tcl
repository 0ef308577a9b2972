# Block parameters of the real-number model, measured on transistors at one corner and seed.
#
#   tclsh scripts/model_params.tcl OUTFILE
#
# A command bench starts it from the project's root with signoff's SIGNOFF_* settings. Any failed
# simulation, measure or parse stops it before the parameter file is written.

namespace eval params {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable ped_levels {0.3 0.3375 0.45 0.6 0.75 0.8625 0.9}
    variable period 4e-9
}

# TABLES AND WAVEFORMS

# A wrdata table written with wr_singlescale and wr_vecnames: a header of names, then one row of
# numbers per time point. Returns a dict of name -> list of values, time included.
proc params::read_table {text} {
    set lines [split [string trim $text] "\n"]
    if {[llength $lines] < 3} {
        error "the table has no data"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $names 0] ne "time"} {
        error "the table does not start with time"
    }
    set columns [llength $names]
    set data [dict create]
    foreach name $names {dict set data $name {}}
    set last -1e99
    foreach line [lrange $lines 1 end] {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != $columns} {
            error "a table row has [llength $values] values, not $columns"
        }
        foreach name $names value $values {
            if {![string is double -strict $value]} {
                error "garbled value '$value' in column $name"
            }
            dict lappend data $name $value
        }
        set time [lindex $values 0]
        if {$time < $last} {
            error "time runs backwards at $time"
        }
        set last $time
    }
    return $data
}

proc params::column {data name} {
    if {![dict exists $data $name]} {
        error "the table has no column $name"
    }
    return [dict get $data $name]
}

# Index of the last point at or before t, by bisection.
proc params::index_at {times t} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        error "time $t lies outside the run"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

proc params::value_at {times values t} {
    set i [index_at $times $t]
    if {$i == [llength $times] - 1} {
        return [lindex $values end]
    }
    set t0 [lindex $times $i]
    set t1 [lindex $times [expr {$i + 1}]]
    set v0 [lindex $values $i]
    set v1 [lindex $values [expr {$i + 1}]]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# First crossing of level after t_from (and before t_to), rise or fall, by linear interpolation.
proc params::crossing {times values level direction t_from {t_to 1e99}} {
    set start [index_at $times $t_from]
    set count [llength $times]
    for {set i $start} {$i < $count - 1} {incr i} {
        set t0 [lindex $times $i]
        if {$t0 > $t_to} break
        set v0 [lindex $values $i]
        set v1 [lindex $values [expr {$i + 1}]]
        if {$direction eq "rise"} {
            set crossed [expr {$v0 < $level && $v1 >= $level}]
        } elseif {$direction eq "fall"} {
            set crossed [expr {$v0 > $level && $v1 <= $level}]
        } else {
            error "direction must be rise or fall"
        }
        if {$crossed} {
            set t1 [lindex $times [expr {$i + 1}]]
            set t [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
            if {$t >= $t_from && $t <= $t_to} {
                return $t
            }
        }
    }
    error "no $direction through $level after $t_from"
}

# Last crossing of level in either direction between t_from and t_to, or t_from where there is none.
proc params::last_crossing {times values level t_from t_to} {
    set found $t_from
    set start [index_at $times $t_from]
    for {set i $start} {$i < [llength $times] - 1} {incr i} {
        set t0 [lindex $times $i]
        if {$t0 > $t_to} break
        set v0 [lindex $values $i]
        set v1 [lindex $values [expr {$i + 1}]]
        if {($v0 - $level) * ($v1 - $level) < 0} {
            set t1 [lindex $times [expr {$i + 1}]]
            set t [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
            if {$t >= $t_from && $t <= $t_to} {
                set found $t
            }
        }
    }
    return $found
}

# ARITHMETIC

# Time constant of an exponential decay, from a least-squares line through ln|error| against time
# between t_from and t_to. A decay that does not keep one sign, or grows, is an error.
proc params::fit_tau {times errors t_from t_to} {
    set n 0
    set sum_t 0.0
    set sum_y 0.0
    set sum_tt 0.0
    set sum_ty 0.0
    set sign 0
    set start [index_at $times $t_from]
    for {set i $start} {$i < [llength $times]} {incr i} {
        set t [lindex $times $i]
        if {$t < $t_from} continue
        if {$t > $t_to} break
        set e [lindex $errors $i]
        if {$e == 0} {
            error "the error is exactly zero at $t"
        }
        set s [expr {$e > 0 ? 1 : -1}]
        if {$sign == 0} {
            set sign $s
        } elseif {$s != $sign} {
            error "the error changes sign at $t"
        }
        set y [expr {log(abs($e))}]
        incr n
        set sum_t [expr {$sum_t + $t}]
        set sum_y [expr {$sum_y + $y}]
        set sum_tt [expr {$sum_tt + $t * $t}]
        set sum_ty [expr {$sum_ty + $t * $y}]
    }
    if {$n < 5} {
        error "only $n points to fit between $t_from and $t_to"
    }
    set denominator [expr {$n * $sum_tt - $sum_t * $sum_t}]
    set slope [expr {($n * $sum_ty - $sum_t * $sum_y) / $denominator}]
    if {$slope >= 0} {
        error "the error does not decay"
    }
    return [expr {-1.0 / $slope}]
}

# Least-squares line y = a + b x. Returns {a b}.
proc params::line_fit {xs ys} {
    set n [llength $xs]
    if {$n < 2 || $n != [llength $ys]} {
        error "a line needs two or more points, as many x as y"
    }
    set sum_x 0.0
    set sum_y 0.0
    set sum_xx 0.0
    set sum_xy 0.0
    foreach x $xs y $ys {
        set sum_x [expr {$sum_x + $x}]
        set sum_y [expr {$sum_y + $y}]
        set sum_xx [expr {$sum_xx + $x * $x}]
        set sum_xy [expr {$sum_xy + $x * $y}]
    }
    set denominator [expr {$n * $sum_xx - $sum_x * $sum_x}]
    if {$denominator == 0} {
        error "every x is the same"
    }
    set b [expr {($n * $sum_xy - $sum_x * $sum_y) / $denominator}]
    set a [expr {($sum_y - $b * $sum_x) / $n}]
    return [list $a $b]
}

# Decision time at 1 mV and the regeneration constant from decision times at several overdrives,
# by t(ov) = decide - regen * ln(ov / 1 mV). Overdrives in V, times in s. Returns {decide regen}.
proc params::regeneration {overdrives times} {
    set xs {}
    foreach overdrive $overdrives {
        if {$overdrive <= 0} {
            error "an overdrive must be positive"
        }
        lappend xs [expr {log($overdrive / 1e-3)}]
    }
    lassign [line_fit $xs $times] decide slope
    if {$slope >= 0} {
        error "the decision does not get faster with overdrive"
    }
    return [list $decide [expr {-$slope}]]
}

# The value of larger magnitude, with its sign.
proc params::larger_magnitude {a b} {
    return [expr {abs($b) > abs($a) ? $b : $a}]
}

proc params::mean {values} {
    if {[llength $values] == 0} {
        error "a mean of nothing"
    }
    set sum 0.0
    foreach value $values {set sum [expr {$sum + $value}]}
    return [expr {$sum / [llength $values]}]
}

# NETLIST

# The drawn core's extracted netlist is flat, so its core subcircuit holds no instance of th.
proc params::source_of {text} {
    if {![regexp -nocase -lineanchor {^\.subckt\s+core\s[^\n]*\n(.*?)^\.ends} $text -> body]} {
        error "the netlist holds no subcircuit core"
    }
    if {[regexp -nocase -lineanchor {^x\S*\s[^\n]*\sth\s*$} $body]} {
        return schematic
    }
    if {[regexp -nocase -lineanchor {^x\S*\s[^\n]*\s(sg13_lv_nmos|sg13_lv_pmos)\s} $body]} {
        return extracted
    }
    error "the core subcircuit holds neither th nor transistors"
}

# FRONT END

# Input levels of the front-end run, one per period, then a falling ramp through the last track.
# The first hold after the operating point is no valid sample, so the second period repeats its
# level. The third and fourth are full-scale steps, and the last six with the second are the
# pedestal levels.
proc params::front_levels {} {
    return {0.3 0.3 0.9 0.3 0.3375 0.45 0.6 0.75 0.8625 0.9}
}

proc params::front_ramp {} {
    return {slope 0.15e9 stop 2.3e-9}
}

# The PWL of the input source. Each level moves at the start of its period over 125 ps, and the
# ramp starts at the last level at the start of the period after it.
proc params::front_pwl {} {
    variable period
    set levels [front_levels]
    set points [list 0 [lindex $levels 0]]
    for {set k 1} {$k < [llength $levels]} {incr k} {
        set t [expr {$k * $period}]
        lappend points $t [lindex $levels [expr {$k - 1}]] [expr {$t + 125e-12}] [lindex $levels $k]
    }
    set start [expr {[llength $levels] * $period}]
    set ramp [front_ramp]
    set level [lindex $levels end]
    set stop [dict get $ramp stop]
    lappend points $start $level [expr {$start + $stop}] [expr {$level - [dict get $ramp slope] * $stop}]
    set text {}
    foreach {t v} $points {lappend text [format "%.6gn %.6g" [expr {$t * 1e9}] $v]}
    return [join $text " "]
}

proc params::front_stop {} {
    variable period
    return [expr {([llength [front_levels]] + 1) * $period}]
}

# Slice read for the pedestal at each level: the one whose threshold is nearest, as ped_kick does.
proc params::nearest_slice {level vrefn lsb} {
    set k [expr {round(($level - $vrefn) / $lsb)}]
    if {$k < 1} {set k 1}
    if {$k > 15} {set k 15}
    return $k
}

# Everything the front-end run gives: clock instants, the track-and-hold's steps and pedestals.
# sep is the separator of the drawn core's inner nets ("." on the schematic, "_" extracted).
proc params::front_figures {data vdd vrefn vrefp sep} {
    variable period
    set lsb [expr {($vrefp - $vrefn) / 16.0}]
    set half [expr {$vdd / 2.0}]
    set times [column $data time]
    set clk [column $data clk]
    set vh [column $data vh]
    set trk_b [column $data trk_b]
    set cmpp [column $data cmpp]
    set cmpn [column $data cmpn]
    set enc_clk [column $data enc_clk]
    set gate [column $data xcore.xth${sep}gate]
    set read_slices {1 4 8 12 15}
    foreach k $read_slices {
        set prefix [expr {$k == 8 ? "xcore.xslice8$sep" : "xslice$k."}]
        set oa [column $data ${prefix}oa]
        set ob [column $data ${prefix}ob]
        set spread {}
        foreach a $oa b $ob {lappend spread [expr {abs($b - $a)}]}
        set spreads($k) $spread
    }
    set levels [front_levels]
    set count [llength $levels]
    set ramp [front_ramp]

    # PERIOD EVENTS
    set figures [dict create]
    for {set p 0} {$p <= $count} {incr p} {
        set base [expr {$p * $period}]
        if {$p > 0} {
            set start($p) [crossing $times $clk $half rise [expr {$base - 0.2e-9}] [expr {$base + 0.4e-9}]]
        }
        set hold($p) [crossing $times $trk_b $half rise [expr {$base + 1.5e-9}] [expr {$base + 3.0e-9}]]
        set edge($p) [expr {$base + 2.0e-9}]
        set clock_p($p) [crossing $times $cmpp $half fall $hold($p) [expr {$base + 3.9e-9}]]
        set clock_n($p) [crossing $times $cmpn $half rise $hold($p) [expr {$base + 3.9e-9}]]
    }
    set start(0) [expr {$start(1) - $period}]

    # CLOCK INSTANTS
    # Every period after the first gives one, and the encoder clock of a period rises in the next.
    set list_p {}
    set list_n {}
    set list_enc {}
    set list_hold {}
    for {set p 1} {$p < $count} {incr p} {
        lappend list_p [expr {$clock_p($p) - $start($p)}]
        lappend list_n [expr {$clock_n($p) - $start($p)}]
        lappend list_hold [expr {$hold($p) - $start($p)}]
        set enc [crossing $times $enc_clk $half rise [expr {$clock_n($p) + 0.5e-9}] [expr {$start($p) + 2 * $period}]]
        lappend list_enc [expr {$enc - $start($p)}]
    }
    dict set figures clock_p_ns [expr {[mean $list_p] * 1e9}]
    dict set figures clock_n_ns [expr {[mean $list_n] * 1e9}]
    dict set figures enc_clk_ns [expr {[mean $list_enc] * 1e9}]
    dict set figures hold_ns [expr {[mean $list_hold] * 1e9}]

    # HELD VALUES
    # The tracked value is read where the bench clock starts to fall, as ped_kick reads it, because
    # vh already moves by a millivolt or more before trk_b rises. The held value is read at the
    # decision of the slice nearest the input, or 1.5 ns after its clock, and before the input
    # moves again.
    for {set p 0} {$p <= $count} {incr p} {
        set level [expr {$p < $count ? [lindex $levels $p] : 0.6}]
        set k [nearest_slice $level $vrefn $lsb]
        set t_clock [expr {$k <= 7 ? $clock_p($p) : $clock_n($p)}]
        set limit [expr {min($t_clock + 1.5e-9, ($p + 1) * $period)}]
        if {[catch {crossing $times $spreads($k) $half rise $t_clock $limit} t_read]} {
            set t_read $limit
        }
        set tracked($p) [value_at $times $vh $edge($p)]
        set held($p) [value_at $times $vh $t_read]
        set before($p) [value_at $times $vh [expr {($p + 1) * $period - 1e-12}]]
    }

    # STEPS
    # Period 3 tracks the rising and period 4 the falling full-scale step. The exponential is fitted
    # where the error has fallen below a quarter of the step, up to the tracked reading, and the
    # error left there decays on to the hold edge (trk_b at half the supply).
    foreach p {2 3} name {rise fall} {
        set level [lindex $levels $p]
        set step [expr {$before([expr {$p - 1}]) - $level}]
        set errors {}
        foreach v $vh {lappend errors [expr {$v - $level}]}
        set direction [expr {$step > 0 ? "fall" : "rise"}]
        set t_quarter [crossing $times $errors [expr {0.25 * $step}] $direction $start($p) $edge($p)]
        set tau($name) [fit_tau $times $errors $t_quarter $edge($p)]
        set left [expr {($tracked($p) - $level) * exp(-($hold($p) - $edge($p)) / $tau($name))}]
        set memory($name) [expr {$left / $step}]
        dict set figures tau_${name}_ns [expr {$tau($name) * 1e9}]
        dict set figures memory_frac_$name $memory($name)
    }
    set tau_mean [expr {($tau(rise) + $tau(fall)) / 2.0}]
    set memory_mean [expr {($memory(rise) + $memory(fall)) / 2.0}]
    if {$memory_mean <= 0 || $memory_mean >= 1} {
        error "the remembered fraction $memory_mean lies outside 0 to 1"
    }
    dict set figures tau_ns [expr {$tau_mean * 1e9}]
    dict set figures memory_frac $memory_mean
    dict set figures track_ns [expr {$tau_mean * log(1.0 / $memory_mean) * 1e9}]

    # PEDESTAL PLUS KICK
    # The later levels follow steps of 150 mV at most, and what is left of each step at the tracked
    # reading decays on to the hold edge before the tracked value is taken.
    set ped {}
    foreach level [pedestal_levels] {
        set p [expr {$level == 0.3 ? 1 : [lsearch -real -start 4 $levels $level]}]
        if {$p < 0} {
            error "the run has no period at $level V"
        }
        set settled($p) [expr {$level + ($tracked($p) - $level) * exp(-($hold($p) - $edge($p)) / $tau_mean)}]
        lappend ped [expr {1000.0 * ($held($p) - $settled($p))}]
    }
    dict set figures ped_mv $ped

    # SAMPLING INSTANT OF THE TRACK-AND-HOLD
    # The ramp's held value less the pedestal at 0.6 V is the input at the instant it represents.
    set p $count
    set middle [lsearch -real -start 4 $levels 0.6]
    set frozen [expr {$held($p) - ($held($middle) - $settled($middle))}]
    set ramp_start [expr {$count * $period}]
    set instant [expr {$ramp_start + ([lindex $levels end] - $frozen) / [dict get $ramp slope]}]
    dict set figures th_delay_ps [expr {($instant - $hold($p)) * 1e12}]
    return $figures
}

proc params::pedestal_levels {} {
    variable ped_levels
    return $ped_levels
}

# RUNS

proc params::read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc params::write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# The lines of an ngspice log that make a run worthless. ngspice keeps the old value of a failed
# measure and goes on, so a failed measure is one of them.
proc params::log_errors {text} {
    set found {}
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|failed!|can't evaluate|undefined parameter|unable to open|ic on non-existent node} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# Value of the last "name = number" line of a log. A missing or garbled value is an error.
proc params::echoed {text name} {
    set pattern [regsub -all {[][{}()*+?.\\^$|]} $name {\\&}]
    set value ""
    foreach line [split $text "\n"] {
        if {[regexp "^\\s*$pattern\\s*=\\s*(\\S+)\\s*$" $line -> found]} {
            set value $found
        }
    }
    if {$value eq ""} {
        error "the run printed no $name"
    }
    if {![string is double -strict $value]} {
        error "the run printed $name = $value, which is no number"
    }
    return $value
}

# Runs one deck in the run folder and returns its log. The CPU time of the run is kept by name.
proc params::run_deck {folder name text} {
    variable cpu
    set deck [file join $folder $name.sp]
    write_text $deck $text
    set script "TIMEFORMAT=%U; { time ngspice -b $name.sp > $name.log 2>&1 ; } 2> $name.cpu"
    set status [catch {exec bash -c "cd [list $folder] && $script"} message]
    set log [read_file [file join $folder $name.log]]
    set cpu($name) [string trim [read_file [file join $folder $name.cpu]]]
    if {$status} {
        error "ngspice failed on $name ($message), see $folder/$name.log"
    }
    set errors [log_errors $log]
    if {[llength $errors] > 0} {
        error "ngspice on $name: [lindex $errors 0], see $folder/$name.log"
    }
    return $log
}

proc params::deck {template map} {
    variable root
    return [string map $map [read_file [file join $root benches model $template]]]
}

# CORE TAPS

# The core's taps 6 to 9 are joined by its three ladder segments and each is driven from its own
# source through the same resistance. Segment conductances come from one operating point with the
# sources at known levels, and the sources for wanted taps come from the node equations.
proc params::segments {sources taps conductance} {
    lassign $sources s6 s7 s8 s9
    lassign $taps t6 t7 t8 t9
    if {$t6 == $t7 || $t7 == $t8 || $t8 == $t9} {
        error "two calibration taps are equal"
    }
    set h67 [expr {$conductance * ($s6 - $t6) / ($t6 - $t7)}]
    set h89 [expr {$conductance * ($s9 - $t9) / ($t9 - $t8)}]
    set h78 [expr {($conductance * ($s7 - $t7) - $h67 * ($t7 - $t6)) / ($t7 - $t8)}]
    foreach h [list $h67 $h78 $h89] {
        if {$h <= 0} {
            error "a segment conductance is not positive"
        }
    }
    return [list $h67 $h78 $h89]
}

proc params::tap_sources {taps segments conductance} {
    lassign $taps a b c d
    lassign $segments h67 h78 h89
    return [list \
        [expr {$a + $h67 * ($a - $b) / $conductance}] \
        [expr {$b + ($h67 * ($b - $a) + $h78 * ($b - $c)) / $conductance}] \
        [expr {$c + ($h78 * ($c - $b) + $h89 * ($c - $d)) / $conductance}] \
        [expr {$d + $h89 * ($d - $c) / $conductance}]]
}

# A PWL text from a list of time and value pairs.
proc params::pwl_text {points} {
    set text {}
    foreach {t v} $points {
        lappend text [format "%.6gn %.9g" [expr {$t * 1e9}] $v]
    }
    return [join $text " "]
}

# DECISIONS

proc params::calibration_levels {} {
    return {0.50 0.55 0.60 0.65}
}

# PWLs of vh and of the four core tap sources for a schedule of periods. Each period is a list
# {vh u7 u8}: vh is a level or "ramp", and u7 and u8 put slice 7's and slice 8's taps at
# centre - u. Slices 6 and 9 are kept 50 mV on their own side. Levels move 1.0 ns into each period,
# after the comparators have gone back to reset, and the ramp ends at the hold edge.
proc params::schedule_pwls {schedule centre segments conductance hold ramp_slope} {
    variable period
    set calibration [calibration_levels]
    set vh [list 0 $centre]
    foreach name {6 7 8 9} level $calibration {set tap($name) [list 0 $level]}
    set last_vh $centre
    set last_sources $calibration
    set k 0
    foreach entry $schedule {
        lassign $entry level u7 u8
        set base [expr {$k * $period}]
        set t_move [expr {$base + 1.0e-9}]
        set t_set [expr {$base + 1.1e-9}]
        if {$level eq "ramp"} {
            set t_end [expr {$base + $hold}]
            set low [expr {$centre - $ramp_slope * ($t_end - $t_set)}]
            lappend vh $t_move $last_vh $t_set $low $t_end $centre
            set last_vh $centre
        } else {
            lappend vh $t_move $last_vh $t_set $level
            set last_vh $level
        }
        set taps [list [expr {$centre + 0.05}] [expr {$centre - $u7}] [expr {$centre - $u8}] [expr {$centre - 0.05}]]
        set sources [tap_sources $taps $segments $conductance]
        foreach name {6 7 8 9} old $last_sources new $sources {
            lappend tap($name) $t_move $old $t_set $new
        }
        set last_sources $sources
        incr k
    }
    set map [list @vh_pwl@ [pwl_text $vh]]
    foreach name {6 7 8 9} {lappend map @tap${name}_pwl@ [pwl_text $tap($name)]}
    return $map
}

# Readings of one slice in every period of a decide run: clock instant, the metric ob - oa a fixed
# delay after the clock (the delay at which period 1's metric reaches a twentieth of the supply),
# and the decision time where the SR latch flipped. Returns a list of dicts, one per period.
proc params::slice_readings {data vdd slice sep periods} {
    variable period
    set times [column $data time]
    set half [expr {$vdd / 2.0}]
    set clock [column $data [expr {$slice <= 7 ? "cmpp" : "cmpn"}]]
    set direction [expr {$slice <= 7 ? "fall" : "rise"}]
    set oa [column $data xcore.xslice$slice${sep}oa]
    set ob [column $data xcore.xslice$slice${sep}ob]
    set q [column $data t$slice]
    set qb [column $data xcore.t${slice}_b]
    set spread {}
    set size {}
    foreach a $oa b $ob {
        lappend spread [expr {$b - $a}]
        lappend size [expr {abs($b - $a)}]
    }
    set readings {}
    set delay ""
    for {set k 0} {$k < $periods} {incr k} {
        set base [expr {$k * $period}]
        set t_clock [crossing $times $clock $half $direction [expr {$base + 1.5e-9}] [expr {$base + 3.9e-9}]]
        if {$delay eq ""} {
            set delay [expr {[crossing $times $size [expr {$vdd / 20.0}] rise $t_clock [expr {$t_clock + 1.5e-9}]] - $t_clock}]
        }
        set metric [value_at $times $spread [expr {$t_clock + $delay}]]
        set reading [dict create clock $t_clock metric $metric]
        set t_end [expr {min($t_clock + 3.0e-9, [lindex $times end])}]
        set before [expr {[value_at $times $q $t_clock] > $half}]
        set after [expr {[value_at $times $q $t_end] > $half}]
        dict set reading decision $after
        if {$before != $after} {
            set last [expr {max([last_crossing $times $q $half $t_clock $t_end], [last_crossing $times $qb $half $t_clock $t_end])}]
            if {$last <= $t_clock} {
                error "slice $slice flipped in period [expr {$k + 1}] with no crossing of its outputs"
            }
            dict set reading decide [expr {$last - $t_clock}]
        }
        lappend readings $reading
    }
    return $readings
}

proc params::metric_of {readings period} {
    return [dict get [lindex $readings [expr {$period - 1}]] metric]
}

# History run: each history's trip point from the line through its pre-sample 10 mV away and
# its test at the start point. Returns {above below}, in vh - tap.
proc params::history_trips {readings start} {
    set slope_above [expr {([metric_of $readings 1] - [metric_of $readings 2]) / 10e-3}]
    set slope_below [expr {([metric_of $readings 4] - [metric_of $readings 3]) / 10e-3}]
    if {$slope_above <= 0 || $slope_below <= 0} {
        error "the latch's output difference does not rise with the input"
    }
    return [list [expr {$start - [metric_of $readings 2] / $slope_above}] \
        [expr {$start - [metric_of $readings 4] / $slope_below}]]
}

# Flip run. Flips at 1 mV from each history's own trip point and at 10 mV follow samples
# 10 mV away, then come a test at the trip point after a sample above, a ramp that ends on that trip
# point at the hold edge after another sample above, and the flips at 100 mV last, because the
# drawn slices recover slowly from a large overdrive. The ramp's taps are aimed so that its decision
# lands near the trip point, where the metric is linear. Entries are {vh u7 u8} as for schedule_pwls.
proc params::flip_periods {} {
    return {
        {plus neutral 0 1} {centre above -1e-3 0} {plus neutral 0 1} {minus neutral 0 0}
        {centre below 1e-3 1} {plus neutral 0 1} {centre above 0 -} {plus neutral 0 1}
        {ramp aimed 0 -} {plus neutral 0 1} {far_minus neutral 0 0} {far_plus neutral 0 1}
    }
}

proc params::flip_schedule {centre neutral above below aimed} {
    set levels [dict create centre $centre plus [expr {$centre + 10e-3}] minus [expr {$centre - 10e-3}] \
        far_plus [expr {$centre + 0.1}] far_minus [expr {$centre - 0.1}] ramp ramp]
    set schedule {}
    foreach entry [flip_periods] {
        lassign $entry level which offset
        set row [list [dict get $levels $level]]
        foreach slice {0 1} {
            lappend row [expr {[lindex [set $which] $slice] + $offset}]
        }
        lappend schedule $row
    }
    return $schedule
}

proc params::decide_analysis {stop data} {
    return "tran 20p [format %.6gn [expr {$stop * 1e9}]]\nset wr_singlescale\nset wr_vecnames\nwrdata $data vh cmpp cmpn trk_b t7 xcore.t7_b t8 xcore.t8_b tap6 tap7 tap8 tap9 xcore.xslice7@sep@oa xcore.xslice7@sep@ob xcore.xslice8@sep@oa xcore.xslice8@sep@ob\necho decide_done = 1"
}

# The decide runs. start holds slice 7's and slice 8's trip points in vh - tap from the trip
# search, whose middle core draws the same mismatch as the core here. clocks is the front end's comparator clock instant
# in the period and gap its distance from the instant where vh stops following the input, so each
# ramp ends that long before this harness's own clocks. Returns a dict of figures.
proc params::decide_figures {folder common vdd vrefn vrefp start clocks gap} {
    variable period
    set lsb [expr {($vrefp - $vrefn) / 16.0}]
    set centre [expr {$vrefn + 7.5 * $lsb}]
    set conductance [expr {1.0 / 400}]
    set ramp_slope 0.2e9
    set calibration [calibration_levels]
    set flat [list @vh_pwl@ "0 $centre"]
    foreach name {6 7 8 9} level $calibration {lappend flat @tap${name}_pwl@ "0 $level"}

    # TAP SEGMENTS
    set analysis "op\nprint v(tap6) v(tap7) v(tap8) v(tap9)"
    set log [run_deck $folder decide_taps [deck decide.sp [concat $common $flat [list @analysis@ $analysis]]]]
    set taps {}
    foreach name {6 7 8 9} {lappend taps [echoed $log v(tap$name)]}
    set segments [segments $calibration $taps $conductance]
    set figures [dict create]

    # HISTORIES
    # A test at the start point after a sample 10 mV above and one after a sample 10 mV below, then
    # a ramp onto the start point after a sample above, which gives a first figure for its lag. The
    # latch's output difference is read before the decision has quite settled, so its zero can lie
    # a little off the trip point of the decision itself. Only its differences are used, and the
    # trip points of either history are placed around the start, which comes from the decisions of
    # the trip search on the same mismatch draw.
    set levels [list [expr {$centre + 10e-3}] $centre [expr {$centre - 10e-3}] $centre [expr {$centre + 10e-3}] ramp]
    set schedule {}
    foreach vh $levels {
        lappend schedule [list $vh [lindex $start 0] [lindex $start 1]]
    }
    set count [llength $schedule]
    # The last period's reading needs its clock plus the latch's reading delay, which runs past
    # 3.6 ns at ss_hot with a slow draw, so the run goes on as long as the flip run's.
    set stop [expr {($count - 1) * $period + 5.5e-9}]
    set pwls [schedule_pwls $schedule $centre $segments $conductance [expr {$clocks - $gap}] $ramp_slope]
    set map [concat $common $pwls [list @analysis@ [decide_analysis $stop decide_history.txt]]]
    run_deck $folder decide_history [string map [list @sep@ [dict get $common @sep@]] [deck decide.sp $map]]
    set data [read_table [read_file [file join $folder decide_history.txt]]]
    check_taps $data $taps
    set own_clocks {}
    foreach slice {7 8} index {0 1} {
        set readings [slice_readings $data $vdd $slice [dict get $common @sep@] $count]
        set neutral($slice) [lindex $start $index]
        lassign [history_trips $readings $neutral($slice)] above_read below_read
        set shift [expr {($above_read - $below_read) / 2.0}]
        set above($slice) [expr {$neutral($slice) + $shift}]
        set below($slice) [expr {$neutral($slice) - $shift}]
        dict set figures first_memory_${slice}_mv [expr {1000.0 * $shift}]
        set slope [expr {([metric_of $readings 1] - [metric_of $readings 2]) / 10e-3}]
        set first($slice) [expr {([metric_of $readings 6] - [metric_of $readings 2]) / $slope}]
        set aimed($slice) [expr {$above($slice) - $first($slice)}]
        lappend own_clocks [dict get [lindex $readings 0] clock]
    }
    set ramp_end [expr {[mean $own_clocks] - $gap}]

    # FLIPS, TEST AND RAMP
    set schedule [flip_schedule $centre [list $neutral(7) $neutral(8)] [list $above(7) $above(8)] \
        [list $below(7) $below(8)] [list $aimed(7) $aimed(8)]]
    set count [llength $schedule]
    set stop [expr {($count - 1) * $period + 5.5e-9}]
    set pwls [schedule_pwls $schedule $centre $segments $conductance $ramp_end $ramp_slope]
    set map [concat $common $pwls [list @analysis@ [decide_analysis $stop decide_flips.txt]]]
    run_deck $folder decide_flips [string map [list @sep@ [dict get $common @sep@]] [deck decide.sp $map]]
    set data [read_table [read_file [file join $folder decide_flips.txt]]]
    check_taps $data $taps
    foreach slice {7 8} group {p n} {
        set readings [slice_readings $data $vdd $slice [dict get $common @sep@] $count]
        set number 0
        foreach reading $readings entry [flip_periods] {
            incr number
            set expected [lindex $entry 3]
            if {$expected ne "-" && [dict get $reading decision] != $expected} {
                error "slice $slice decided [dict get $reading decision] in period $number of the flips, not $expected"
            }
        }

        # Line through the test at the trip point (period 7) and the sample above it (period 8). The
        # 1 mV tests lie near their own trip points, so the shift read from them is closer than the
        # first one, whose tests stood a whole shift away.
        set slope [expr {([metric_of $readings 8] - [metric_of $readings 7]) / ($neutral($slice) + 10e-3 - $above($slice))}]
        if {$slope <= 0} {
            error "slice $slice: the latch's output difference does not rise with the input"
        }
        set read_above [expr {$above($slice) - 1e-3 - [metric_of $readings 2] / $slope}]
        set read_below [expr {$below($slice) + 1e-3 - [metric_of $readings 5] / $slope}]
        set shift [expr {($read_above - $read_below) / 2.0}]
        dict set figures memory_${slice}_mv [expr {1000.0 * $shift}]
        set trip_above [expr {$neutral($slice) + $shift}]
        set trip_below [expr {$neutral($slice) - $shift}]

        # Decision times against overdrive, each from the trip point of its own history.
        set u $neutral($slice)
        set flips [list \
            2 [expr {$trip_above - ($above($slice) - 1e-3)}] 1_minus \
            5 [expr {($below($slice) + 1e-3) - $trip_below}] 1_plus \
            3 [expr {($u + 10e-3) - $trip_below}] 10_plus \
            4 [expr {$trip_above - ($u - 10e-3)}] 10_minus \
            12 [expr {($u + 0.1) - $trip_below}] 100_plus \
            11 [expr {$trip_above - ($u - 0.1)}] 100_minus]
        set overdrives {}
        set times_of {}
        foreach {number overdrive label} $flips {
            set time [dict get [lindex $readings [expr {$number - 1}]] decide]
            lappend overdrives $overdrive
            lappend times_of $time
            dict set figures decide_${slice}_${label}_ns [expr {$time * 1e9}]
            dict set figures overdrive_${slice}_${label}_mv [expr {$overdrive * 1000}]
        }
        lassign [regeneration $overdrives $times_of] decide regen
        dict set figures decide_${group}_ns [expr {$decide * 1e9}]
        dict set figures regen_${group}_ns [expr {$regen * 1e9}]

        # The ramp's metric against the test's gives the vh level that the decision stands for.
        set equivalent [expr {$first($slice) + ([metric_of $readings 9] - [metric_of $readings 7]) / $slope}]
        dict set figures lag_${group}_ps [expr {$equivalent / $ramp_slope * 1e12}]
        dict set figures ramp_aim_${group}_mv [expr {$first($slice) * 1000}]
    }
    return $figures
}

# Every decide run starts from the same operating point, so equal taps there show equal mismatch.
proc params::check_taps {data taps} {
    foreach name {6 7 8 9} tap $taps {
        set first [lindex [column $data tap$name] 0]
        if {abs($first - $tap) > 1e-6} {
            error "tap $name starts at $first in one decide run and at $tap in another"
        }
    }
}

# TRIP POINTS

# Parameters of the trip search: the three cores' vh levels, the first core tap levels (the
# calibration levels, which the search replaces), and every slice's own tap.
proc params::trip_levels {vrefn vrefp} {
    set lsb [expr {($vrefp - $vrefn) / 16.0}]
    lassign [calibration_levels] a b c d
    set text ".param vlow=[expr {$vrefn + 6 * $lsb}] vmid=[expr {$vrefn + 7.5 * $lsb}] vhigh=[expr {$vrefn + 9 * $lsb}]\n"
    foreach core {low mid high} {
        append text ".param ${core}6=$a ${core}7=$b ${core}8=$c ${core}9=$d\n"
    }
    append text ".csparam centre_low={vlow} centre_mid={vmid} centre_high={vhigh} tap_ohm={rtap}\n"
    for {set k 1} {$k <= 15} {incr k} {
        set tap [expr {$vrefn + $k * $lsb}]
        append text ".param ref$k=$tap vin$k=$tap\n.csparam ref$k={ref$k}\n"
    }
    return $text
}

# Trip points from the search's log: the ladder's tap plus the offset, for each slice. A bracket
# that did not close, or an offset at the edge of the search range, is no measurement.
proc params::trip_figures {log span} {
    if {![catch {echoed $log trip_early_reading_differs}]} {
        error "the early reading of a decision differs from the late one, so the read delay is too short"
    }
    set trips {}
    set offsets {}
    for {set k 1} {$k <= 15} {incr k} {
        set ladder [echoed $log ladder_$k]
        set offset [echoed $log offset_$k]
        set bracket [echoed $log bracket_$k]
        if {$bracket > 0.5e-3} {
            error "slice $k's bracket is still [expr {$bracket * 1e3}] mV wide"
        }
        if {abs($offset) > $span - 2 * $bracket} {
            error "slice $k's trip point lies at the edge of the search range"
        }
        lappend trips [expr {$ladder + $offset}]
        lappend offsets $offset
    }
    return [list $trips $offsets]
}

# MAIN

proc params::setting {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        error "$name is not set"
    }
    return $env($name)
}

proc params::number {name} {
    set value [setting $name]
    if {![string is double -strict $value]} {
        error "$name is $value, not a number"
    }
    return $value
}

proc params::main {arguments} {
    variable root
    variable cpu
    variable period
    global env
    if {[llength $arguments] != 1} {
        error "usage: model_params.tcl OUTFILE"
    }
    set outfile [lindex $arguments 0]
    set folder [setting SIGNOFF_DIR]
    set header [setting SIGNOFF_HEADER]
    set netlist [setting SIGNOFF_NETLIST]
    set corner [setting SIGNOFF_CORNER]
    set vdd [number SIGNOFF_VDD]
    set vrefp [number SIGNOFF_VREFP]
    set vrefn [number SIGNOFF_VREFN]
    set seed [expr {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne "" ? $env(SIGNOFF_SEED) : 0}]
    if {![string is integer -strict $seed] || $seed < 0} {
        error "SIGNOFF_SEED is $seed, not a seed"
    }
    set source [source_of [read_file $netlist]]
    set sep [expr {$source eq "extracted" ? "_" : "."}]
    set stdcells [file join [setting PDK_ROOT] ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set common [list @header@ $header @netlist@ $netlist @stdcells@ $stdcells @root@ $root @sep@ $sep]

    # FRONT END
    set map [concat $common [list @vin_pwl@ [front_pwl] @first@ [lindex [front_levels] 0] \
        @stop@ [format %.6gn [expr {[front_stop] * 1e9}]] @data@ front.txt]]
    run_deck $folder front [deck front.sp $map]
    set front [front_figures [read_table [read_file [file join $folder front.txt]]] $vdd $vrefn $vrefp $sep]

    # TRIP POINTS
    set span 0.03
    set map [concat $common [list @levels@ [trip_levels $vrefn $vrefp] @span@ $span @steps@ 8 @read_delay@ 1n]]
    set log [run_deck $folder trip [deck trip.sp $map]]
    lassign [trip_figures $log $span] trips offsets

    # DECISIONS
    # The input stops reaching vh a track-and-hold time constant after the instant it is held at.
    set start [list [lindex $offsets 6] [lindex $offsets 7]]
    set clocks [expr {([dict get $front clock_p_ns] + [dict get $front clock_n_ns]) / 2.0e9}]
    set freeze [expr {[dict get $front hold_ns] * 1e-9 + [dict get $front th_delay_ps] * 1e-12 + [dict get $front tau_ns] * 1e-9}]
    set decide [decide_figures $folder $common $vdd $vrefn $vrefp $start $clocks [expr {$clocks - $freeze}]]

    # NOISE
    set preamp {}
    foreach slice {7 8} plus {pn nn} minus {pp np} {
        set level [expr {$vrefn + $slice * ($vrefp - $vrefn) / 16.0}]
        set map [concat $common [list @level@ $level @slice@ $slice @plus@ $plus @minus@ $minus]]
        set log [run_deck $folder noise$slice [string map [list @sep@ $sep] [deck noise.sp $map]]]
        set hold_noise [echoed $log hold_noise]
        set gain [echoed $log preamp_gain]
        if {$gain < 1} {
            error "slice $slice's preamplifier has a gain of $gain"
        }
        lappend preamp [expr {[echoed $log preamp_noise] / $gain}]
    }
    set preamp_worst [tcl::mathfunc::max {*}$preamp]
    set noise [expr {sqrt($hold_noise ** 2 + $preamp_worst ** 2)}]

    # FIGURES
    set th_delay [dict get $front th_delay_ps]
    set delay_p [expr {$th_delay + [dict get $decide lag_p_ps]}]
    set delay_n [expr {$th_delay + [dict get $decide lag_n_ps]}]
    set memory [larger_magnitude [dict get $decide memory_7_mv] [dict get $decide memory_8_mv]]
    set ped_text [join [lmap value [dict get $front ped_mv] {format %.4f $value}]]
    set trip_text [join [lmap value $trips {format %.6f $value}]]
    set lines [list \
        "source       $source" \
        "corner       $corner" \
        "seed         $seed" \
        "vrefp        $vrefp" \
        "vrefn        $vrefn" \
        [format "tau_ns       %.4f" [dict get $front tau_ns]] \
        [format "track_ns     %.4f                     # tau_ns * ln(1 / memory_frac)" [dict get $front track_ns]] \
        [format "memory_frac  %.5f" [dict get $front memory_frac]] \
        "ped_vin      [join [pedestal_levels]]" \
        "ped_mv       $ped_text" \
        "trip_v       $trip_text" \
        [format "delay_p_ps   %.2f                    # input instant after trk_b's rise, track-and-hold lag included" $delay_p] \
        [format "delay_n_ps   %.2f" $delay_n] \
        [format "memory_mv    %.4f                     # worse of slices 7 and 8, trip shift after a 1" $memory] \
        [format "clock_p_ns   %.4f" [dict get $front clock_p_ns]] \
        [format "clock_n_ns   %.4f" [dict get $front clock_n_ns]] \
        [format "decide_p_ns  %.4f                     # slice 7" [dict get $decide decide_p_ns]] \
        [format "decide_n_ns  %.4f                     # slice 8" [dict get $decide decide_n_ns]] \
        [format "regen_p_ns   %.4f" [dict get $decide regen_p_ns]] \
        [format "regen_n_ns   %.4f" [dict get $decide regen_n_ns]] \
        [format "enc_clk_ns   %.4f" [dict get $front enc_clk_ns]] \
        [format "noise_mv     %.4f                     # ESTIMATE from .noise: kT/C plus the worse preamplifier" [expr {$noise * 1000}]]]
    write_text $outfile "[join $lines \n]\n"

    # PRINTED LINES
    puts "source_extracted = [expr {$source eq "extracted"}]"
    foreach name {tau_ns track_ns memory_frac tau_rise_ns tau_fall_ns memory_frac_rise memory_frac_fall clock_p_ns clock_n_ns enc_clk_ns hold_ns th_delay_ps} {
        puts "$name = [dict get $front $name]"
    }
    foreach level [pedestal_levels] value [dict get $front ped_mv] {
        puts "ped_mv_[expr {round($level * 1e4)}] = $value"
    }
    for {set k 1} {$k <= 15} {incr k} {
        puts "trip_${k}_v = [lindex $trips [expr {$k - 1}]]"
        puts "offset_${k}_mv = [expr {[lindex $offsets [expr {$k - 1}]] * 1000}]"
    }
    puts "delay_p_ps = $delay_p"
    puts "delay_n_ps = $delay_n"
    puts "memory_mv = $memory"
    dict for {name value} $decide {puts "$name = $value"}
    puts "hold_noise_mv_estimate = [expr {$hold_noise * 1000}]"
    foreach slice {7 8} value $preamp {puts "preamp_noise_${slice}_mv_estimate = [expr {$value * 1000}]"}
    puts "noise_mv_estimate = [expr {$noise * 1000}]"
    set total 0.0
    foreach name [lsort [array names cpu]] {
        puts "cpu_${name}_s = $cpu($name)"
        set total [expr {$total + $cpu($name)}]
    }
    puts "cpu_total_s = $total"
}

if {[info exists argv0] && [file tail $argv0] eq "model_params.tcl"} {
    if {[catch {params::main $argv} message]} {
        puts stderr "model_params.tcl: $message"
        exit 1
    }
}
