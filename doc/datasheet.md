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
the hold edge by 0.55 to 0.85 ns, and the encoder clock comes 4.50 to 5.12 ns after the rising
edge of clk (model block runs, extracted core, all corners). The code of the sample held in cycle
n appears on d 0.5 to 1.1 ns after the rising edge of clk that starts cycle n + 2 and stays until
the same point of cycle n + 3, so a register on the rising edge of clk that starts cycle n + 3
takes it. The encoder's constraints are in `flow/encoder/encoder.sdc`.

## Figures

"Run A" is `signoff run signoff/dauflash.toml` of revision f3c60d4 (SIGNOFF PASS), and "run B"
is `signoff run signoff/core.toml` of the same revision. "Extracted" means the drawn core from its
layout (capacitance only) with the other blocks from their schematics, the slices outside the core
carrying the drawn slices' wiring as lumped loads. Model figures come from the real-number model
with parameters from block runs on the extracted core at the same corner and seed.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | Source | Run |
|---|---|---|---|---|---|---|---|---|
| Codes on a full-scale ramp | 16 | 16 | 16 | 16 | 16 | 16 | extracted | A |
| Start-up (cycles) | ≤ 8 | 2 | 2 | 2 | 2 | 2 | extracted | A |
| T/H settling error (mV) | ≤ 18.75 | 8.89 | 15.22 | 14.16 | 8.62 | 8.71 | extracted | A |
| Pedestal plus kickback (mV) | ≤ 9 | 2.66 | 4.22 | 4.35 | 1.28 | 1.44 | extracted | A |
| Decision at 1 mV (ns) | ≤ 1.5 | 0.86 | 1.42 | 1.30 | 0.53 | 0.71 | extracted | A |
| Slice memory, worst slice (mV) | | 0.50 | 1.07 | 1.08 | 0.20 | 0.22 | extracted | A |
| Offset sigma, PMOS / NMOS, 30 samples (mV) | ≤ 7.5 | 3.54 / 3.90 | | | | | schematic with wire loads | A |
| Power (mW) | ≤ 2.4 | 2.30 | | | | | extracted | A |
| SNDR at 123.05 MHz, -0.5 dBFS, seeds 1 and 2 (dB) | ≥ 22.5 | 24.95, 24.88 | 23.89, 24.08 | 23.90, 24.07 | 25.10, 25.19 | 25.01, 24.95 | model | A |
| SNDR of the transistors on the same record (dB) | | 24.37 | | | | | extracted | A |
| Model against transistors (dB) | ≤ 1.5 | 0.46 | | | | | model and extracted | A |
| Core area (um²) | | 57900 | | | | | drawn | B |

The stretch row model_sndr_24 (24 dB) is missed at ss_hot and ss_cold with seed 1 (23.89 and
23.90 dB) in run A; the 22.5 dB row is met at every corner and seed. The offset figures at tt come from the schematic slices with
the drawn wiring as loads, as `offset_p` and `offset_n` simulate them.

## Linearity

DNL and INL from the model on a slow ramp, with the parameter files of `make linearity` at
revision f3c60d4 (both seeds at every corner, block runs on the extracted core). The worst DNL is
-0.269 LSB (ff_hot, seed 1, code 10) and the worst INL 0.229 LSB (ff_hot, seed 2, transition 2);
every corner and seed is in `doc/linearity.md`. The plot below is the model at tt, seed 1, from
the parameter file of run A (`make linearity-plot PARAMS=...`).

![DNL and INL, model, tt](linearity_tt.png)

## Spectrum

The model's spectrum at its worst corner in run A (ss_hot, seed 1, 23.89 dB), from `make spectrum
PARAMS=...` on that run's parameter file.

![Spectrum, model, ss_hot](spectrum_ss_hot.png)

## Area

| Part | Area (um²) | Source |
|---|---|---|
| Drawn core: track-and-hold, slices 6 to 9, taps 6 to 9 | 57900 | signoff LVS of the drawn core (run B) |
| Eleven other slices | 69900 | estimate: 5 x 6288 and 6 x 6407 from the slices drawn alone by `layout/core.tcl` (LAYOUT_CELL), not part of the product layout |
| Rest of the ladder | 4500 | estimate from its eleven 18 um tap capacitors and spacing |
| Clock generator | 600 | estimate from its 42 devices |
| Encoder | 18225 | the flow's die of 135 x 135 um |
| Total | about 151100 | estimate |

The core's layout:

![Drawn core](core_layout.png)
