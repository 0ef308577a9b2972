# Model parameters: decision sequence on the drawn slices

## Cause

The decide runs of `scripts/model_params.tcl` hold slices 7 and 8 of the drawn core with vh from a
stiff source and move their taps. The first sequence flipped each slice at 10 mV right after a
sample 100 mV on the other side. At tt (extracted, no mismatch) slice 7 then decided 1 at 10 mV
below its trip point, so a sample 100 mV away moves the next trip point by more than 10 mV. This is
the drawn PMOS slices' slow recovery from saturation that `core_decisions` also meets.

The first ramp onto the trip point gave a vh level 41 mV below the trip point for slice 7 (tt),
read from the latch's output difference, which is linear over a few millivolts only.

At ss_cold slice 7's SR latch had not flipped 1.1 ns after its clock on the last 100 mV flip, where
the run ended, and the run reported a wrong decision.

With mismatch (tt, sample 2) slice 7 decided 1 on its test 1 mV below the trip point after a
sample above, although the latch's output difference read for the trip point was -6 mV there. The
trip points of that read lay more than 1 mV off those of the decisions, because the decision is
still moved after the read. The decide runs also started from the trip search's offsets of
another mismatch draw, since the search's cores came after other instances in its deck.

## Fix

- The flips at 1 mV and 10 mV follow samples 10 mV away, and the two flips at 100 mV come last.
- The first decide run also ramps onto the start point and gives a first figure for the lag. The
  second run aims its ramp's taps by that figure, so its decision lands within about 13 mV of the
  trip point, and the rest is read from the line through the test at the trip point and the sample
  10 mV above it.
- The second run ends 5.5 ns into its last period.
- The first shift of each history's trip point comes from tests at the trip search's trip point,
  and the line through them and their pre-samples 10 mV away overstates it, because the latch's
  output difference grows less than linearly over 10 mV (slice 7 at ss_cold: -3.15 mV against
  -1.36 mV from the 1 mV tests). The memory is therefore read from the 1 mV tests, and the decision
  time at 1 mV comes from the fit of all six flips against their overdrives from those trip
  points (1.2 to 2.8 mV for the 1 mV tests at tt and ss_cold).
- The trip search places the core that searches slices 7 and 8 first in its deck, with vh between
  their taps as in the decide runs, and the decide runs' core is first in theirs. Both then draw
  the same mismatch for the core (the core's segment resistances agree to the last digit). The
  decide runs place each history's trip point around the trip search's decision-based one and
  take only differences from the latch's output difference.
