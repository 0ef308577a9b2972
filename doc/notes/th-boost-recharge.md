# th: boost capacitor recharge in hold

## Cause

The first cut of `th` charged Cb through a 2 µm PMOS (Mchg) in series with a 2 µm bottom-plate
pull-down (Mdis). With Cb near 0.7 pF the recharge time constant was about 1.4 ns, so the 2 ns hold
phase left Cb at 1.14 V of 1.2 V. After charge sharing with the gate node the voltage across Cb at
the hold edge was 1.08 V, exactly 0.9 VDD, with no margin for the slow corner (schematic,
th_settle at tt with the stand-in load).

## Fix

- Mchg is 6 µm and Mdis 4 µm, which brings the recharge time constant near 0.5 ns.
- Cb is 22 µm by 22 µm (about 0.73 pF), well above ten times the switch-gate node, because the boosted
  node also carries the n-wells of three PMOS devices.

The voltage across Cb at the hold edge is now 1.12 V at tt (0.94 VDD), 0.98 V at ss_cold (0.90 VDD) and
1.23 V at ff_hot (schematic, th_settle with fifteen comparators on vh).
