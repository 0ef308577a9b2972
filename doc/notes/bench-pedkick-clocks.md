# ped_kick: clock phases from the bench instead of the clock generator

## Cause

`ped_kick` drove trk, trk_b, cmpp and cmpn from coincident bench pulses through kit inverters. In
`clkgen` trk_b leads trk, and the PMOS slices' clock leaves one stage ahead of the NMOS slices', so
the bench never saw the PMOS group's kick alone before the NMOS group's. Its reset run held the
comparator clocks through the same sources, and its operating point fell back to a transient
one.

## Fix

- Every clock comes from `clkgen`, driven by the bench clock (100 ps from 10 to 90 % through
  50 ohm), with the wire loads of `dauflash_analog`.
- The clocked and the reset runs are two harnesses in one transient. In the reset harness every
  slice's clock pin is held at its reset level by a kit inverter, and the generator's cmpp and cmpn
  drive a load bank of fifteen more slices. The bank compares a DC input with a ladder of its own
  and sees no vh, so the generator carries the same pins as in the clocked harness.
- The SR latches start in the state that the input gives them, and vh starts at the input (.ic).
  At ss_cold the switch hardly conducts near 0.9 V before the boost capacitor has been charged,
  and with vh left floating the operating point failed at 0.8625 V and 0.9 V.
- The time step limit is 20 ps. At tt every figure moved by under 0.03 mV against 10 ps.

## Results

`ped_kick` on the schematic, one run at each corner. Each figure is the worst over the seven
inputs, in mV.

| Figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| error_mv (limit 9) | 4.11 | 3.60 | 3.75 | 7.97 | 7.53 |
| Pedestal alone | 1.22 | 1.35 | 2.16 | 4.38 | 4.28 |
| Kick | 1.81 | 0.80 | 1.18 | 3.26 | 2.17 |

A run took 2.8 to 3.8 min single-threaded.

## Read window at the slow corners

With the comparator clock behind the hold edge through the clock generator, the clock of the
slice nearest 0.3375 V came at 6.94 ns at ss_hot on the drawn core. That slice does not regenerate
with its threshold on the input, so it was read 1.5 ns after its clock, at 8.44 ns, past the end of
the transient, and the bench printed no figure (whole signoff run). The read now stops at 8.1 ns,
before the next track phase moves vh.
