# dauflash

dauflash is a 4-bit, 250 MS/s flash ADC hard IP for IHP SG13G2, built from sg13_lv devices. It
runs from 1.2 V ±10 % over -40 to 85 °C and converts a single-ended 0.3 to 0.9 V input, so one
LSB is 37.5 mV. Its front end is a bootstrapped NMOS track-and-hold on a cap_cmim hold
capacitor. The boost capacitor holds the switch gate one supply above the input, so the
on-resistance stays flat across the range. Fifteen comparator slices, each a static preamplifier
into a StrongARM latch with an SR latch, compare the held voltage with the taps of a 16-segment rppd ladder fed from the bench reference. A
clock generator puts both comparator clocks behind the hold edge through matched paths and gives the encoder its clock,
and a thermometer-to-binary encoder with three-input bubble correction gives the 4-bit code two
encoder clocks later.

```
          50 ohm                th: bootstrapped NMOS T/H
 vin ----/\/\/---- vin --------[ Msw, gate = vin + VDD ]---- vh --+-------+---- ... ----+
                              [ Cb boost, Ch hold     ]          |       |             |
 clk --> clkgen -- trk, trk_b -->                              cmp_p   cmp_p         cmp_n
           |      cmpp (PMOS slices, active low) ------------> k = 1 .. 7          k = 8 .. 15
           |      cmpn (NMOS slices, active high) ----------------------------------->
           +----- enc_clk                                       ref = tap[k]
 vrefp, vrefn -- source R -- ladder: 16 x rppd, tap1..tap15, tap decoupling
                                        t1..t15 from SR latches -> kit buffers -> encoder -> d[3:0]
```

The core is drawn in Magic (`layout/core.tcl`): the track-and-hold with Ch, Cb and Cped, slices 6
to 9 and ladder taps 6 to 9 with their decoupling and segments. Every figure of the binding rows
that involves the core is simulated on its extracted layout (capacitance only), with the other
eleven slices, the ladder and the clock generator from their schematics.

![Drawn core](doc/core_layout.png)

## Results

The datasheet (`doc/datasheet.md`) holds the figures of the `signoff run --only spec` of revision db398c4, after the slices outside the core gained the drawn wiring and the preamplifier loads became 15 kohm. The table below is from the earlier clean-clone run of revision 7e058dd except for the model rows, which come from the db398c4 run, and it is kept for comparison.

The figures below come from the whole `signoff run` of both configurations that `.ci/run` made on a
clean clone of revision 7e058dd (its figures were read from its bench runs). "Extracted" means the drawn core's extracted
layout with the rest from schematics, "schematic" means no layout at all. Every row that is not met
is listed in `signoff/pending`.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | View | Bench |
|---|---|---|---|---|---|---|---|---|
| ramp_codes_tt, ramp_codes | 16 codes | 16 | 16 | 16 | 16 | 16 | extracted | `ramp` |
| startup | ≤ 8 cycles | 2 | 2 | 2 | 2 | 2 | extracted | `startup` |
| th_settle | ≤ 18.75 mV | 9.03 | 15.78 | 14.68 | 8.76 | 8.89 | extracted | `th_settle` |
| pedestal_kickback | ≤ 9 mV | 2.26 | 3.94 | 4.24 | 4.10 | 4.12 | extracted | `ped_kick` |
| comparator_decision | ≤ 1.5 ns | 1.38 | 2.27 (missed) | 2.25 (missed) | 0.87 | 1.02 | extracted | `cmp_decide` |
| offset_sigma_pmos | ≤ 7.5 mV | 3.40 | | | | | schematic, 30 samples | `offset_p` |
| offset_sigma_nmos | ≤ 7.5 mV | 3.55 | | | | | schematic, 30 samples | `offset_n` |
| power | ≤ 2.4 mW | see below | | | | | extracted | `power` |
| ramp_codes_400 (stretch) | 16 codes | 16 | | | | | extracted | `ramp400` |
| core_settle (core alone) | ≤ 18.75 mV | 9.32 | 11.87 | 11.44 | 9.72 | 9.70 | extracted | `core_settle` |
| core_decisions (core alone) | 0 wrong | 1 | 3 | 2 | 1 | 1 | extracted | `core_decisions` |
| model_sndr (seeds 1, 2) | ≥ 22.5 dB | 24.73, 24.81 | 23.48, 23.94 | 23.87, 24.31 | 25.16, 25.49 | 24.65, 24.81 | model | `model` |
| model_agreement | ≤ 1.5 dB | 0.84 (transistors 24.88 dB) | | | | | model and extracted | `agree` |

The drawn core's area is 64993 um² (`core.area_um2`, from signoff's LVS of the layout). It passes
the kit's KLayout DRC with no error and matches its schematic in LVS. The layout fault (slice 7's
input on the tap 6 bus) was caught by LVS in that run. The circuit fault (a weak boost charging
device in `th`) was not, because its build remade the netlists but not the drawn core, so that run
ended SIGNOFF FAIL on `faults` for `dauflash.toml` and SIGNOFF OPEN for `core.toml`. The fault's
build now redraws the core, and `th_settle` on the faulted copy gives 204 mV at ss_hot against
the 18.75 mV limit (`signoff sim` at ss_hot by hand, extracted), but no whole run has checked it yet.

Extra figures of the same run:

