Residue gain measurement, positive step 6.25% low, negative step 2.25% high

* 8 cu of ladder is 2 x (0.49 - 0.41) = 0.16 V
v1 a 0 1
r1 a 0 1k

.control
op
let ladder_pos = 0.49
let ladder_neg = 0.41
let pos_before = 0.2
let pos_after = 0.2 - 0.15
let neg_before = -0.2
let neg_after = -0.2 + 0.1636
.endc
.include ../../benches/measure_stf2.inc
.end
