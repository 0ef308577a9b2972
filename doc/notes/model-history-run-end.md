# Model block runs: history run ended too early

## Cause

`make linearity` stopped at ss_hot with the second mismatch sample: `model_params.tcl` failed
with "time 2.3614e-08 lies outside the run". The history run of the decide block ended 3.6 ns
into its sixth period, and its last reading is taken at the slice's clock plus the time its latch
needs to grow a twentieth of the supply. At ss_hot with that draw the clock came at 2.87 ns into the
period and the reading at 3.61 ns.

## Fix

The history run ends 5.5 ns into its last period, as the flip run does.
