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

"Run A" is `signoff run signoff/dauflash.toml --only spec` of revision db398c4, and "run B" is
`signoff run signoff/core.toml` of the same revision. "Extracted" means the drawn core from its
layout (capacitance only) with the other blocks from their schematics, the slices outside the core
carrying the drawn slices' wiring as lumped loads. Model figures come from the real-number model
with parameters from block runs on the extracted core at the same corner and seed.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | Source | Run |
|---|---|---|---|---|---|---|---|---|
| Codes on a full-scale ramp | 16 | 16 | 16 | 16 | 16 | 16 | extracted | A |
| Start-up (cycles) | ≤ 8 | 2 | 2 | 2 | 2 | 2 | extracted | A |
| T/H settling error (mV) | ≤ 18.75 | 8.71 | 15.00 | 13.96 | 8.50 | 8.56 | extracted | A |
| Pedestal plus kickback (mV) | ≤ 9 | 2.31 | 3.87 | 4.13 | 2.61 | 2.71 | extracted | A |
| Decision at 1 mV (ns) | ≤ 1.5 | 1.33 | 2.19 (missed) | 2.23 (missed) | 0.83 | 0.98 | extracted | A |
| Offset sigma, PMOS / NMOS, 30 samples (mV) | ≤ 7.5 | 3.99 / 3.90 | | | | | schematic with wire loads | A |
| Power (mW) | ≤ 2.4 | 2.23 | | | | | extracted | A |
| SNDR at 123.05 MHz, -0.5 dBFS, seeds 1 and 2 (dB) | ≥ 22.5 | 24.73, 24.81 | 23.48, 23.94 | 23.87, 24.31 | 25.16, 25.49 | 24.65, 24.81 | model | A |
| SNDR of the transistors on the same record (dB) | | 24.88 | | | | | extracted | A |
| Model against transistors (dB) | ≤ 1.5 | 0.84 | | | | | model and extracted | A |
| Core area (um²) | | 58375 | | | | | drawn | B |

The model run of ss_hot with seed 2 stopped in its block runs in run A (see
`doc/notes/model-history-run-end.md`), and its 23.94 dB comes from `signoff sim
signoff/dauflash.toml model --corner ss_hot` after the fix. The offset figures at tt come from the schematic slices with
the drawn wiring as loads, as `offset_p` and `offset_n` simulate them.

## Linearity

DNL and INL from the model at each corner are not in this sheet yet, because `make linearity`
stopped at ss_hot for the same reason. The plot below is the model at tt, seed 1, from the
parameter file of run A (`make linearity-plot PARAMS=...`).

![DNL and INL, model, tt](linearity_tt.png)

## Spectrum

The model's spectrum at its worst corner in run A (ss_hot, seed 1, 23.48 dB), from `make spectrum
PARAMS=...` on that run's parameter file.

![Spectrum, model, ss_hot](spectrum_ss_hot.png)

## Area

| Part | Area (um²) | Source |
|---|---|---|
| Drawn core: track-and-hold, slices 6 to 9, taps 6 to 9 | 58375 | signoff LVS of the drawn core (run B) |
| Eleven other slices | 70800 | estimate: 5 x 6472 and 6 x 6407 from the slices drawn alone by `layout/core.tcl` (LAYOUT_CELL), not part of the product layout |
| Rest of the ladder | 4500 | estimate from its eleven 18 um tap capacitors and spacing |
| Clock generator | 600 | estimate from its 42 devices |
| Encoder | 18225 | the flow's die of 135 x 135 um |
| Total | about 152500 | estimate |

The core's layout:

![Drawn core](core_layout.png)
