# Whole-converter benches: run time at reltol 1e-4

## Cause

With the drawn core extracted, one period of the whole converter took about 12 s of CPU time at tt,
and `ramp` at the five corners took 4853 CPU-seconds in the clean-clone run of revision 7e058dd,
a fifth of the whole CI run. Every bench inherited `reltol=1e-4` from the configuration, which the
hold-node and decision benches need for their millivolt figures. `ramp`, `ramp400`, `startup` and
`agree` judge only output codes.

## Fix

These four benches set `.option reltol=1e-3` after the configuration's options. On an 8-sample
ramp at tt the codes were identical at both tolerances and the analysis took 86 s against 145 s
(9799 against 6811 accepted time points). The 64-sample `ramp` at the five corners, extracted,
gave 16 codes and no decrease at every corner in 372 to 507 s a corner, 2145 s in all (`signoff
sim signoff/dauflash.toml ramp`, five corners). `startup` at tt took 86 s and gave 2 cycles.

`power` keeps the tighter tolerance, because it gained little: 624 s against 683 s at tt, with
2.0283 mW against 2.0277 mW.
