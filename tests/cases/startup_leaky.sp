Start-up settle rule, start-up device leaking 2 nA

* Bias current in uA as a voltage. The ramp ends at 10 us, the dip runs from 50 to 62 us
* and the run ends at 100 us.
vib ibwave 0 pwl(0 0 9u 0 12u 1.1 22u 1.0 50u 1.0 51u 0 62u 0 72u 1.0 100u 1.0)
vsg sgwave 0 1.05
vgs gswave 0 0.6
vleak leakwave 0 2

.control
set num_threads=1
tran 0.1u 100u
let ib = v(ibwave)*1e-6
let vsg_pb = v(sgwave)
let vgs_nb = v(gswave)
let leak = v(leakwave)*1e-9
let t_ramp = 10u
let t_dip = 50u
let t_back = 62u
let t_end = 100u
let vsg_lo = 1.0
let vsg_hi = 1.1
let vgs_lo = 0.55
let vgs_hi = 0.65
.endc
.include ../../benches/measure_startup.inc
.end
