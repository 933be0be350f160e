STF2 measurement, positive step 6.25% low, negative step 2.25% high

* Thresholds at -40 and +40 mV, so four spacings are 0.16 V.
v1 a 0 1
r1 a 0 1k

.control
op
let ladder_pos = 0.47
let ladder_neg = 0.43
let lo2 = -0.0402
let hi2 = -0.0398
let lo4 = 0.0398
let hi4 = 0.0402
let d1_pos = 0.15
let d1_neg = 0.1636
.endc
.include ../../benches/measure_stf2.inc
.end
