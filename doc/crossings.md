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
| ped_kick | error (mV), nominal (*) | 9 | 1.68 | 3.01 | 2.32 | 3.27 | 2.03 |
| cmp_decide | decision at 1 mV (ns), nominal (*) | 1.5 | 0.99 | 0.86 | 0.85 | 0.85 | 0.86 |
| cmp_decide | memory (mV), nominal (*) | | 0.37 | 0.46 | 0.53 | 0.66 | 0.35 |
| offset_p | sigma of 5 samples (mV) (*) | | 3.06 | 2.64 | 2.54 | 2.51 | 2.70 |
| offset_n | sigma of 5 samples (mV) | | 3.72 | 2.92 | 2.91 | 2.88 | 2.97 |

(*) Rerun at revision f3c60d4, after the PMOS slice gained its push-pull SR latch and wider latch
devices (E3 in the design review), with

    signoff sim benches/crossings.toml cmp_decide --corner ff_hot_low,sf_typ,fs_typ,tt_pass_wcs,tt_pass_bcs --samples 0 -j 1
    signoff sim benches/crossings.toml ped_kick --corner ff_hot_low,sf_typ,fs_typ,tt_pass_wcs,tt_pass_bcs --samples 0 -j 2
    signoff sim benches/crossings.toml offset_p --corner ff_hot_low,sf_typ,fs_typ,tt_pass_wcs,tt_pass_bcs --samples 5 -j 2

The th_settle and offset_n rows are from the earlier run above; th and cmp_n did not change
since, but they were not rerun on the new PMOS slices.

Every block works at every crossing, and every row's figure is inside its limit. Before E3 the
decision time was close to the limit at every crossing (1.33 to 1.43 ns); with the new PMOS
latch it is 0.85 to 0.99 ns. The memory is still above our 0.5 mV budget at fs_typ and
tt_pass_wcs, from the PMOS slices. Five samples give only a rough sigma, and they are the same
five seeds at each crossing. No crossing needed a row of its own.

The slices changed again after these runs: the PMOS slices gained equalisers on the preamplifier
outputs, both slice types narrower bias diodes, and the drawn slices a new row order (E4 in the
design review). The crossings were not rerun on them.
