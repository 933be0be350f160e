Loop gain of the two integrators and their common-mode loops

* MIM unit sides of C1 and C2, the same values as in the loop filter
.param c1_unit_side=30.109 c2_unit_side=27.236

* supplies, reference and bias
vdd vdd 0 {vdd}
vref vref 0 {vref}
vcm1 vcm1 0 dc 0.45 ac 0
vcm2 vcm2 0 dc 0.45 ac 0
xbias vdd 0 pb nb bias

* input at -60 mV, which balances the quiescent code c = -1
vcmi cmi 0 0.45
vdiff diff 0 -0.06
einp sinp cmi diff 0 0.5
einn sinn cmi diff 0 -0.5

* Trim the input until y is centred. The servo pole is far below 1e-9 Hz,
* so it sets the operating point and is absent from the loop gains.
esx srvx 0 yp yn 1
rsrv srvx srv 1g noisy=0
csrv srv 0 1
esp tinp sinp srv 0 -0.5
esn tinn sinn srv 0 0.5
rsp tinp inp 1k
rsn tinn inn 1k

* input resistors
XRINP_0 vg1p inp 0 sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRINP_1 vg1p inp 0 sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRINP_2 vg1p inp 0 sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRINP_3 vg1p inp 0 sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRINP_4 vg1p inp 0 sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRINP_5 vg1p inp 0 sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRINP_6 vg1p inp 0 sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRINP_7 vg1p inp 0 sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRINP_8 vg1p inp 0 sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRINP_9 vg1p inp 0 sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRINP_10 vg1p inp 0 sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRINP_11 vg1p inp 0 sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRINP_12 vg1p inp 0 sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRINP_13 vg1p inp 0 sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRINP_14 vg1p inp 0 sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRINN_0 vg1n inn 0 sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRINN_1 vg1n inn 0 sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRINN_2 vg1n inn 0 sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRINN_3 vg1n inn 0 sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRINN_4 vg1n inn 0 sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRINN_5 vg1n inn 0 sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRINN_6 vg1n inn 0 sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRINN_7 vg1n inn 0 sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRINN_8 vg1n inn 0 sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRINN_9 vg1n inn 0 sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRINN_10 vg1n inn 0 sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRINN_11 vg1n inn 0 sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRINN_12 vg1n inn 0 sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRINN_13 vg1n inn 0 sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRINN_14 vg1n inn 0 sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1

* feedback DAC at c = -1
.include $ROOT/spice/dac.spice
xdac vdd 0 vref vg1p vg1n hi hib lo lob t0 t1 t2 t3 t4 t5 t6 t0b t1b t2b t3b t4b t5b t6b dac
vhi hi 0 0
vhib hib 0 {vdd}
vlo lo 0 0
vlob lob 0 {vdd}
vt0 t0 0 {vdd}
vt0b t0b 0 0
vt1 t1 0 {vdd}
vt1b t1b 0 0
vt2 t2 0 {vdd}
vt2b t2b 0 0
vt3 t3 0 0
vt3b t3b 0 {vdd}
vt4 t4 0 0
vt4b t4b 0 {vdd}
vt5 t5 0 0
vt5b t5b 0 {vdd}
vt6 t6 0 0
vt6b t6b 0 {vdd}

