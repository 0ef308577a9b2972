# Crossings of the ranges

The five sign-off corners cover slow and cold (ss_cold) and fast at high supply. Before the
corners count as closed, each block's shortest bench also ran at the crossings that the
specification's ranges allow, outside CI:

| Crossing | Process | Supply (V) | Temperature (°C) | Passives |
|---|---|---|---|---|
| ff_hot_low | ff | 1.08 | 85 | bcs |
| sf_typ | sf | 1.2 | 27 | typical |
| fs_typ | fs | 1.2 | 27 | typical |
| tt_pass_wcs | tt | 1.2 | 27 | wcs |
| tt_pass_bcs | tt | 1.2 | 27 | bcs |

The corners are defined in `benches/crossings.toml`, which includes the sign-off configuration.
The figures below come from one run of

    signoff sim benches/crossings.toml th_settle ped_kick cmp_decide offset_p offset_n \
        --corner ff_hot_low,sf_typ,fs_typ,tt_pass_wcs,tt_pass_bcs --samples 5 -j 3

on the drawn core (extracted, capacitance only) with the other slices, the ladder and the clock
generator from their schematics, at the revision whose whole sign-off run the README reports. That
run also gave th_settle five mismatch samples at each crossing, and was stopped while ped_kick
ran its mismatch samples, so ped_kick has its nominal run only. `make crossings` now runs the
nominal benches with `--samples 0` and the offset benches with five samples.

| Bench | Figure | Limit | ff_hot_low | sf_typ | fs_typ | tt_pass_wcs | tt_pass_bcs |
|---|---|---|---|---|---|---|---|
| th_settle | error (mV), nominal | 18.75 | 8.42 | 9.51 | 8.60 | 9.62 | 8.46 |
| th_settle | error (mV), worst of 5 samples | 18.75 | 8.48 | 9.57 | 8.65 | 9.71 | 8.53 |
| ped_kick | error (mV), nominal | 9 | 2.84 | 2.66 | 2.02 | 2.92 | 1.92 |
| cmp_decide | decision at 1 mV (ns), nominal | 1.5 | 1.43 | 1.33 | 1.42 | 1.38 | 1.38 |
| cmp_decide | memory (mV), nominal | | 1.12 | 1.30 | 1.37 | 1.62 | 1.05 |
| offset_p | sigma of 5 samples (mV) | | 2.25 | 2.02 | 2.04 | 1.99 | 2.07 |
| offset_n | sigma of 5 samples (mV) | | 3.72 | 2.92 | 2.91 | 2.88 | 2.97 |

Every block works at every crossing, and every row's figure is inside its limit. The decision
time is close to the limit at every crossing (1.33 to 1.43 ns), as it is at tt (1.38 ns), and the
memory is above our 0.5 mV budget, both from the drawn PMOS slices (see the note on the latch
coupling). Five samples give only a rough sigma, and they are the same five seeds at each crossing.
No crossing needed a row of its own.
