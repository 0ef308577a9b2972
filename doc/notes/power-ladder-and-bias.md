# Power: reference ladder and slice bias branch

## Starting point

`signoff sim signoff/dauflash.toml power --corner tt` on revision 2ad380a gave 2.298 mW (drawn
core extracted, the other cells from schematics). Of this, 0.216 mW is the reference ladder,
0.36 mA through 1.63 kohm plus the bench's two 10 ohm source resistors. We looked at the two
parts that this work may change, the ladder and the bias branch in each slice.

## Ladder

We tried every segment at 4u x 2u of rppd in place of 4u x 1.3u, which takes a segment from
102 ohm to 147 ohm at tt (operating point, res_typ) and the ladder from 1.63 kohm to 2.35 kohm.
All sixteen segments stay the same, the three in `ladder_mid` included.

- Power at tt fell from 2.298 mW to 2.233 mW, all of it in the reference (0.216 mW to 0.150 mW).
- `ped_kick` stayed at 4.35 mV at ss_cold and moved from 1.28 mV to 1.27 mV at ff_cold.
- `cmp_decide` memory moved from 1.076 mV to 1.077 mV at ss_cold and from 0.200 mV to 0.222 mV
  at ff_cold. The decision time stayed at 1.30 ns at ss_cold and 0.53 ns at ff_cold.
- `startup` gave 2 cycles at tt, ff_cold and ff_hot as before, 4 cycles at ss_cold (2 before),
  and failed at ss_hot, where every low sample read code 2 instead of 1 to the end of the run.
- `offset_p` and `offset_n` gave 3.54 mV and 3.90 mV sigma over 30 samples at tt, as before, with
  their tap model lengthened to match (below).
- `signoff run signoff/core.toml` passed, and the core stayed at 57900 um2.

All figures are from `signoff sim` of the named bench, with the drawn core extracted and the other
cells from schematics (the offsets from the slice schematic with its wiring loads), on revision
2ad380a and on the same revision with the longer segments.

The failure at ss_hot is a margin that was already below a millivolt. After each 0.84 V sample
the hold node is at 373 mV at the next hold edge, 17 mV above the 356 mV input, so slice 2 sees
its 375 mV tap only 3 mV above it. With less current in the bench's 10 ohm reference resistors
every tap sits lower. Once the run had settled, tap 2 at the hold edge went from 376.17 mV to
375.40 mV at 2.35 kohm and to 375.65 mV at 2.05 kohm, and both failed (ngspice on copies of the
ss_hot startup run with every segment resized). So the room is less than 0.52 mV, and even 2.05 kohm,
which would save about 0.04 mW, needs the hold node's settling or the PMOS preamplifier's recovery
after a full-scale step to give slice 2 more room first. At ss_cold the extra cycles come from the
same slice. Its tap was 3.5 mV low 8 ns after the ramp, against 1.5 mV with the short segments.

The offset benches and the model's trip and decide benches model a tap as four segments, so they
need the same length (about 590 ohm in place of 400 ohm). The model's trip bench also joins taps
6 to 9 with segments of the core's size, which must follow `ladder_mid`. We did not run `model`.

We keep the short segments until slice 2 has more room at ss_hot.

## Bias branch

Each slice draws 6.7 uA (cmp_p) or 7.5 uA (cmp_n) through RB and MB at tt, 0.13 mW over fifteen
slices. We sized a branch with the same tail current on the schematic, with an operating point at
every corner and at the lowest and highest threshold of each slice type:

- cmp_p: MB 1u x 0.3u (1:8) and RB 390 um. The branch draws 3.4 uA and the tail stays within
  -2.4 % and +1.3 % of today's.
- cmp_n: MB 0.75u x 0.5u (1:5.3) and RB 272 um. The branch draws 5.5 uA and the tail stays
  within -2.5 % and +3.2 %. A 0.5 um diode (1:8) moved the tail by +12 % at ss_cold and -4 % at
  ff_hot, because a narrow diode follows MN0's threshold poorly across corners.

With both and the longer ladder, `power` gave 2.192 mW, so the branches saved 0.040 mW. We did not
keep them. The longer RB adds segments to each slice's resistor row and a metal3 track for each
joint, so the drawn cmp_p grew from 57 x 110 um to 72 x 121 um and the core from 57900 um2 to
70700 um2. `make core-parasitics` gave pbias 1.1 fF, pn and pp 1.0 to 1.1 fF and q and qb
3.1 to 3.5 fF more in slice 6. `cmp_decide` memory at ss_cold rose from 1.08 mV to 1.49 mV
(slice 7). With the new bias on the old layout it was 1.11 mV, and with the old bias on the new
layout 1.43 mV (ngspice on copies of the ss_cold run with the extracted bias devices resized),
so the layout causes it. The NMOS change alone left the PMOS slices at 1.08 mV, raised slices 8
and 9 from 0.49 and 0.54 mV to 0.54 and 0.59 mV, and slowed the decision at ss_cold by 15 ps,
for 0.016 mW. `startup` at ss_cold stayed at 2 cycles with both bias changes and the short
segments (core extracted, the other slices with their old wiring loads).

The layout generator gives every joint of a resistor its own metal3 track in the channel. Joints
drawn between neighbouring segments in their own row would keep most of the height, though the
extra segments would still widen cmp_p by about 15 um.

## Encoder

`scripts/synth_encoder.tcl` only feeds the power bench. The routed encoder comes from the stock
flow's own synthesis of `rtl/encoder.sv`, so a different mapping there would change the figure and
not the circuit. For scale, an area-oriented mapping (`map -a` in ABC) cut the encoder alone from
0.446 mW to 0.425 mW at tt on ideal thermometer words of the power bench's tone (kit cells,
ngspice).

## Not run

With the longer segments we did not run the full sign-off, `ramp`, `ramp400`, `th_settle`,
`cmp_follow`, `cmp_skew`, `model`, `agree`, `ped_kick` at tt, ss_hot and ff_hot, or `cmp_decide` at
tt, ss_hot and ff_hot. We did not run the offsets with the bias branches, as we did not keep them.
