# Model parameters: run time of the trip search

## Cause

The model's block runs must take at most 3 CPU-minutes at one corner and seed, because they run
at five corners with two seeds in CI. The first trip search in `benches/model/trip.sp` moved every
input with `alterparam` and `reset` and took 12 bisection steps. Its tt run on the extracted core
took 88.6 s of CPU alone. One step cost 9.3 s: 2.0 s to parse and expand the circuit again,
1.7 s for the operating point and 6.0 s for a 1.75 ns transient with two drawn cores and eleven
slices.

The first search with `alter` in place of `alterparam` found the PMOS trip points of the drawn
core 0.2 mV lower (2.40 mV above the tap against 2.60 mV, tt, no mismatch), because an operating
point found after `alter` starts from the last transient and keeps each SR latch in the state of
the last decision.

## Fix

- Inputs and taps are bench sources moved with `alter`, so the circuit is parsed once and keeps its
  mismatch draw. The search takes 8 steps over ±30 mV, which closes every bracket to 0.23 mV, and
  its trip point is the middle of the bracket.
- Every operating point starts with q low (`.ic`), as in the offset benches. The drawn PMOS slices
  then trip 2.64 mV above their taps at tt, within the bracket of the 12-step search.
- A decision is the sign of ob - oa 1.0 ns after the comparator clock. Reading at 0.6 ns moved the
  drawn PMOS trip points by 0.17 mV. The first step runs to 3.5 ns and checks that the early sign
  equals the late one for every slice.

The search then holds three drawn cores (see Model parameters: decision sequence on the drawn
slices), and a third core cost about a third more than two.

The whole script then takes the CPU times below (user seconds of each ngspice run, extracted core,
no mismatch, `signoff sim` at tt and ss_cold side by side on the shared machine).

| Run | tt | ss_cold |
|---|---|---|
| front end, 11 periods | 38.5 | 37.6 |
| trip search, three cores and eleven slices, 8 steps | 68.1 | 72.3 |
| decide, operating point | 0.8 | 0.8 |
| decide, histories and first ramp (6 periods) | 9.2 | 8.5 |
| decide, flips, test and ramp (12 periods) | 19.5 | 17.3 |
| noise, slices 7 and 8 | 1.3 | 1.2 |
| total | 137.3 | 137.7 |

With mismatch the two samples at ss_cold took 148.9 s and 134.5 s in all, and the two at tt
156.0 s and 142.5 s, while other simulations loaded the machine. That is under the 3 CPU-minutes
of one call, with about 30 s to spare on a loaded machine.
