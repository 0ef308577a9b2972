# Model testbench: clock period of 1.5 periods

## Cause

The first tone run of the model (hand-made typical parameters) gave -8.4 dB, with most codes
repeated in pairs. The testbench's clock waited a whole period low and then half a period high,
so clk ran at 6 ns and the reads at 4 ns spacing met the same code twice.

## Fix

The clock starts low for one period and then toggles every half period. The same run gave
24.8 dB, and the ideal parameter set of `tests/unit/model.test` gives the ideal quantizer's 26.00 dB.
