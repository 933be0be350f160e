* Whole-modulator drive from reset
.include $ROOT/spice/loop_filter.spice
.include $ROOT/spice/dac.spice
.include $ROOT/spice/quantizer.spice
.include $ROOT/spice/flash.spice
.include $ROOT/spice/modulator.spice

.param ts=3.90625u

* production solver setting: breakpoints over the comparator decisions
.include $ROOT/benches/decision_steps.inc

* supplies and reference
vdd vdd 0 {vdd}
vref vrefsrc 0 {vref}
rref vrefsrc vref 10

* clock and reset through 100 Ohm, reset released just after the third fall
vclk clksrc 0 pulse(0 {vdd} {0.5*ts} 2n 2n {0.5*ts-2n} {ts})
rclk clksrc clk 100
vrst rstsrc 0 pwl(0 0 {3*ts+10n} 0 {3*ts+12n} {vdd})
rrst rstsrc rst_n 100

xdut vdd 0 vref inp inn clk rst_n hi lo t0 t1 t2 t3 t4 t5 t6 modulator
