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

With that, every case decides right at ss_cold (schematic, `cmp_decide`, single run). Slice 9 at
0.8625 V decides in 0.83 ns with 0.10 mV of memory, so the earlier miss came from the bench.

The trip point also depends a little on the samples before the previous one. Two runs of the
same corner that reached a case through different search steps gave memories up to 0.07 mV
apart, so memory figures are good to about 0.05 mV.
