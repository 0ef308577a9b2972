# cmp_decide: operating point with the SR latches set at ss_cold

## Cause

The single-harness `cmp_decide` sets every SR latch with `.ic`. At ss_cold (schematic), with
slice 9 moved to 0.8625 V, the operating point failed through every gmin and source stepping
method and the transient fallback, so the case had no data. Before the boost capacitor has been
charged in hold, the switch gate sits at vdd, and with 0.87 V on its source the switch hardly
conducts at -40 C. vh is then held only by leakage, and the set latches made the solve fail.
Without `.ic` the same point converged, with vh at 0.81 V.

## Fix

The deck sets `.option rshunt=1e12`, as the five-harness version did. With it the operating point
converges at every case and corner run. The shunt draws a few pA at most at any node. The track
after the first sample, once the boost capacitor has been charged, brings vh to the input before
any figure is read.
