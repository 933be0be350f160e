C_V1 overlap, the second judged clock overlaps on both edges

* CLK high for 1.8 us from 1.0005 us every 4 us
vclk clk 0 pulse(0 1.8 1u 1n 1n 1.799u 4u)

* neutral and drive gates in parts of VDD, each crossing 0.1 at the listed times
vneutral n 0 pwl(0.0000n 1 1299.6000n 1 1300.6000n 0 2703.4000n 0 2704.4000n 1 5299.6000n 1 5300.6000n 0 6703.4000n 0 6704.4000n 1 9302.6000n 1 9303.6000n 0 10699.4000n 0 10700.4000n 1)
vdrive d 0 pwl(0.0000n 0 1302.4000n 0 1303.4000n 1 2699.6000n 1 2700.6000n 0 5302.4000n 0 5303.4000n 1 6699.6000n 1 6700.6000n 0 9302.4000n 0 9303.4000n 1 10699.6000n 1 10700.6000n 0)

.control
tran 1n 12u 0 1n
let vsup = 1.8
let nclk = 3
let tstop = 12u
let clk = v(clk)
let neutral = v(n)
let drive = v(d)
.endc
.include ../../benches/measure_v1_overlap.inc
.end
