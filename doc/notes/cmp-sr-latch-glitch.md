# SR latch output that drops in a decision that keeps its state

## Cause

In `cmp_decide` at ss_hot (schematic, slice 8 at 0.6 V) the test 1 mV above the trip point after
a sample 10 mV above keeps q high, yet q fell to 0 V and came back within the decision, while qb
stayed low. In a weak decision both StrongARM outputs of `cmp_n` fall together before they part,
and the losing one (ob) went down to 0.46 V, below its inverter's threshold. ob_b then rose for a
moment and the NOR latch pulled q low, until ob recovered. After a strong decision the losing
output stops near 0.48 V and q holds.

The first version of the bench required q to stay on its side in such a test and counted every
NMOS case as wrong at tt.

## Fix

The bench takes the decision time of a test that keeps the latch's state as the later of the
StrongARM's resolution plus the SR latch's own delay and the last crossing of either output, so
the dip counts against the decision time (0.98 ns against 0.94 to 0.96 ns for the other three
tests of that case).

## Still open

The dip reaches the encoder's input buffers in every weak decision that keeps the code. It is
over well before enc_clk, so the code is read right, but it costs a toggle of the SR latch and its
buffer. An inverter threshold below the losing output's lowest point, or a latch that ignores
both inputs together, would remove it.