* first integrator, probe between OTA1 and its loads
xota1 vdd 0 vg1p vg1n a1p a1n vcm1 pb ota1
vt1p x1p a1p dc 0 ac 0
vt1n x1n a1n dc 0 ac 0
it1p 0 a1p dc 0 ac 0
it1n 0 a1n dc 0 ac 0
XC1P_0 vg1p x1n sky130_fd_pr__cap_mim_m3_1 W={c1_unit_side} L={c1_unit_side} MF=1 m=1
XC1P_1 vg1p x1n sky130_fd_pr__cap_mim_m3_1 W={c1_unit_side} L={c1_unit_side} MF=1 m=1
XC1P_2 vg1p x1n sky130_fd_pr__cap_mim_m3_1 W={c1_unit_side} L={c1_unit_side} MF=1 m=1
XC1P_3 vg1p x1n sky130_fd_pr__cap_mim_m3_1 W={c1_unit_side} L={c1_unit_side} MF=1 m=1
XC1P_4 vg1p x1n sky130_fd_pr__cap_mim_m3_1 W={c1_unit_side} L={c1_unit_side} MF=1 m=1
XC1P_5 vg1p x1n sky130_fd_pr__cap_mim_m3_1 W={c1_unit_side} L={c1_unit_side} MF=1 m=1
XC1P_6 vg1p x1n sky130_fd_pr__cap_mim_m3_1 W={c1_unit_side} L={c1_unit_side} MF=1 m=1
XC1P_7 vg1p x1n sky130_fd_pr__cap_mim_m3_1 W={c1_unit_side} L={c1_unit_side} MF=1 m=1
XC1N_0 vg1n x1p sky130_fd_pr__cap_mim_m3_1 W={c1_unit_side} L={c1_unit_side} MF=1 m=1
XC1N_1 vg1n x1p sky130_fd_pr__cap_mim_m3_1 W={c1_unit_side} L={c1_unit_side} MF=1 m=1
XC1N_2 vg1n x1p sky130_fd_pr__cap_mim_m3_1 W={c1_unit_side} L={c1_unit_side} MF=1 m=1
XC1N_3 vg1n x1p sky130_fd_pr__cap_mim_m3_1 W={c1_unit_side} L={c1_unit_side} MF=1 m=1
XC1N_4 vg1n x1p sky130_fd_pr__cap_mim_m3_1 W={c1_unit_side} L={c1_unit_side} MF=1 m=1
XC1N_5 vg1n x1p sky130_fd_pr__cap_mim_m3_1 W={c1_unit_side} L={c1_unit_side} MF=1 m=1
XC1N_6 vg1n x1p sky130_fd_pr__cap_mim_m3_1 W={c1_unit_side} L={c1_unit_side} MF=1 m=1
XC1N_7 vg1n x1p sky130_fd_pr__cap_mim_m3_1 W={c1_unit_side} L={c1_unit_side} MF=1 m=1
XSW1P vg1p 0 x1n 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XSW1N vg1n 0 x1p 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
* wire-load estimates as in the loop filter
cw1p vg1p 0 50f
cw1n vg1n 0 50f
cwx1p x1p 0 20f
cwx1n x1n 0 20f

* R2
XR2P_0 r2p x1p 0 sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XR2P_1 vg2p r2p 0 sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XR2N_0 r2n x1n 0 sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XR2N_1 vg2n r2n 0 sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1

* second integrator, probe between OTA2 and its loads
xota2 vdd 0 vg2p vg2n a2p a2n vcm2 pb ota2
vt2p yp a2p dc 0 ac 0
vt2n yn a2n dc 0 ac 0
it2p 0 a2p dc 0 ac 0
it2n 0 a2n dc 0 ac 0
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
cw2p vg2p 0 10f
cw2n vg2n 0 10f
cwyp yp 0 20f
cwyn yn 0 20f

* residue array top plates in track (2.1 pF a side) and comparator gates
XTRACKP yp vdd topp 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XTOPP topp 0 sky130_fd_pr__cap_mim_m3_1 W=32.25 L=32.25 MF=1 m=1
cgatep topp 0 40f
XTRACKN yn vdd topn 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XTOPN topn 0 sky130_fd_pr__cap_mim_m3_1 W=32.25 L=32.25 MF=1 m=1
cgaten topn 0 40f

* Hold the operating point with noiseless bleeds, poles near 0.1 Hz.
rb1p vg1p x1n 100g noisy=0
rb1n vg1n x1p 100g noisy=0
rb2p vg2p yn 100g noisy=0
rb2n vg2n yp 100g noisy=0

.control
set num_threads=1

* check that every OTA output sits within 50 mV of VCM
op
let x1p_dc = v(x1p)
let x1n_dc = v(x1n)
let yp_dc = v(yp)
let yn_dc = v(yn)
let op_ok = (abs(x1p_dc-v(vcm1)) lt 0.05) * (abs(x1n_dc-v(vcm1)) lt 0.05) * (abs(yp_dc-v(vcm2)) lt 0.05) * (abs(yn_dc-v(vcm2)) lt 0.05)
echo "OTA1 outputs $&x1p_dc $&x1n_dc V, OTA2 outputs $&yp_dc $&yn_dc V"
if op_ok = 0
  echo "no phase margins: an OTA output is more than 50 mV from VCM, so the loops are not linear"
  quit
