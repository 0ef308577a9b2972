# cmp_decide: run time

## Cause

The first `cmp_decide` on the core's slices simulated five whole harnesses (core, clock
generator, fifteen slices) in one transient and found trip points by bisection, over 13
transients of two or more periods. Its tt run took 1437 s on one clean clone and hit the
30-minute limit on another.

Five harnesses in one matrix cost eight times one harness, not five. The same twelve periods took
293 s against 36 s (tt, schematic, fixed inputs), and almost all of it was model evaluation
(matrix load 236 s against 32 s). The time step count was the same, so the larger set of device
data was the cause.

## Fix

- One harness. The five cases run one after the other, each in one transient that pauses 1 ns
  into every hold phase (`stop`, `alter`, `resume`) to set the next input from the samples that
  are finished.
- The search takes Newton steps on the latch's output difference (oa - ob) against vh, read where
  the pre-sample's difference has grown to a twentieth of the supply. A step lands within about
  4 % of its own size, so a case needs one or two search rounds of four samples and one or two
  verification blocks of eight. A block is taken when the line through its own two tests of each
  history, read later (see SR latch output that drops in a decision that keeps its state), puts
  the trip point within 0.05 mV of the one it tested from. With tests moved to 0.1 mV from the
  trip points so found, slices 6 and 8 at tt and slices 7 and 8 at ss_cold decided right in all
  four tests.
- The next case starts from the last case's trip point, which lies within 0.5 mV of its own at
  the same corner, and its first block also takes the shift that the late reading made in the
  last case of the same slice type.
- A 20 ps time step limit and only the measured nets saved.

A case now takes 13 to 25 periods. On the schematic, single-threaded and on a machine shared with
other runs, the whole bench took 4.7 min at tt, 4.1 min at ss_hot, 4.1 min at ss_cold, 4.9 min
at ff_cold and 5.3 min at ff_hot. The extracted core has not been run, and it will be slower.
