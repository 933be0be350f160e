* Repeated decisions of comp_pre and comp_sa at two solver settings
* production solver setting: fine steps over the comparator decisions and the phase edges
.include $ROOT/benches/step_guard.inc
* the one comp_pre stands for both, and the one comp_sa for all seven
xguard vdd clk xtiming.dbeld eld xtiming.dbck1 xpre.outx xpre.outy xpre.outx xpre.outy
+ xtiming.dbv1en xtiming.v1en v1enb xtiming.dbck2
+ xsa.outx xsa.outy xsa.outx xsa.outy xsa.outx xsa.outy xsa.outx xsa.outy
+ xsa.outx xsa.outy xsa.outx xsa.outy xsa.outx xsa.outy step_guard

.param ts=2u

* supplies, reference, bias and ladder
vdd vdd 0 {vdd}
vref vrefsrc 0 {vref}
rref vrefsrc vref 10
xbias vdd 0 pb nb bias
xladder vref 0 vcm tp1 tp2 tp3 tn1 tn2 tn3 ladder

* clock with a 1 us high phase, long enough for the flash at ss_cold, reset released after the
* first fall
vclk clksrc 0 pulse(0 {vdd} {0.5*ts} 2n 2n {0.5*ts-2n} {ts})
rclk clksrc clk 100
vrst rstsrc 0 pwl(0 0 {ts+10n} 0 {ts+12n} {vdd})
rrst rstsrc rst_n 100

* differential input, one value a clock, changed 200 ns after each fall:
* -1 mV, then +10 uV, -10 uV, +100 uV, -100 uV, +1 mV and -1 mV
vdiff diff 0 pwl(0 -1m
+ {1*ts+200n} -1m {1*ts+210n} 10u {2*ts+200n} 10u {2*ts+210n} -10u
+ {3*ts+200n} -10u {3*ts+210n} 100u {4*ts+200n} 100u {4*ts+210n} -100u
+ {5*ts+200n} -100u {5*ts+210n} 1m {6*ts+200n} 1m {6*ts+210n} -1m)
bp inpsrc 0 v=0.45+v(diff)/2
bn innsrc 0 v=0.45-v(diff)/2

* top plates: 10 kOhm and 2 pF a side, both comparators on them as in the quantizer
rp inpsrc topp 10k
rn innsrc topn 10k
cp topp 0 2p
cn topn 0 2p

* comparators at a zero threshold, clocked and loaded by the quantizer's timing
xpre vdd 0 ck1 topp topn vcm vcm pb hq hqb comp_pre
xsa vdd 0 ck2 topp topn vcm vcm f3 f3b comp_sa
xtiming vdd 0 clk rst_n hq 0 0 0 0 f3 0 0 0 track eld eldb ck1 ck2 gh ghb gl glb v1enb rst
+ hi hib lo lob t0 t1 t2 t3 t4 t5 t6 t0b t1b t2b t3b t4b t5b t6b quant_timing
* clock inputs of the other comparators and the wires
cwck1 ck1 0 3f
cwck2 ck2 0 20f

* inverters on the complementary outputs, as a code latch input would load them
XPB1 hqo hqb vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 mult=1 m=1
XNB1 hqo hqb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
XPB2 f3o f3b vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 mult=1 m=1
XNB2 f3o f3b 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1

* storage for both runs, production settings first
.control
set num_threads=1
option klu
setplot const
let runs = 0
let nruns = 2
let ncycles = 6
let first_cycle = 2
let tstop = 15u
let complete = 1
let expected = vector(12)
let decisions = vector(24)
let delays = vector(24)
let case = 0
while case lt 12
  let expected[case] = 1 - 2 * (floor(case / 2) - 2 * floor(case / 4))
  let case = case + 1
end
save v(vdd) v(clk) v(ck1) v(ck2) v(hq) v(f3) v(xpre.outx) v(xpre.outy) v(xsa.outx) v(xsa.outy)
tran 5n 15u 0 40n
let vsup = v(vdd)[0]
let ckpre = v(ck1) / vsup
let cksa = v(ck2) / vsup
let seppre = abs(v(xpre.outx) - v(xpre.outy)) / vsup
let sepsa = abs(v(xsa.outx) - v(xsa.outy)) / vsup
let qpre = v(hq) / vsup
let qsa = v(f3) / vsup
let clock = v(clk) / vsup
let npoints = length(time)
echo "production settings: $&npoints time points"
.endc
.include $ROOT/benches/measure_decision.inc

* the same inputs at a 50 ps maximum step and trtol 1, with Sparse 1.3, because KLU stops at
* the first comparator clock with too small a step
.control
reset
option trtol=1
tran 5p 15u 0 50p
let vsup = v(vdd)[0]
let ckpre = v(ck1) / vsup
let cksa = v(ck2) / vsup
let seppre = abs(v(xpre.outx) - v(xpre.outy)) / vsup
let sepsa = abs(v(xsa.outx) - v(xsa.outy)) / vsup
let qpre = v(hq) / vsup
let qsa = v(f3) / vsup
let clock = v(clk) / vsup
let npoints = length(time)
echo "50 ps bound: $&npoints time points"
.endc
.include $ROOT/benches/measure_decision.inc
.end
