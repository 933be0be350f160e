Residue gain measurement with the negative run missing

v1 a 0 1
r1 a 0 1k

.control
op
let ladder_pos = 0.49
let ladder_neg = 0.41
let pos_before = 0.2
let pos_after = 0.04
.endc
.include ../../benches/measure_stf2.inc
.end
