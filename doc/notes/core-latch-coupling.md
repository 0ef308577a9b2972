# Core layout: coupling on the latch nodes

## Cause

The drawn core passed DRC, LVS, PEX and `core_settle`, but in `ramp` (tt, extracted core) t6 and
t7 never went high, so codes 6, 7, 14 and 15 were missing. A transient of the extracted core with
vh held near 0.6 V and then 0.45 V showed slice 6's preamplifier following vh, while its StrongARM
latch always resolved oa high and ob low, and only partly. The same deck on the schematic
resolved both ways.

Every pin left on a stub to a metal3 track in its channel, and every net found in more than one
channel half met on a metal4 riser right of the rows. The latch nets therefore ran as long tracks
and risers at 0.6 um pitch, in alphabetical order, so oa lay next to oa_b and ob next to ob_b. A
latch node's own device capacitance is a few fF, and the inverter outputs coupled onto it from
one side only. LVS cannot see this.

| Slice 6, extracted (fF) | Before | After |
|---|---|---|
| wiring on oa / ob | 52.0 / 49.0 | 11.7 / 11.8 |
| wiring on da / db | 25.0 / 23.7 | 6.1 / 6.0 |
| wiring on pn / pp | 40.0 / 38.5 | 13.1 / 12.5 |
| oa to oa_b / ob to ob_b | 23.6 / 20.9 | 0.27 / 0.31 |
| ob to oa_b / oa to ob_b | 20.3 / 0.13 | 0.01 / 0.00 |
| db to oa / da to ob | 9.7 / 0.14 | 0.07 / 0.09 |
| q to qb | 34.1 | 5.0 |

Both columns come from `signoff extract signoff/core.toml core` and `make core-parasitics`
(`scripts/core_parasitics.tcl`), before on the layout of commit 2908309 and after on this one.
Slices 7 to 9 give figures within 1 fF of these (slice 8: oa 49.7 fF before, 11.7 fF after). On
the old layout the new bench `core_decisions` (extracted, tt) gave 16 wrong decisions of 32.

## Fix

- The slice rows are centred on one axis. The latch rows hold only the StrongARM latch, its
  inverters and the SR latch, and each is mirrored about the latch's tail (`MIN_oa MBN1 MBN2 |
  latch | MIN_ob MQN1 MQN2`), with the inverters next to the latch. The preamplifier has its own
  row, below the NMOS latch row in `cmp_n` and above the PMOS latch row in `cmp_p`.
- A single-finger device right of the axis has its source column first, so that it is the mirror
  image of its partner and not a copy.
- A net that stays inside a slice meets on a local metal4 riser near its own pins, so its tracks
  span only those pins. The risers of a pair (oa and ob, da and db and so on) stand mirrored about
  the pair's own axis, 2 um apart or more.
- In each channel half the two nets of a pair lie on neighbouring tracks, and an empty slot
  separates one pair from the next. Tracks stay at the normal pitch, and the slices' own risers
  (ports) stand at three times the pitch, which keeps q and qb apart from each other, vdd and
  the clock.

After the change the pairs match within 0.4 % (oa/ob) and 0.7 % (da/db) in slice 6, 0.6 % and
3.4 % in slice 8, and the core's area fell from 82,538 um² to 52,874 um².

## Results

All runs are extracted except where noted, with the slices of commit 2908309.

| Check | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| `core_settle` error (mV, at most 18.75) | 9.09 | 11.06 | 10.80 | 9.62 | 9.53 |
| `core_decisions` wrong decisions (at most 0) | 2 | 4 | 4 | 2 | 2 |
| `core_decisions` on the schematic | 2 | 2 | 2 | 2 | 2 |

- `signoff run signoff/core.toml`: DRC, LVS, PEX and the planted fault pass.
- `ramp` at tt on the whole converter with this core: 16 codes, no decrease.
- The transient of the extracted core (vh near 0.6 V, then 0.45 V) at tt, ss_cold and ff_hot:
  slice 6's oa and ob swing fully both ways, and t6 to t9 follow vh.
- In that run at ss_cold, t6 crosses half the supply 1.49 ns after the comparator clock when vh
  falls to 0.45 V (0.63 ns on the schematic). The latch takes 0.57 ns (0.37 ns) and the SR latch
  0.92 ns (0.26 ns), because q and qb each carry 22 to 25 fF of wiring. At tt the extracted t6
  takes 0.90 ns, and at ff_hot 0.62 ns.

## Open

- oa and ob still carry 11.7 to 11.8 fF of wiring, above the 5 fF we aimed at, oa to ob is
  2.9 to 3.1 fF and q to qb 5.0 to 5.3 fF. pn and pp differ by 1.8 fF in their coupling to pbias,
  and oa_b and ob_b by 1.4 fF in theirs to pn. Getting there needs a latch drawn with its own
  metal1 and metal2 rather than the channel router.
- Keeping qb inside the slice cut its wiring to 14.5 fF, but with q and qb unequal slice 6 decided
  low at 29 mV above its tap (`core_decisions`, tt), so qb stays a port and matches q.
- `core_decisions` first failed on the schematic too, because the bench drove the core's taps
  against its own segments (see the note on the core benches' taps). With the taps fixed, read
  1.5 ns after each slice's own clock, and with the slices of the second cut (22 kohm loads,
  wider SR latch), it still misses on the extracted core:
  - slice 6 at 10 mV above its tap right after a sample at vrefn, at every corner. Its
    preamplifier saturates on the 235 mV step, and at the clock its outputs are still about
    56 mV from their settled value (12 mV at the input, hand run of the extracted deck at tt),
  - slice 7 at 14 mV above and 5 mV below its tap at ss_hot and ss_cold.
  The specification allows 18.75 mV of settling error after a full-scale step, so the first case
  is stricter than the specification. The row stays as a listed miss in `signoff/pending`.
- The extracted PMOS slices are slow at ss_cold. `cmp_decide` gives up to 2.25 ns at 1 mV for
  slices 6 and 7 and 1.32 ns for slices 8 and 9, where the schematic slices take 1.17 ns, and
  `cmp_skew` puts the PMOS group 102 ps behind the NMOS group there (36 ps at tt). Doubling the SR
  latch and its inverters and shortening the comparator clock delay brought the NMOS slices under
  1.5 ns and every PMOS decision right, but not in time. The latch nodes need their own compact
  metal1 and metal2 routing.
