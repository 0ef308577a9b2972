# PMOS comparator too slow at ss_cold near 0.56 V

## Cause

`cmp_decide` at ss_cold (schematic) found no trip point for `cmp_p` at 0.5625 V within 1.7 ns of
the clock, and took 1.98 ns at 0.525 V with -1 mV. The input pair has only about 40 mV over its
threshold there. The pair's drain nodes start at vss and rise at about 1 V/ns, and the NMOS
cross-coupled pair of the latch starts to regenerate only when they pass about 0.5 V. At tt the
same slice decided in 0.61 ns.

## What we tried

- A wider pair (1 um to 4 um at L = 0.3 um) brought tt from 1.67 ns to 0.61 ns, but not ss_cold.
- Leaving the pair's drains unreset, so that they wait one threshold above vss, gained little.
- A wider latch with L = 0.3 um for lower threshold was slower, because its capacitance grew more
  than its current.

## Fix

A static PMOS preamplifier now sits in front of the latch (see Static preamplifier in front of
each comparator slice). It works in weak inversion, so the 60 mV left across its tail at
0.5625 V is enough, and its loads to vss put the latch's inputs near 0.12 V, where the latch pair
has about 1 V of Vsg. In `cmp_decide` at ss_cold (schematic) the slices at 0.525 V and 0.5625 V
now decide in 1.03 ns and 1.05 ns.
