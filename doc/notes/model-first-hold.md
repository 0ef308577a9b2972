# Model parameters: first hold and the tracked reading

## Cause

The front-end run of `scripts/model_params.tcl` (extracted core, tt, no mismatch) first read the
pedestal at 0.3 V from the first hold after the operating point, with the boost capacitor charged
by `.ic`. It gave -4.32 mV there, where the same level one period later gave -0.98 mV, so the first
hold is no valid sample even with a charged boost capacitor. `ped_kick` skips it for the same
reason.

The tracked value was first read at the 90 % point of the switch gate's fall, as `th_settle` reads
its error. On the rising full-scale step at tt, vh stood 2.4 mV below the input just before the
hold edge and 5.8 mV above it at that point, because trk_b rises about 30 ps before the gate
starts to fall and the pedestal capacitor lifts vh while the switch still conducts. The fit of the
time constant then met an error that changes sign.

Reading it where trk_b passes a tenth of the supply was still too late. vh had already risen by
1.4 to 1.6 mV from its level at the bench clock's falling edge at tt and ff_hot, so that reading
left part of the pedestal out (ff_hot at 0.9 V: -5.39 mV against -4.15 mV from the clock edge,
where `ped_kick` gave 4.12 mV as its worst figure).

## Fix

- The run repeats its first level, and the pedestal at 0.3 V comes from the second period.
- The tracked value is read where the bench clock starts to fall, as `ped_kick` reads it. What is
  left of a step there decays on to the hold edge (trk_b at half the supply) with the fitted time
  constant before it is taken as tracked, and the remembered fraction is taken at the hold edge
  the same way. The pedestal at the later levels, which follow steps of up to 150 mV, is taken
  against that value.
