# th_settle: operating point with a weak boost charger

## Cause

With the planted weak-Mchg fault (Mchg at 0.6 um), `th_settle` at ss_cold found no operating
point. Gmin and source stepping failed, the transient fallback stopped with "timestep too small",
and the run gave no value, so the sign-off's fault check at the clean-clone CI run counted the
fault as not caught. The boost capacitor's plates are held only by off devices in the operating
point, and a weaker charger leaves them closer to floating. The clean circuit converged only
through dynamic gmin stepping.

## Fix

The deck sets `.option rshunt=1e12`, as the other hold-node benches do. The clean figures did
not move (worst 15.78 mV at ss_hot, extracted core, `signoff sim signoff/dauflash.toml th_settle`
at the five corners). On the faulted copy every corner now gives a value, and ss_cold (539 mV)
and ss_hot (206 mV) miss the row, so the fault is caught.
