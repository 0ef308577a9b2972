# Latch pair kicking through the high-impedance preamplifier outputs

## Cause

With the preamplifier loads raised to about 21 kohm and the pairs doubled for offset, `ped_kick`
at ff_cold (schematic) gave 11.13 mV of pedestal plus kickback against the specification's 9 mV.
The first cut had given 8.15 mV. The kick alone reached 6.69 mV at 0.3 V, where every PMOS
slice's vh-side device carries the whole tail current. When a latch starts, its pair's sources
move by several hundred millivolts and the pair's Cgs pulls both preamplifier outputs with them.
The outputs now recover through 21 kohm instead of 8 to 10 kohm, and the wider preamplifier pair
has twice the Cgd back to vh, so more of that step reaches vh and stays there until the decision.

## Fix

We halved the latch pairs (cmp_p 1u x 0.2u, cmp_n 1.25u x 0.3u). The gain of 4 to 5 in front of
them now keeps their mismatch small at the input. `ped_kick` then gave 7.77 mV at ff_cold and
7.59 mV at ff_hot (schematic), and the offset sigma at tt went from 3.23 to 3.44 mV (PMOS) and
from 3.40 to 3.56 mV (NMOS) over 30 samples.

## Still open

The total is within the specification's 9 mV but above our 7 mV target for the extracted core.
The kick alone is up to 3.61 mV at ff_cold (0.3 V) and 4.19 mV at ff_hot (0.9 V), against 3.36
and 2.37 mV in the first cut. With about 1.65 pF on vh and seven or eight slices active at the
ends of the range, that is an estimated 0.8 to 0.9 fC per slice, above our 0.5 fC budget. The
window charge per slice was not measured on these cells. `ped_kick` still drives the comparator clocks from bench sources
at 2.1 ns, not from the clock generator.
