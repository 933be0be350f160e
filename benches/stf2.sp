* Residue path gain of the quantizer, array and flash, driven by OTA2
.include $ROOT/spice/quantizer.spice
.include $ROOT/spice/flash.spice

.param ts=3.90625u
.param ystep=0.28
* production solver setting: fine steps over the comparator decisions and the phase edges
.include $ROOT/benches/quantizer_guard.inc
.param c2_unit_side=27.236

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

* First integrator's outputs through 10 kOhm. A slow servo trims them until y meets its
* target, so that OTA2's offset, five times larger at y, does not move the level. Its pole is
* far below 1e-9 Hz, so x holds still through the transient. The trim is limited to 20 mV a
* side, because an unlimited one let the operating point at ff_hot settle with y reversed.
vtarget target 0 dc {ystep}
bsx srvx 0 v=v(yp)-v(yn)-v(target)
rsrv srvx srv 1g noisy=0
csrv srv 0 1
bxp xpsrc 0 v=0.45+v(target)/8-0.02*tanh(v(srv)/0.002)
bxn xnsrc 0 v=0.45-v(target)/8+0.02*tanh(v(srv)/0.002)
rxp xpsrc x1p 10k
rxn xnsrc x1n 10k

* second integrator as in the loop filter, VCM from the ladder
XR2P_0 r2p x1p 0 sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XR2P_1 vg2p r2p 0 sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XR2N_0 r2n x1n 0 sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XR2N_1 vg2n r2n 0 sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
xota2 vdd 0 vg2p vg2n yp yn vcm pb ota2
XRZP zp vg2p 0 sky130_fd_pr__res_high_po W=0.35 L=1163 mult=1 m=1
XC2P_0 zp yn sky130_fd_pr__cap_mim_m3_1 W={c2_unit_side} L={c2_unit_side} MF=1 m=1
XC2P_1 zp yn sky130_fd_pr__cap_mim_m3_1 W={c2_unit_side} L={c2_unit_side} MF=1 m=1
XC2P_2 zp yn sky130_fd_pr__cap_mim_m3_1 W={c2_unit_side} L={c2_unit_side} MF=1 m=1
XC2P_3 zp yn sky130_fd_pr__cap_mim_m3_1 W={c2_unit_side} L={c2_unit_side} MF=1 m=1
XC2P_4 zp yn sky130_fd_pr__cap_mim_m3_1 W={c2_unit_side} L={c2_unit_side} MF=1 m=1
XC2P_5 zp yn sky130_fd_pr__cap_mim_m3_1 W={c2_unit_side} L={c2_unit_side} MF=1 m=1
XC2P_6 zp yn sky130_fd_pr__cap_mim_m3_1 W={c2_unit_side} L={c2_unit_side} MF=1 m=1
XC2P_7 zp yn sky130_fd_pr__cap_mim_m3_1 W={c2_unit_side} L={c2_unit_side} MF=1 m=1
XRZN zn vg2n 0 sky130_fd_pr__res_high_po W=0.35 L=1163 mult=1 m=1
XC2N_0 zn yp sky130_fd_pr__cap_mim_m3_1 W={c2_unit_side} L={c2_unit_side} MF=1 m=1
XC2N_1 zn yp sky130_fd_pr__cap_mim_m3_1 W={c2_unit_side} L={c2_unit_side} MF=1 m=1
XC2N_2 zn yp sky130_fd_pr__cap_mim_m3_1 W={c2_unit_side} L={c2_unit_side} MF=1 m=1
XC2N_3 zn yp sky130_fd_pr__cap_mim_m3_1 W={c2_unit_side} L={c2_unit_side} MF=1 m=1
XC2N_4 zn yp sky130_fd_pr__cap_mim_m3_1 W={c2_unit_side} L={c2_unit_side} MF=1 m=1
XC2N_5 zn yp sky130_fd_pr__cap_mim_m3_1 W={c2_unit_side} L={c2_unit_side} MF=1 m=1
XC2N_6 zn yp sky130_fd_pr__cap_mim_m3_1 W={c2_unit_side} L={c2_unit_side} MF=1 m=1
XC2N_7 zn yp sky130_fd_pr__cap_mim_m3_1 W={c2_unit_side} L={c2_unit_side} MF=1 m=1
XSW2P vg2p 0 yn 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XSW2N vg2n 0 yp 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
cwvg2p vg2p 0 10f
cwvg2n vg2n 0 10f
cwyp yp 0 20f
cwyn yn 0 20f

