* Known residue steps for the core measurement, D1 = 0.1616 and 0.1552
.include ../../benches/measure_core.inc
.param tpos_before=1u tpos_after=2u tneg_before=3u tneg_after=4u
.param before=0.2 d1p=0.1616 d1n=0.1552

* residue +before, less d1p, then -before, plus d1n
vp topp 0 pwl(0 {0.45+before/2} 1.5u {0.45+before/2} 1.6u {0.45+(before-d1p)/2}
+ 2.5u {0.45+(before-d1p)/2} 2.6u {0.45-before/2} 3.5u {0.45-before/2} 3.6u {0.45+(d1n-before)/2})
vn topn 0 pwl(0 {0.45-before/2} 1.5u {0.45-before/2} 1.6u {0.45-(before-d1p)/2}
+ 2.5u {0.45-(before-d1p)/2} 2.6u {0.45+before/2} 3.5u {0.45+before/2} 3.6u {0.45-(d1n-before)/2})
rp topp 0 1meg
rn topn 0 1meg

.tran 10n 4.5u
.control
set num_threads=1
.endc
.end
