# NMOS decision depends on the SR latch's state at ff_hot

## Cause

In `cmp_decide` at ff_hot (schematic) the NMOS slices at 0.6 V and 0.8625 V do not decide 1 mV
below their trip point when q starts high, while they decide 1 mV above it in 0.40 ns. The trip
point is bisected with q starting low, so the decision moves by more than 1 mV with the state of
the NAND SR latch. The first cut, with a 1u x 0.13u latch pair and the original cross-coupled
sizes, decided both ways at ff_hot. We grew both for offset and the failure appeared. We have not
yet confirmed the mechanism. The NAND inputs on oa and ob load them differently in the two
states, and the larger latch discharges both nodes further before regeneration.

## Fix

Not closed. The next step is to buffer oa and ob with identical inverters before the SR latch,
so that their load does not depend on q, and to rerun `cmp_decide` at ff_hot.
