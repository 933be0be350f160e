* C_V1 switching and idle current of the quantizer timing and array
.param ts=3.90625u
.param ystep=0.28

* supplies: the timing and the array's reference have sources of their own
vddt vddt 0 {vdd}
vddc vddc 0 {vdd}
vrefa vrefasrc 0 {vref}
rrefa vrefasrc vrefa 10
vref vrefsrc 0 {vref}
rref vrefsrc vref 10
xbias vddc 0 pb nb bias
xladder vref 0 vcm tp1 tp2 tp3 tn1 tn2 tn3 ladder

* clock and reset through 100 Ohm, reset released after the first fall
vclk clksrc 0 pulse(0 {vdd} {0.5*ts} 2n 2n {0.5*ts-2n} {ts})
rclk clksrc clk 100
vrst rstsrc 0 pwl(0 0 {ts+10n} 0 {ts+12n} {vdd})
rrst rstsrc rst_n 100

* y at +14 cu for the second clock and -14 cu for the third, through 10 kOhm
vyp ypsrc 0 pwl(0 {0.45+ystep/2} {2*ts} {0.45+ystep/2} {2*ts+20n} {0.45-ystep/2})
vyn ynsrc 0 pwl(0 {0.45-ystep/2} {2*ts} {0.45-ystep/2} {2*ts+20n} {0.45+ystep/2})
ryp ypsrc yp 10k
ryn ynsrc yn 10k

* the quantizer's blocks as in the quantizer level, flash codes held low
xarray vrefa 0 vcm yp yn topp topn track eld eldb gh ghb gl glb v1enb hi hib lo lob
+ t0 t1 t2 t3 t4 t5 t6 t0b t1b t2b t3b t4b t5b t6b residue_array
xhigh vddc 0 ck1 topp topn tp2 tn2 pb hq hqb comp_pre
xlow vddc 0 ck1 topn topp tp2 tn2 pb lq lqb comp_pre
xtiming vddt 0 clk rst_n hq lq 0 0 0 0 0 0 0 track eld eldb ck1 ck2 gh ghb gl glb v1enb rst
+ hi hib lo lob t0 t1 t2 t3 t4 t5 t6 t0b t1b t2b t3b t4b t5b t6b quant_timing

* seven flash clock inputs and the wire on CK2
cwck2 ck2 0 20f

.control
set num_threads=1
save v(clk) v(vddt) v(vrefa) v(vcm) v(v1enb) v(gh) v(gl) v(ghb) v(glb) v(hi) v(lo) i(vddt) i(vrefa)
tran 0.1n 13.671875u 0 0.1n
let tstop = 13.671875u
let nclk = 3
let vsup = v(vddt)[0]
let clk = v(clk)

* C_V1 switches: gate-source voltages towards conduction, in parts of VDD
let neutral = (v(v1enb) - v(vcm)) / vsup
let drive_gh = v(gh)
let drive_gl = v(gl) - v(vcm)
let drive_ghb = v(vrefa) - v(ghb)
let drive_glb = v(vrefa) - v(glb)
let drive_n = (drive_gh + drive_gl + abs(drive_gh - drive_gl)) / 2
let drive_p = (drive_ghb + drive_glb + abs(drive_ghb - drive_glb)) / 2
let drive = (drive_n + drive_p + abs(drive_n - drive_p)) / (2 * vsup)

* currents drawn by the timing from VDD and by the array from VREF
let itiming = -i(vddt)
let iarray = -i(vrefa)
let idle_clock = 3
.endc
.include $ROOT/benches/measure_v1_overlap.inc
.include $ROOT/benches/measure_idle.inc
.end
