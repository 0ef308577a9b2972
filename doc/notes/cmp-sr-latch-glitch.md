# SR latch output that drops in a decision that keeps its state

## Cause

In `cmp_decide` at ss_hot (schematic, slice 8 at 0.6 V) the test 1 mV above the trip point after
a sample 10 mV above keeps q high, yet q fell to 0 V and came back within the decision, while qb
stayed low. In a weak decision both StrongARM outputs of `cmp_n` fall together before they part,
and the losing one (ob) went down to 0.46 V, below its inverter's threshold. ob_b then rose for a
moment and the NOR latch pulled q low, until ob recovered. After a strong decision the losing
output stops near 0.48 V and q holds.

The SR latch's swing also kicks back into the StrongARM while it is still deciding, and it pushes
toward flipping the stored state. At tt (schematic, slice 8 at 0.6 V) the trip points that the
bench first read 0.2 ns after the clock left both tests that keep the state deciding wrongly at
0.1 mV, while the two that flip it decided right. Read 0.4 to 0.5 ns after the clock, the same
slice decides right in all four tests at 0.1 mV, and its memory turns from +0.09 mV to -0.03 mV
(leaning away from its previous decision).

## Fix

- A test that keeps the latch's state is timed to the later of the StrongARM's resolution plus
  the SR latch's own delay and the last crossing of either output, so the dip counts against the
  decision time.
- The bench reads each verification block's lines when the faster of its two tests has grown its
  output difference to a tenth of the supply, after the kick, so the trip points include it.

## Still open

The dip reaches the encoder's input buffers in every weak decision that keeps the code. It is
over well before enc_clk, so the code is read right, but it costs a toggle of the SR latch and its
buffer, and its kick makes the slice lean away from its previous decision. An inverter threshold
below the losing output's lowest point would remove both.
