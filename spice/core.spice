* dauflash core: the track-and-hold with slices 6 to 9 and ladder taps 6 to 9, the unit that is drawn

.include ../build/netlist/th.spice
.include ../build/netlist/cmp_p.spice
.include ../build/netlist/cmp_n.spice
.include ../build/netlist/ladder_mid.spice

.subckt core vin vh trk trk_b cmpn cmpp tap6 tap7 tap8 tap9 t6 t7 t8 t9 vdd vss

* TRACK-AND-HOLD
xth vin vh trk trk_b vdd vss th

* SLICES 6 TO 9
* Slices 6 and 7 are the two PMOS slices nearest the split and 8 and 9 the two NMOS ones, so the
* drawn core holds an ordinary PMOS slice as well as the one with the least headroom.
xslice6 vh tap6 cmpp t6 t6_b vdd vss cmp_p
xslice7 vh tap7 cmpp t7 t7_b vdd vss cmp_p
xslice8 vh tap8 cmpn t8 t8_b vdd vss cmp_n
xslice9 vh tap9 cmpn t9 t9_b vdd vss cmp_n

* LADDER TAPS 6 TO 9
xtaps tap6 tap7 tap8 tap9 vss ladder_mid

.ends core
