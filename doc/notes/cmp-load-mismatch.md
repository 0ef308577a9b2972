# Preamplifier load mismatch

## Cause

With 0.5 um wide rppd loads and a 1u x 0.13u latch pair, `offset_p` at tt (schematic, five
samples) gave an offset sigma of 12.3 mV. Rerunning one sample with the resistor mismatch turned
off moved its offset from 19.5 mV to -9.2 mV, and a 4u x 0.3u latch pair moved it to 4.8 mV. The
preamplifier's gain is only about 1, so both the load mismatch and the latch's own offset reach
the input almost undivided.

## Fix

We widened the loads to 1 um at the same resistance and grew the latch pair to 2u x 0.2u. That
brought the sigma to 8.5 mV, still above the limit. The larger latch pair slows the
preamplifier's output, so it cannot grow much further. Two more steps closed it.

- The latch's cross-coupled devices were minimum-sized and their mismatch reaches the input with
  little gain in front. Growing them (PMOS slice to 2u x 0.2u and 1.2u x 0.3u) brought five
  samples to about 5.9 mV.
- We raised the preamplifier current by half and shortened the loads to keep the output level,
  which raises the gain to about 1.3. `offset_p` at tt then gave 5.3 mV over five samples.
