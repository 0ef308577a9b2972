* ramp: whole converter at 250 MS/s, full-scale ramp 0.25 to 0.95 V, codes seen and monotonicity
.param period=4n
.include include/ramp_body.spice
.end
