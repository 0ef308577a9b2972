# Model parameters: noise operating point

## Cause

The first noise deck held the track-and-hold in track and took `.noise` at vh. At ss_cold
(extracted core) the DC operating point left the bootstrapped switch off, because the boost
capacitor is open at DC. vh followed the input with a gain of 0.014 at 1 MHz, and the hold node
gave 22 µV where kT/C of about 1.4 pF at -40 °C is near 47 µV.

A second `.noise` in the same ngspice run, after `alter` on the input and an `.ac`, stopped with
"Internal Error: incomplete CKTunsetup()" and exit code 1.

## Fix

- The track-and-hold is held in hold and vh is driven from the 50 ohm source, so the noise on vh
  integrates to kT/C of everything on the hold node, as it does through the switch in track. The
  result is 55 µV at tt and 47 µV at ss_cold.
- Each slice's preamplifier noise has its own ngspice run (slice 7 at 0.5625 V, slice 8 at
  0.6 V), read as the integrated noise across the load resistors over the gain at 1 MHz.
