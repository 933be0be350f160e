STF2 measurement with the thresholds of x2 and x4 swapped

* x4 decides at -40 mV and x2 at +40 mV.
v1 a 0 1
r1 a 0 1k

.control
op
let ladder_pos = 0.47
let ladder_neg = 0.43
let lo2 = 0.0398
let hi2 = 0.0402
let lo4 = -0.0402
let hi4 = -0.0398
let d1_pos = 0.16
let d1_neg = 0.16
.endc
.include ../../benches/measure_stf2.inc
.end
