# Hold switch off at DC near 0.86 V

## Cause

In `cmp_decide` the hold switch first had its gate at vdd. At ss_cold with 0.8625 V on the source
its Vgs is about 0.22 V, so the switch is off even before the hold edge, and the comparator's gate
leakage pulled the held node several millivolts below the source. The bisection then found no
trip point inside its 30 mV range.

## Fix

The bench drives the switch gate to vin + vdd, as the bootstrapped switch does.
