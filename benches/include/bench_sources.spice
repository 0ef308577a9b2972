* Bench supplies, reference and clock for the whole converter. The deck sets period.

* SUPPLY AND REFERENCE
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 0.2
vrefp_src vrefp_src 0 {vrefp}
rrefp vrefp_src vrefp 10
vrefn_src vrefn_src 0 {vrefn}
rrefn vrefn_src vrefn 10

* CLOCK, 100 PS 10-90 % THROUGH 50 OHM
* The clock starts high, so the operating point is found in track with the comparators in reset.
vclock clock_src 0 pulse({vdd} 0 {period/2} 125p 125p {period/2-125p} {period})
rclock clock_src clk 50

* ENCODER RESET, RELEASED AFTER TWO PERIODS
vreset reset_src 0 pwl(0 0 {2*period+period/4} 0 {2*period+period/4+125p} {vdd})
rreset reset_src rst_n 50
