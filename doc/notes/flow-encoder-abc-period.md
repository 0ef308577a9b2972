# encoder_flow: synthesis read a clock period of zero

## Cause

The first `flow/encoder/encoder.sdc` set the period as `set period 4.0` and created both clocks
with `-period $period`. The stock flow does not evaluate the SDC for synthesis. It takes the
period from the first line that reads `set clk_period N` or ` -period N `, and so it took the
text `$period`, wrote 0 into clock_period.txt and ran ABC with `-D 0`.

## Fix

The SDC sets `clk_period` as a plain number on a line of its own, and both clocks use it. The run
now writes 4000 into clock_period.txt. For this encoder ABC wrote the same netlist with either
period (1_2_yosys.v of the hand runs of `scripts/encoder_flow.tcl`, identical), so the routed
slacks did not move (setup 0.101 ns, hold 0.307 ns).
