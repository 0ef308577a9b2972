# PMOS comparator too slow at ss_cold near 0.56 V

## Cause

`cmp_decide` at ss_cold (schematic) found no trip point for `cmp_p` at 0.5625 V within 1.7 ns of
the clock, and took 1.98 ns at 0.525 V with -1 mV. The input pair has only about 40 mV over its
threshold there. The pair's drain nodes start at vss and rise at about 1 V/ns, and the NMOS
cross-coupled pair of the latch starts to regenerate only when they pass about 0.5 V. At tt the
same slice decides in 0.61 ns.

## What we tried

- A wider pair (1 um to 4 um at L = 0.3 um) brought tt from 1.67 ns to 0.61 ns, but not ss_cold.
- Leaving the pair's drains unreset, so that they wait one threshold above vss, gained little.
- A wider latch with L = 0.3 um for lower threshold was slower, because its capacitance grew more
  than its current.

## Fix

Not closed in the leaf cell. Slices 6 and 7 need a complementary input (an NMOS pair beside the
PMOS pair) or a low-voltage topology such as a double-tail latch. The choice changes the slice
split and is left to the architecture.
