# agree: transistors below the model on the near-Nyquist tone

## What was seen

The first `agree` run at tt (one 128-sample record, the drawn core extracted with capacitance
and the other cells as schematics, no mismatch) gave 21.96 dB from the transistors. The
transistor run took 1669 s of wall time on the shared machine. No parameter script existed yet, so
the bench stopped before the model.

The model on the hand-made `tests/cases/model_typical.params` gives 24.84 dB on the same tone, so
the two would differ by 2.9 dB against the 1.5 dB the specification allows. This is no agreement
figure, because that file does not come from block runs.

## Cause, as far as it is known

The nine samples that miss the fitted sine by more than 0.75 code all lie at codes 6 to 10, around
the split between the PMOS and the NMOS slices. There the tone's slope is largest (about 0.22 V/ns),
so 10 mV of error is about 45 ps of sampling time. These samples follow steps of 0.5 to 6 codes
from the one before, while the samples near the ends of the range follow steps of up to 15 codes
and none of them misses. So the misses point at the sampling instant rather than at the
preamplifier's recovery after a large step. The drawn core's groups sample 36 ps apart at tt
(`cmp_skew`), and the switch's turn-off instant can also move with the input.

With the hand-made file the model loses 0.26 dB when the PMOS group samples 36 ps before the NMOS
group and 1.6 dB at 100 ps. A fixed delay per group, as in the present parameter file, explains
part of the difference only if the skew on the whole converter is near 100 ps.

## Still open

The model is compared again once `scripts/model_params.tcl` writes the tt parameters. If the
difference stays above 1.5 dB, the sampling instant of each group on the whole converter is
measured against the input level, and the shared parameter file gains a table for it.
