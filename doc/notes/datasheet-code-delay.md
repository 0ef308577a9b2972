# Datasheet: delay of the code on d

## Cause

The datasheet gave the code on d as appearing 0.5 to 1.1 ns after the rising edge of clk, which is
the encoder clock's own instant one period earlier. The flip-flops' clock-to-output and the output
cells come on top of it. The whole-converter benches run the encoder in d_cosim, whose d follows
enc_clk after about 0.1 ns (`delay=100p` in `spice/encoder_cosim.spice`), so they could not show
the difference. A run outside the committed benches, of the analog top with the encoder as its kit
cells on transistors put d later than the stated window at tt and at both slow corners.

## Fix

The datasheet's Timing section now gives the bound that the routed encoder is built to: d no later
than 2.0 ns after the rising edge of clk (`set_output_delay -max` in `flow/encoder/encoder.sdc`),
met at the slow and fast Liberty corners in the sign-off run of revision 32ae2ad. The end of the
window is bounded by the earliest encoder clock, because d changes only after it.
