# Layout: the kit generator's gate contacts

## Cause

The first cuts of the slices, placed with the kit's Magic MOS generator and its gate contacts,
failed the kit's KLayout deck in four ways.

- Fingers 0.3 um wide (the reset devices of `cmp_p`): the gate contact's metal1 stood 0.16 um from
  the drain and source metal1 (M1.b), whose pads were 0.063 um² (M1.d).
- Fingers 0.5 um wide: the gate pad's metal2 stood 0.12 um diagonally from the drain and source
  metal2 (M2.b).
- Two fingers at 0.13 um with separate gate contacts: their metal1 pads stood 0.08 um apart (M1.b).
- Two fingers at 0.5 um with conn_gates: the joining metal2 stood 0.15 um from the drain and
  source metal2 (M2.b).

## Fix

Every MOS is generated with no gate contact (topc 0, botc 0). `layout/core.tcl` carries each
finger's poly 0.25 um below the channel, joins the fingers of one device with a poly bar and puts
one contact (poly, metal1, via1) at the last finger. Fingers under 0.95 um also get their drain
and source metal1 grown upward to the minimum area. The slices, th and the ladder section then
passed DRC alone, and so did the whole core.
