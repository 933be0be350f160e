STF2 measurement, thresholds 6.25% wider than the taps

* Thresholds at -42.5 and +42.5 mV against taps 40 mV apart, so four spacings are 0.17 V
* and a step of 0.159375 V is 6.25% low against them, 0.4% low against the taps.
v1 a 0 1
r1 a 0 1k

.control
op
let ladder_pos = 0.47
let ladder_neg = 0.43
let lo2 = -0.0427
let hi2 = -0.0423
let lo4 = 0.0423
let hi4 = 0.0427
let d1_pos = 0.159375
let d1_neg = 0.159375
.endc
.include ../../benches/measure_stf2.inc
.end
