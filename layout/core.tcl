drc off
snap internal
units internal
crashbackups stop

set netlist_dir build/netlist
set out_dir build/layout
file mkdir $out_dir/devices
addpath $out_dir/devices

# Sizes come from the leaf netlists at run time, so a resized leaf needs only a rebuild. The
# tables below fix placement by device name, and NAME.K is half K of a device split in two.

# GRID AND RULES (internal units of 5 nm)
set wire 60                    ;# M3 track and M4 riser width
set pitch 120                  ;# track and riser pitch
set stub 40                    ;# M2 stub width, equal to the kit's contact columns
set segment_max 20.0           ;# longest rppd segment (um)
set finger_max 4.0             ;# widest MOS finger (um)
set mos_gap 120
set res_gap 200
set cap_gap 240

# SLICE PLACEMENT
# Rows run bottom to top and are centred on one axis. The latch rows hold only the StrongARM
# latch, its inverters and the SR latch, each row mirrored about the latch's tail, so the
# latch nets share short channels and every inner net has its mirror image. The inverters
# stand next to the latch and the SR latch outside them. The preamplifier
# has its own row between the loads and the latch rows, with its pair ABBA between dummies and
# the loads ABBA. Its outputs then never cross a latch channel, where they would pick up the
# latch's swing and carry it into the next decision. The bias resistor's halves stand at both
# ends of the loads, which keeps the loads under the pair on the slice's axis. In cmp_p the
# equalisers on pn and pp have a row of their own next to the preamplifier.
set plan(cmp_p) {
    {res  vss {RB.0 | RL1.0 RL2.0 RL2.1 RL1.1 | RB.1}}
    {pmos vdd {MB | DUMMY MP1.0 MP2.0 MP2.1 MP1.1 DUMMY | MP0}}
    {nmos vss {MEQ_oa | MEQ_ob}}
    {pmos vdd {MKP2 MBP MIP_oa | M3 M1 MT M2 M4 | MIP_ob MQP MKP1}}
    {nmos vss {MKN2 MQN MIN_oa | MR3 MR1 M5 M6 MR2 MR4 | MIN_ob MBN MKN1}}
}
set plan(cmp_n) {
    {res  vss {RB.0 | RL1.0 RL2.0 RL2.1 RL1.1 | RB.1}}
    {nmos vss {MB | DUMMY MN1.0 MN2.0 MN2.1 MN1.1 DUMMY | MN0}}
    {nmos vss {MBN2 MBN1 MIN_oa | M3 M1 MT M2 M4 | MIN_ob MQN1 MQN2}}
    {pmos vdd {MBP2 MBP1 MIP_oa | MR3 MR1 M5 M6 MR2 MR4 | MIP_ob MQP1 MQP2}}
}
set right_justified {th}
set centred {cmp_p cmp_n}
set split(cmp_p) {MP1 MP2}
set split(cmp_n) {MN1 MN2}
set ports(cmp_p) {inp top inn top vss both vdd bottom clkb bottom q bottom qb bottom}
set ports(cmp_n) {inp top inn top vss both vdd bottom clk bottom q bottom qb bottom}

# TRACK-AND-HOLD PLACEMENT
# The boost devices sit at the rows' right ends, next to the risers, and the tracks and risers
# are spread to twice the pitch, because a few fF more on pgate or gate slow the boost at the
# start of track. For the same reason Cb is the cap nearest the rows. The boosted-well PMOS
# share one well tied to top. Ch is two caps of 30 um by 16.54 um (0.02 % above its area),
# because one cap_cmim stops at 30 um a side.
set plan(th) {
    {nmos vss {Msw | Mdis Mcas Moff | Mbot Mpong Mpon}}
    {pmos top {Mchg Mpoff Mpass}}
}
set spread(th) 2               ;# pgate and gate are small nodes next to the boosted top
set split(th) {}
set ports(th) {vin bottom vh top trk bottom trk_b bottom vdd bottom vss both}
set caps(th) {XCb {XCh 2 30} XCped}

# LADDER TAPS 6 TO 9
# The decoupling caps keep their area at 30 um wide, so the column stays below the slices.
set plan(ladder_mid) {
    {res vss {R7 R8 R9}}
}
set split(ladder_mid) {}
set ports(ladder_mid) {tap6 top tap7 top tap8 top tap9 top vss top}
set caps(ladder_mid) {{XC6 1 30} {XC7 1 30} {XC8 1 30} {XC9 1 30}}

# NETLIST READING
proc to_um {text} {
    set text [string tolower $text]
    if {[regexp {^([-0-9.e+]+)u$} $text -> value]} { return [expr {double($value)}] }
    if {[regexp {^([-0-9.e+]+)n$} $text -> value]} { return [expr {$value * 1e-3}] }
    return [expr {$text * 1e6}]
}

proc read_leaf {cell} {
    global netlist_dir
    set handle [open $netlist_dir/$cell.spice]
    set text [read $handle]
    close $handle
    set devices [dict create]
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq $cell} {
            set inside 1
            continue
        }
        if {!$inside} continue
        if {[lindex $words 0] eq ".ends"} break
        if {![string match X* [lindex $words 0]]} continue
        set name [string range [lindex $words 0] 1 end]
        set nodes {}
        set params [dict create ng 1]
        set model ""
        foreach word [lrange $words 1 end] {
            if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                dict set params $key $value
            } elseif {[regexp {^(sg13_lv_nmos|sg13_lv_pmos|rppd|cap_cmim)$} $word]} {
                set model $word
            } else {
                lappend nodes $word
            }
        }
        if {$model eq ""} { error "$cell: no kit device in line '$line'" }
        if {[dict get $params m] != 1} { error "$cell: $name has m=[dict get $params m]" }
        dict set devices $name [dict create model $model nodes $nodes \
            w [to_um [dict get $params w]] l [to_um [dict get $params l]] ng [dict get $params ng]]
    }
    return $devices
}

