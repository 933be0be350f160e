* Residue path gain of the quantizer, array and flash
.include $ROOT/spice/quantizer.spice
.include $ROOT/spice/flash.spice

.param ts=3.90625u
.param ystep=0.28

* supplies, reference and bias
vdd vdd 0 {vdd}
vref vrefsrc 0 {vref}
rref vrefsrc vref 10
xbias vdd 0 pb nb bias

* clock through 100 Ohm, reset released after the first fall
vclk clksrc 0 pulse(0 {vdd} {0.5*ts} 2n 2n {0.5*ts-2n} {ts})
rclk clksrc clk 100
vrst rstsrc 0 pwl(0 0 {ts+10n} 0 {ts+12n} {vdd})
rrst rstsrc rst_n 100

* loop output held at +14 cu for three clocks, then -14 cu, far enough past the 4 cu thresholds
* that comparator offsets never skip the C_V1 step; 1 kOhm stands in for OTA2
vyp ypsrc 0 pwl(0 {0.45+ystep/2} {4*ts} {0.45+ystep/2} {4*ts+20n} {0.45-ystep/2})
vyn ynsrc 0 pwl(0 {0.45-ystep/2} {4*ts} {0.45-ystep/2} {4*ts+20n} {0.45+ystep/2})
ryp ypsrc yp 1k
ryn ynsrc yn 1k

xquant vdd 0 vref vcm tp2 tn2 pb clk rst_n yp yn f0 f1 f2 f3 f4 f5 f6
+ topp topn ck2 rst hi hib lo lob t0 t1 t2 t3 t4 t5 t6 t0b t1b t2b t3b t4b t5b t6b quantizer
xflash vdd 0 vref ck2 topp topn vcm tp2 tn2 f0 f1 f2 f3 f4 f5 f6 f0b f1b f2b f3b f4b f5b f6b flash

.control
set num_threads=1
save v(topp) v(topn) v(tp2) v(tn2) v(ck2) v(xquant.v1enb) v(hi) v(lo) v(clk)
tran 2n 28.125u 0 10n

* step that C_V1 puts on the top plates, between V1EN and the flash clock
meas tran tpos_v1 when v(xquant.v1enb)=0.8 fall=3
meas tran tpos_ck2 when v(ck2)=0.8 rise=3
meas tran tneg_v1 when v(xquant.v1enb)=0.8 fall=6
meas tran tneg_ck2 when v(ck2)=0.8 rise=6
let tpos_a = tpos_v1 - 10n
let tpos_b = tpos_ck2 - 10n
let tneg_a = tneg_v1 - 10n
let tneg_b = tneg_ck2 - 10n
let res = v(topp) - v(topn)
meas tran pos_before find res at=$&tpos_a
meas tran pos_after find res at=$&tpos_b
meas tran neg_before find res at=$&tneg_a
meas tran neg_after find res at=$&tneg_b
meas tran ladder_pos find v(tp2) at=$&tpos_b
meas tran ladder_neg find v(tn2) at=$&tpos_b

* D1eff against 8 cu of the ladder, worst of both signs
let eight_cu = 2 * (ladder_pos - ladder_neg)
let d1_pos = pos_before - pos_after
let d1_neg = neg_after - neg_before
let error_pos = abs(d1_pos / eight_cu - 1) * 100
let error_neg = abs(d1_neg / eight_cu - 1) * 100
let gain_error_pct = (error_pos + error_neg + abs(error_pos - error_neg)) / 2
print d1_pos d1_neg eight_cu error_pos error_neg
print gain_error_pct
.endc
.end
