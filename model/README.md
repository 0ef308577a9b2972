# Real-number model

`dauflash_model.sv` models the converter from vin to the SR latch outputs t[15:1] and enc_clk in
Icarus (`iverilog -g2012`). The encoder is not part of it, so a testbench places `rtl/encoder.sv`
beside it as the transistor benches do. Every figure of the model comes from a parameter file that
`scripts/model_params.tcl` writes from block runs at one corner and mismatch seed.

## Ports

| Port | Direction | Type | Meaning |
|---|---|---|---|
| clk | input | wire | converter clock, the rising edge starts track and the falling edge is the bench's hold edge |
| vin | input | real | input voltage in V |
| t[15:1] | output | logic | SR latch outputs, t[k] = 1 when the sampled input is above slice k's trip point |
| enc_clk | output | logic | encoder clock, clk's high phase delayed by enc_clk_ns |

| Parameter | Default | Meaning |
|---|---|---|
| PARAMS | "model.params" | parameter file (a string, declared untyped for Icarus) |
| SEED | 1 | seed of the input noise |

## Equations

Time is counted from each rising edge of clk.

- Track. From 0 the hold node follows vin through one pole of time constant tau_ns. It starts from
  vin itself, and memory_frac times the distance of the last held value from vin at the start of
  track is added, so memory_frac carries the whole residue of the previous sample.
- Sampling. The PMOS group (slices 1 to 7) takes the hold node at track_ns + delay_p_ps, the NMOS
  group (8 to 15) at track_ns + delay_n_ps.
- Pedestal plus kick. The held minus tracked voltage is the ped_mv table over ped_vin, linear
  between levels and held at the end values outside them. A straight line would be only offset and
  gain, which the sine fit removes, so the table is kept as measured.
- Noise. One Gaussian draw of noise_mv rms per sample is added. It is an estimate from .noise, because
  ngspice devices are silent in transient.
- Decision. At clock_p_ns or clock_n_ns slice k compares the result with trip_v[k] + memory_mv when
  its last output was 1, or trip_v[k] - memory_mv when it was 0. It needs
  t = decide - regen * ln(|overdrive| / 1 mV), at least 0.2 ns. A slice that has not decided by
  enc_clk_ns - 0.1 ns keeps its last output.

## Parameter file

One `name value...` a line, `#` starts a comment. Every name must be present once, and the model
stops with `$fatal` on an unknown, missing, repeated or malformed one.

| Name | Values | Unit | Meaning |
|---|---|---|---|
| source | 1 | | extracted or schematic, where the core came from |
| corner, seed | 1 each | | the corner and mismatch seed of the block runs (seed 0 is no mismatch) |
| vrefp, vrefn | 1 each | V | reference |
| tau_ns | 1 | ns | track time constant, 50 ohm source and the fifteen slices included |
| track_ns | 1 | ns | effective track window |
| memory_frac | 1 | | share of the previous held sample left in the next |
| ped_vin, ped_mv | 2 or more, same count | V, mV | pedestal plus kick against the input level, ascending levels |
| trip_v | 15 | V | each slice's trip point |
| delay_p_ps, delay_n_ps | 1 each | ps | effective sampling delay after the hold edge |
| memory_mv | 1 | mV | slice memory |
| clock_p_ns, clock_n_ns | 1 each | ns | comparator clock instant |
| decide_p_ns, decide_n_ns | 1 each | ns | clock to latched output at 1 mV overdrive |
| regen_p_ns, regen_n_ns | 1 each | ns | regeneration time constant |
| enc_clk_ns | 1 | ns | encoder clock instant, which may lie in the next period |
| noise_mv | 1 | mV | input-referred rms noise, an estimate |

`tests/cases/model_typical.params` is a hand-made file for tests. Its figures are not from block runs.

## Runs

| Command | Result |
|---|---|
| `tclsh scripts/model_run.tcl PARAMS OUTDIR` | SNDR of the -0.5 dBFS tone at 123.046875 MHz (63 cycles in 128 samples), the offsets and the parameters, codes in OUTDIR/codes.txt |
| `tclsh scripts/linearity.tcl PARAMS` | DNL and INL of each code from a 4096-sample ramp |
| `make spectrum PARAMS=FILE` | spectrum of the tone record as a PNG |
| `make linearity` | the `model` bench at every corner with two samples, then doc/linearity.md |

`model_tb.sv` is the testbench of these runs. Sample k tracks from (WARMUP + k + 1) periods, the
encoder adds two enc_clk cycles, and the code is read three quarters into the period after it
reaches d. The tone's phase is 0.3 rad at the first counted hold edge, as in the `agree` deck.
