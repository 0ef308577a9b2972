# Threshold against channel length

We swept the channel length of sg13_lv_nmos and sg13_lv_pmos (W = 4 um) from 0.13 to 2 um at the
bias that the comparator input pairs see at the start of evaluation, and read the PSP model's own
threshold (the `vth` operating-point value) at each length. The source sits 20 mV from its rail
(the tail drop), the drain at half supply and the body on its rail. The NMOS gate is at 0.6 V and
the PMOS gate at 0.5625 V, the thresholds of slices 8 and 7.

![Threshold against length](threshold_vs_length.png)

| L (um) | NMOS tt (V) | PMOS tt (V) | NMOS ss_cold (V) | PMOS ss_cold (V) |
|---|---|---|---|---|
| 0.13 | 0.441 | 0.417 | 0.510 | 0.522 |
| 0.3 | 0.319 | 0.381 | 0.405 | 0.457 |
| 0.5 | 0.279 | 0.368 | 0.365 | 0.442 |
| 1.0 | 0.244 | 0.357 | 0.329 | 0.432 |
| 2.0 | 0.222 | 0.351 | 0.304 | 0.426 |

Corners are tt (1.2 V, 27 C) and ss_cold (ss, 1.08 V, -40 C). The figures are schematic-level
model values from `benches/vt_length.sp`. `tclsh scripts/plot_vt_length.tcl`, run from the
repository root, repeats both corners and redraws the plot. It needs gnuplot.

## Input-pair lengths

- The threshold falls steeply up to about 0.3 um and slowly beyond it. Below 0.2 um the PMOS
  threshold at ss_cold is above the 0.4975 V of Vsg that slice 7 has, so the PMOS pair must not
  be minimum length.
- `cmp_p` uses L = 0.3 um. Longer devices gain little threshold and cost width for the same W/L.
- `cmp_n` uses L = 0.5 um, where the NMOS has more than 0.2 V of overdrive at 0.6 V on ss_cold and
  the gate area needed for offset comes at a modest width.

## Overdrive of PMOS slice 7

At ss_cold slice 7 sees Vsg = 1.08 - 0.5625 - 0.02 = 0.4975 V after a 20 mV tail drop. With
|Vtp| = 0.457 V at L = 0.3 um that leaves 41 mV of overdrive, and 55 mV at L = 0.5 um. Both are
above 20 mV, so by this criterion slice 7 keeps a PMOS pair alone.

The transient result does not follow it. In `cmp_decide` at ss_cold the PMOS slice at 0.5625 V
finds no trip point within 1.7 ns of the clock, and the slice at 0.525 V needs 1.98 ns for
-1 mV. The drain nodes of the PMOS pair rise at about 1 V/ns, and the latch's NMOS pair only
regenerates once they pass about 0.5 V, so the decision comes too late even with positive
overdrive. Slice 7, and probably slice 6, needs another input stage, such as the complementary
input of the architecture's sizing notes. That change is outside the leaf cell and is not made
here.
