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

The nine samples that miss the fitted sine by more than 0.75 code all lie at codes 5 to 10, around
the split between the PMOS and the NMOS slices, and most of them follow a large step from the
previous sample. Near Nyquist every sample follows a large step. This matches the drawn core's
open decision item, where slice 6 decides wrongly 10 mV from its tap right after a sample at vrefn
because its preamplifier is still recovering from saturation. The group skew of the drawn core
(-36 ps at tt in `cmp_skew`) adds about 8 mV at mid-scale on this tone.

With the hand-made file, the model loses only 1.6 dB when the PMOS group samples 80 ps earlier and
gains 0.5 dB with a 5 mV slice memory, so neither parameter of the present file explains the
difference. The parameter file has no term for a recovery that grows with the previous sample's
overdrive.

## Still open

The model is compared again once `scripts/model_params.tcl` writes the tt parameters. If the
difference stays above 1.5 dB, the model needs a recovery term measured on the core, and the shared
parameter file gains a line for it.
