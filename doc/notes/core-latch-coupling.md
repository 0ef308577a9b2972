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
| wiring on oa / ob | 52.0 / 49.0 | 12.6 / 12.5 |
| wiring on da / db | 25.0 / 23.7 | 6.1 / 6.0 |
| wiring on pn / pp | 40.0 / 38.5 | 13.1 / 12.5 |
| oa to oa_b / ob to ob_b | 23.6 / 20.9 | 0.44 / 0.49 |
| ob to oa_b / oa to ob_b | 20.3 / 0.13 | 0.00 / 0.00 |
| db to oa / da to ob | 9.7 / 0.14 | 0.07 / 0.09 |
| q to qb | 34.1 | 7.3 |

Both columns come from `signoff extract signoff/core.toml core` and `make core-parasitics`
(`scripts/core_parasitics.tcl`), before on the layout of commit 2908309 and after on this one.
Slices 7 to 9 give figures within 1 fF of these (slice 8: oa 49.7 fF before, 12.4 fF after). On
the old layout the new bench `core_decisions` (extracted, tt) gave 16 wrong decisions of 32.

## Fix

- The slice rows are centred on one axis. The latch rows hold only the StrongARM latch, its
  inverters and the SR latch, and each is mirrored about the latch's tail (`MIN_oa MBN1 MBN2 |
  latch | MQN2 MQN1 MIN_ob`). The preamplifier has its own row, on the side of the latch pair's
  gates in `cmp_n` and above the PMOS latch row in `cmp_p`.
- A single-finger device right of the axis has its source column first, so that it is the mirror
  image of its partner and not a copy.
- A net that stays inside a slice meets on a local metal4 riser near its own pins, so its tracks
  span only those pins. The risers of a pair (oa and ob, da and db and so on) stand mirrored about
  the pair's own axis, 2 um apart or more.
- In each channel half the two nets of a pair lie on neighbouring tracks, and an empty slot
  separates one pair from the next. Tracks stay at the normal pitch.

After the change the pairs match within 0.3 % (oa/ob) and 0.6 % (da/db) in slice 6, 0.2 % and
3.4 % in slice 8, and the core's area fell from 82,538 um² to 44,545 um².

## Results

All runs are extracted except where noted, with the slices of commit 2908309.

| Check | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| `core_settle` error (mV, at most 18.75) | 9.08 | 11.08 | 10.81 | 9.61 | 9.52 |
| `core_decisions` wrong decisions (at most 0) | 2 | 5 | 5 | 2 | 2 |
| `core_decisions` on the schematic | 2 | 2 | 2 | 2 | 2 |

- `signoff run signoff/core.toml`: DRC, LVS, PEX and the planted fault pass.
- `ramp` at tt on the whole converter with this core: 16 codes, no decrease.
- The transient of the extracted core (vh near 0.6 V, then 0.45 V) at tt, ss_cold and ff_hot:
  slice 6's oa and ob swing fully both ways, and t6 to t9 follow vh.
- In that run at ss_cold, t6 crosses half the supply 1.57 ns after the comparator clock (0.63 ns
  on the schematic). The latch takes 0.59 ns (0.37 ns) and the SR latch 0.98 ns (0.26 ns), because
  q and qb each carry about 25 fF of wiring. At tt the extracted t6 takes 0.95 ns.

## Open

- oa and ob still carry 12.4 to 12.6 fF of wiring, above the 5 fF we aimed at, and oa to ob is
  2.8 to 2.9 fF. Getting there needs a latch drawn with its own metal1 and metal2 rather than the
  channel router.
- Keeping qb inside the slice cut its wiring to 14.5 fF, but with q and qb unequal slice 6 decided
  low at 29 mV above its tap (`core_decisions`, tt), so qb stays a port and matches q.
- `core_decisions` fails. On the schematic, too, slice 6 decides low at 8.4 mV above its tap after
  a sample at vrefn, and slice 9 decides high at 11.6 mV below its tap, at every corner. At ss the
  extracted PMOS slices also miss decisions at up to 52 mV of overdrive. There the PMOS
  preamplifier's outputs sit near 50 mV (vh near 0.58 V, 1.08 V supply), the latch takes about
  1 ns to resolve and q about 0.8 ns more, past the read at 1.45 ns after the comparator clock.
