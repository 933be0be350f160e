Loop gain of the two integrators and their common-mode loops

* OTA1 and OTA2 come from copies of their cell netlists, made by make netlist, with a Tian
* probe between CMS and the CMFB gate that reads it. Every change to a cell reaches them.
.include $ROOT/build/netlist/ota1_probed.spice
.include $ROOT/build/netlist/ota2_probed.spice

* MIM unit sides of C1 and C2, the same values as in the loop filter
.param c1_unit_side=30.109 c2_unit_side=27.236

* supplies, reference, ladder and bias
vdd vdd 0 {vdd}
vref vref 0 {vref}
xladder vref 0 vcm tp1 tp2 tp3 tn1 tn2 tn3 ladder
xbias vdd 0 pb nb bias

* input at -60 mV, which balances the quiescent code c = -1
vcmi cmi 0 0.45
vdiff diff 0 -0.06
einp sinp cmi diff 0 0.5
einn sinn cmi diff 0 -0.5

* Targets for the differential outputs of OTA1 and OTA2: 0 at balance, +-0.5 V (+-0.25 V a side)
* at the ends of the swing.
vtarget1 target1 0 dc 0
vtarget2 target2 0 dc 0

* Trim the input until x1 meets its target. The servo pole is far below 1e-9 Hz,
* so it sets the operating point and is absent from the loop gains.
bsx srvx 0 v=v(x1p)-v(x1n)-v(target1)
rsrv srvx srv 1g noisy=0
csrv srv 0 1
esp tinp sinp srv 0 -0.5
esn tinn sinn srv 0 0.5
rsp tinp inp 1k
rsn tinn inn 1k

* Pull y to its target with a current at the second virtual grounds, which also carries
* x1/R2 away when x1 is off centre. Same slow servo, absent from the loop gains. The current
* is limited to 100 nA, because an unlimited one drags the operating point below ground.
bsy srvyx 0 v=v(yp)-v(yn)-v(target2)
rsry srvyx srvy 1g noisy=0
csry srvy 0 1
byp vg2p 0 i=1e-7*tanh(v(srvy)/1e-3)
byn vg2n 0 i=-1e-7*tanh(v(srvy)/1e-3)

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

* first integrator, probe between OTA1 and its loads; the CMFB probe is inside the OTA
xota1 vdd 0 vg1p vg1n a1p a1n vcm pb ota1_probed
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

* second integrator, probe between OTA2 and its loads; the CMFB probe is inside the OTA
xota2 vdd 0 vg2p vg2n a2p a2n vcm pb ota2_probed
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
set loops = ( ota1 ota2 cm1 cm2 )
set points = ( balance high low )
set linear = 1
let point_index = 0

* Every operating point runs the four loops in the order that the measurement expects.
foreach point $points
  let point_index = point_index + 1
  let swing = 0.5*(point_index eq 2) - 0.5*(point_index eq 3)
  alter vtarget1 dc = $&swing
  alter vtarget2 dc = $&swing

  * check that every OTA output sits within 50 mV of its target
  op
  let x1p_dc = v(x1p)
  let x1n_dc = v(x1n)
  let yp_dc = v(yp)
  let yn_dc = v(yn)
  let vcm_dc = v(vcm)
  let point_ok = (abs(x1p_dc-vcm_dc-swing/2) lt 0.05) * (abs(x1n_dc-vcm_dc+swing/2) lt 0.05) * (abs(yp_dc-vcm_dc-swing/2) lt 0.05) * (abs(yn_dc-vcm_dc+swing/2) lt 0.05)
  echo "$point: VCM $&vcm_dc V, OTA1 outputs $&x1p_dc $&x1n_dc V, OTA2 outputs $&yp_dc $&yn_dc V"
  if point_ok = 0
    echo "$point: an OTA output is more than 50 mV from its target, so the loops are not linear there"
    set linear = 0
  end

  * OTA1 input and output for its offset and gain
  let input_diff = v(vg1p) - v(vg1n)
  let output_diff = x1p_dc - x1n_dc
  set input_{$point} = "$&input_diff"
  set output_{$point} = "$&output_diff"

  * differential loop of the first integrator
  alter @vt1p[acmag] = 1
  alter @vt1n[acmag] = 1
  alter @vt1n[acphase] = 180
  ac dec 20 0.01 100meg
  alter @vt1p[acmag] = 0
  alter @vt1n[acmag] = 0
  let up = v(a1p) - v(a1n)
  let down = v(x1p) - v(x1n)
  alter @it1p[acmag] = 1
  alter @it1n[acmag] = 1
  alter @it1n[acphase] = 180
  ac dec 20 0.01 100meg
  alter @it1p[acmag] = 0
  alter @it1n[acmag] = 0
  let probe = (i(vt1p) - i(vt1n))/2

  * differential loop of the second integrator
  alter @vt2p[acmag] = 1
  alter @vt2n[acmag] = 1
  alter @vt2n[acphase] = 180
  ac dec 20 0.01 100meg
  alter @vt2p[acmag] = 0
  alter @vt2n[acmag] = 0
  let up = v(a2p) - v(a2n)
  let down = v(yp) - v(yn)
  alter @it2p[acmag] = 1
  alter @it2n[acmag] = 1
  alter @it2n[acphase] = 180
  ac dec 20 0.01 100meg
  alter @it2p[acmag] = 0
  alter @it2n[acmag] = 0
  let probe = (i(vt2p) - i(vt2n))/2

  * common-mode loops, broken between the sensed common mode and the CMFB gate
  alter @v.xota1.vprobe[acmag] = 1
  ac dec 20 0.01 100meg
  alter @v.xota1.vprobe[acmag] = 0
  let up = v(xota1.cms)
  let down = v(xota1.cmsg)
  alter @i.xota1.iprobe[acmag] = 1
  ac dec 20 0.01 100meg
  alter @i.xota1.iprobe[acmag] = 0
  let probe = i(v.xota1.vprobe)

  alter @v.xota2.vprobe[acmag] = 1
  ac dec 20 0.01 100meg
  alter @v.xota2.vprobe[acmag] = 0
  let up = v(xota2.cms)
  let down = v(xota2.cmsg)
  alter @i.xota2.iprobe[acmag] = 1
  ac dec 20 0.01 100meg
  alter @i.xota2.iprobe[acmag] = 0
  let probe = i(v.xota2.vprobe)
end
.endc
.include $ROOT/benches/measure_stability.inc
.control

* OTA1 gain over the last 50 mV a side at each end of the swing, which needs a tight tolerance
option reltol=1e-6
let point_index = 0
foreach point inner_high inner_low
  let point_index = point_index + 1
  let swing = 0.4*(point_index eq 1) - 0.4*(point_index eq 2)
  alter vtarget1 dc = $&swing
  alter vtarget2 dc = $&swing
  op
  let input_diff = v(vg1p) - v(vg1n)
  let output_diff = v(x1p) - v(x1n)
  set input_{$point} = "$&input_diff"
  set output_{$point} = "$&output_diff"
end
let gain_high = ($output_high - $output_inner_high)/($input_high - $input_inner_high)
let gain_low = ($output_low - $output_inner_low)/($input_low - $input_inner_low)
print gain_high gain_low

* offset and A0 only from linear operating points
if $linear = 1
  let ota1_offset_mv = abs($input_balance)*1000
  let gain = gain_high
  if gain_low < gain
    let gain = gain_low
  end
  let ota1_a0_db = 20*log10(gain)
  print ota1_offset_mv
  print ota1_a0_db
end
.endc
.end
