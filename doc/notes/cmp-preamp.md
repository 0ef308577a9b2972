# Static preamplifier in front of each comparator slice

Each slice has a static differential preamplifier between its inputs (vh and the ladder tap) and
the StrongARM latch. The latch's kick lands on the preamplifier's outputs, and only the small Cgd
of the preamplifier pair carries it back to vh and the tap, so the kick replicas are gone.

- `cmp_p` has a PMOS pair with rppd loads to vss. Its outputs sit near 0.12 V, so the PMOS latch
  pair has about 1 V of Vsg at every slice and corner.
- `cmp_n` has an NMOS pair with rppd loads to vdd. Its outputs sit about 0.13 V below vdd.
- The bias is passive. An rppd resistor sets the current of a diode-connected device and the tail
  mirrors it four times. There is no second operating point, so there is no start-up hazard.
- The pair runs in weak inversion and only needs small-signal gain, so it still works at ss_cold
  with the little headroom left across its tail at 0.5625 V.
- The gain is only 1.3 (PMOS) to 1.9 (NMOS), because the output pole has to settle within about
  0.4 ns of the hold edge. The latch's pair and cross-coupled devices are therefore sized for
  offset as well as speed.

## Ports

| Cell | Ports | Thresholds | Evaluates |
|---|---|---|---|
| cmp_p | inp inn clkb q qb vdd vss | 0.3375 to 0.5625 V | while clkb is low |
| cmp_n | inp inn clk q qb vdd vss | 0.6 to 0.8625 V | while clk is high |

q is 1 when inp is above inn at the decision, and q and qb hold through reset.

## Results

These figures are from the first preamplifier cut, before the pair-drain reset and the matched
inverters of *Decision that depends on the previous one*, with `cmp_decide` on single slices. The
figures of the cells as they are now, on the core's slices and with 30 offset samples, are in the
README's results table. All figures are schematic. Window charge is the charge drawn from vh or the tap between the
comparator clock edge and the latch's regeneration.

| Figure | Bench | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Worst decision at 1 mV (ns) | cmp_decide | 0.62 | 1.03 | 1.05 | 0.40 | no figure |
| Largest window charge into vh (fC) | cmp_decide | 0.11 | 0.02 | 0.03 | 0.30 | no figure |
| Largest window charge into the tap (fC) | cmp_decide | 0.10 | 0.01 | 0.02 | 0.29 | no figure |

| Figure | Bench, corner | cmp_p | cmp_n |
|---|---|---|---|
| Static current, bias and preamplifier (uA) | operating point, tt | 31 | 37 |
| Mean supply current over a 4 ns cycle (uA) | cmp_decide, tt | 42 to 45 | 59 to 63 |
| Preamplifier gain | cmp_follow, tt | 1.3 | 1.7 to 1.9 |
| Input-referred error 0.4 ns after hold (mV) | cmp_follow, tt | 0.26 | 0.22 |
| Offset sigma, 5 samples (mV) | offset_p, offset_n, tt | 5.3 | 5.9 |

`ped_kick` at tt gives 3.5 mV of pedestal plus kickback. The largest window excursion on vh is
3.5 mV at every input level, of which 1.3 mV is pedestal.

## Open points

- The 30-sample runs of the current cells give 10.18 mV (PMOS) and 7.75 mV (NMOS) of offset sigma at
  tt, so the five-sample figures above were low. Both rows are open.
- At ff_hot the NMOS slices at 0.6 V and 0.8625 V decide wrongly at 1 mV below their trip point
  when q starts high. The trip point is found with q starting low, so the decision carries more
  than 1 mV of memory of the SR latch's state. It appeared when we grew the latch pair and the
  cross-coupled devices for offset. The first cut (1u x 0.13u latch pair, original cross-coupled
  sizes) decided at ff_hot in 0.32 ns but had about 9 mV of offset sigma.
- The mean supply current is above 40 uA per slice. Fifteen slices draw about 0.98 mW at tt,
  which with the ladder and the clock generator keeps the converter near 1.5 mW.
- The slice current follows the reference, which follows vdd - Vsg. From the energy figures of
  `cmp_decide`, the PMOS slice at 0.3375 V averages about 31 uA at ss_cold and 45 uA at tt.
