# dauflash

dauflash is a 4-bit, 250 MS/s flash ADC hard IP for IHP SG13G2, built from sg13_lv devices. It
runs from 1.2 V ±10 % over -40 to 85 °C and converts a single-ended 0.3 to 0.9 V input, so one
LSB is 37.5 mV. Its front end is a bootstrapped NMOS track-and-hold on a cap_cmim hold
capacitor. The boost capacitor holds the switch gate one supply above the input, so the
on-resistance stays flat across the range. Fifteen StrongARM comparators with SR latches compare
the held voltage with the taps of a 16-segment rppd ladder fed from the bench reference. A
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

All figures below are from the schematic with estimated wire loads, from `signoff sim` runs of
the named bench at the named corner. The core is not drawn yet, so no figure is extracted, and
the model is not built yet. Rows that are not met are listed in `signoff/pending`.

| Row | Limit | Figure | Corner | Source | Run |
|---|---|---|---|---|---|
| ramp_codes_tt | 16 codes | 16 codes, monotonic | tt | schematic | `ramp` |
| th_settle | ≤ 18.75 mV | 6.46 mV | tt | schematic | `th_settle` |
| power | ≤ 2.4 mW | 1.34 mW | tt | schematic | `power` |
| pedestal_kickback | ≤ 9 mV | 70.2 mV (missed) | tt | schematic | `ped_kick` |
| startup | ≤ 8 cycles | no figure: mid-code 14 reads 15 | tt | schematic | `startup` |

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
machine. `.ci/run` installs the Debian packages that the tests use (tcl, tcllib, make, bc).
