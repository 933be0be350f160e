STF2 measurement with a threshold bracketed over 0.8 mV

* x2 decided below at -40.4 mV and above at -39.6 mV, so its threshold is not pinned within 0.5 mV.
v1 a 0 1
r1 a 0 1k

.control
op
let ladder_pos = 0.47
let ladder_neg = 0.43
let lo2 = -0.0404
let hi2 = -0.0396
let lo4 = 0.0398
let hi4 = 0.0402
let d1_pos = 0.16
let d1_neg = 0.16
.endc
.include ../../benches/measure_stf2.inc
.end
