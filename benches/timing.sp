* Comparator decision margin against a 45% duty clock
.include $ROOT/spice/quantizer.spice
.include $ROOT/spice/flash.spice
* production solver setting: fine steps over the comparator decisions and the phase edges
.include $ROOT/benches/quantizer_guard.inc

.param ts=3.90625u
.param nclk=14

* supplies, reference and bias
vdd vdd 0 {vdd}
vref vrefsrc 0 {vref}
rref vrefsrc vref 10
xbias vdd 0 pb nb bias

* clock high for 45% of the period, reset released after the first fall
vclk clksrc 0 pulse(0 {vdd} {0.5*ts} 2n 2n {0.45*ts-2n} {ts})
rclk clksrc clk 100
vrst rstsrc 0 pwl(0 0 {ts+10n} 0 {ts+12n} {vdd})
rrst rstsrc rst_n 100

* y ramps slowly across every threshold through 10 kOhm a side, so that some decisions in
* each run are made on residues of a few millivolts
vyp ypsrc 0 pwl(0 0.3 {nclk*ts} 0.6)
vyn ynsrc 0 pwl(0 0.6 {nclk*ts} 0.3)
ryp ypsrc yp 10k
ryn ynsrc yn 10k
cwyp yp 0 20f
cwyn yn 0 20f

xquant vdd 0 vref vcm tp2 tn2 pb clk rst_n yp yn f0 f1 f2 f3 f4 f5 f6
+ topp topn ck2 rst hi hib lo lob t0 t1 t2 t3 t4 t5 t6 t0b t1b t2b t3b t4b t5b t6b quantizer
xflash vdd 0 vref ck2 topp topn vcm tp2 tn2 f0 f1 f2 f3 f4 f5 f6 f0b f1b f2b f3b f4b f5b f6b flash

.control
set num_threads=1
option klu
save v(clk) v(vdd) v(yp) v(yn) v(topp) v(topn) v(xquant.ck1) v(ck2) v(xquant.eld) v(xquant.v1enb)
+ v(hi) v(lo)
+ v(xquant.xhigh.outx) v(xquant.xhigh.outy) v(xquant.xlow.outx) v(xquant.xlow.outy)
+ v(xflash.x0.outx) v(xflash.x0.outy) v(xflash.x1.outx) v(xflash.x1.outy)
+ v(xflash.x2.outx) v(xflash.x2.outy) v(xflash.x3.outx) v(xflash.x3.outy)
+ v(xflash.x4.outx) v(xflash.x4.outy) v(xflash.x5.outx) v(xflash.x5.outy)
+ v(xflash.x6.outx) v(xflash.x6.outy)
tran 5n 54.6875u 0 40n

* latch separations of the nine comparators, in parts of VDD
let tstop = 54.6875u
let nclk = 14
let vsup = v(vdd)[0]
let clk = v(clk)
let sep0 = abs(v(xquant.xhigh.outx) - v(xquant.xhigh.outy)) / vsup
let sep1 = abs(v(xquant.xlow.outx) - v(xquant.xlow.outy)) / vsup
let sep2 = abs(v(xflash.x0.outx) - v(xflash.x0.outy)) / vsup
let sep3 = abs(v(xflash.x1.outx) - v(xflash.x1.outy)) / vsup
let sep4 = abs(v(xflash.x2.outx) - v(xflash.x2.outy)) / vsup
let sep5 = abs(v(xflash.x3.outx) - v(xflash.x3.outy)) / vsup
let sep6 = abs(v(xflash.x4.outx) - v(xflash.x4.outy)) / vsup
let sep7 = abs(v(xflash.x5.outx) - v(xflash.x5.outy)) / vsup
let sep8 = abs(v(xflash.x6.outx) - v(xflash.x6.outy)) / vsup

* phase delays after the second rise, for the decision windows
let half = 0.5 * vsup
meas tran t_clk_rise when v(clk)=$&half rise=2
meas tran t_eld when v(xquant.eld)=$&half rise=2
meas tran t_ck1 when v(xquant.ck1)=$&half rise=2
meas tran t_v1en when v(xquant.v1enb)=$&half fall=2
meas tran t_ck2 when v(ck2)=$&half rise=2
let eld_delay_ns = (t_eld - t_clk_rise) * 1e9
let ck1_delay_ns = (t_ck1 - t_clk_rise) * 1e9
let v1en_delay_ns = (t_v1en - t_clk_rise) * 1e9
let ck2_delay_ns = (t_ck2 - t_clk_rise) * 1e9
print eld_delay_ns ck1_delay_ns v1en_delay_ns ck2_delay_ns
.endc
.include $ROOT/benches/measure_timing.inc
.end
