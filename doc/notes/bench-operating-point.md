# cmp_decide: operating point after alterparam

## Cause

`cmp_decide` on the core's slices holds five cores, each with its clock generator, ladder and
fifteen slices. At tt and ss_cold (schematic) the first transient ran, but after the first
`alterparam` and `reset` every operating point failed through dynamic gmin, true gmin and source
stepping, so the bisection had no data. Starting the bench clock high, so the operating point is
found in track with the comparators in reset, did not help at ss_cold.

## Fix

The deck sets `.option rshunt=1e12`. The 1 Tohm shunt on every node lets the operating point
converge after each reset in a hand run at ss_cold, and it draws under 1.5 pA at any node, far
below every leakage that the bench measures.
