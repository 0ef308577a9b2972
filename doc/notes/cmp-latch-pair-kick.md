# NMOS latch pair kicking through the preamplifier

## Cause

To lower the NMOS offset we grew the latch pair of `cmp_n` to 4u x 0.3u. In `cmp_decide` at
ff_cold (schematic) the NMOS slices then drew 0.60 to 0.65 fC from vh over the window, above the
0.5 fC budget. When clk rises the latch pair's sources fall, and its larger Cgs pulls both
preamplifier outputs down together. The preamplifier pair's Cgd carries that step back to vh and
the tap as a common-mode charge.

## Fix

We set the latch pair to 2.5u x 0.3u. The window charge at ff_cold fell to 0.30 fC, and the
offset sigma at tt stayed at 5.9 mV over five samples.
