# PMOS and NMOS groups sampling at different instants

## Cause

In the first cut `clkgen` took cmpp from del_2 and cmpn from del_3, one stage later, and cmpn
carries heavier slices. With the first cut's clock generator and the new preamplifiers, a scratch
run with all fifteen slices as load put cmpn 47 ps behind cmpp at tt and 73 ps at ss_hot.

Matching the clocks was not enough. With equal loads (80 um rppd in both cells) and clocks within
6 ps, `cmp_skew` at tt (schematic) gave a PMOS sampling delay of -248 ps and an NMOS one of -261 ps
against the hold edge, so the PMOS group sampled 12.5 ps later. The PMOS latch is slower to leave
its integration phase (its outputs reach a quarter of the swing 123 ps after its clock, the NMOS
latch's 70 ps after), so it keeps integrating the preamplifier's last settling for longer.

## Fix

- Both comparator clocks split at del_2 and pass three stages each. cmpp goes through an always-on
  pass gate and two inverters, cmpn through three inverters. A weak cross-coupled inverter pair
  ties cmpp_mid to del_3, and a 1x inverter on cmpp matches the encoder clock's inverter on cmpn.
  The clock edges then lie within 2 to 7 ps of each other at every corner.
- Two inverter stages at L = 0.5 um put the clocks about 0.53 ns behind the hold edge at tt
  (0.36 ns at ff_cold, 0.81 ns at ss_hot), so the preamplifiers have settled when the latches
  start. enc_clk moves later by about 0.34 ns at tt and 0.5 ns at ss_hot. By the timing in
  Whole-converter benches: code read one sample late, the read time at 2.75 periods still falls
  inside each code's output cycle, but `ramp`, `ramp400` and `startup` have not been rerun.
- The PMOS loads are 86 um instead of 80 um. The longer time constant moves the PMOS group's
  sampling instant earlier by about 2 ps per micrometre of load (90 um gave a skew of -5.9 ps).

`cmp_skew` (schematic, no mismatch) then gives the figures below, with the halved latch pairs of
the note Latch pair kicking through the high-impedance preamplifier outputs. Run times are
single-thread CPU seconds while one other simulation ran beside it. The search stops once every
step is below 0.1 mV, so the time varies with the corner.

| Corner | delay_p_ps | delay_n_ps | skew_ps | Run time (s) |
|---|---|---|---|---|
| tt | -250.3 | -251.6 | 1.23 | 68 |
| ss_hot | -356.1 | -356.1 | -0.01 | 45 |
| ss_cold | -257.3 | -255.2 | -2.06 | 106 |
| ff_cold | -240.5 | -240.2 | -0.27 | 105 |
| ff_hot | -254.0 | -252.6 | -1.41 | 79 |

## Bench note

`cmp_skew` finds each trip point by the secant method on the latch's output difference read a
fixed time after its clock (twice the time that the common mode of oa and ob takes to move a
quarter of the supply). A decision-based bisection of the same cases at tt (80 um loads in both cells, first-cut latch
pairs) gave delays of -248.2
and -260.6 ps and a skew of 12.42 ps, where the secant search gave -248.5, -261.0 and 12.55 ps.
Reading at a quarter of the swing instead gave a skew 3.6 ps off, and the first start points
(at the tap) left the ramp searches unsettled after four runs at ff_cold and ff_hot. The
searches now start 2 mV (held) and 20 mV (ramp) above the tap and take up to five runs, because
ss_cold still needed a fifth.

## After the faster PMOS latch

With the PMOS slice of the note PMOS slices too slow at ss on the drawn core, the model's block
runs gave delay_p - delay_n of -46 and -41 ps at tt and -66 and -60 ps at ss_cold (seeds 1 and 2,
extracted core, signoff run of revision f3c60d4). Part of this came from the decide bench and the
rest from the slices.

### Clock pins in the decide bench

`benches/model/decide.sp` stood in for the eleven slices outside the core with 50 fF on cmpp and
100 fF on cmpn. The gate areas in `build/netlist/cmp_p.spice` and `cmp_n.spice` (tail and resets at
L = 0.13 um, 9.2 um and 8 um wide) would now ask for about 18 fF and 17 fF a slice. We matched the
caps against clkgen driving the real `cmp_p_wired` and `cmp_n_wired` instead, on the delay to the
sampling edge (schematic, no mismatch, every corner). At tt five PMOS slices act as 56 fF and six
NMOS slices as 66 fF. The old caps held cmpn 11 ps late against cmpp in the decide runs at tt, while
the front-end run of the whole converter has the two clocks within 2 ps.

With 56 fF and 66 fF and clkgen unchanged, `signoff sim signoff/dauflash.toml model --corner
tt,ss_hot,ss_cold,ff_cold,ff_hot --samples 2 -j 2` (extracted core) gives the skew below.

| Corner | seed 1 (ps) | seed 2 (ps) |
|---|---|---|
| tt | -42.0 | -36.3 |
| ss_hot | -42.6 | -38.5 |
| ss_cold | -60.5 | -54.3 |
| ff_cold | -43.8 | -37.6 |
| ff_hot | -39.2 | -33.3 |

The decide runs draw their own clkgen mismatch, apart from the front-end run's. Their cmpp - cmpn
differs between the two seeds by 8 ps at tt and 13 ps at ss_cold, where the front-end run's differs
by under 1 ps. This gives about half of the 4 to 6 ps between the seeds.

### The PMOS group's own lag

Each group's lag behind the held input moves with its own clock by only 0.38 ps per ps at tt,
about 0.2 at ss and 0.45 at ff, because the preamplifier outputs have nearly settled when the latches
start. At tt the PMOS lag is 169 ps and the NMOS lag 127 ps at the same sensitivity. Read as
first-order settling, the PMOS preamplifier outputs settle with about 450 ps and the NMOS ones with
about 340 ps. The PMOS outputs now carry the 4 um latch pair (1 um before), so we take the longer
time constant as the cause rather than the faster latch. We have not measured the preamplifier time
constants directly. A delay on cmpp must then be two to five times the skew it removes.

### What we tried in clkgen

Runs of the front-end, trip and decide decks of `scripts/model_params.tcl` with clkgen edited in
the netlist (seed 1, extracted core, the caps above):

- A 1 um pull-up in the cmpp pre-driver (a gate delay of 92 ps at tt) gave -8 ps at tt, -11 at
  ss_hot, -25 at ss_cold, -12 at ff_cold and -10 at ff_hot. A gate delay grows as much at ss_hot as
  at ss_cold, but by the first-order reading above ss_cold needs about 40 % more.
- A weak pull-down on cmpp (MN_cmpp 1.6 um) slows the sampling edge and follows ss_cold: +2 ps at
  tt, -6 at ss_cold, -5 at ff_cold and -4 at ff_hot. At ss_hot the trip search stopped, because
  the PMOS latches had not resolved 1 ns after their clock.
- MN_tg removed and MN_cmpp 2.3 um, in the full `model` run at all corners: +2.5 and +9.7 ps at
  tt, +3.8 and +11.4 at ss_hot, -5.8 and +3.1 at ss_cold, -4.2 and +3.3 at ff_cold, and -3.8 at
  ff_hot with seed 1. Seed 2 at ff_hot stopped in the decide run, where slice 7 decided a 1 mV test
  the wrong way. Its trip point there lay 1.7 mV from the trip search's, against at most 1.3 mV
  before. The trip search's cmpp carries nine PMOS slices and falls slower still, so the two
  benches see different edges. MN_cmpp 2.5 um failed the same way.

The last one moved cmpp later by 124 ps at tt, 207 to 213 ps at ss and 79 to 86 ps at ff, and
enc_clk earlier by 11 to 28 ps (front-end runs). `encoder_clocks` then gives a latest comparator
input delay in `flow/encoder/encoder.sdc` of 3.49 ns at ff_cold against 3.40 ns. If the worst
setup path starts at t, that takes 0.09 ns of the encoder's 0.10 ns of slack (the flow was not
rerun). On the weak pull-down, cmpp - cmpn in the decide runs differed by up to 33 ps between the
seeds at ss. `cmp_decide` at ss_hot gave 1.29 and 1.30 ns on the PMOS slices and 1.41 ns worst
(extracted), and the PMOS memory there fell to 0.58 to 0.75 mV. All the candidates drew 254 to
263 uW from clkgen's supply at tt, against 259 uW (schematic clkgen driving fifteen wired slices).

We kept clkgen as it was. No candidate met the budget at every corner and seed without stopping a
model run, and the one that came closest costs most of the encoder's setup slack.

### Still open

A slice change at the PMOS preamplifier outputs (their load or the latch pair's gate load) would act
at the cause. We have not tried one. The group skew stays in `signoff/pending`.
