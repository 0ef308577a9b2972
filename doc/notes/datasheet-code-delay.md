# Datasheet: delay of the code on d

## Cause

The datasheet gave the code on d as appearing 0.5 to 1.1 ns after the rising edge of clk. That is
the encoder clock's instant alone, without the flip-flops' clock-to-output and the output cells.
The whole-converter benches run the encoder in d_cosim, whose d follows enc_clk after about 0.1 ns
(`delay=100p` in `spice/encoder_cosim.spice`), so they could not show the difference. A run
outside the committed benches, of the analog top with the encoder as its kit cells on transistors,
put d later than the stated window at tt and at both slow corners.

## Fix

The Timing section of the datasheet now gives the encoder's output constraint as the latest
instant of d, and the earliest encoder clock as the end of the window.
