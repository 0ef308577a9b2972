# Layout: switch drawn 1 um short

## Cause

LVS of th found the switch Msw at W=9 um against 10 um. `layout/core.tcl` folds a wide device
into fingers, and it divided the width read from the netlist ("10u" became the integer 10) by the
finger count 3 in integer arithmetic, so each finger was 3 um.

## Fix

Widths are read as doubles, and a device is folded into the fewest fingers whose width falls on
the 10 nm grid (Msw is four fingers of 2.5 um). LVS of th then matched.
