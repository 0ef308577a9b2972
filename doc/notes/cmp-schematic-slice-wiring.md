# Slices outside the core without wiring

## Cause

The first 128-sample `agree` run at tt gave 21.96 dB from the transistors (drawn core extracted,
the other eleven slices from their schematics, no mismatch). The samples that missed the fitted
sine lay at codes 6 to 10, at the tone's steepest slope, and their error followed the sign of the
slope, so those codes were sampled at another instant than the rest.

Codes 6 to 10 are decided by slices 6 to 9, the drawn ones. Their preamplifier outputs carry 13 to
16 fF of wiring and their latch nodes about 12 fF, while the schematic slices had none, because the
leaf schematics carry no wire loads (a drawn cell must match its schematic in LVS, and an ideal
load there fails it). The drawn preamplifiers therefore lagged vh about three times as much.
`cmp_follow` at tt (a slice alone, its input ramping at the tone's slope until the hold edge) gave
a lag at the decision of 24 to 27 mV for the schematic PMOS slices and 136 to 149 mV for the drawn
ones, with gains of 2.1 to 2.7 against 1.3 to 1.6 (the drawn slice alone, extracted from its own layout).

## Fix

`scripts/wired_slice.tcl` writes `cmp_p_wired` and `cmp_n_wired`, the slice netlists with each
inner net's whole wiring capacitance from the drawn slices 6 and 8 as a load to vss. The
eleven slices outside the core use them in every bench, so every slice has the same time
constants within the lumping error. The lag at the decision became 107 to 123 mV for PMOS
and 58 to 83 mV for NMOS (`cmp_follow`, tt), against 136 to 149 mV and 88 to 124 mV drawn. The
lumped loads leave out the Miller doubling of the coupling between the two sides, so they are
still a little faster than the drawn slices.
