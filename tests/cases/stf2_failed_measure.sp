STF2 measurement after a failed measure

* No clock gave a positive step, so d1_pos kept its 99 V preset.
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
let d1_pos = 99
let d1_neg = 0.16
.endc
.include ../../benches/measure_stf2.inc
.end
