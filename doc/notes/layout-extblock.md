# Layout: rppd without EXTBlock

## Cause

Magic writes rppd resistors without EXTBlock (111/0), so signoff's LVS found no resistor at the
PolyRes marker of the first `cmp_p` layout.

## Fix

`layout/extblock.py` runs on the GDS that Magic writes. In each cell it takes the poly and PolyRes
shapes that touch a resistor, grows them by 0.18 um, as the kit's PCell does, and adds the result
on 111/0. LVS then matched, and the kit's DRC deck raised no EXTBlock rule.
