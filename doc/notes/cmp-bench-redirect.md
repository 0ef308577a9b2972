# Comparison operators in ngspice control loops

## Cause

The first bisections in `offset_p` and `cmp_decide` wrote `xs1.q[last] > half`. In a .control
section ngspice reads `>` and `<` as redirection, so the line stored the output voltage itself and
wrote a file named `half`. The search then ran to the edge of its range and printed nothing.

## Fix

Control sections use `gt` and `lt` for every comparison.