end

* Tian's method: voltage then current injection at each probe, T = (Tv Ti - 1) / (Tv + Ti + 2).
* The phase at the last unity crossing is wrapped into (-360, 0] before the margin is taken.

* differential loop of the first integrator
alter @vt1p[acmag] = 1
alter @vt1n[acmag] = 1
alter @vt1n[acphase] = 180
ac dec 20 0.01 100meg
alter @vt1p[acmag] = 0
alter @vt1n[acmag] = 0
alter @it1p[acmag] = 1
alter @it1n[acmag] = 1
alter @it1n[acphase] = 180
ac dec 20 0.01 100meg
alter @it1p[acmag] = 0
alter @it1n[acmag] = 0
let tv = -(ac1.v(a1p)-ac1.v(a1n))/(ac1.v(x1p)-ac1.v(x1n))
let idm = (i(vt1p)-i(vt1n))/2
let ti = -(1+idm)/idm
let loop = (tv*ti-1)/(tv+ti+2)
let loopmag = abs(loop)
let loopph = 180/pi*cph(loop)
meas ac fu_ota1 when loopmag=1 fall=last
meas ac ph_ota1 find loopph at=fu_ota1
let pm_ota1_deg = 180+ph_ota1-360*ceil(ph_ota1/360)
echo "loop ota1: unity gain at $&fu_ota1 Hz"
print pm_ota1_deg

* differential loop of the second integrator
alter @vt2p[acmag] = 1
alter @vt2n[acmag] = 1
alter @vt2n[acphase] = 180
ac dec 20 0.01 100meg
alter @vt2p[acmag] = 0
alter @vt2n[acmag] = 0
alter @it2p[acmag] = 1
alter @it2n[acmag] = 1
alter @it2n[acphase] = 180
ac dec 20 0.01 100meg
alter @it2p[acmag] = 0
alter @it2n[acmag] = 0
let tv = -(ac3.v(a2p)-ac3.v(a2n))/(ac3.v(yp)-ac3.v(yn))
let idm = (i(vt2p)-i(vt2n))/2
let ti = -(1+idm)/idm
let loop = (tv*ti-1)/(tv+ti+2)
let loopmag = abs(loop)
let loopph = 180/pi*cph(loop)
meas ac fu_ota2 when loopmag=1 fall=last
meas ac ph_ota2 find loopph at=fu_ota2
let pm_ota2_deg = 180+ph_ota2-360*ceil(ph_ota2/360)
echo "loop ota2: unity gain at $&fu_ota2 Hz"
print pm_ota2_deg

* Common-mode loops. The CMFB pair sees VCM and the sensed output common mode (CMS)
* on matched gates, so v(cms)/v(vcm) = T/(1+T) and T = h/(1-h).
alter @vcm1[acmag] = 1
ac dec 20 0.01 100meg
alter @vcm1[acmag] = 0
let h = v(xota1.cms)/v(vcm1)
let loop = h/(1-h)
let loopmag = abs(loop)
let loopph = 180/pi*cph(loop)
meas ac fu_cm1 when loopmag=1 fall=last
meas ac ph_cm1 find loopph at=fu_cm1
let pm_cm1_deg = 180+ph_cm1-360*ceil(ph_cm1/360)
echo "loop cm1: unity gain at $&fu_cm1 Hz"
print pm_cm1_deg

alter @vcm2[acmag] = 1
ac dec 20 0.01 100meg
alter @vcm2[acmag] = 0
let h = v(xota2.cms)/v(vcm2)
let loop = h/(1-h)
let loopmag = abs(loop)
let loopph = 180/pi*cph(loop)
meas ac fu_cm2 when loopmag=1 fall=last
meas ac ph_cm2 find loopph at=fu_cm2
let pm_cm2_deg = 180+ph_cm2-360*ceil(ph_cm2/360)
echo "loop cm2: unity gain at $&fu_cm2 Hz"
print pm_cm2_deg

.endc
.end
