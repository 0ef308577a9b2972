# Core benches: taps driven against the core's own segments

## Cause

`core_settle` and `core_decisions` drove each of the core's four taps from its own source through
100 ohm. Since the core holds the rppd segments between taps 6 to 9, the segments carried current
between the sources, and the taps sat about 21 mV from their nominal levels (tap6 at 0.546 V and
tap9 at 0.616 V at tt, schematic). `core_decisions` then judged decisions against the wrong
thresholds and reported two wrong decisions at every corner, on the schematic too.

## Fix

Both benches take taps 6 and 9 from the rest of the ladder (`ladder`, fed from the bench reference
through 10 ohm), and taps 7 and 8 are reached only through the core's segments, as in the
converter. `core_decisions` on the schematic at tt then gave no wrong decision
(`signoff sim signoff/core.toml core_decisions --corner tt --schematic`).

# Planted boost fault: build of the drawn core

The weak-Mchg fault patches `xschem/th.sch`, and its build only remade the netlists. Once the core
was simulated from its layout, the faulted copy still drew the old Mchg, so `th_settle` passed
and the clean-clone sign-off reported the fault as not caught. The build is now
`make netlists layout`, and the layout script reads Mchg's size from the faulted netlist.
