# cmp_decide: trip point found under the other history

## Cause

The first `cmp_decide` on the core's slices found each trip point by bisection, with the same
input held for two periods, so the trip point was the one that follows a decision at that input.
Its -1 mV case then followed a sample 10 mV above, so any memory of the previous decision moved
the test away from the trip point it was taken from. At ss_cold (schematic) slice 9 at 0.8625 V
decided wrongly there, and the row had no figure at that corner.

## Fix

- Each slice gets two trip points, one with the sample before it 10 mV above (history above) and
  one with it 10 mV below (history below).
- Each history's -1 mV and +1 mV tests start from its own trip point, after a pre-sample 10 mV on
  its side, so every case makes four decisions.
- Half the difference of the two trip points is printed as the slice's memory (memory_mv_CASE,
  positive where the slice leans toward its previous decision).
- The SR latches start from the state that the first input gives them (.ic).

With that, every case decides right at every corner. At ss_cold slice 9 at 0.8625 V decides in
0.83 ns with 0.11 mV of memory, so the earlier miss came from the bench. The figures below are
from `cmp_decide` on the schematic, one run at each corner, with no mismatch. Decision times are
the slowest of each case's four decisions, and memory is in mV.

| Case | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Slice 6 at 0.3375 V, t (ns) | 0.672 | 1.092 | 1.113 | 0.428 | 0.501 |
| Slice 6 at 0.525 V, t (ns) | 0.670 | 1.103 | 1.139 | 0.429 | 0.500 |
| Slice 7 at 0.5625 V, t (ns) | 0.672 | 1.114 | 1.164 | 0.428 | 0.500 |
| Slice 8 at 0.6 V, t (ns) | 0.589 | 0.972 | 0.836 | 0.374 | 0.479 |
| Slice 9 at 0.8625 V, t (ns) | 0.588 | 0.969 | 0.827 | 0.373 | 0.479 |
| Slice 6 at 0.3375 V, memory | 0.018 | 0.046 | 0.038 | 0.025 | 0.021 |
| Slice 6 at 0.525 V, memory | 0.020 | 0.062 | 0.056 | 0.021 | 0.021 |
| Slice 7 at 0.5625 V, memory | 0.026 | 0.068 | 0.065 | 0.024 | 0.024 |
| Slice 8 at 0.6 V, memory | -0.029 | 0.034 | 0.079 | -0.003 | -0.104 |
| Slice 9 at 0.8625 V, memory | -0.025 | 0.057 | 0.110 | -0.018 | -0.093 |

The trip point also depends a little on the samples before the previous one, and a block is
taken within 0.05 mV, so memory figures are good to about 0.05 mV.
