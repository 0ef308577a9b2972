# A deck's own supply parameter overrides the corner

## Cause

`cmp_decide` first carried `.param vdd=1.2 vrefp=0.9 vrefn=0.3` after the header that signoff
writes. After `alterparam` and `reset` ngspice reads the netlist again and the deck's later value
wins, so the ss_cold bisection steps ran at 1.2 V.

## Fix

The comparator decks define no vdd, vrefp or vrefn and take them from signoff. For hand runs we
use the run.sp that signoff writes.
