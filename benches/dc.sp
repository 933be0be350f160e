* Whole modulator, DC input from reset
.include $ROOT/spice/loop_filter.spice
.include $ROOT/spice/dac.spice
.include $ROOT/spice/quantizer.spice
.include $ROOT/spice/flash.spice
.include $ROOT/spice/modulator.spice

.param ts=3.90625u
.param vin_diff={dc_input*0.9}

* supplies and reference
vdd vdd 0 {vdd}
vref vrefsrc 0 {vref}
rref vrefsrc vref 10

* clock and reset through 100 Ohm, reset released just after the third fall
vclk clksrc 0 pulse(0 {vdd} {0.5*ts} 2n 2n {0.5*ts-2n} {ts})
rclk clksrc clk 100
vrst rstsrc 0 pwl(0 0 {3*ts+10n} 0 {3*ts+12n} {vdd})
rrst rstsrc rst_n 100

* DC input around 0.45 V, 100 Ohm a side
vinp inpsrc 0 {0.45+vin_diff/2}
vinn innsrc 0 {0.45-vin_diff/2}
rinp inpsrc inp 100
rinn innsrc inn 100

xdut vdd 0 vref inp inn clk rst_n hi lo t0 t1 t2 t3 t4 t5 t6 modulator

.control
set num_threads=1
save v(clk) v(rst_n) v(inp) v(inn) v(hi) v(lo) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) i(vdd) i(vref)
tran 5n 402.5u 0 10n
let clk = v(clk)
let rst_n = v(rst_n)
let vin = v(inp) - v(inn)
let hi = v(hi)
let lo = v(lo)
let t0 = v(t0)
let t1 = v(t1)
let t2 = v(t2)
let t3 = v(t3)
let t4 = v(t4)
let t5 = v(t5)
let t6 = v(t6)
let ivdd = -i(vdd)
let ivref = -i(vref)
set wr_singlescale
set wr_vecnames
wrdata dc.dat clk rst_n vin hi lo t0 t1 t2 t3 t4 t5 t6 ivdd ivref
.endc
.end