* Make the integrator lossy so that y holds +-14 cu from the operating point on. Eight Ru
* across Rz and C2 are 4 R2, so y is four times the DC input at every corner, 4.6 cu past
* the 4 cu thresholds so that comparator offsets never skip the C_V1 step. The pole near
* 0.3 ms leaves OTA2 to absorb the array's kicks through C2 as in the loop. With only 2 Ru
* the operating point at ss_cold latched both outputs near VDD, where the input pair is off.
XRFP_0 vg2p rfp1 0 sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRFP_1 rfp1 rfp2 0 sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRFP_2 rfp2 rfp3 0 sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRFP_3 rfp3 rfp4 0 sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRFP_4 rfp4 rfp5 0 sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRFP_5 rfp5 rfp6 0 sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRFP_6 rfp6 rfp7 0 sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRFP_7 rfp7 yn 0 sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRFN_0 vg2n rfn1 0 sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRFN_1 rfn1 rfn2 0 sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRFN_2 rfn2 rfn3 0 sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRFN_3 rfn3 rfn4 0 sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRFN_4 rfn4 rfn5 0 sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRFN_5 rfn5 rfn6 0 sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRFN_6 rfn6 rfn7 0 sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRFN_7 rfn7 yp 0 sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1

xquant vdd 0 vref vcm tp2 tn2 pb clk rst_n yp yn f0 f1 f2 f3 f4 f5 f6
+ topp topn ck2 rst hi hib lo lob t0 t1 t2 t3 t4 t5 t6 t0b t1b t2b t3b t4b t5b t6b quantizer
xflash vdd 0 vref ck2 topp topn vcm tp2 tn2 f0 f1 f2 f3 f4 f5 f6 f0b f1b f2b f3b f4b f5b f6b flash

.control
set num_threads=1
option klu
save v(topp) v(topn) v(tp2) v(tn2) v(ck2) v(xquant.v1enb) v(yp) v(yn) v(target)

* y at +14 cu, step that C_V1 puts on the top plates between V1EN and the flash clock at the third rise
tran 2n 11.72u 0 40n
let pos_before = 99
let pos_after = 99
let ladder_pos = 99
let ladder_neg = 99
meas tran tpos_v1 when v(xquant.v1enb)=0.8 fall=3
meas tran tpos_ck2 when v(ck2)=0.8 rise=3
let tpos_a = tpos_v1 - 10n
let tpos_b = tpos_ck2 - 10n
let res = v(topp) - v(topn)
let ydiff = v(yp) - v(yn)
meas tran y_pos find ydiff at=$&tpos_a
meas tran pos_before find res at=$&tpos_a
meas tran pos_after find res at=$&tpos_b
meas tran ladder_pos find v(tp2) at=$&tpos_b
meas tran ladder_neg find v(tn2) at=$&tpos_b
set pos_before = "$&pos_before"
set pos_after = "$&pos_after"
set ladder_pos = "$&ladder_pos"
set ladder_neg = "$&ladder_neg"

* y at -14 cu, the same three clocks again
let target_neg = -v(target)[0]
alter vtarget dc = $&target_neg
tran 2n 11.72u 0 40n
let neg_before = 99
let neg_after = 99
meas tran tneg_v1 when v(xquant.v1enb)=0.8 fall=3
meas tran tneg_ck2 when v(ck2)=0.8 rise=3
let tneg_a = tneg_v1 - 10n
let tneg_b = tneg_ck2 - 10n
let res = v(topp) - v(topn)
let ydiff = v(yp) - v(yn)
meas tran y_neg find ydiff at=$&tneg_a
meas tran neg_before find res at=$&tneg_a
meas tran neg_after find res at=$&tneg_b
let pos_before = $pos_before
let pos_after = $pos_after
let ladder_pos = $ladder_pos
let ladder_neg = $ladder_neg
.endc
.include $ROOT/benches/measure_stf2.inc
.end
