# Decision that depends on the previous one

## Cause

In `cmp_decide` at ff_hot (schematic) the NMOS slices at 0.6 V and 0.8625 V did not decide 1 mV
below their trip point when q started high, while they decided 1 mV above it in 0.40 ns. The same
run on the core's slices, where each case holds the input 10 mV on the other side of the trip
point one sample earlier, failed at 0.3375 V on slice 6 as well. So the decision carried more than
1 mV of memory of the previous one. The cut with the smaller latch pair decided both ways, and the
failure appeared when the pair and the cross-coupled devices grew for offset.

Two paths carried the memory.

- Only oa and ob were reset. The drains of the latch pair (da, db) were left to settle through the
  cross-coupled devices, which turn off one threshold from the rail, so whichever drain the last
  decision had pulled further kept a different start voltage. Larger devices hold more of it.
- oa and ob drove the SR latch gates directly, and that load depends on the state of q.

## Fix

- Reset devices on da and db as well (PMOS to vdd on clk in cmp_n, NMOS to vss on clkb in cmp_p).
- oa and ob each drive one matched minimum inverter, and the SR latch takes the inverted outputs
  (NOR in cmp_n, NAND in cmp_p), so the load on oa and ob is the same at the start of every
  decision whatever q holds.

## Still open

With both changes every case decides right at tt, ss_hot, ff_cold and ff_hot (`cmp_decide`,
schematic). At ss_cold slice 9 at 0.8625 V still decides wrongly at 1 mV below its trip point after
a sample 10 mV above it, so some memory of more than 1 mV is left there. Its source is not found
yet. The preamplifier's recovery from the previous decision's kick and the hold node's residue
are the next suspects.
