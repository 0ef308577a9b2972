# Memory of the previous decision on the drawn PMOS slices

## Cause

On the drawn core a PMOS slice's trip point moved toward its previous decision by up to 1.08 mV
at ss_cold and 1.07 mV at ss_hot (`cmp_decide`, extracted, signoff run of revision f3c60d4),
against our budget of 0.5 mV. Our own run of `signoff sim signoff/dauflash.toml cmp_decide
--corner ss_cold` on revision 2ad380a, which has the same circuits, gave 0.74, 0.93 and 1.08 mV on
the three PMOS cases and 0.49 and 0.55 mV on the two NMOS ones.

To find where the memory came from, we made a scratch deck from that run's own netlist. It holds
slice 6 at its trip point near 0.525 V and puts a sample 10 mV above or 10 mV below before each
test. The difference of pn - pp at the comparator clock between the two histories, divided by the
preamplifier's gain, gives the memory directly (ss_cold, extracted).

| Case | Memory (mV) |
|---|---|
| as drawn | 1.11 |
| slice 6's latch held in reset | 0.55 |
| latch running, coupling from pn and pp to the latch nets taken out of the netlist | 0.53 |

Two parts of about the same size made up the memory.

- Half was the latch's swing on oa, ob, da, db, oa_b and ob_b reaching pn and pp through the
  wiring. The preamplifier row stood above both latch rows and its loads below them, so the
  metal4 risers of pn and pp crossed every latch channel. They carried 2.4 to 2.6 fF of
  coupling to the latch nets, while in the NMOS slice, whose preamplifier row lies between its
  loads and its latch, nn carried about 0.6 fF. The latch pair's own device capacitance added
  nothing we could measure.
- The other half was the preamplifier's plain lag behind vh. With the latch held, its outputs
  settled with a time constant of 0.64 ns, and about 5 % of the 10 mV step before each test was
  still there at the clock.

## What we tried

Each row adds to the ones before it unless it says otherwise. The memory and decision time come
from `cmp_decide` (signoff sim, extracted), the worst of the three PMOS cases and the worse of the
two NMOS cases. The diagnostic column is the deck above.

| Change | Deck (mV) | ss_cold PMOS / NMOS (mV) | ss_hot PMOS / NMOS (mV) | PMOS t_ns at ss_cold |
|---|---|---|---|---|
| as drawn (2ad380a) | 1.11 | 1.08 / 0.55 | not run | 1.27 |
| preamplifier row between the loads and the PMOS latch row | 0.56 | 0.60 / 0.55 | 0.61 / 0.50 | 1.27 |
| pn and pp tracks one empty slot apart, nn and np likewise | 0.47 | not run | not run | not run |
| loads 54 um instead of 60 um (not kept) | 0.34 | 0.43 / 0.49 | 0.44 / 0.45 | 1.29 |
| loads 50 um instead of 60 um (not kept) | 0.26 | not run | not run | not run |
| equalisers, loads back at 60 um | 0.07 | 0.20 / 0.49 | 0.22 / 0.45 | 1.36 |
| bias diodes at three quarters of their width | not run | 0.24 / 0.51 | 0.25 / 0.47 | 1.36 |
| bias resistor split to both ends of the loads | not run | 0.28 / 0.43 | 0.29 / 0.40 | 1.36 |

- Moving the row took pn and pp from 15.9 and 15.2 fF of wiring to 12.9 and 11.9 fF, and their
  coupling to the latch nets to about 0.6 fF. With the latch held the deck gave 0.43 mV, so
  about 0.13 mV of the kick was left.
- Spacing the tracks took the coupling between pn and pp from 2.6 to 1.4 fF, and between nn and
  np from 4.4 to 3.0 fF. This coupling counts twice against the differential signal.
- Shorter loads speed the preamplifier up but cost gain. At 54 um `offset_p` gave a sigma of
  3.95 mV at tt and 5.22 mV at ff_hot (schematic, 30 samples), against 3.54 and 4.59 mV on
  revision 2ad380a in the same kind of run, which misses our 5 mV design target at ff_hot.
- The equalisers do not make the lag or the kick smaller, they remove their history. Once the
  latch has decided, the rising oa or ob turns on a 1u x 0.13u NMOS from pn to pp, which holds
  the preamplifier outputs together until reset, so every sample starts from no difference.
  Added to the extracted netlist alone they gave 0.28 mV in the deck. Drawn in their own row
  next to the preamplifier, which keeps pn and pp short, they gave 0.07 mV.
- The equalisers raised the power at tt from 2.298 to 2.311 mW (`power`, extracted core). The
  bias diodes then went to three quarters of their width with longer bias resistors, so every
  tail keeps its current and each bias branch draws 1.6 uA (PMOS) or 1.9 uA (NMOS) less at tt.
- The longer bias resistor moved the loads off the slice's axis, which lengthened nn and np by
  0.6 fF and took the NMOS slice 9 to 0.51 mV at ss_cold. Half of the resistor at each end of
  the loads put them back, and nn and np fell to 12.1 and 10.8 fF.

## Fix

- `cmp_p` rows from the bottom: loads, preamplifier, equalisers, PMOS latch, NMOS latch.
- pn and pp (nn and np in `cmp_n`) keep an empty slot between their tracks.
- `MEQ_oa` and `MEQ_ob` in `cmp_p`, 1u x 0.13u NMOS from pn to pp, gates on oa and ob. They
  stay off while oa and ob rise together at the start of a decision, because pn and pp sit about
  0.2 V above vss.