proc grid {um} { return [expr {round($um * 200) / 200.0}] }

# DEVICE LIBRARY
# Each distinct device is generated once into devlib and placed with getcell. Its labels
# are read back from the saved .mag.
array set made {}

proc device_def {model args} {
    global made out_dir
    set key [list $model {*}$args]
    if {[info exists made($key)]} { return $made($key) }
    load devlib
    box values 0 0 0 0
    set instance dev[array size made]
    magic::gencell sg13g2::$model $instance {*}$args
    set def [instance list celldef $instance]
    load $def
    select top cell
    set bbox [box values]
    save $out_dir/devices/$def
    set handle [open $out_dir/devices/$def.mag]
    set text [read $handle]
    close $handle
    set scale 2
    regexp {magscale (\d+) (\d+)} $text -> numerator denominator
    if {[info exists numerator]} { set scale [expr {2 * $numerator / $denominator}] }
    set labels [dict create]
    foreach {-> x y name} [regexp -all -inline -line {^rlabel \S+ (-?\d+) (-?\d+) -?\d+ -?\d+ \d+ (\S+)$} $text] {
        dict set labels $name [list [expr {$x * $scale}] [expr {$y * $scale}]]
    }
    set vias {}
    if {[regexp {<< via1 >>\n((?:rect [^\n]*\n)*)} $text -> body]} {
        foreach {-> x1 y1 x2 y2} [regexp -all -inline {rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $body] {
            lappend vias [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        }
    }
    set made($key) [dict create def $def bbox $bbox labels $labels vias [merge_boxes $vias]]
    return $made($key)
}

# Touching boxes joined into their bounding boxes, which gives one via1 area per kit terminal.
proc merge_boxes {boxes} {
    set groups {}
    foreach b $boxes {
        set merged $b
        set rest {}
        foreach g $groups {
            lassign $g gx1 gy1 gx2 gy2
            lassign $merged mx1 my1 mx2 my2
            if {$gx1 <= $mx2 && $mx1 <= $gx2 && $gy1 <= $my2 && $my1 <= $gy2} {
                set merged [list [expr {min($gx1, $mx1)}] [expr {min($gy1, $my1)}] [expr {max($gx2, $mx2)}] [expr {max($gy2, $my2)}]]
            } else {
                lappend rest $g
            }
        }
        set groups [concat $rest [list $merged]]
    }
    return $groups
}

# ITEM EXPANSION
# A row item becomes one or more parts {kind model w l nf nodes}. A MOS wider than finger_max
# is folded into fingers on the 10 nm grid.
proc expand_items {cell devices kind bulk items} {
    global split segment_max finger_max
    set parts {}
    foreach item $items {
        if {$item eq "|"} {
            lappend parts gap
            continue
        }
        if {$item eq "DUMMY"} {
            set pair [lindex $split($cell) 0]
            set info [dict get $devices $pair]
            set finger [expr {[dict get $info w] / [dict get $info ng]}]
            lappend parts [list mos [dict get $info model] [grid $finger] [dict get $info l] 1 \
                [list $bulk $bulk $bulk $bulk]]
            continue
        }
        if {[regexp {^(\w+)\.\*$} $item -> name]} {
            set info [dict get $devices $name]
            set count [expr {int(ceil([dict get $info l] / $segment_max - 1e-9))}]
            for {set k 0} {$k < $count} {incr k} { lappend parts [resistor_part $name $info $count $k] }
            continue
        }
        regexp {^(\w+)(?:\.(\d+))?$} $item -> name index
        set info [dict get $devices $name]
        set model [dict get $info model]
        if {$model eq "rppd"} {
            set count [expr {int(ceil([dict get $info l] / $segment_max - 1e-9))}]
            if {$index eq ""} {
                for {set k 0} {$k < $count} {incr k} { lappend parts [resistor_part $name $info $count $k] }
            } else {
                if {$count % 2} { set count [expr {$count + 1}] }
                set half [expr {$count / 2}]
                for {set k [expr {$index * $half}]} {$k < ($index + 1) * $half} {incr k} {
                    lappend parts [resistor_part $name $info $count $k]
                }
            }
            continue
        }
        set ng [dict get $info ng]
        set fold [expr {int(ceil([dict get $info w] / $ng / $finger_max - 1e-9))}]
        for {set limit 0} {$limit < 8} {incr limit} {
            set finger [expr {[dict get $info w] / $ng / $fold * 100}]
            if {abs($finger - round($finger)) < 1e-6} break
            incr fold
        }
        set ng [expr {$ng * $fold}]
        set finger [grid [expr {[dict get $info w] / $ng}]]
        if {[lindex [dict get $info nodes] 3] ne $bulk} {
            error "$cell: $name has its body on [lindex [dict get $info nodes] 3], not on the row's $bulk"
        }
        if {$index eq ""} {
            lappend parts [list mos $model $finger [dict get $info l] $ng [dict get $info nodes]]
        } elseif {$ng % 2} {
            error "$cell: $name has an odd finger count ($ng) and cannot be split in two"
        } else {
            lappend parts [list mos $model $finger [dict get $info l] [expr {$ng / 2}] [dict get $info nodes]]
        }
    }
    return $parts
}

# Segment K of COUNT. Even segments run top to bottom and odd ones back up.
proc resistor_part {name info count k} {
    lassign [dict get $info nodes] first last body
    set nodes [list $first]
    for {set j 1} {$j < $count} {incr j} { lappend nodes ${name}_$j }
    lappend nodes $last
    set length [grid [expr {[dict get $info l] / $count}]]
    set a [lindex $nodes $k]
    set b [lindex $nodes [expr {$k + 1}]]
    if {$k % 2} { return [list res rppd [dict get $info w] $length 1 [list $b $a $body]] }
    return [list res rppd [dict get $info w] $length 1 [list $a $b $body]]
}

proc part_def {part} {
    lassign $part kind model w l nf
    if {$kind eq "mos"} {
        set info [device_def $model w $w l $l nf $nf topc 0 botc 0]
        set labels [dict get $info labels]
        set label_y [lindex [dict get $labels [lsearch -inline -glob [dict keys $labels] D*]] 1]
        set y1 [lindex [dict get $info bbox] 1]
        dict set info lift [expr {max(0, $y1 - ($label_y - [gate_drop $w] - 56))}]
        return $info
    }
    return [device_def rppd w $w l $l bar 0 guard 0]
}

# Pins {net x y dir special} of a part placed with its def origin at (ox, oy). Terminals are
# the kit's via1 areas (resistor ends, source and drain columns) and our own gate contacts.
proc part_pins {part info ox oy} {
    lassign $part kind model w l nf nodes
    set pins {}
    set vias [lsort -real -index 1 [dict get $info vias]]
    if {$kind eq "res"} {
        lassign [box_centre [lindex $vias end]] x1 y1
        lassign [box_centre [lindex $vias 0]] x2 y2
        lappend pins [list [lindex $nodes 0] [expr {$ox + $x1}] [expr {$oy + $y1}] up]
        lappend pins [list [lindex $nodes 1] [expr {$ox + $x2}] [expr {$oy + $y2}] down]
        return $pins
    }
    lassign $nodes drain gate source
    set labels [dict get $info labels]
    set first [lsearch -inline -glob [dict keys $labels] D*]
    set label_y [lindex [dict get $labels $first] 1]
    set columns {}
    foreach via $vias { lappend columns [box_centre $via] }
    set columns [lsort -real -index 0 $columns]
    set k 0
    foreach column $columns {
        lassign $column x y
        set net [expr {$k % 2 ? $source : $drain}]
        lappend pins [list $net [expr {$ox + $x}] [expr {$oy + $y}] up [expr {[narrow $w] ? "grow" : ""}]]
        incr k
    }
    set y [expr {$oy + $label_y - [gate_drop $w]}]
    for {set k 0} {$k < $nf} {incr k} {
        set x [expr {$ox + ([lindex [lindex $columns $k] 0] + [lindex [lindex $columns [expr {$k + 1}]] 0]) / 2}]
        if {$k < $nf - 1} {
            set next [expr {$ox + ([lindex [lindex $columns [expr {$k + 1}]] 0] + [lindex [lindex $columns [expr {$k + 2}]] 0]) / 2}]
            lappend pins [list $gate $x $y none bar $l $next]
        } else {
            lappend pins [list $gate $x $y down gate $l]
        }
    }
    return $pins
}

proc row_axis {list} {
    set x1 {}
    set x2 {}
    foreach entry $list {
        lassign $entry part info ox
        lassign [dict get $info bbox] bx1 by1 bx2 by2
        lappend x1 [expr {$ox + $bx1}]
        lappend x2 [expr {$ox + $bx2}]
    }
    return [expr {([tcl::mathfunc::min {*}$x1] + [tcl::mathfunc::max {*}$x2]) / 2.0}]
}

proc box_centre {b} {
    lassign $b x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
}

proc lift {info} { return [expr {[dict exists $info lift] ? [dict get $info lift] : 0}] }

proc narrow {w} { return [expr {$w < 0.95}] }

proc gate_drop {w} { return [expr {round($w * 100) + 80}] }

# BOXES
proc paint_box {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# A via of LAYER centred at (x, y), with metal pads below and above.
proc via_at {layer below above x y {size 40} {pad 60}} {
    set h [expr {$size / 2}]
    set p [expr {$pad / 2}]
    paint_box $below [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
    paint_box $above [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
    paint_box $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Tap strip from x1 to x2 at y, with diffusion 0.32 um high, contacts along it and metal1
# over them.
proc tap_strip {kind x1 x2 y} {
    set diff [expr {$kind eq "n" ? "nsubdiff" : "psubdiff"}]
    set cont [expr {$kind eq "n" ? "nsubdiffcont" : "psubdiffcont"}]
    paint_box metal1 [expr {$x1 + 6}] [expr {$y + 6}] [expr {$x2 - 6}] [expr {$y + 58}]
    paint_box $diff $x1 $y $x2 [expr {$y + 64}]
    paint_box $cont [expr {$x1 + 16}] [expr {$y + 16}] [expr {$x2 - 16}] [expr {$y + 48}]
}

# Gate contacts are our own, since the kit's sit too near the drain and source metal1 on narrow
# fingers and too near their metal2 on long ones. Each finger's poly is carried 0.25 um below
# the channel, where a poly bar joins the fingers of one device to a single contact at the
# last finger. On a narrow finger the drain and source metal1 also grow upward to the
# minimum area.
proc gate_bar {x y length next} {
    set half [expr {round($length * 100)}]
    paint_box poly [expr {$x - $half}] [expr {$y + 70}] [expr {$x + $half}] $y
    paint_box poly $x [expr {$y - 30}] $next [expr {$y + 30}]
}

proc gate_contact {x y length} {
    set half [expr {round($length * 100)}]
    paint_box poly [expr {$x - $half}] [expr {$y + 70}] [expr {$x + $half}] $y
    paint_box poly [expr {$x - 30}] [expr {$y - 30}] [expr {$x + 30}] [expr {$y + 30}]
    paint_box metal1 [expr {$x - 30}] [expr {$y - 36}] [expr {$x + 30}] [expr {$y + 36}]
    paint_box polycont [expr {$x - 16}] [expr {$y - 16}] [expr {$x + 16}] [expr {$y + 16}]
    paint_box metal2 [expr {$x - 20}] [expr {$y - 30}] [expr {$x + 20}] [expr {$y + 30}]
    paint_box via1 [expr {$x - 20}] [expr {$y - 20}] [expr {$x + 20}] [expr {$y + 20}]
}

# Tracks and risers follow each cell's order below, the first nearest the devices, and the rest
# come after them. In a slice the held input comes first, then vss, the tap input, vdd and the
# clock last, so the clock lies farthest from both inputs. In th the boost loop's small nodes
# and vh come first, which keeps their stubs and tracks short. The quiet nets also get an empty slot
# on each side.
set order(cmp_p) {inp vss inn vdd * clkb}
set order(cmp_n) {inp vss inn vdd * clk}
set order(th) {gate pgate vh vin top bot *}
set order(ladder_mid) {*}
set quiet_nets(cmp_p) {inp inn clkb q qb}
set quiet_nets(cmp_n) {inp inn clk q qb}
set quiet_nets(th) {gate pgate}
set quiet_nets(ladder_mid) {}

# In a slice the two nets of a pair lie side by side, so what they couple to is shared, and
# pairs keep an empty slot between them. Neighbouring tracks of unlike nets such as ob and ob_b
# put one-sided Miller charge on a latch node, which decided the extracted NMOS slices.
set pairs(cmp_p) {{oa ob} {da db} {pn pp} {oa_b ob_b} {q qb}}
set pairs(cmp_n) {{oa ob} {da db} {nn np} {oa_b ob_b} {q qb} {qx qbx}}

# The two preamplifier outputs keep an empty slot between their tracks, because their coupling
# counts twice against the differential signal and slows the preamplifier's recovery.
set spaced(cmp_p) {{pn pp}}
set spaced(cmp_n) {{nn np}}

proc by_shield {a b} {
    set difference [expr {[shield_rank $a] - [shield_rank $b]}]
    if {$difference != 0} { return $difference }
    return [expr {[pair_rank $a] - [pair_rank $b]}]
}

proc pair_rank {net} {
    if {![info exists ::pairs($::current_cell)]} { return 0 }
    set k 0
    foreach pair $::pairs($::current_cell) {
        if {$net in $pair} { return $k }
        incr k
    }
    return $k
}

proc apart {a b} {
    if {![info exists ::pairs($::current_cell)]} { return 0 }
    return [expr {[pair_rank $a] != [pair_rank $b] || [pair_rank $a] == [llength $::pairs($::current_cell)]}]
}

proc shield_rank {net} {
    set list $::order($::current_cell)
    set rank [lsearch -exact $list $net]
    if {$rank < 0} { set rank [lsearch -exact $list *] }
    return $rank
}

proc quiet {net} { return [expr {$net in $::quiet_nets($::current_cell)}] }

proc spaced {a b} {
    if {![info exists ::spaced($::current_cell)]} { return 0 }
    foreach pair $::spaced($::current_cell) {
        if {$a in $pair && $b in $pair && $a ne $b} { return 1 }
    }
    return 0
}

# LOCAL RISERS
# In a slice a net that stays inside the cell meets on a metal4 riser near the middle of its own
# pins rather than at the rows' end, so its tracks span only its pins. Long parallel tracks
# gave the latch nodes tens of fF of one-sided coupling, which LVS cannot see.
set local_cells {cmp_p cmp_n}
set local_gap 400               ;# local riser spacing
set riser_spread(cmp_p) 3       ;# keeps q and qb apart from each other, vdd and the clock
set riser_spread(cmp_n) 3

proc local_risers {nets nets_halves track_y row_geometry row_base} {
    set taken {}
    set result [dict create]
    set groups {}
    set done {}
    foreach net $nets {
        if {$net in $done} continue
        set partner ""
        if {[info exists ::pairs($::current_cell)]} {
            foreach pair $::pairs($::current_cell) {
                if {$net in $pair} { set partner [lindex $pair [expr {1 - [lsearch -exact $pair $net]}]] }
            }
        }
        if {$partner ne "" && $partner in $nets} {
            lappend groups [list $net $partner]
            lappend done $net $partner
        } else {
            lappend groups [list $net]
            lappend done $net
        }
    }
    foreach group $groups {
        set spans {}
        foreach net $group {
            set ys {}
            foreach key [dict get $nets_halves $net] { lappend ys [dict get $track_y $key] }
            set xs {}
            foreach geometry $row_geometry {
                foreach pin [dict get $geometry pins] {
                    lassign $pin pin_net x y dir
                    if {$pin_net eq $net && $dir ne "none"} { lappend xs $x }
                }
            }
            set xs [lsort -integer $xs]
            lappend spans [list $net [expr {[tcl::mathfunc::min {*}$ys] - 200}] [expr {[tcl::mathfunc::max {*}$ys] + 200}] \
                [expr {([lindex $xs 0] + [lindex $xs end]) / 2}]]
        }
        # a pair's risers stand mirrored about the pair's own axis
        if {[llength $spans] == 2} {
            lassign [lindex $spans 0] net_a a1 a2 middle_a
            lassign [lindex $spans 1] net_b b1 b2 middle_b
            set axis [expr {($middle_a + $middle_b) / 2 / 10 * 10}]
            set sign [expr {$middle_a <= $middle_b ? 1 : -1}]
            set found ""
            for {set offset [expr {$::local_gap / 2}]} {$offset < 20000 && $found eq ""} {incr offset 10} {
                set xa [expr {$axis - $sign * $offset}]
                set xb [expr {$axis + $sign * $offset}]
                if {[riser_clear $taken $xa $a1 $a2] && [riser_clear $taken $xb $b1 $b2]} { set found [list $xa $xb] }
            }
            if {$found eq ""} { error "no place for the local risers of $net_a and $net_b" }
            lappend taken [list [lindex $found 0] $a1 $a2] [list [lindex $found 1] $b1 $b2]
            dict set result $net_a [lindex $found 0]
            dict set result $net_b [lindex $found 1]
            continue
        }
        lassign [lindex $spans 0] net y1 y2 middle
        set middle [expr {$middle / 10 * 10}]
        set found ""
        for {set step 0} {$step < 2000 && $found eq ""} {incr step} {
            foreach x [list [expr {$middle + 10 * $step}] [expr {$middle - 10 * $step}]] {
                if {[riser_clear $taken $x $y1 $y2]} { set found $x; break }
            }
        }
        if {$found eq ""} { error "no place for a local riser of $net" }
        lappend taken [list $found $y1 $y2]
        dict set result $net $found
    }
    return $result
}

# A track whose pins and riser share one x would be a 0.09 um2 square, below metal3's 0.144 um2
# minimum area, so it is drawn at least 0.5 um long.
proc min_track {x1 x2} {
    if {$x2 - $x1 >= 40} { return [list $x1 $x2] }
    set mid [expr {($x1 + $x2) / 2}]
    return [list [expr {$mid - 20}] [expr {$mid + 20}]]
}

proc riser_clear {taken x y1 y2} {
    foreach other $taken {
        lassign $other ox oy1 oy2
        if {abs($x - $ox) < $::local_gap && $y1 < $oy2 && $oy1 < $y2} { return 0 }
    }
    return 1
}

# CELL BUILD
# Each row is placed bottom-aligned over its tap strip. Pins leave on metal2 stubs, drains,
# sources and resistor tops upward and gates, resistor bottoms and taps downward. Each channel
# between rows holds metal3 tracks, the upper half for pins coming down and the lower half
# for pins coming up, so no two stubs ever cross. Nets that use more than one half, or leave
# the cell, meet on a metal4 riser right of the rows, except the slices' inner nets, which
# get local risers.
proc build_cell {cell} {
    global plan ports caps wire stub mos_gap res_gap cap_gap spread
    set pitch [expr {$::pitch * ([info exists spread($cell)] ? $spread($cell) : 1)}]
    set ::current_cell $cell
    set devices [read_leaf $cell]
    set rows $plan($cell)
    set row_count [llength $rows]

    # every device of the leaf must be placed
    set named {}
    foreach row $rows {
        foreach item [lindex $row 2] { lappend named [lindex [split $item .] 0] }
    }
    if {[info exists caps($cell)]} {
        foreach entry $caps($cell) { lappend named [string range [lindex $entry 0] 1 end] }
    }
    foreach name [dict keys $devices] {
        if {$name ni $named} { error "$cell: $name is in the netlist but in no row of the plan" }
    }

    # expand rows and place parts in x
    set placed {}
    set row_x1 0
    foreach row $rows {
        lassign $row kind bulk items
        set parts [expand_items $cell $devices $kind $bulk $items]
        set x 200
        set gap [expr {$kind eq "res" ? $res_gap : $mos_gap}]
        set list {}
        foreach part $parts {
            if {$part eq "gap"} {
                incr x [expr {2 * $gap}]
                continue
            }
            set info [part_def $part]
            lassign [dict get $info bbox] bx1 by1 bx2 by2
            lappend list [list $part $info [expr {$x - $bx1}]]
            set x [expr {$x + $bx2 - $bx1 + $gap}]
        }
        set row_x1 [expr {max($row_x1, $x)}]
        lappend placed $list
        lappend row_ends $x
    }

    # right-justified rows bring every row's end devices next to the risers
    if {$cell in $::right_justified} {
        set shifted {}
        foreach list $placed end $row_ends {
            set moved {}
            foreach entry $list {
                lset entry 2 [expr {[lindex $entry 2] + $row_x1 - $end}]
                lappend moved $entry
            }
            lappend shifted $moved
        }
        set placed $shifted
    }
    # centred rows share one axis
    if {$cell in $::centred} {
        set shifted {}
        foreach list $placed end $row_ends {
            set moved {}
            foreach entry $list {
                lset entry 2 [expr {[lindex $entry 2] + ($row_x1 - $end) / 20 * 10}]
                lappend moved $entry
            }
            lappend shifted $moved
        }
        set placed $shifted
    }

    # pins and the nets of each channel half
    set halves [dict create]
    set row_geometry {}
    for {set r 0} {$r < $row_count} {incr r} {
        lassign [lindex $rows $r] kind bulk
        set top 0
        set bottom 0
        set pins {}
        set axis [row_axis [lindex $placed $r]]
        foreach entry [lindex $placed $r] {
            lassign $entry part info ox
            lassign [dict get $info bbox] bx1 by1 bx2 by2
            set oy [expr {[lift $info] - $by1}]
            set top [expr {max($top, $by2 - $by1 + [lift $info])}]

            # a single finger right of a centred row's axis has its source first, as its mirror image
            lassign $part part_kind -> -> -> fingers terminals
            if {$cell in $::centred && $part_kind eq "mos" && $fingers % 2 && 2 * $ox + $bx1 + $bx2 > 2 * $axis} {
                lassign $terminals drain gate source body
                lset part 5 [list $source $gate $drain $body]
            }
            lappend pins {*}[part_pins $part $info $ox $oy]
        }
        set tap_gap [expr {$kind eq "res" ? 200 : 80}]
        set strip_y [expr {-64 - $tap_gap}]
        set first [lindex [lindex $placed $r] 0]
        set strip_x [expr {[lindex $first 2] + [lindex [dict get [lindex $first 1] bbox] 0] - 200}]
        lappend pins [list $bulk [expr {$strip_x + 100}] [expr {$strip_y + 32}] down]
        lappend row_geometry [dict create kind $kind bulk $bulk top $top bottom [expr {$strip_y}] \
            strip $strip_y strip_x $strip_x pins $pins]
        foreach pin $pins {
            lassign $pin net x y dir
            if {$dir eq "none"} continue
            set key [expr {$dir eq "up" ? "[expr {$r + 1}] b" : "$r a"}]
            dict lappend halves $key $net
        }
    }

    # tracks per half, channel heights, row heights
    set tracks [dict create]
    set y 0
    set row_base {}
    set track_y [dict create]
    for {set c 0} {$c <= $row_count} {incr c} {
        set y [expr {$y + 100}]
        foreach side {b a} {
            set nets {}
            if {[dict exists $halves "$c $side"]} { set nets [lsort -command by_shield [lsort -unique [dict get $halves "$c $side"]]] }
            if {$side eq "a"} { set nets [lreverse $nets] }
            set last ""
            foreach net $nets {
                if {$last ne "" && ([quiet $net] || [quiet $last] || [apart $net $last] || [spaced $net $last])} { set y [expr {$y + $pitch}] }
                dict set track_y "$c $side $net" [expr {$y + $wire / 2}]
                set y [expr {$y + $pitch}]
                set last $net
            }
            if {$side eq "b" && [llength $nets]} { set y [expr {$y + $pitch}] }
        }
        set y [expr {$y + 100}]
        if {$c == 0} { set cell_bottom 0 }
        if {$c < $row_count} {
            set geometry [lindex $row_geometry $c]
            lappend row_base [expr {$y - [dict get $geometry bottom]}]
            set y [expr {[lindex $row_base end] + [dict get $geometry top]}]
        }
    }
    set cell_top $y

    # which nets need a riser
    set nets_halves [dict create]
    dict for {key y} $track_y {
        lassign $key c side net
        dict lappend nets_halves $net $key
    }
    set port_list [dict keys $ports($cell)]
    set cap_nets {}
    if {[info exists caps($cell)]} {
        foreach entry $caps($cell) {
            lassign [dict get $devices [string range [lindex $entry 0] 1 end] nodes] top bottom
            lappend cap_nets $top $bottom
        }
    }
    set riser_nets {}
    set local_nets {}
    foreach net [lsort -command by_shield [lsort [concat [dict keys $nets_halves] $port_list]]] {
        if {$net in $riser_nets || $net in $local_nets} continue
        if {$net in $port_list || $net in $cap_nets} {
            lappend riser_nets $net
        } elseif {[llength [dict get $nets_halves $net]] > 1} {
            if {$cell in $::local_cells} { lappend local_nets $net } else { lappend riser_nets $net }
        }
    }
    set local_x [local_risers $local_nets $nets_halves $track_y $row_geometry $row_base]
    set riser_x [dict create]
    set x [expr {$row_x1 + 300}]
    set last ""
    set riser_pitch [expr {$pitch * ([info exists ::riser_spread($cell)] ? $::riser_spread($cell) : 1)}]
    foreach net $riser_nets {
        if {$last ne "" && ([quiet $net] || [quiet $last])} { incr x $riser_pitch }
        dict set riser_x $net $x
        incr x $riser_pitch
        set last $net
    }
    set risers_end $x

    # draw
    load $cell
    for {set r 0} {$r < $row_count} {incr r} {
        set base [lindex $row_base $r]
        set geometry [lindex $row_geometry $r]
        foreach entry [lindex $placed $r] {
            lassign $entry part info ox
            lassign [dict get $info bbox] bx1 by1 bx2 by2
            set y [expr {$base + [lift $info]}]
            box values [expr {$ox + $bx1}] $y [expr {$ox + $bx1}] $y
            getcell [dict get $info def]
        }
        set kind [dict get $geometry kind]
        set strip [expr {$base + [dict get $geometry strip]}]
        set strip_x [dict get $geometry strip_x]
        set tap_x [expr {$strip_x + 100}]
        tap_strip [expr {$kind eq "pmos" ? "n" : "p"}] $strip_x $row_x1 $strip
        paint_box metal2 [expr {$tap_x - 20}] [expr {$strip + 2}] [expr {$tap_x + 20}] [expr {$strip + 62}]
        paint_box via1 [expr {$tap_x - 20}] [expr {$strip + 12}] [expr {$tap_x + 20}] [expr {$strip + 52}]
        if {$kind eq "pmos"} {
            paint_box nwell [expr {$strip_x - 80}] [expr {$strip - 80}] [expr {$row_x1 + 80}] [expr {$base + [dict get $geometry top]}]
        }
        foreach pin [dict get $geometry pins] {
            lassign $pin net x y dir special length next
            set y [expr {$y + $base}]
            if {$special eq "bar"} {
                gate_bar $x $y $length $next
                continue
            }
            if {$special eq "gate"} { gate_contact $x $y $length }
            if {$special eq "grow"} { paint_box metal1 [expr {$x - 30}] [expr {$y - 20}] [expr {$x + 30}] [expr {$y + 70}] }
            set key [expr {$dir eq "up" ? "[expr {$r + 1}] b $net" : "$r a $net"}]
            set ty [dict get $track_y $key]
            set end [expr {$dir eq "up" ? $ty + 30 : $ty - 30}]
            paint_box metal2 [expr {$x - $stub / 2}] $y [expr {$x + $stub / 2}] $end
            paint_box metal3 [expr {$x - 30}] [expr {$ty - 30}] [expr {$x + 30}] [expr {$ty + 30}]
            paint_box via2 [expr {$x - 20}] [expr {$ty - 20}] [expr {$x + 20}] [expr {$ty + 20}]
            dict lappend spans $key $x
        }
    }

    # tracks
    set riser_span [dict create]
    set local_span [dict create]
    dict for {key xs} $spans {
        lassign $key c side net
        set ty [dict get $track_y $key]
        set x1 [tcl::mathfunc::min {*}$xs]
        set x2 [tcl::mathfunc::max {*}$xs]
        if {[dict exists $local_x $net]} {
            set x [dict get $local_x $net]
            set x1 [expr {min($x1, $x)}]
            set x2 [expr {max($x2, $x)}]
            lassign [min_track $x1 $x2] x1 x2
            paint_box metal3 [expr {$x1 - 30}] [expr {$ty - 30}] [expr {$x2 + 30}] [expr {$ty + 30}]
            paint_box via3 [expr {$x - 20}] [expr {$ty - 20}] [expr {$x + 20}] [expr {$ty + 20}]
            dict lappend local_span $net $ty
        } elseif {[dict exists $riser_x $net]} {
            set x2 [dict get $riser_x $net]
            paint_box metal3 [expr {$x1 - 30}] [expr {$ty - 30}] [expr {$x2 + 30}] [expr {$ty + 30}]
            paint_box via3 [expr {$x2 - 20}] [expr {$ty - 20}] [expr {$x2 + 20}] [expr {$ty + 20}]
            dict lappend riser_span $net $ty
        } else {
            lassign [min_track $x1 $x2] x1 x2
            paint_box metal3 [expr {$x1 - 30}] [expr {$ty - 30}] [expr {$x2 + 30}] [expr {$ty + 30}]
        }
    }

    dict for {net ys} $local_span {
        set x [dict get $local_x $net]
        paint_box metal4 [expr {$x - 30}] [expr {[tcl::mathfunc::min {*}$ys] - 30}] [expr {$x + 30}] [expr {[tcl::mathfunc::max {*}$ys] + 30}]
    }

    # caps right of the risers, each with its plate straps back to the risers
    set cap_x [expr {$risers_end + 800}]
    set y 200
    set cap_right $cap_x
    if {[info exists caps($cell)]} {
        foreach entry $caps($cell) {
            lassign $entry instance count width
            if {$count eq ""} { set count 1 }
            set info [dict get $devices [string range $instance 1 end]]
            lassign [dict get $info nodes] top bottom
            set w [dict get $info w]
            set l [dict get $info l]
            if {$width ne ""} {
                set l [expr {round($w * $l / $count / $width * 100) / 100.0}]
                set w $width
            }
            for {set k 0} {$k < $count} {incr k} {
                set def [device_def cap_cmim w $w l $l]
                lassign [dict get $def bbox] bx1 by1 bx2 by2
                load $cell
                box values [expr {$cap_x + 1000}] $y [expr {$cap_x + 1000}] $y
                getcell [dict get $def def]
                set px1 [expr {$cap_x + 1000}]
                set py1 $y
                set px2 [expr {$px1 + $bx2 - $bx1}]
                set py2 [expr {$y + $by2 - $by1}]
                set cap_right [expr {max($cap_right, $px2)}]
                # bottom plate strap
                set sy [expr {$py1 + 100}]
                paint_box metal5 [expr {[dict get $riser_x $bottom] - 30}] $sy $px1 [expr {$sy + 200}]
                via_at via4 metal4 metal5 [dict get $riser_x $bottom] [expr {$sy + 100}] 40 60
                dict lappend riser_span $bottom [expr {$sy + 100}]
                # top plate strap through topmetal1 to a topvia1 clear of the MIM
                set ty [expr {$py2 - 160 - 200}]
                set vx [expr {$px1 - 500}]
                paint_box metal6 [expr {$vx - 180}] [expr {$ty - 200}] [expr {$px1 + 400}] [expr {$ty + 200}]
                paint_box metal5 [expr {$vx - 130}] [expr {$ty - 130}] [expr {$vx + 130}] [expr {$ty + 130}]
                paint_box via5 [expr {$vx - 90}] [expr {$ty - 90}] [expr {$vx + 90}] [expr {$ty + 90}]
                paint_box metal5 [expr {[dict get $riser_x $top] - 30}] [expr {$ty - 100}] $vx [expr {$ty + 100}]
                via_at via4 metal4 metal5 [dict get $riser_x $top] $ty 40 60
                dict lappend riser_span $top $ty
                set y [expr {$py2 + $cap_gap}]
            }
        }
    }
    set cell_top [expr {max($cell_top, $y)}]

    # risers, with ports reaching the cell's edges
    load $cell
    foreach net $riser_nets {
        set x [dict get $riser_x $net]
        set ys {}
        if {[dict exists $riser_span $net]} { set ys [dict get $riser_span $net] }
        set side [expr {[dict exists $ports($cell) $net] ? [dict get $ports($cell) $net] : ""}]
        if {$side in {top both}} { lappend ys $cell_top }
        if {$side in {bottom both}} { lappend ys 0 }
        set y1 [tcl::mathfunc::min {*}$ys]
        set y2 [tcl::mathfunc::max {*}$ys]
        if {$y1 > 0} { set y1 [expr {$y1 - 30}] }
        if {$y2 < $cell_top} { set y2 [expr {$y2 + 30}] }
        paint_box metal4 [expr {$x - 30}] $y1 [expr {$x + 30}] $y2
        if {$side ne ""} {
            set ly [expr {$side eq "bottom" ? $y1 + 30 : $y2 - 30}]
            box values [expr {$x - 30}] [expr {$ly - 30}] [expr {$x + 30}] [expr {$ly + 30}]
            label $net c metal4
            port make
        }
    }
    set bbox [list 0 0 [expr {max($cap_right, $risers_end)}] $cell_top]
    set ::cell_ports($cell) $riser_x
    set ::cell_bbox($cell) $bbox
    return $bbox
}

# CORE
# The cells stand in one row with th first, slices 6 to 9 on one pitch and the ladder section
# last. Metal5 buses run above the row (vh and the taps, with vss between them) and below it
# (supplies and clocks), so the tap wires and the clock wires lie on opposite sides of the
# slices. The vh trunk is 0.4 um wide with an empty slot on each side, because every fF on vh
# slows the falling step.
set instances {
    th         th         {vin vin vh vh trk trk trk_b trk_b vdd vdd vss vss}
    slice6     cmp_p      {inp vh inn tap6 clkb cmpp q t6 vdd vdd vss vss}
    slice7     cmp_p      {inp vh inn tap7 clkb cmpp q t7 vdd vdd vss vss}
    slice8     cmp_n      {inp vh inn tap8 clk cmpn q t8 vdd vdd vss vss}
    slice9     cmp_n      {inp vh inn tap9 clk cmpn q t9 vdd vdd vss vss}
    taps       ladder_mid {tap6 tap6 tap7 tap7 tap8 tap8 tap9 tap9 vss vss}
}
set buses_top {vss_top - vh - vss_shield tap6 tap7 tap8 tap9}
set buses_bottom {vss vdd clocks}
set bus_pitch 320
set bus_width 200

proc bus_of {net side} {
    if {$side eq "top"} {
        switch -- $net {
            vss { return {vss_top vss_shield} }
            vh - tap6 - tap7 - tap8 - tap9 { return [list $net] }
        }
    } else {
        switch -- $net {
            vss - vdd { return [list $net] }
            cmpp - cmpn { return clocks }
        }
    }
    return {}
}

proc build_core {} {
    global instances buses_top buses_bottom bus_pitch bus_width ports
    foreach cell {th cmp_p cmp_n ladder_mid} { build_cell $cell }

    set y_cells [expr {600 + [llength $buses_bottom] * $bus_pitch + 400}]
    set height 0
    foreach cell {th cmp_p cmp_n ladder_mid} {
        set height [expr {max($height, [lindex $::cell_bbox($cell) 3])}]
    }
    set slice_pitch [expr {max([lindex $::cell_bbox(cmp_p) 2], [lindex $::cell_bbox(cmp_n) 2]) + 600}]
    set bus_y [dict create]
    set y [expr {$y_cells + $height + 600}]
    foreach bus $buses_top {
        if {$bus ne "-"} { dict set bus_y $bus $y }
        incr y $bus_pitch
    }
    set core_top [expr {$y + 200}]
    set y [expr {$y_cells - 600}]
    foreach bus $buses_bottom {
        dict set bus_y $bus $y
        incr y -$bus_pitch
    }

    load core
    set x 0
    set drops {}
    foreach {name cell connections} $instances {
        load $cell
        select top cell
        lassign [box values] llx lly
        load core
        box values $x $y_cells $x $y_cells
        getcell $cell
        set dx [expr {$x - $llx}]
        set dy [expr {$y_cells - $lly}]
        foreach {pin net} $connections {
            set rx [expr {$dx + [dict get $::cell_ports($cell) $pin]}]
            set side [dict get $ports($cell) $pin]
            foreach edge {top bottom} {
                if {$side ne $edge && $side ne "both"} continue
                set from [expr {$edge eq "top" ? $dy + [lindex $::cell_bbox($cell) 3] : $dy}]
                lappend drops [list $net $rx $from $edge]
            }
        }
        set width [expr {[lindex $::cell_bbox($cell) 2] - $llx}]
        if {[string match slice* $name]} { set width $slice_pitch }
        set x [expr {$x + $width + 1000}]
    }

    # riser extensions and their vias onto the buses
    set bus_x [dict create]
    set labelled {}
    foreach drop $drops {
        lassign $drop net rx from edge
        set buses [bus_of $net $edge]
        if {$buses eq {}} {
            if {$edge eq "top"} continue
            paint_box metal4 [expr {$rx - 30}] 0 [expr {$rx + 30}] $from
            box values [expr {$rx - 30}] 0 [expr {$rx + 30}] 60
            label $net c metal4
            port make
            continue
        }
        set ends {}
        foreach bus $buses {
            set by [dict get $bus_y $bus]
            lappend ends $by
            via_at via4 metal4 metal5 $rx $by 40 60
            dict lappend bus_x $bus $rx
        }
        set far [expr {$edge eq "top" ? [tcl::mathfunc::max {*}$ends] + 30 : [tcl::mathfunc::min {*}$ends] - 30}]
        paint_box metal4 [expr {$rx - 30}] $from [expr {$rx + 30}] $far
    }

    # buses, with the shared clock line cut between cmpp and cmpn
    dict for {bus xs} $bus_x {
        set y [dict get $bus_y $bus]
        set h [expr {$bus eq "vh" ? 40 : $bus_width / 2}]
        if {$bus eq "clocks"} {
            foreach net {cmpp cmpn} {
                set own {}
                foreach drop $drops {
                    lassign $drop dnet rx
                    if {$dnet eq $net} { lappend own $rx }
                }
                set x1 [expr {[tcl::mathfunc::min {*}$own] - 100}]
                set x2 [expr {[tcl::mathfunc::max {*}$own] + 100}]
                paint_box metal5 $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
                box values $x1 [expr {$y - $h}] [expr {$x1 + 200}] [expr {$y + $h}]
                label $net c metal5
                port make
            }
            continue
        }
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 100}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 100}]
        paint_box metal5 $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
        if {$bus ni {vss_top vss_shield}} {
            box values $x1 [expr {$y - $h}] [expr {$x1 + 200}] [expr {$y + $h}]
            label $bus c metal5
            port make
        }
    }
    set ::core_top $core_top
}

# BUILD
set only [expr {[info exists ::env(LAYOUT_CELL)] ? $::env(LAYOUT_CELL) : ""}]
if {$only ne ""} {
    build_cell $only
    load $only
    gds write $out_dir/$only.gds
    quit -noprompt
}
build_core
load core
gds write $out_dir/core.gds
quit -noprompt
