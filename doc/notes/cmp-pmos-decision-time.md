# PMOS slices too slow at ss on the drawn core

## Cause

On the extracted core, `cmp_decide` gave 2.19 ns at ss_hot and 2.23 ns at ss_cold on the PMOS
slices (limit 1.5 ns), and `core_decisions` found 4 wrong decisions at ss (`signoff run
--only spec`, revision db398c4). A single wired slice at ss_cold showed where the time went:
oa and ob parted by half the supply only 1.5 ns after the clock, and the NAND SR latch then took
0.4 ns to move its first output and 0.3 ns more to move the second, one after the other.

At ss_cold |Vtp| and Vtn together nearly fill the 1.08 V supply, so while oa and ob rise
together both cross-coupled pairs are weak, and the regeneration runs against the drawn wiring
(about 13 fF on oa and ob, 26 fF on q and qb).

## What was tried

A one-slice bench (the wired slice, a 100 ps clock edge, trip point searched under each history,
1 mV from it) at ss_cold, against each change alone:

| change | ss_cold | slice power at tt |
|---|---|---|
| as drawn (db398c4) | 2.29 ns | 76 uW |
| push-pull SR latch | 1.99 ns | 79 uW |
| latch pair 1 um to 9 um | 1.88 ns | 90 uW |
| both, with tail, cross-coupled devices and resets twice as wide (*) | 1.34 ns | 102 uW |
| the same with everything three times as wide (*) | 1.23 ns | 110 uW |
| as drawn now: pair 4 um, the rest twice as wide, resets kept (*) | 1.46 ns | 100 uW |

(*) with the wiring on oa, ob, da, db and tail raised by about a third for the larger devices,
which the redrawn slice did not reach (13.4 fF on oa against the 16 fF assumed).

Three times as wide was left out for its power: seven slices at +34 uW would pass the 2.4 mW
limit. The 9 um pair was drawn first and failed `core_decisions` at ss_hot and ss_cold: after a
step from 0.3 V the pair's gate capacitance had slowed the preamplifier outputs so much that they
still pointed the old way at the clock. The one-slice bench showed the same with the input moved
1.8 ns before the clock. 4 um passed that bench at every corner with the input moved 1.45 ns
before the clock.

## Fix

- A push-pull SR latch: oa pulls q down directly and, through its inverter, qb up, so q and qb
  move together. A weak keeper at L = 0.5 um holds the state through reset, when every driver
  is off.
- Latch pair 4 um, tail 8 um, cross-coupled PMOS 4 um and NMOS 2.4 um.
- A metal3 track whose pins share one x is drawn 0.5 um long, for metal3's minimum area, which
  the new latch's short nets first reached.

`cmp_decide` on the extracted core (signoff sim at all five corners on the tree of revision
f3c60d4) gives 1.24 ns at ss_hot and 1.27 ns at ss_cold on the PMOS slices, 0.75 ns at tt; the
row's worst is now the NMOS slice 9 at ss_hot, 1.42 ns. `core_decisions` gives no wrong decision
at any corner (`signoff run signoff/core.toml`, same tree).

## Still open

The PMOS slices' memory grew from 0.92 mV to 1.08 mV at ss_cold, above our 0.5 mV budget
(`signoff/pending`).
