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
