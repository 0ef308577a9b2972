# Whole-converter benches: solver and integration method

## Cause

The clean-clone CI run of revision 2ad380a took 2384 s on eight cores and 181 CPU-minutes, over
our 30 minutes and 180 CPU-minutes. `agree` ends the sign-off. Its row comes after those of every
other converter bench, so it starts only once nearly all of them have run, and its own 128-sample
transistor run took 1258 s in the clean-clone run of revision a0aefea.

An 8-sample copy of the `ramp` deck at tt (extracted core, `rusage all`) showed where the time of
a whole-converter run goes. It took 21234 Newton iterations for 6787 accepted time points, and of
134 s of analysis 93 s went into loading the matrix (the PSP device models) and 30 s into
factoring it with the sparse solver. The time points sit close to the 10 ps largest step, and
Gear integration rejected 497 of them.

## Fix

- The configuration names the KLU solver. On the same deck it factors the matrix in 4.2 s instead
  of 30 s, with the same time points and the same codes.
- `ramp`, `ramp400` and `agree` integrate with the trapezoidal rule at a 20 ps largest step. On the
  8-sample deck this took 14665 iterations instead of 21194 (KLU in both), with the same codes.
  A 20 ps step with Gear took 18868 iterations, because Gear rejected 1262 time points there.
- `agree` runs the model's block runs in a second process beside its transistor run, so they no
  longer add to the sign-off's longest run.
- `startup` keeps Gear integration, because it starts every node at 0 V with `uic`. `power` keeps
  its own step and tolerance. `benches/model/noise.sp` names the sparse solver, because ngspice
  runs no `.noise` under KLU.
- `ramp`, `ramp400` and `th_settle` name the sparse solver as well. In the sign-off run
  of revision 32ae2ad, KLU missed their operating point at tt: gmin and source stepping failed and
  ngspice took its transient fallback, which signoff notes because a latch may then start
  undecided. The sparse solver finds it by source stepping. KLU stays for the decision, kick,
  offset, power and model block runs, whose operating points it finds.

`ramp` on the full 64-sample record (`signoff sim signoff/dauflash.toml ramp`, extracted core, run
side by side with the unchanged tree on the shared machine) gave the same code at every sample at
ss_cold and ff_cold, in 227 and 267 CPU-seconds against 485 and 619 s.
`agree` at tt (`signoff sim signoff/dauflash.toml agree --corner tt`, same machine, revision
2ad380a with these changes) gave 24.367 dB on transistors and a delta of 0.461 dB, as in the
sign-off run of revision f3c60d4, in 609 s of wall time and 737 CPU-seconds for both processes.
Both runs used KLU. With the sparse solver back in these decks, the factor time of the 8-sample
deck suggests they take about a fifth longer. The README's run-time table has the clean-clone run.

The clean-clone CI run of revision 09fc141 then took 1616 s on eight cores and 138 CPU-minutes.
Its `agree` run took 668 s and its longest `ramp` run 394 s, within their time-outs of 25 and 16
minutes.

With the sparse solver `agree` took 639 s in the clean-clone run of revision 18326a0, over our
10 minutes a run. It went back to KLU. Its operating point at tt then comes from ngspice's
transient fallback, but four warm-up periods set every latch before the first counted sample.
The 128 transistor codes of the sign-off run of revision 32ae2ad (KLU, 389 s) and of that
clean-clone run (sparse) are the same, at 24.732 dB.
