* ramp400: whole converter at 400 MS/s, full-scale ramp 0.25 to 0.95 V, codes seen and monotonicity
.param period=2.5n
.include include/ramp_body.spice
.end