| Figure | tt | ss_hot | ss_cold | ff_cold | ff_hot | Bench |
|---|---|---|---|---|---|---|
| Pedestal alone, worst over inputs (mV) | 2.06 | 3.74 | 3.79 | 0.46 | 0.53 | `ped_kick` |
| Kick, worst over inputs (mV) | 2.15 | 1.76 | 0.89 | 2.76 | 3.21 | `ped_kick` |
| Voltage across Cb at the hold edge (V) | 1.084 | 0.964 | 0.958 | 1.186 | 1.185 | `th_settle` |
| Largest abs(Vgs), abs(Vgd), abs(Vds) in th (V) | 1.50 | 1.45 | 1.50 | 1.54 | 1.48 | `th_settle` |
| Slice memory, worst case (mV) | 1.33 | 2.07 | 2.13 | 0.91 | 1.03 | `cmp_decide` |

Figures from other runs, named with each:

- Power: 1.86 mW at tt (schematic, `power` on the slices of the second cut before the SR latch
  was widened). The clean-clone run's own figure was not read back for this table.

- Offset sigma over 30 samples at ss_cold and ff_hot (schematic, `make offsets-corners`): 3.02 and
  4.17 mV for `offset_p`, 3.37 and 3.87 mV for `offset_n` (`doc/offsets.md`).
- Effective sampling delay of the two groups (`cmp_skew`, which has no row): within 2 ps of each
  other at every corner on the schematic, and 36 ps apart at tt and 102 ps at ss_cold on the
  extracted core with the comparator clock's slow stages at 0.5 um (`signoff sim` at each corner,
  before the last clock change). `signoff run` does not run a bench without a row.
- The crossings of the ranges (extracted): `doc/crossings.md`.

## Run time

The table gives each bench's runs in the clean-clone run of revision 7e058dd, timed from each run's start to its log's last write while up to eight ran together on eight cores, so each time bounds that run's CPU time from above. The runs of `dauflash.toml` add up to about 217 CPU-minutes, above the 180 we aim at, and the whole `.ci/run` took 40 minutes of wall time and 240 CPU-minutes of user time, above the aims of 30 minutes and 180 CPU-minutes. The drawn core's extraction is what made `ramp` and `cmp_decide` longer.

| Bench | Runs | Longest run (s) | Sum of runs (s) |
|---|---|---|---|
| `ramp` | 5 corners | 1170 | 4853 |
| `ramp400` | tt | 804 | 804 |
| `startup` | 5 corners | 230 | 1061 |
| `th_settle` | 5 corners | 52 | 225 |
| `ped_kick` | 5 corners | 369 | 1666 |
| `cmp_decide` | 5 corners | 857 (over the 10-minute rule) | 3883 |
| `offset_p` | 30 samples at tt | 12 | 224 |
| `offset_n` | 30 samples at tt | 14 | 269 |
| `signoff/core.toml` | DRC, LVS, PEX, two rows at 5 corners, one fault | | 314 (one earlier run) |


## Commands

The main job converts a full-scale ramp on the whole converter at typical and prints its codes:

    make ramp

The tests, which `.ci/run` calls, build every view from source (netlists, the encoder's views and
the drawn core), run the project's own tests and then the whole sign-off of both configurations
at all five corners:

    make test

Outside CI, `make offsets-corners` runs the offset benches with 30 samples at ss_cold and ff_hot,
`make crossings` runs the block benches at the crossings of the ranges, `make core-parasitics`
prints the drawn slices' wiring capacitance, and `make figure` redraws the layout picture.

## Sign-off

The model's plots (`make spectrum`, `make linearity-plot`) need gnuplot, which `.ci/run` does not install, because they are not part of CI. The project needs the `signoff` command, the machine's tested sign-off tool. `make test` runs
`signoff run signoff/core.toml` (the drawn core, kind analog: DRC, LVS, extraction and the core's
own rows) and `signoff run signoff/dauflash.toml`, which judges every row of the specification's
locked limits (`signoff/dauflash.limits.toml`, an unchanged copy) at every corner, with the core
simulated from its extracted layout. Only a run whose last line is SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failure is on the open list, `signoff/pending`, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells: `th`, `cmp_p`, `cmp_n`, `ladder`, `ladder_mid` (taps 6 to 9), `clkgen` |
| `spice/` | Levels above: `core` (th with slices 6 to 9 and `ladder_mid`), `dauflash_analog` and its instance list, the encoder's cosimulation wrapper |
| `layout/` | The drawn core in Magic Tcl, and the EXTBlock step for its rppd resistors |
| `rtl/` | The encoder in SystemVerilog and its d_cosim wrapper |
| `benches/` | One ngspice deck for each transistor row |
| `scripts/` | Encoder synthesis to kit cells, code counting, the slices' wiring report, plots |
| `signoff/` | Sign-off configurations of the converter and the drawn core, locked limits, open items |
| `doc/` | Design review table, notes on design failures, threshold sweep |
| `tests/` | Unit tests of the project's own measurement code, simulation cases and the planted faults |

## Tools

ngspice 45, xschem, Icarus Verilog, Yosys, Magic and the IHP SG13G2 kit under `$PDK_ROOT` come with
the machine. `.ci/run` installs the Debian packages that the tests use (tcl, tcllib, make) and
KLayout's Python module (PyPI's klayout, for the EXTBlock step) where they are missing. The threshold plot in `doc/` is redrawn by `tclsh scripts/plot_vt_length.tcl`,
which needs gnuplot (Debian's gnuplot-nox). CI does not redraw it.
