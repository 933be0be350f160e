Residue array steps of C_V1 and the ELD group

.param ts=3.90625u
.param edge=3n
.param ystep=0.28

* supplies, reference and bias
vdd vdd 0 {vdd}
vref vrefsrc 0 {vref}
rref vrefsrc vref 10
xbias vdd 0 pb nb bias

* loop output at +14 cu for the first clock, then -14 cu, through 1 kOhm
vyp ypsrc 0 pwl(0 {vref/2+ystep/2} {ts+20n} {vref/2+ystep/2} {ts+40n} {vref/2-ystep/2})
vyn ynsrc 0 pwl(0 {vref/2-ystep/2} {ts+20n} {vref/2-ystep/2} {ts+40n} {vref/2+ystep/2})
ryp ypsrc yp 1k
ryn ynsrc yn 1k

* Phases: track while CLK is low, ELD group to VCM 30 ns after the rise, C_V1 neutral off
* at 370 ns and drive on at 390 ns. The comparators stay in reset, because their decisions
* fall between the samples of each step and would only slow the solver.
vtrack tracksrc 0 pulse({vdd} 0 {0.5*ts} {edge} {edge} {0.5*ts-edge} {ts})
rtrack tracksrc track 500
veld eldsrc 0 pulse(0 {vdd} {0.5*ts+30n} {edge} {edge} {0.5*ts-30n-edge} {ts})
reld eldsrc eld 500
veldb eldbsrc 0 pulse({vdd} 0 {0.5*ts+30n} {edge} {edge} {0.5*ts-30n-edge} {ts})
reldb eldbsrc eldb 500
vv1enb v1enbsrc 0 pulse({vdd} 0 {0.5*ts+370n} {edge} {edge} {0.5*ts-350n-edge} {ts})
rv1enb v1enbsrc v1enb 500

* V1 = +1 in the first clock, -1 in the second
vgh ghsrc 0 pwl(0 0 {0.5*ts+390n} 0 {0.5*ts+390n+edge} {vdd} {ts} {vdd} {ts+edge} 0)
rgh ghsrc gh 500
vghb ghbsrc 0 pwl(0 {vdd} {0.5*ts+390n} {vdd} {0.5*ts+390n+edge} 0 {ts} 0 {ts+edge} {vdd})
rghb ghbsrc ghb 500
vgl glsrc 0 pwl(0 0 {1.5*ts+390n} 0 {1.5*ts+390n+edge} {vdd} {2*ts} {vdd} {2*ts+edge} 0)
rgl glsrc gl 500
vglb glbsrc 0 pwl(0 {vdd} {1.5*ts+390n} {vdd} {1.5*ts+390n+edge} 0 {2*ts} 0 {2*ts+edge} {vdd})
rglb glbsrc glb 500

* previous code c = +9 (HI, T3 to T6) until the first fall, then -9 (LO, T4 to T6)
vcode codesrc 0 pwl(0 {vdd} {ts} {vdd} {ts+edge} 0)
vcodeb codebsrc 0 pwl(0 0 {ts} 0 {ts+edge} {vdd})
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

* the array, both coarse comparators, and the flash with its ladder
xarray vref 0 vcm yp yn topp topn track eld eldb gh ghb gl glb v1enb hi hib lo lob
+ t0 t1 t2 t3 t4 t5 t6 t0b t1b t2b t3b t4b t5b t6b residue_array
xhigh vdd 0 ck1 topp topn tp2 tn2 pb hq hqb comp_pre
xlow vdd 0 ck1 topn topp tp2 tn2 pb lq lqb comp_pre
.include spice/flash.spice
xflash vdd 0 vref ck2 topp topn vcm tp2 tn2 f0 f1 f2 f3 f4 f5 f6 f0b f1b f2b f3b f4b f5b f6b flash
vck1 ck1 0 0
vck2 ck2 0 0

* A 20 ns step bound gives k0 and d1eff within 2 uV of a 1 ns bound.
.tran 2n {2*ts} 0 20n
.control
set num_threads=1
save v(topp) v(topn)
run
let residue = v(topp) - v(topn)

* Sample each step where its first edge begins, a time point of the solver, and again
* once it has settled: 80 ns after the ELD edge and 100 ns before the fall.
let rise1 = 0.5*3.90625u
let rise2 = 1.5*3.90625u
let half = 0.5*3.90625u
foreach clock 1 2
  let eld_at = rise{$clock} + 30n
  let eld_done = rise{$clock} + 110n
  let drive_at = rise{$clock} + 370n
  let drive_done = rise{$clock} + half - 100n
  meas tran eld_before{$clock} find residue at=$&eld_at
  meas tran eld_after{$clock} find residue at=$&eld_done
  meas tran v1_before{$clock} find residue at=$&drive_at
  meas tran v1_after{$clock} find residue at=$&drive_done
end

* c[n-1] = +9 in the first clock and -9 in the second, V1 = +1 and then -1
let eld_step1 = eld_after1 - eld_before1
let eld_step2 = eld_after2 - eld_before2
let k0 = (eld_step2 - eld_step1)/18
let d1eff = v1_before1 - v1_after1
let d1_negative = v1_after2 - v1_before2
echo "ELD steps $&eld_step1 V at c = +9, $&eld_step2 V at c = -9, C_V1 step $&d1_negative V at V1 = -1"
print k0 d1eff
.endc
.end
