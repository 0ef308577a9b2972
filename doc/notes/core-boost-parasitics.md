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

## Open

The project's `th_settle`, with this core extracted, its eleven other slices from the schematic
and its 60 fF for their share of the vh trunk, gives 8.2 mV at tt, 19.8 mV at ss_hot, 19.0 mV at
ss_cold, 8.2 mV at ff_cold and 8.1 mV at ff_hot (one run per corner, no mismatch). The two slow
corners miss the 18.75 mV limit. Dropping every parasitic capacitor of gate, pgate, top and bot
from the core's own bench at ss_hot takes it from 15.5 mV to 10.7 mV (hand run of the extracted
deck). The largest pieces left are bot to vss (12.6 fF, which includes Cb's bottom plate) and top
to vss (7.3 fF, which includes the boosted n-well), so we expect the remaining margin to come from
the boost loop's sizing (Mpon against Mpoff, as the note on the falling step says) rather than
from more wiring changes.
