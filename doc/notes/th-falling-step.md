# th: falling full-scale step at ss_cold

## Cause

With an 8 µm switch the falling step (0.9 V to 0.3 V) left 13.5 mV of error at ss_cold, against
0.3 mV for the rising step (schematic, th_settle at ss_cold). Two effects add up.

- On a falling step the low side of the switch is vin, so the switch sees only the boosted
  Vgs of about 0.97 V. On a rising step the low side is vh, and the gate stands a full step above
  it. The first part of the falling step is therefore slew limited, and the held charge on vh also
  lifts vin by about 60 mV through the 50 ohm source.
- The gate reaches its boosted level about 0.45 ns after the track edge at ss_cold, so the
  settling window is near 1.6 ns rather than 1.8 ns.

## Fix

- The switch is 10 µm, which brings the falling error to 10.3 mV at ss_cold (schematic,
  th_settle).
- The pedestal capacitor grew with the switch, from 2.9 µm to 3.2 µm on a side.

We tried a faster turn-on with a 6 µm Mpass. It broke the boost at the start of track at ss_cold,
because Mpon must win a ratio fight against Mpoff while the larger Mpass gate loads pgate, and the
gate then stayed low for the whole phase. Mpass stays at 4 µm. A faster turn-on needs Mpon and
Mpoff sized together, with a check at ss_cold.
