# dauflash

dauflash is a 4-bit, 250 MS/s flash ADC hard IP for IHP SG13G2, built from sg13_lv devices. It
runs from 1.2 V ±10 % over -40 to 85 °C and converts a single-ended 0.3 to 0.9 V input, so one
LSB is 37.5 mV. Its front end is a bootstrapped NMOS track-and-hold on a cap_cmim hold
capacitor. The boost capacitor holds the switch gate one supply above the input, so the
on-resistance stays flat across the range. Fifteen comparator slices, each a static preamplifier
into a StrongARM latch with an SR latch, compare the held voltage with the taps of a 16-segment rppd ladder fed from the bench reference. A
clock generator puts the comparator clocks behind the hold edge and gives the encoder its clock,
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

## Results

Every figure below is from the schematic with estimated wire loads. They come from the whole
`signoff run signoff/dauflash.toml` that `.ci/run` made on a clean clone of this revision (benches
named in the table). The decision times were also made by `signoff sim signoff/dauflash.toml
cmp_decide --corner C` at each corner, with the same figures. The core is not drawn yet, so no figure is extracted, and the model is not built yet.
Every row that is not met is listed in `signoff/pending`.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | Bench |
|---|---|---|---|---|---|---|---|
| ramp_codes_tt, ramp_codes | 16 codes | 16 | 16 | 16 | 16 | 16 | `ramp` |
| startup | ≤ 8 cycles | 2 | 2 | 2 | 2 | 2 | `startup` |
| th_settle | ≤ 18.75 mV | 6.25 | 10.17 | 10.75 | 6.23 | 6.23 | `th_settle` |
| pedestal_kickback | ≤ 9 mV | 3.85 | 3.11 | 3.76 | 8.15 | 7.51 | `ped_kick` |
| comparator_decision | ≤ 1.5 ns | 0.67 | 1.12 | no figure (missed) | 0.43 | 0.51 | `cmp_decide` |
| offset_sigma_pmos | ≤ 7.5 mV | 10.18 (missed) | | | | | `offset_p`, 30 samples |
| offset_sigma_nmos | ≤ 7.5 mV | 7.75 (missed) | | | | | `offset_n`, 30 samples |
| power | ≤ 2.4 mW | 1.90 | | | | | `power` |
| ramp_codes_400 (stretch) | 16 codes | 16 | | | | | `ramp400` |
| model_sndr, model_agreement | ≥ 22.5 dB, ≤ 1.5 dB | not built | | | | | |

Extra figures of the same runs:

| Figure | tt | ss_hot | ss_cold | ff_cold | ff_hot | Bench |
|---|---|---|---|---|---|---|
| Pedestal alone, worst over inputs (mV) | 1.30 | 1.55 | 2.67 | 4.57 | 4.36 | `ped_kick` |
| Kick, worst over inputs (mV) | 1.93 | 0.94 | 1.14 | 3.36 | 2.37 | `ped_kick` |
| Voltage across Cb at the hold edge (V) | 1.116 | 0.996 | 0.973 | 1.219 | 1.218 | `th_settle` |
| Largest abs(Vgs), abs(Vgd), abs(Vds) in th (V) | 1.50 | 1.46 | 1.48 | 1.54 | 1.48 | `th_settle` |
| Codes decreasing along the ramp | 0 | 0 | 0 | 0 | 0 | `ramp` |
| Slowest right decision at 1 mV (ns) | 0.67 | 1.12 | 1.17 | 0.43 | 0.51 | `cmp_decide` |

At ss_cold, slice 9 at 0.8625 V decides wrongly at 1 mV below its trip point when the sample
before it lay 10 mV above, so that corner gives the row no figure. Every other case at ss_cold
decides right within 1.17 ns.

## Run time

A 4 ns period of `dauflash_analog` with the encoder in d_cosim took 7.4 s at tt and 7.7 s at
ss_cold in the `ramp` runs of the whole sign-off (wall time of each single-thread run while eight
ran together on eight cores, so an upper bound on its CPU time). The `cmp_decide` runs were made
five at a time beside other work. The whole `.ci/run` on a clean clone took 2090 s of wall time on
eight cores, and CI prints its own wall time each run.

| Bench | Runs | Longest run (s) | Sum of runs (s) |
|---|---|---|---|
| `ramp` | 5 corners | 569 | 2692 |
| `ramp400` | tt | 313 | 313 |
| `startup` | 5 corners | 195 | 921 |
| `power` | tt | 435 | 435 |
| `th_settle` | 5 corners | 33 | 145 |
| `ped_kick` | 5 corners | 186 | 883 |
| `cmp_decide` | 5 corners | 1437 | 6827 |
| `offset_p` | 30 samples at tt | 9 | 199 |
| `offset_n` | 30 samples at tt | 7 | 181 |

## Commands

The main job converts a full-scale ramp on the whole converter at typical and prints its codes:

    make ramp

The tests, which `.ci/run` calls, build every view from source, run the project's own tests and
then the whole sign-off at all five corners:

    make test

## Sign-off

The project needs the `signoff` command, the machine's tested sign-off tool. `make test` runs
`signoff run signoff/dauflash.toml`, which judges every row of the specification's locked limits
(`signoff/dauflash.limits.toml`, an unchanged copy) at every corner. Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the open list,
`signoff/pending`, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells: `th`, `cmp_p`, `cmp_n`, `ladder`, `clkgen` |
| `spice/` | Levels above: `core` (th with slices 6 to 9), `dauflash_analog`, the encoder's cosimulation wrapper |
| `rtl/` | The encoder in SystemVerilog and its d_cosim wrapper |
| `benches/` | One ngspice deck for each transistor row |
| `scripts/` | Encoder synthesis to kit cells, code counting, plots |
| `signoff/` | Sign-off configuration, locked limits, open items |
| `doc/` | Design review table, notes on design failures, threshold sweep |
| `tests/` | Unit tests of the project's own measurement code and simulation cases |

## Tools

ngspice 45, xschem, Icarus Verilog, Yosys and the IHP SG13G2 kit under `$PDK_ROOT` come with the
machine. `.ci/run` installs the Debian packages that the tests use (tcl, tcllib, make) where
they are missing. The threshold plot in `doc/` is redrawn by `tclsh scripts/plot_vt_length.tcl`,
which needs gnuplot (Debian's gnuplot-nox). CI does not redraw it.
