# Core layout: boost loop and vh wiring

## Cause

The first drawn core gave 108.5 mV of settling error at ss_cold and 54.4 mV at ss_hot
(`core_settle`, extracted), against 9.3 mV for the same bench on the schematic at ss_cold. The
voltage across Cb fell from 0.95 V to 0.74 V during track (hand run of the extracted deck at
ss_cold), so the switch gate reached only 1.60 V instead of 1.87 V.

- Every pin left on a stub to a track in channel order and met its net on a riser at the far end
  of the rows. The boost devices sat away from the risers and Cb sat above the four quarters of
  Ch, so the boost loop's small nodes picked up 26 fF on gate, 20 fF on pgate and about 30 fF
  each on top and bot. Dropping the parasitic capacitors of th's inner nets from that deck
  brought the error back to 16.6 mV, and dropping only those of gate or of pgate brought it to
  20.6 mV or 22.6 mV. This fits the ratio fight between Mpon and Mpoff that the note on the
  falling step describes: a slow pgate turns Mpass on late, and Mpoff can then bleed Cb into
  bot during track. We did not probe the device currents.
- vh carried 218 fF of wiring: a 1 um metal5 trunk between two vss buses, and in each slice its
  track and riser ran next to the tap input's (16 fF from vh to each tap) and to vdd.

## Fix

- Rows end at the risers, with the boost devices and each slice's preamplifier pair at that
  end, and Cb is the cap nearest the th rows.
- Each channel half orders its tracks so that the sensitive nets lie nearest their pins (gate,
  pgate, vh, vin, top and bot in th, the held input in a slice), and risers follow the same
  order. Tracks and risers in th are at twice the pitch, and gate, pgate, both comparator inputs
  and the clocks get an empty slot on each side.
- The fingers of one device share one gate contact through a poly bar.
- The vh trunk is 0.4 um wide with an empty slot on each side, and the n-wells and tap strips
  cover only the devices.
- Ch is two caps of 30 um by 16.54 um instead of four quarters, and the ladder section's
  decoupling caps are 30 um by 10.8 um, which shortens the cap columns and the risers beside them.

This brought gate to 10.6 fF, pgate to 9.3 fF and vh to 70 fF, with under 0.7 fF from vh to each
tap. The error is now 15.0 mV at ss_cold and 15.5 mV at ss_hot (`core_settle`, extracted, all
five corners in the core's sign-off run). The boost loop stays sensitive to a few fF on pgate,
gate, top or bot, so any later redraw of th must be checked at the slow corners on the extracted
netlist.

## Settling with the whole hold-node load

The project's `th_settle`, with this core extracted, its eleven other slices from the schematic
and 60 fF for their share of the vh trunk, then gave 8.2 mV at tt, 19.8 mV at ss_hot, 19.0 mV at
ss_cold, 8.2 mV at ff_cold and 8.1 mV at ff_hot (one run per corner, no mismatch), so the two slow
corners missed the 18.75 mV limit. The falling step was the one that missed. A hand run of the
extracted deck at ss_hot showed the gate boosted about 0.45 ns after trk rose, and vh then decayed
with a time constant near 0.4 ns, set by the switch.

We varied the extracted deck at ss_hot one device at a time (falling-step error):

| Change | Error (mV) |
|---|---|
| none | 19.8 |
| Mpon 2 um | 17.5 |
| Mpon 3 um | 17.3 |
| Mpon 2 um, Mpass 6 um | 24.4 |
| Mpon 2 um, Mpoff 0.4 um | 18.1 |
| Mpon 2 um, Cb 25 um | 16.9 |
| Msw 12 um | 13.2 |
| Msw 12 um, Mpon 2 um | 11.9 |

The switch width is the lever. `th` now has a 12 um switch and a 2 um Mpon, and Cped grew with the
switch from 3.2 um to 3.5 um on a side. With the core redrawn from these sizes, th_settle gives
12.3 mV at ss_hot and 11.7 mV at ss_cold (extracted core, `signoff sim` at each corner). The
pedestal grows with the switch, so it is checked with `ped_kick` on the extracted core.