- Bias diodes of 1.5 um in `cmp_p` and 0.75 um in `cmp_n`, with RB at 263 um and 270 um, split
  to both ends of the loads.
- The wiring table in `scripts/wired_slice.tcl` is taken from the redrawn core.

## Results

All figures below are from the extracted core (signoff sim on this tree) unless marked
schematic.

| Corner | PMOS memory (mV) | NMOS memory (mV) | memory_mv | t_ns |
|---|---|---|---|---|
| tt | 0.05, 0.08, 0.10 | 0.16, 0.15 | 0.16 | 0.87 (NMOS slice 9) |
| ss_hot | 0.18, 0.26, 0.29 | 0.35, 0.40 | 0.40 | 1.44 (NMOS slice 9) |
| ss_cold | 0.15, 0.23, 0.28 | 0.36, 0.43 | 0.43 | 1.36 (PMOS slice 7) |
| ff_cold | -0.05, -0.04, -0.01 | 0.12, 0.10 | 0.12 | 0.54 |
| ff_hot | -0.06, -0.05, -0.04 | 0.06, 0.04 | -0.06 | 0.73 |

The PMOS cases are slice 6 at 0.3375 V and 0.525 V and slice 7 at 0.5625 V, the NMOS ones slice 8
at 0.6 V and slice 9 at 0.8625 V. A negative memory leans away from the previous decision.

- The PMOS slices decide in 1.32 to 1.36 ns at ss (1.23 to 1.27 ns before) and in 0.80 ns at
  tt. oa and ob carry the equalisers' gates and about 2 fF more wiring.
- The NMOS slice 9 decides in 1.44 ns at ss_hot (1.42 ns before), because the wider slices
  lengthened q and qb by about 1.5 fF.
- `offset_p` sigma (schematic, 30 samples): 3.53 mV at tt and 4.59 mV at ff_hot, against 3.54
  and 4.59 mV on revision 2ad380a. `offset_n`: 3.87 and 4.39 mV, against 3.90 and 4.37 mV.
- `power` at tt: 2.292 mW, against 2.298 mW on revision 2ad380a.
- `signoff run signoff/core.toml` passes DRC, LVS, `core_decisions` (no wrong decision) and
  `core_settle` (11.7 mV at ss_hot).
- `startup` gives 2 cycles at ss_hot and ss_cold.

The equalisers put more kick on vh (`ped_kick`, extracted). When a slice far from its threshold
equalises, its pn and pp move by up to half the preamplifier's swing, and the pair's Cgd carries
that step to vh while slices near their threshold are still deciding. The figures before the
change come from our runs on revision 2ad380a at ff_cold and ff_hot, and from the signoff run of
revision f3c60d4 (the README's run A) at the other corners.

| Corner | Pedestal plus kick (mV) | Kick alone (mV) | Pedestal plus kick before (mV) |
|---|---|---|---|
| tt | 4.46 | 2.82 | 2.66 |
| ss_hot | 5.21 | 1.95 | 4.22 |
| ss_cold | 4.98 | 1.49 | 4.35 |
| ff_cold | 3.65 | 3.82 | 1.28 |
| ff_hot | 3.65 | 4.01 | 1.44 |

Every corner stays under the specification's 9 mV and under the 7 mV we aim at for the extracted
core.

The trip points moved as well. Between the `cmp_decide` runs just before and after the
equalisers (which also put the loads back at 60 um), the PMOS trip points moved by 2.1 to 2.5 mV
at tt and the NMOS ones by under 0.2 mV. The shift is about the same in all three PMOS cases, and
we have not found whether it comes from the other slices' kick or from the equalisers' own wiring.

## Costs and what is left

- The core grew from 57,900 um² to 67,600 um² (`core.area_um2`). The bias resistors widen both
  slices from 57.3 um to 65.3 um, and the equaliser row makes `cmp_p` 12 um taller.
- Cross-coupled capacitance from pn to the tap and from pp to vh cancels the equalisers' kick
  but doubles the latch's common-mode kick. With 4.5 fF ideal capacitors (the pair's gate-drain
  overlap) added to the `ped_kick` netlist at ff_hot, the worst kick fell from 4.01 to 2.59 mV,
  but at 0.3 V it rose from 1.11 to 2.59 mV, and pedestal plus kick went from 3.65 to 2.45 mV.
  We did not draw it, because the slices have no place for small capacitors yet.
- The groups sample further apart. `cmp_skew` (extracted, run by hand) gives a skew of -49 ps
  at tt and -60 ps at ss_cold, against -21 and -38 ps on revision 2ad380a in the same runs. The
  NMOS preamplifier with less wiring on nn and np lags vh less, so the NMOS group samples about
  20 ps later, and the PMOS group samples 3 to 6 ps earlier. Our 10 ps budget was already
  missed, and the clock generator is the place to take it back.
- `th_settle` gives 15.17 mV at ss_hot and 14.17 mV at ss_cold (15.22 and 14.16 mV in the
  README's run A).
- The NMOS slices have no equalisers. Adding them would slow slice 9 at ss_hot, which has the
  least margin against 1.5 ns.
- Not run on this change: the whole `signoff run signoff/dauflash.toml`, so `ramp`, `ramp400`,
  `cmp_follow`, `agree` and `model` at any corner, `th_settle` at tt and the ff corners,
  `cmp_skew` at ss_hot and the ff corners, `startup` at tt and the ff corners, `power` at
  corners other than tt, and the offset benches at ss_cold, ss_hot and ff_cold.
