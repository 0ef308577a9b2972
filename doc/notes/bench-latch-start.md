# cmp_decide: latch start state

## Cause

The first `cmp_decide` run on the core's slices (schematic, tt) set the SR latch opposite to the
expected decision with `.ic`. The operating point is found with the comparator clocks in their
evaluating state, so the slice had already decided for the input, the latch never moved, and the
-1 mV decisions gave no time.

## Fix

Each case now takes two samples. The first hold sees the input 10 mV on the other side of the trip
point, so the latch holds the opposite decision, and the second hold sees the 1 mV overdrive. The
decision time is read on the second comparator clock edge.
