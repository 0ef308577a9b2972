# Benches: inner nets of the drawn core

## Cause

signoff maps a probe of the drawn core's inner nets, such as `xcore.xslice8.oa`, onto the
extracted netlist's flat names (`xcore.xslice8_oa`) only where the whole name is written in the
deck and the core is instantiated at the top level. `ped_kick` built its probe names at run time
from a list of slice prefixes, and held the core inside a harness subcircuit, so on the extracted
core it stopped with "no such vector as 'spread'". `cmp_decide` built its names the same way, and
`cmp_skew` set initial conditions on `xs1.xcore.xth.top` inside its harnesses, which ngspice
refused.

## Fix

- Every bench writes the inner nets of the core out whole, in lists of complete names.
- `ped_kick` and `cmp_skew` place each core at the top level beside its harness, and the harness
  takes the core's nets as ports.
- `ped_kick` and `cmp_skew` carry the 1 Tohm node shunt that `cmp_decide` already had, because the
  drawn core's operating point failed at ss_cold with timestep too small.
- `startup` printed the boost capacitor's voltage from `xadc.xcore.xth.top`, two levels down, which
  signoff does not map either. The instances of `dauflash_analog` now lie in
  `spice/dauflash_analog_body.spice`, which the subcircuit includes, and `startup` includes the same
  file at its top level, so the core is a top-level instance there.
