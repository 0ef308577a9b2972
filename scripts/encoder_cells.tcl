package require json

lassign $argv json_file kit_file out_file

set input_ports {clk rst_n}
for {set k 1} {$k <= 15} {incr k} {
    lappend input_ports t$k
}
set output_ports {d0 d1 d2 d3}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# KIT PIN ORDER
set kit_pins [dict create]
foreach line [split [read_file $kit_file] \n] {
    if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> cell pins]} {
        dict set kit_pins $cell [regexp -all -inline {\S+} $pins]
    }
}

# PORT BITS TO NETS
set module [dict get [json::json2dict [read_file $json_file]] modules encoder]
set net_of [dict create]

dict for {port info} [dict get $module ports] {
    set offset [expr {[dict exists $info offset] ? [dict get $info offset] : 0}]
    set bits [dict get $info bits]
    foreach bit $bits {
        set name [expr {[llength $bits] > 1 ? "$port$offset" : $port}]
        if {[dict get $info direction] eq "input"} {
            append name _buf
        }
        dict set net_of $bit $name
        incr offset
    }
}

proc net {bit} {
    global net_of
    if {$bit in {0 1 x z}} {
        error "constant $bit left in the mapped netlist"
    }
    if {![dict exists $net_of $bit]} {
        dict set net_of $bit n$bit
    }
    return [dict get $net_of $bit]
}

set lines {}
lappend lines ".subckt encoder_cells [join $input_ports] [join $output_ports] vdd vss"

# INPUT BUFFERS
lappend lines {}
foreach port $input_ports {
    lappend lines "Xbuf_$port ${port}_buf $port vdd vss sg13g2_buf_1"
}

# ENCODER CELLS
lappend lines {}
set index 0
dict for {name cell} [dict get $module cells] {
    set type [dict get $cell type]
    if {![dict exists $kit_pins $type]} {
        error "cell $type of $name has no .subckt in $kit_file"
    }
    set connections [dict get $cell connections]
    set instance X[incr index]
    set nets {}
    foreach pin [dict get $kit_pins $type] {
        switch -- $pin {
            VDD { lappend nets vdd }
            VSS { lappend nets vss }
            default {
                if {[dict exists $connections $pin]} {
                    lappend nets [net [lindex [dict get $connections $pin] 0]]
                } else {
                    lappend nets nc_${instance}_$pin
                }
            }
        }
    }
    foreach pin [dict keys $connections] {
        if {$pin ni [dict get $kit_pins $type]} {
            error "pin $pin of $type is not on the kit's .subckt"
        }
    }
    lappend lines "$instance [join $nets] $type"
}

lappend lines {} .ends

file mkdir [file dirname $out_file]
set channel [open $out_file w]
puts $channel [join $lines \n]
close $channel
