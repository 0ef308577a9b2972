# Static preamplifier in front of each comparator slice

Each slice has a static differential preamplifier between its inputs (vh and the ladder tap) and
the StrongARM latch. The latch's kick lands on the preamplifier's outputs, and only the small Cgd
of the preamplifier pair carries it back to vh and the tap, so the kick replicas are gone.

- `cmp_p` has a PMOS pair with rppd loads to vss. Its outputs sit near 0.27 V at tt, so the PMOS
  latch pair has about 0.8 V of Vsg.
- `cmp_n` has an NMOS pair with rppd loads to vdd. Its outputs sit about 0.3 V below vdd.
- The bias is passive. An rppd resistor sets the current of a diode-connected device and the tail
  mirrors it four times. There is no second operating point, so there is no start-up hazard.
- The pair runs in weak inversion and only needs small-signal gain, so it still works at ss_cold
  with the little headroom left across its tail at 0.5625 V.
- The gain comes from the loads at the first cut's current. The longer output time constant
  delays every slice's sampling instant alike, and the comparator clocks come about 0.53 ns after
  the hold edge (tt), so the preamplifiers have settled when the latches start.

## Ports

| Cell | Ports | Thresholds | Evaluates |
|---|---|---|---|
| cmp_p | inp inn clkb q qb vdd vss | 0.3375 to 0.5625 V | while clkb is low |
| cmp_n | inp inn clk q qb vdd vss | 0.6 to 0.8625 V | while clk is high |

q is 1 when inp is above inn at the decision, and q and qb hold through reset.

## Sizes

| Device | cmp_p first cut | cmp_p | cmp_n first cut | cmp_n |
|---|---|---|---|---|
| Preamplifier pair | 6u x 0.3u | 12u x 0.3u | 8u x 0.4u | 16u x 0.4u |
| Loads (rppd, 1 um wide) | 40 um, 10 kohm | 86 um, 22 kohm | 32 um, 8 kohm | 80 um, 21 kohm |
| Latch pair | 2u x 0.2u | 1u x 0.2u | 2.5u x 0.3u | 1.25u x 0.3u |

Bias, tail, cross-coupled devices, resets, inverters and SR latches are as in the first cut.

## How the offset was brought down

The first cut's offset was mostly the latch's own mismatch divided by a gain of 1.3 to 1.9. We
ran the offset decks with the scratch copies of the cells, 30 fixed seeds, tt, schematic, and
switched the mismatch of device groups off to see where the offset came from.

- Doubling the loads at the same current raised the gain to about 3 (PMOS) and 4.5 (NMOS) and
  brought the sigma to 4.55 mV (PMOS) and 4.42 mV (NMOS).
- With the PMOS loads doubled, the pair alone gave 2.48 mV and everything behind it 2.88 mV. The
  latch pair gave 1.58 mV, the cross-coupled PMOS 0.89 mV, the cross-coupled NMOS 1.17 mV, the
  loads 0.27 mV and the inverters, resets and SR latch 0.53 mV.
- In the NMOS slice the pair alone gave 3.43 mV and the rest 1.83 mV, so the pair had to grow.
- Doubling both pairs gave 3.48 mV (PMOS) and 3.40 mV (NMOS). The wider pair also raised the gain,
  to about 4 and 5, because it runs deeper in weak inversion.
- Longer latch devices at the same area (PMOS 1.34u x 0.3u, NMOS 1.9u x 0.4u, cross-coupled devices
  likewise) gave 3.62 mV and 3.54 mV, no better within the spread of 30 samples, so we kept
  the lengths.
- The latch pairs were then halved to cut the kick (see Latch pair kicking through the
  high-impedance preamplifier outputs), which cost about 0.2 mV.

## Results

All figures are schematic. Offsets are sigma over 30 fixed-seed samples. The corner runs are in
the document Comparator offsets at the corners.

| Figure | Bench | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Offset sigma, cmp_p at 0.3375 V (mV) | offset_p, 30 samples | 3.44 | | 3.02 | | 4.17 |
| Offset sigma, cmp_n at 0.8625 V (mV) | offset_n, 30 samples | 3.56 | | 3.37 | | 3.87 |
| Preamplifier gain, cmp_p (0.3375 and 0.5625 V) | scratch step deck | 4.3, 4.2 | | 4.3, 2.9 | | 4.4, 4.4 |
| Preamplifier gain, cmp_n (0.6 and 0.8625 V) | scratch step deck | 5.4, 5.1 | | 5.8, 5.6 | | 5.1, 4.8 |
| Output time constant, cmp_p (ps) | scratch step deck | 334 | | 366 to 378 | | 302 |
| Output time constant, cmp_n (ps) | scratch step deck | 279 to 306 | | 318 to 349 | | 248 to 271 |
| Slowest decision at 1 mV (ns) | scratch decision deck | 0.75 | 1.18 | 1.17 | 0.49 | 0.58 |
| Largest memory of the previous sample (mV) | scratch decision deck | 0.017 | 0.061 | 0.027 | 0.017 | 0.046 |

The whole converter draws 1.864 mW at tt (`power`, schematic), against 1.90 mW in the first
cut, because the bias currents are unchanged. A scratch run of the clock generator with all
fifteen slices on separate supplies, inputs held 10 mV above the taps, gave 833 uW for the slices
and 243 uW for the clock generator at tt.

The step deck holds the latch in reset and steps one input by 2 mV. Its time constant is the time
to 63 % of the final output. At ss_cold the PMOS slice at 0.5625 V has lost part of its tail
current to the headroom, so its gain falls to 2.9 there.

The decision deck puts each slice alone on a 1.5 pF cap_cmim hold node driven through 50 ohm,
with its tap behind four rppd segments, and clocks it from a bench clock through a kit inverter,
the clock edge delayed behind the input's settling by the clock generator's own delay at that
corner. It finds the trip point by bisection after a previous sample 10 mV above and after one
10 mV below, prints half the difference as the memory, and then decides 1 mV from each trip
point with the latch holding the opposite result. It covers cmp_p at 0.3375, 0.525 and 0.5625 V
and cmp_n at 0.6 and 0.8625 V. Its memory is the slice's own, without the hold node's residue.
Every case decided right at every corner. The bisection resolves 0.005 mV.

## Open points

- The halved latch pairs slowed the PMOS slices. At ss_hot a decision at 1 mV ends 1.18 ns after
  its clock, which comes 0.81 ns after the hold edge, so it ends only just before the next track
  phase starts to move vh. The decision deck does not move the input during that decision.
- The decision deck is not `cmp_decide`. That bench has yet to be run on these cells.
- The preamplifier's lag is not a linear filter for a full-scale slope. On the `cmp_skew` ramp the
  preamplifier output is still tens of millivolts from its final value at the latch clock,
  because it recovers from saturation. The delay that `cmp_skew` prints (about -250 ps at tt)
  holds this recovery and the track-and-hold's own lag together, and it will change with the
  slope. Only the full-scale slope was run.
