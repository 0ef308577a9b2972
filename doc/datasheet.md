# dauflash datasheet

dauflash is a 4-bit, 250 MS/s flash ADC for IHP SG13G2 on sg13_lv devices. It runs from 1.2 V
±10 % over -40 to 85 °C and converts a single-ended 0.3 to 0.9 V input (LSB 37.5 mV). A
bootstrapped NMOS track-and-hold on a cap_cmim hold capacitor drives fifteen comparator slices
(PMOS-input below 0.6 V, NMOS-input above) against a 16-segment rppd ladder, and a
thermometer-to-binary encoder with three-input bubble correction gives the code.

## Ports

| Port | Direction | Description |
|---|---|---|
| vin | analog in | input, 0.3 to 0.9 V, driven from 50 ohm |
| vrefp, vrefn | analog in | reference, 0.9 V and 0.3 V from a low-impedance source |
| clk | in | conversion clock, 250 MS/s, 50 % duty |
| rst_n | in | encoder reset, active low |
| d[3:0] | out | output code |
| vdd, vss | supply | 1.08 to 1.32 V |

## Timing

The input is tracked while clk is high and held at its falling edge. The comparator clocks follow
the hold edge by 0.55 to 0.85 ns, and the encoder clock comes 4.50 to 5.12 ns after the rising edge
of clk (model block runs, extracted core, all corners). The encoder's output register takes the
code on that clock, so the code of the sample held in cycle n appears on d no later than 2.0 ns
after the rising edge of clk that starts cycle n + 2. This is the output constraint in
`flow/encoder/encoder.sdc`, which the routed encoder meets at its slow (1.08 V, 125 °C) and fast
(1.32 V, -40 °C) Liberty corners with 0.10 ns of setup slack at worst (run A, under Figures). The
constraint places the encoder clock at 5.09 ns (ss_cold, `encoder_clocks` on the extracted core, as
recorded in that file), 0.03 ns before the latest instant above, which that slack covers. d changes
only after the encoder clock, so the code stays until at least 0.50 ns after the rising edge of clk
that starts cycle n + 3. A register on that edge takes it with up to 2.0 ns of setup time and 0.50
ns of hold time.

## Figures

"Run A" is `signoff run signoff/dauflash.toml` of revision 32ae2ad (SIGNOFF PASS), and "run B"
is `signoff run signoff/core.toml` of the same revision. "Extracted" means the drawn core from its
layout (capacitance only) with the other blocks from their schematics, the slices outside the core
carrying the drawn slices' wiring as lumped loads. Model figures come from the real-number model
with parameters from block runs on the extracted core at the same corner and seed.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | Source | Run |
|---|---|---|---|---|---|---|---|---|
| Codes on a full-scale ramp | 16 | 16 | 16 | 16 | 16 | 16 | extracted | A |
| Start-up (cycles) | ≤ 8 | 2 | 2 | 2 | 2 | 2 | extracted | A |
| T/H settling error (mV) | ≤ 18.75 | 8.70 | 15.17 | 14.17 | 8.46 | 8.52 | extracted | A |
| Pedestal plus kickback (mV) | ≤ 9 | 4.46 | 5.21 | 4.98 | 3.65 | 3.65 | extracted | A |
| Decision at 1 mV (ns) | ≤ 1.5 | 0.87 | 1.44 | 1.36 | 0.54 | 0.73 | extracted | A |
| Slice memory, worst slice (mV) | | 0.16 | 0.40 | 0.43 | 0.12 | -0.06 | extracted | A |
| Offset sigma, PMOS / NMOS, 30 samples (mV) | ≤ 7.5 | 3.53 / 3.87 | | | | | schematic with wire loads | A |
| Power (mW) | ≤ 2.4 | 2.29 | | | | | extracted | A |
| SNDR at 123.05 MHz, -0.5 dBFS, seeds 1 and 2 (dB) | ≥ 22.5 | 24.77, 24.95 | 24.46, 24.77 | 24.25, 24.52 | 25.12, 25.48 | 25.13, 25.32 | model | A |
| SNDR of the transistors on the same record (dB) | | 24.73 | | | | | extracted | A |
| Model against transistors (dB) | ≤ 1.5 | 0.17 | | | | | model and extracted | A |
| Core area (um²) | | 67600 | | | | | drawn | B |

The stretch row model_sndr_24 (24 dB) is met at every corner and seed in run A, at 24.25 dB at
worst (ss_cold, seed 1). The offset figures at tt come from the schematic slices with the drawn
wiring as loads, as `offset_p` and `offset_n` simulate them. The PMOS and NMOS slices sample 41
to 64 ps apart (model block runs of run A), against our own 10 ps budget (`signoff/pending`).

## Linearity

DNL and INL from the model on a slow ramp, with the parameter files of run A (both seeds at every
corner, block runs on the extracted core), from `scripts/linearity.tcl`. The worst DNL is 0.328
LSB (ff_hot, seed 1, code 10) and the worst INL 0.257 LSB (ss_hot, seed 1, transition 6); every
corner and seed is in `doc/linearity.md`. The plot below is the model at tt, seed 1, from the
parameter file of run A (`make linearity-plot PARAMS=...`).

![DNL and INL, model, tt](linearity_tt.png)

## Spectrum

The model's spectrum at its worst corner in run A (ss_cold, seed 1, 24.25 dB), from `make spectrum
PARAMS=...` on that run's parameter file.

![Spectrum, model, ss_cold](spectrum_ss_cold.png)

## Area

| Part | Area (um²) | Source |
|---|---|---|
| Drawn core: track-and-hold, slices 6 to 9, taps 6 to 9 | 67600 | signoff LVS of the drawn core (run B) |
| Eleven other slices | 86400 | estimate: 5 x 8065 and 6 x 7686 from the slices drawn alone by `layout/core.tcl` (LAYOUT_CELL), not part of the product layout |
| Rest of the ladder | 4500 | estimate from its eleven 18 um tap capacitors and spacing |
| Clock generator | 600 | estimate from its 42 devices |
| Encoder | 18225 | the flow's die of 135 x 135 um |
| Total | about 177300 | estimate |

The core's layout:

![Drawn core](core_layout.png)
