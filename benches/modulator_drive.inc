* Whole-modulator drive from reset
.include $ROOT/spice/loop_filter.spice
.include $ROOT/spice/dac.spice
.include $ROOT/spice/quantizer.spice
.include $ROOT/spice/flash.spice
.include $ROOT/spice/modulator.spice

.param ts=3.90625u

* production solver setting: fine steps over the comparator decisions and the phase edges
.include $ROOT/benches/step_guard.inc
xguard vdd clk xdut.xquant.xtiming.dbeld xdut.xquant.eld xdut.xquant.xtiming.dbck1
+ xdut.xquant.xhigh.outx xdut.xquant.xhigh.outy xdut.xquant.xlow.outx xdut.xquant.xlow.outy
+ xdut.xquant.xtiming.dbv1en xdut.xquant.xtiming.v1en xdut.xquant.v1enb xdut.xquant.xtiming.dbck2
+ xdut.xflash.x0.outx xdut.xflash.x0.outy xdut.xflash.x1.outx xdut.xflash.x1.outy xdut.xflash.x2.outx xdut.xflash.x2.outy xdut.xflash.x3.outx xdut.xflash.x3.outy
+ xdut.xflash.x4.outx xdut.xflash.x4.outy xdut.xflash.x5.outx xdut.xflash.x5.outy xdut.xflash.x6.outx xdut.xflash.x6.outy step_guard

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
