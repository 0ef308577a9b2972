# NMOS kick replica width

## Cause

With the replica at the input pair's size (6 um x 0.5 um) `cmp_n` still drew +1.75 fC from vh at
0.8625 V (tt, schematic), and at 8 um it pushed -4.7 fC. The replica's overlap capacitance swings
by the whole clock step, so each micrometre of replica width moves the net kick by about 3 fC,
which is far more than the 0.5 fC budget.

## Fix

We set the replicas to 6.4 um. That brings the NMOS slices to within about 1 fC at tt and ff_hot,
but not to 0.5 fC at every level and corner. The residual depends on the decision, because the
winning side's drain swings further before the latch regenerates. A replica clocked by a swing
closer to the drain's, or the static preamplifier, is the next step.
