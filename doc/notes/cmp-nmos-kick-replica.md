# NMOS kick replica width

## Cause

With the replica at the input pair's size (6 um x 0.5 um) `cmp_n` still drew +1.75 fC from vh at
0.8625 V (tt, schematic), and at 8 um it pushed -4.7 fC. The replica's overlap capacitance swings
by the whole clock step, so each micrometre of replica width moves the net kick by about 3 fC,
which is far more than the 0.5 fC budget.

## What we tried

We set the replicas to 6.4 um. That brought the NMOS slices to within about 1 fC at tt and
ff_hot, but not to 0.5 fC at every level and corner. The residual depends on the decision,
because the winning side's drain swings further before the latch regenerates.

## Fix

The replicas are gone. A static NMOS preamplifier now drives the latch, so vh and the tap see
only the preamplifier pair, whose channel charge does not change with the clock. The latch's
kick moves the preamplifier's outputs, and only the pair's Cgd carries a little of it back. In
`cmp_decide` (schematic) the charge into vh over the window from the clock edge to regeneration
is at most 0.30 fC per slice (ff_cold) at the corners we ran.
