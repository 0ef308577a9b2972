# Slow pole on the preamplifier tail

## Cause

The first PMOS preamplifier had a 12u x 0.3u pair with its n-well on the tail. After a 0.22 V/ns
ramp on one input stopped, its differential output still carried several mV of error 0.4 ns
later. The input ramp moves the tail through the pair's Cgs, and the tail, loaded by the wells
and both gates, settles with about C/(2 gm), which was the slowest pole in the stage.

## Fix

We tied the pair's bodies to vdd and halved the pair to 6u x 0.3u. The error 0.3 ns after the
hold edge fell from about 3.5 mV to 0.3 mV, input-referred (tt, schematic, with a 1u x 0.13u latch
pair). For the NMOS preamplifier we shortened the pair from 0.5 um to 0.4 um and lowered its load,
which brought its error 0.4 ns after hold to 0.17 mV (`cmp_follow`, tt).
