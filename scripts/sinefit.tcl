namespace eval sinefit {
    variable minimum_samples 16
    variable least_amplitude 0.1   ;# codes, below this the record holds no signal
}

proc sinefit::gcd {first second} {
    while {$second != 0} {
        lassign [list $second [expr {$first % $second}]] first second
    }
    return $first
}

proc sinefit::check_cycles {cycles count} {
    if {![string is integer -strict $cycles]} {
        error "cycles must be a whole number, not '$cycles'"
    }
    if {$cycles < 1 || 2 * $cycles >= $count} {
        error "cycles $cycles is out of range, 1 to [expr {($count - 1) / 2}] for $count samples"
    }
    if {[gcd $cycles $count] != 1} {
        error "cycles $cycles and $count samples are not coprime, so the record repeats codes"
    }
}

proc sinefit::read_record {text} {
    variable minimum_samples
    set lines [split [string trimright $text] "\n"]
    set codes {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            error "line $number is empty"
        }
        if {![string is integer -strict $line] || $line < 0} {
            error "garbled line $number: '$line' is not an output code"
        }
        lappend codes $line
    }
    if {[llength $codes] == 0} {
        error "the record is empty"
    }
    if {[llength $codes] < $minimum_samples} {
        error "[llength $codes] samples are too few, at least $minimum_samples are needed"
    }
    return $codes
}

# Least squares of a*cos(w k) + b*sin(w k) + c with w = 2 pi cycles / N, solved from the normal
# equations, so a record that is not coherent is fitted too. Returns a dict with a, b, c, the
# amplitude, the phase (x = c + amplitude * cos(w k + phase)) and the mean square residual.
proc sinefit::fit {samples cycles} {
    set count [llength $samples]
    set omega [expr {2.0 * acos(-1.0) * $cycles / $count}]

    # NORMAL EQUATIONS
    foreach name {cc cs c1 ss s1 xc xs x1} {set $name 0.0}
    set index 0
    foreach x $samples {
        set cosine [expr {cos($omega * $index)}]
        set sine [expr {sin($omega * $index)}]
        set cc [expr {$cc + $cosine * $cosine}]
        set cs [expr {$cs + $cosine * $sine}]
        set c1 [expr {$c1 + $cosine}]
        set ss [expr {$ss + $sine * $sine}]
        set s1 [expr {$s1 + $sine}]
        set xc [expr {$xc + $x * $cosine}]
        set xs [expr {$xs + $x * $sine}]
        set x1 [expr {$x1 + $x}]
        incr index
    }
    set matrix [list [list $cc $cs $c1] [list $cs $ss $s1] [list $c1 $s1 $count]]
    lassign [solve3 $matrix [list $xc $xs $x1]] a b c

    # RESIDUAL
    set residual 0.0
    set index 0
    foreach x $samples {
        set deviation [expr {$x - $a * cos($omega * $index) - $b * sin($omega * $index) - $c}]
        set residual [expr {$residual + $deviation * $deviation}]
        incr index
    }
    return [dict create a $a b $b c $c \
        amplitude [expr {hypot($a, $b)}] phase [expr {atan2(-$b, $a)}] \
        residual [expr {$residual / $count}]]
}

proc sinefit::solve3 {matrix vector} {
    set determinant [determinant3 $matrix]
    if {abs($determinant) < 1e-12} {
        error "the fit's normal equations are singular"
    }
    set result {}
    for {set column 0} {$column < 3} {incr column} {
        set replaced {}
        for {set row 0} {$row < 3} {incr row} {
            lappend replaced [lreplace [lindex $matrix $row] $column $column [lindex $vector $row]]
        }
        lappend result [expr {[determinant3 $replaced] / $determinant}]
    }
    return $result
}

proc sinefit::determinant3 {matrix} {
    lassign $matrix first second third
    lassign $first a b c
    lassign $second d e f
    lassign $third g h i
    return [expr {$a * ($e * $i - $f * $h) - $b * ($d * $i - $f * $g) + $c * ($d * $h - $e * $g)}]
}

proc sinefit::sndr_db {result} {
    variable least_amplitude
    set amplitude [dict get $result amplitude]
    if {$amplitude < $least_amplitude} {
        error "the record holds no signal (fitted amplitude [format %.3g $amplitude] codes)"
    }
    set residual [dict get $result residual]
    if {$residual <= 0.0} {
        error "the residual is zero, so the SNDR has no finite value"
    }
    return [expr {10.0 * log10($amplitude * $amplitude / 2.0 / $residual)}]
}

proc sinefit::record_sndr {samples cycles} {
    check_cycles $cycles [llength $samples]
    set result [fit $samples $cycles]
    dict set result sndr_db [sndr_db $result]
    return $result
}

# Worst (lowest SNDR) of named results, given as a dict of name and SNDR in dB.
proc sinefit::worst {results} {
    if {[dict size $results] == 0} {
        error "no results to compare"
    }
    set worst_name ""
    set worst_value ""
    dict for {name value} $results {
        if {![string is double -strict $value]} {
            error "result '$name' is not a number: '$value'"
        }
        if {$worst_value eq "" || $value < $worst_value} {
            set worst_name $name
            set worst_value $value
        }
    }
    return [list $worst_name $worst_value]
}

proc sinefit::main {arguments} {
    if {[llength $arguments] != 2} {
        error "usage: sinefit.tcl RECORD CYCLES"
    }
    lassign $arguments record cycles
    if {![file readable $record]} {
        error "cannot read record '$record': no such file"
    }
    set handle [open $record]
    set text [read $handle]
    close $handle
    set result [record_sndr [read_record $text] $cycles]
    puts [format "sndr_db = %.3f" [dict get $result sndr_db]]
    puts [format "amplitude_codes = %.4f" [dict get $result amplitude]]
    puts [format "offset_codes = %.4f" [dict get $result c]]
}

if {[info exists argv0] && [file tail $argv0] eq "sinefit.tcl"} {
    if {[catch {sinefit::main $argv} message]} {
        puts stderr "sinefit.tcl: $message"
        exit 1
    }
}
