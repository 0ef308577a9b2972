# Whole-converter benches: code read one sample late

## Cause

The first `startup` run at tt (schematic) read each code a full period after it left the encoder, so
every sample showed the code of the sample before it and no count could be made. The read time had
been placed a quarter period before the end of the third encoder cycle after the hold edge. A code
reaches d about 0.15 ns after the second enc_clk edge that follows its hold edge, and enc_clk rises
about 2.4 ns after the hold edge, so the code of sample k is on d from about (k + 2.15) to
(k + 3.15) periods.

## Fix

`ramp` and `startup` read sample k at (k + 2.75) periods, three quarters into its output cycle,
at both 250 and 400 MS/s. The next `startup` run at tt read the alternating codes in step.
