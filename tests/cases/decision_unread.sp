Repeated decisions, the last comp_sa output read past the end of both runs

* CLK and comparator clocks in parts of VDD
vclk clk 0 pulse(0 1 1u 1n 1n 1.999u 4u)
vckpre ckpre 0 pulse(0 1 1.1u 1n 1n 1.5u 4u)
vcksa cksa 0 pulse(0 1 1.6u 1n 1n 1u 4u)

* run 0
vseppre0 seppre0 0 pwl(0 0 5104.6000n 0 5105.6000n 1 6500.5000n 1 6501.5000n 0 9104.6000n 0 9105.6000n 1 10500.5000n 1 10501.5000n 0)
vsepsa0 sepsa0 0 pwl(0 0 5619.6000n 0 5620.6000n 1 6500.5000n 1 6501.5000n 0 9629.6000n 0 9630.6000n 1 10500.5000n 1 10501.5000n 0)
vqpre0 qpre0 0 pwl(0.0000n 0 5900.5000n 0 5901.5000n 1 9900.5000n 1 9901.5000n 0)
vqsa0 qsa0 0 pwl(0.0000n 0 5900.5000n 0 5901.5000n 1 9900.5000n 1 9901.5000n 0)

* run 1
vseppre1 seppre1 0 pwl(0 0 5104.6000n 0 5105.6000n 1 6500.5000n 1 6501.5000n 0 9104.6000n 0 9105.6000n 1 10500.5000n 1 10501.5000n 0)
vsepsa1 sepsa1 0 pwl(0 0 5619.6000n 0 5620.6000n 1 6500.5000n 1 6501.5000n 0 9629.6000n 0 9630.6000n 1 10500.5000n 1 10501.5000n 0)
vqpre1 qpre1 0 pwl(0.0000n 0 5900.5000n 0 5901.5000n 1 9900.5000n 1 9901.5000n 0)
vqsa1 qsa1 0 pwl(0.0000n 0 5900.5000n 0 5901.5000n 1 9900.5000n 1 9901.5000n 0)

.control
setplot const
let runs = 0
let nruns = 2
let ncycles = 2
let first_cycle = 2
let tstop = 10.3u
let complete = 1
let expected = vector(4)
let decisions = vector(8)
let delays = vector(8)
let expected[0] = 1
let expected[1] = 1
let expected[2] = -1
let expected[3] = -1
tran 1n 10.3u 0 1n
let clock = v(clk)
let ckpre = v(ckpre)
let cksa = v(cksa)
let seppre = v(seppre0)
let sepsa = v(sepsa0)
let qpre = v(qpre0)
let qsa = v(qsa0)
.endc
.include ../../benches/measure_decision.inc
.control
reset
tran 1n 10.3u 0 1n
let clock = v(clk)
let ckpre = v(ckpre)
let cksa = v(cksa)
let seppre = v(seppre1)
let sepsa = v(sepsa1)
let qpre = v(qpre1)
let qsa = v(qsa1)
.endc
.include ../../benches/measure_decision.inc
.end
