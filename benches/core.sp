* Residue path gain of the drawn core: residue array and both 1.5-bit comparators
.include $ROOT/build/netlist/bias.spice
.include $ROOT/benches/measure_core.inc

.param ts=3.90625u
.param edge=3n
.param ystep=0.28

* measurement times: C_V1 switches 390 ns after the rise and drops at the fall
.param tpos_before={1.5*ts+350n}
.param tpos_after={2*ts-100n}
.param tneg_before={3.5*ts+350n}
.param tneg_after={4*ts-100n}

* supplies, reference, common mode and bias
vdd vdd 0 {vdd}
vref vrefsrc 0 {vref}
rref vrefsrc vref 10
* VCM as the ladder centre sees it: 450 kOhm and the 3.3 pF reservoir
vvcm vcmsrc 0 {vref/2}
rvcm vcmsrc vcm 450k
cvcm vcm 0 3.3p
xbias vdd 0 pb nb bias

* thresholds at +-4 cu from an exact ladder
vtp2 tp2 0 {vref/2+0.04}
vtn2 tn2 0 {vref/2-0.04}

* loop output at +14 cu for two clocks, then -14 cu, through 1 kOhm
vyp ypsrc 0 pwl(0 {vref/2+ystep/2} {2*ts+20n} {vref/2+ystep/2} {2*ts+40n} {vref/2-ystep/2})
vyn ynsrc 0 pwl(0 {vref/2-ystep/2} {2*ts+20n} {vref/2-ystep/2} {2*ts+40n} {vref/2+ystep/2})
ryp ypsrc yp 1k
ryn ynsrc yn 1k

* phases: track while CLK is low, ELD group to VCM 30 ns after the rise,
* comparators at 120 ns, C_V1 neutral off at 370 ns and drive on at 390 ns
vtrack tracksrc 0 pulse({vdd} 0 {0.5*ts} {edge} {edge} {0.5*ts-edge} {ts})
rtrack tracksrc track 500
veld eldsrc 0 pulse(0 {vdd} {0.5*ts+30n} {edge} {edge} {0.5*ts-30n-edge} {ts})
reld eldsrc eld 500
veldb eldbsrc 0 pulse({vdd} 0 {0.5*ts+30n} {edge} {edge} {0.5*ts-30n-edge} {ts})
reldb eldbsrc eldb 500
vck1 ck1src 0 pulse(0 {vdd} {0.5*ts+120n} {edge} {edge} {0.5*ts-120n-edge} {ts})
rck1 ck1src ck1 500
vv1enb v1enbsrc 0 pulse({vdd} 0 {0.5*ts+370n} {edge} {edge} {0.5*ts-350n-edge} {ts})
rv1enb v1enbsrc v1enb 500

* V1 = +1 in the first two clocks, -1 in the next two
vgh ghsrc 0 pwl(0 0 {0.5*ts+390n} 0 {0.5*ts+390n+edge} {vdd} {ts} {vdd} {ts+edge} 0
+ {1.5*ts+390n} 0 {1.5*ts+390n+edge} {vdd} {2*ts} {vdd} {2*ts+edge} 0)
rgh ghsrc gh 500
vghb ghbsrc 0 pwl(0 {vdd} {0.5*ts+390n} {vdd} {0.5*ts+390n+edge} 0 {ts} 0 {ts+edge} {vdd}
+ {1.5*ts+390n} {vdd} {1.5*ts+390n+edge} 0 {2*ts} 0 {2*ts+edge} {vdd})
rghb ghbsrc ghb 500
vgl glsrc 0 pwl(0 0 {2.5*ts+390n} 0 {2.5*ts+390n+edge} {vdd} {3*ts} {vdd} {3*ts+edge} 0
+ {3.5*ts+390n} 0 {3.5*ts+390n+edge} {vdd} {4*ts} {vdd} {4*ts+edge} 0)
rgl glsrc gl 500
vglb glbsrc 0 pwl(0 {vdd} {2.5*ts+390n} {vdd} {2.5*ts+390n+edge} 0 {3*ts} 0 {3*ts+edge} {vdd}
+ {3.5*ts+390n} {vdd} {3.5*ts+390n+edge} 0 {4*ts} 0 {4*ts+edge} {vdd})
rglb glbsrc glb 500

* previous code c = +9 (HI, T3 to T6) from the first fall to the third, else -9 (LO, T4 to T6)
vcode codesrc 0 pwl(0 0 {ts} 0 {ts+edge} {vdd} {3*ts} {vdd} {3*ts+edge} 0)
vcodeb codebsrc 0 pwl(0 {vdd} {ts} {vdd} {ts+edge} 0 {3*ts} 0 {3*ts+edge} {vdd})
vhigh highsrc 0 {vdd}
rhi codesrc hi 500
rhib codebsrc hib 500
rlo codebsrc lo 500
rlob codesrc lob 500
rt3 codesrc t3 500
rt3b codebsrc t3b 500
rt0 t0 0 500
rt1 t1 0 500
rt2 t2 0 500
rt0b highsrc t0b 500
rt1b highsrc t1b 500
rt2b highsrc t2b 500
rt4 highsrc t4 500
rt5 highsrc t5 500
rt6 highsrc t6 500
rt4b t4b 0 500
rt5b t5b 0 500
rt6b t6b 0 500

* the drawn core
xarray vref 0 vcm yp yn topp topn track eld eldb gh ghb gl glb v1enb hi hib lo lob
+ t0 t1 t2 t3 t4 t5 t6 t0b t1b t2b t3b t4b t5b t6b residue_array
xhigh vdd 0 ck1 topp topn tp2 tn2 pb hq hqb comp_pre
xlow vdd 0 ck1 topn topp tp2 tn2 pb lq lqb comp_pre

.tran 2n {4*ts} 0 5n
.control
set num_threads=1
.endc
.end
