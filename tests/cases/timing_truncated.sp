Decision margin of a run that stopped short

* CLK high for 1.8 us from 1.0005 us every 4 us
vclk clk 0 pulse(0 1.8 1u 1n 1n 1.799u 4u)

* eight comparators decide 0.3 us after each rise, comparator 5 as listed
v0 s0 0 pwl(0 0 1299.6000n 0 1300.6000n 1 2300.5000n 1 2301.5000n 0 5299.6000n 0 5300.6000n 1 6300.5000n 1 6301.5000n 0 9299.6000n 0 9300.6000n 1 10300.5000n 1 10301.5000n 0 13299.6000n 0 13300.6000n 1 14300.5000n 1 14301.5000n 0)
v1 s1 0 pwl(0 0 1299.6000n 0 1300.6000n 1 2300.5000n 1 2301.5000n 0 5299.6000n 0 5300.6000n 1 6300.5000n 1 6301.5000n 0 9299.6000n 0 9300.6000n 1 10300.5000n 1 10301.5000n 0 13299.6000n 0 13300.6000n 1 14300.5000n 1 14301.5000n 0)
v2 s2 0 pwl(0 0 1299.6000n 0 1300.6000n 1 2300.5000n 1 2301.5000n 0 5299.6000n 0 5300.6000n 1 6300.5000n 1 6301.5000n 0 9299.6000n 0 9300.6000n 1 10300.5000n 1 10301.5000n 0 13299.6000n 0 13300.6000n 1 14300.5000n 1 14301.5000n 0)
v3 s3 0 pwl(0 0 1299.6000n 0 1300.6000n 1 2300.5000n 1 2301.5000n 0 5299.6000n 0 5300.6000n 1 6300.5000n 1 6301.5000n 0 9299.6000n 0 9300.6000n 1 10300.5000n 1 10301.5000n 0 13299.6000n 0 13300.6000n 1 14300.5000n 1 14301.5000n 0)
v4 s4 0 pwl(0 0 1299.6000n 0 1300.6000n 1 2300.5000n 1 2301.5000n 0 5299.6000n 0 5300.6000n 1 6300.5000n 1 6301.5000n 0 9299.6000n 0 9300.6000n 1 10300.5000n 1 10301.5000n 0 13299.6000n 0 13300.6000n 1 14300.5000n 1 14301.5000n 0)
v5 s5 0 pwl(0 0 1299.6000n 0 1300.6000n 1 2300.5000n 1 2301.5000n 0 5599.6000n 0 5600.6000n 1 6300.5000n 1 6301.5000n 0 9899.6000n 0 9900.6000n 1 10300.5000n 1 10301.5000n 0 13299.6000n 0 13300.6000n 1 14300.5000n 1 14301.5000n 0)
v6 s6 0 pwl(0 0 1299.6000n 0 1300.6000n 1 2300.5000n 1 2301.5000n 0 5299.6000n 0 5300.6000n 1 6300.5000n 1 6301.5000n 0 9299.6000n 0 9300.6000n 1 10300.5000n 1 10301.5000n 0 13299.6000n 0 13300.6000n 1 14300.5000n 1 14301.5000n 0)
v7 s7 0 pwl(0 0 1299.6000n 0 1300.6000n 1 2300.5000n 1 2301.5000n 0 5299.6000n 0 5300.6000n 1 6300.5000n 1 6301.5000n 0 9299.6000n 0 9300.6000n 1 10300.5000n 1 10301.5000n 0 13299.6000n 0 13300.6000n 1 14300.5000n 1 14301.5000n 0)
v8 s8 0 pwl(0 0 1299.6000n 0 1300.6000n 1 2300.5000n 1 2301.5000n 0 5299.6000n 0 5300.6000n 1 6300.5000n 1 6301.5000n 0 9299.6000n 0 9300.6000n 1 10300.5000n 1 10301.5000n 0 13299.6000n 0 13300.6000n 1 14300.5000n 1 14301.5000n 0)

.control
tran 1n 12u 0 1n
let vsup = 1.8
let nclk = 3
let tstop = 16u
let clk = v(clk)
let sep0 = v(s0)
let sep1 = v(s1)
let sep2 = v(s2)
let sep3 = v(s3)
let sep4 = v(s4)
let sep5 = v(s5)
let sep6 = v(s6)
let sep7 = v(s7)
let sep8 = v(s8)
.endc
.include ../../benches/measure_timing.inc
.end
