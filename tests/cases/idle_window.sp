Idle currents averaged in the low phase of clock 2

* CLK high for 1.8 us from 1.0005 us every 4 us, falls at 2.8005 us + 4 us k
vclk clk 0 pulse(0 1.8 1u 1n 1n 1.799u 4u)

* 50 nA and 20 nA drawn, with pulses of 10 uA that end before the window of clock 2
itiming 0 t pwl(0 10u 7.5u 10u 7.501u 50n)
rt t 0 1
iarray 0 a pwl(0 10u 7.5u 10u 7.501u 20n 11u 20n 11.001u 10u)
ra a 0 1

.control
tran 1n 12u 0 1n
let vsup = 1.8
let idle_clock = 2
let tstop = 12u
let clk = v(clk)
let itiming = v(t)
let iarray = v(a)
.endc
.include ../../benches/measure_idle.inc
.end
