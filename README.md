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

The figures below come from `signoff run signoff/dauflash.toml` of revision 32ae2ad, which ended
SIGNOFF PASS ("run A"), and `signoff run signoff/core.toml` of the same revision ("run B").
Revision 09fc141 then named the sparse solver in `th_settle`, `ramp` and `ramp400`,
whose operating point at tt KLU had found only by ngspice's transient fallback; `th_settle` at tt
gave the same 8.70 mV with it. "Extracted" means the drawn core's extracted layout (capacitance
only) with the rest from schematics, the slices outside the core carrying the drawn slices'
wiring as lumped loads; "schematic" means no layout at all; "model" means the real-number model
with parameters from block runs on the extracted core at the same corner and seed. The datasheet
(`doc/datasheet.md`) has the same figures with the ports, the timing and the area. Every figure
that is not met is listed in `signoff/pending`.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | View | Bench | Run |
|---|---|---|---|---|---|---|---|---|---|
| ramp_codes_tt, ramp_codes | 16 codes | 16 | 16 | 16 | 16 | 16 | extracted | `ramp` | A |
| startup | ≤ 8 cycles | 2 | 2 | 2 | 2 | 2 | extracted | `startup` | A |
| th_settle | ≤ 18.75 mV | 8.70 | 15.17 | 14.17 | 8.46 | 8.52 | extracted | `th_settle` | A |
| pedestal_kickback | ≤ 9 mV | 4.46 | 5.21 | 4.98 | 3.65 | 3.65 | extracted | `ped_kick` | A |
| comparator_decision | ≤ 1.5 ns | 0.87 | 1.44 | 1.36 | 0.54 | 0.73 | extracted | `cmp_decide` | A |
| offset_sigma_pmos | ≤ 7.5 mV | 3.53 | | | | | schematic with wire loads, 30 samples | `offset_p` | A |
| offset_sigma_nmos | ≤ 7.5 mV | 3.87 | | | | | schematic with wire loads, 30 samples | `offset_n` | A |
| power | ≤ 2.4 mW | 2.29 | | | | | extracted | `power` | A |
| model_sndr (seeds 1, 2) | ≥ 22.5 dB | 24.77, 24.95 | 24.46, 24.77 | 24.25, 24.52 | 25.12, 25.48 | 25.13, 25.32 | model | `model` | A |
| model_agreement | ≤ 1.5 dB | 0.17 (transistors 24.73 dB, model 24.91 dB) | | | | | model and extracted | `agree` | A |
| encoder_bench, encoder_reset | 0 | 0, 0 | | | | | RTL | `encoder_tb`, `encoder_reset` | A |
| encoder setup and hold slack | ≥ 0 ns | 0.10, 0.31 | | | | | routed | `encoder_flow` | A |
| encoder_route_violations | 0 | 0 | | | | | routed | `encoder_flow` | A |
| ramp_codes_400 (stretch) | 16 codes | 16 | | | | | extracted | `ramp400` | A |
| model_sndr_24 (stretch) | ≥ 24 dB | 24.77, 24.95 | 24.46, 24.77 | 24.25, 24.52 | 25.12, 25.48 | 25.13, 25.32 | model | `model` | A |
| core_settle (core alone) | ≤ 18.75 mV | 9.04 | 11.68 | 11.27 | 9.45 | 9.38 | extracted | `core_settle` | B |
| core_decisions (core alone) | 0 wrong | 0 | 0 | 0 | 0 | 0 | extracted | `core_decisions` | B |

The drawn core's area is 67600 um² (`core.area_um2`, run B). It passes the kit's KLayout DRC with
no error and matches its schematic in LVS. All four planted faults were caught in runs A and B:
the layout fault (slice 7's input on the tap 6 bus) by LVS, the weak boost charging device and
the narrow hold switch in `th` by `th_settle`, and the broken bubble correction by `encoder_tb`.

Extra figures of run A:

| Figure | tt | ss_hot | ss_cold | ff_cold | ff_hot | Bench |
|---|---|---|---|---|---|---|
| Pedestal alone, worst over inputs (mV) | 2.10 | 3.77 | 3.81 | 0.41 | 0.52 | `ped_kick` |
| Kick, worst over inputs (mV) | 2.82 | 1.95 | 1.49 | 3.82 | 4.01 | `ped_kick` |
| Voltage across Cb at the hold edge (V) | 1.084 | 0.964 | 0.958 | 1.186 | 1.185 | `th_settle` |
| Largest abs(Vgs), abs(Vgd), abs(Vds) in th (V) | 1.50 | 1.45 | 1.50 | 1.54 | 1.48 | `th_settle` |
| Slice memory, worst slice (mV) | 0.16 | 0.40 | 0.43 | 0.12 | -0.06 | `cmp_decide` |
| Group skew delay_p - delay_n, seeds 1, 2 (ps) | -50, -54 | -41, -45 | -64, -64 | -53, -55 | -49, -53 | `model` (block runs) |

The kick grew with the preamplifier equalisers of review row E4, which took the slice memory
under our 0.5 mV budget (`doc/notes/cmp-preamp-memory.md`).

Figures from other runs, named with each:

- DNL and INL from the model at every corner and both seeds, on the parameter files of run A
  (`scripts/linearity.tcl`): worst DNL 0.328 LSB (ff_hot) and worst INL 0.257 LSB (ss_hot)
  (`doc/linearity.md`).
- Offset sigma over 30 samples at ss_cold and ff_hot (schematic, `make offsets-corners`, before
  E3), and at tt and ff_hot after E4: `doc/offsets.md`.
- The crossings of the ranges (extracted): `doc/crossings.md`, last rerun on the slices of E3 and
  not on those of E4.

## Run time

The table gives each bench's runs in the clean-clone `.ci/run` of revision 09fc141 (CI=true,
empty HOME, eight cores), timed from each run's start to its log's last write while up to eight
ran together, so each time bounds that run's CPU time from above. That `.ci/run` exited 0 after
1616 s of wall time (it prints its wall time last) and 138 CPU-minutes of user time, inside the
aims of 30 minutes and 180 CPU-minutes. Its sign-off of `signoff/dauflash.toml` took 1420 s for
the rows and 75 s for the faults, and `signoff/core.toml` about a minute. `agree` ends the
sign-off. It runs the model's block runs beside its transistor run, and the whole-converter
benches integrate with the trapezoidal rule at a 20 ps step
(`doc/notes/bench-whole-converter-run-time.md`).

| Bench | Runs | Longest run (s) | Sum of runs (s) |
|---|---|---|---|
| `ramp` | 5 corners | 394 | 1652 |
| `ramp400` | tt | 272 | 272 |
| `startup` | 5 corners | 95 | 434 |
| `power` | tt | 170 | 170 |
| `th_settle` | 5 corners | 31 | 131 |
| `ped_kick` | 5 corners | 214 | 906 |
| `cmp_decide` | 5 corners | 346 | 1584 |
| `offset_p` | 30 samples at tt | 9 | 197 |
| `offset_n` | 30 samples at tt | 7 | 179 |
| `model` | 5 corners, 2 seeds | 176 | 1489 |
| `agree` | tt | 668 | 668 |

With the sparse solver `agree` took over our 10 minutes a run, so it went back to KLU after
this run. With KLU it took 389 s in run A and gave the same 128 codes.
| `encoder_flow` | one flow | 84 | 84 |
| faults | 3 faults | | 75 |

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
