STF2 measurement, both thresholds 1 mV high

* Thresholds at -39 and +41 mV: an offset common to both leaves the spacing at 40 mV,
* so a step of 0.17 V is 6.25% high.
v1 a 0 1
r1 a 0 1k

.control
op
let ladder_pos = 0.47
let ladder_neg = 0.43
let lo2 = -0.0392
let hi2 = -0.0388
let lo4 = 0.0408
let hi4 = 0.0412
let d1_pos = 0.17
let d1_neg = 0.16
.endc
.include ../../benches/measure_stf2.inc
.end
