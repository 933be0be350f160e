OTA gain, bandwidth and offset, each OTA with its loads

* MIM unit sides of C1 and C2, the same values as in the loop filter
.param c1_unit_side=30.109 c2_unit_side=27.236

* supplies, reference and bias
vdd vdd 0 {vdd}
vref vrefsrc 0 {vref}
rref vrefsrc vref 10
xbias vdd 0 pb nb bias

* output target of both OTAs, differential
vtarget target 0 dc 0

* Hold the far ends of C1, R2 and Rz at VCM, as the virtual grounds do. An output then
* carries all of C1 or C2, not its series with the virtual ground's own capacitance, which
* lowers the second pole but leaves the dominant pole that the fit uses.
vhold hold 0 {vref/2}

* OTA1 inputs about VCM. A servo with its pole near 1e-10 Hz trims their difference, by
* up to 50 mV, until the output meets its target, and the AC source rides on the trim.
bsense1 sense1 0 v=v(x1p)-v(x1n)-v(target)
rservo1 sense1 servo1 1g
cservo1 servo1 0 1
vac1 ac1 0 dc 0 ac 1
bi1p i1psrc 0 v=v(vcm)+0.5*v(ac1)-0.025*tanh(v(servo1)/0.05)
bi1n i1nsrc 0 v=v(vcm)-0.5*v(ac1)+0.025*tanh(v(servo1)/0.05)
ri1p i1psrc i1p 1k
ri1n i1nsrc i1n 1k

* OTA2 inputs about VCM. A servo with its pole near 1e-10 Hz trims their difference, by
* up to 50 mV, until the output meets its target, and the AC source rides on the trim.
bsense2 sense2 0 v=v(yp)-v(yn)-v(target)
rservo2 sense2 servo2 1g
cservo2 servo2 0 1
vac2 ac2 0 dc 0 ac 1
bi2p i2psrc 0 v=v(vcm)+0.5*v(ac2)-0.025*tanh(v(servo2)/0.05)
bi2n i2nsrc 0 v=v(vcm)-0.5*v(ac2)+0.025*tanh(v(servo2)/0.05)
ri2p i2psrc i2p 1k
ri2n i2nsrc i2n 1k

* OTA1 with C1, R2, its reset switches and wire loads
xota1 vdd 0 i1p i1n x1p x1n vcm pb ota1
XC1P_0 hold x1n sky130_fd_pr__cap_mim_m3_1 W={c1_unit_side} L={c1_unit_side} MF=1 m=1
XC1P_1 hold x1n sky130_fd_pr__cap_mim_m3_1 W={c1_unit_side} L={c1_unit_side} MF=1 m=1
XC1P_2 hold x1n sky130_fd_pr__cap_mim_m3_1 W={c1_unit_side} L={c1_unit_side} MF=1 m=1
XC1P_3 hold x1n sky130_fd_pr__cap_mim_m3_1 W={c1_unit_side} L={c1_unit_side} MF=1 m=1
XC1P_4 hold x1n sky130_fd_pr__cap_mim_m3_1 W={c1_unit_side} L={c1_unit_side} MF=1 m=1
XC1P_5 hold x1n sky130_fd_pr__cap_mim_m3_1 W={c1_unit_side} L={c1_unit_side} MF=1 m=1
XC1P_6 hold x1n sky130_fd_pr__cap_mim_m3_1 W={c1_unit_side} L={c1_unit_side} MF=1 m=1
XC1P_7 hold x1n sky130_fd_pr__cap_mim_m3_1 W={c1_unit_side} L={c1_unit_side} MF=1 m=1
XC1N_0 hold x1p sky130_fd_pr__cap_mim_m3_1 W={c1_unit_side} L={c1_unit_side} MF=1 m=1
XC1N_1 hold x1p sky130_fd_pr__cap_mim_m3_1 W={c1_unit_side} L={c1_unit_side} MF=1 m=1
XC1N_2 hold x1p sky130_fd_pr__cap_mim_m3_1 W={c1_unit_side} L={c1_unit_side} MF=1 m=1
XC1N_3 hold x1p sky130_fd_pr__cap_mim_m3_1 W={c1_unit_side} L={c1_unit_side} MF=1 m=1
XC1N_4 hold x1p sky130_fd_pr__cap_mim_m3_1 W={c1_unit_side} L={c1_unit_side} MF=1 m=1
XC1N_5 hold x1p sky130_fd_pr__cap_mim_m3_1 W={c1_unit_side} L={c1_unit_side} MF=1 m=1
XC1N_6 hold x1p sky130_fd_pr__cap_mim_m3_1 W={c1_unit_side} L={c1_unit_side} MF=1 m=1
XC1N_7 hold x1p sky130_fd_pr__cap_mim_m3_1 W={c1_unit_side} L={c1_unit_side} MF=1 m=1
XR2P_0 r2p x1p 0 sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XR2P_1 hold r2p 0 sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XR2N_0 r2n x1n 0 sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XR2N_1 hold r2n 0 sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XSW1P hold 0 x1n 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XSW1N hold 0 x1p 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
cwx1p x1p 0 20f
cwx1n x1n 0 20f

* OTA2 with Rz and C2, its reset switches and wire loads
xota2 vdd 0 i2p i2n yp yn vcm pb ota2
XRZP zp hold 0 sky130_fd_pr__res_high_po W=0.35 L=1163 mult=1 m=1
XC2P_0 zp yn sky130_fd_pr__cap_mim_m3_1 W={c2_unit_side} L={c2_unit_side} MF=1 m=1
XC2P_1 zp yn sky130_fd_pr__cap_mim_m3_1 W={c2_unit_side} L={c2_unit_side} MF=1 m=1
XC2P_2 zp yn sky130_fd_pr__cap_mim_m3_1 W={c2_unit_side} L={c2_unit_side} MF=1 m=1
XC2P_3 zp yn sky130_fd_pr__cap_mim_m3_1 W={c2_unit_side} L={c2_unit_side} MF=1 m=1
XC2P_4 zp yn sky130_fd_pr__cap_mim_m3_1 W={c2_unit_side} L={c2_unit_side} MF=1 m=1
XC2P_5 zp yn sky130_fd_pr__cap_mim_m3_1 W={c2_unit_side} L={c2_unit_side} MF=1 m=1
XC2P_6 zp yn sky130_fd_pr__cap_mim_m3_1 W={c2_unit_side} L={c2_unit_side} MF=1 m=1
XC2P_7 zp yn sky130_fd_pr__cap_mim_m3_1 W={c2_unit_side} L={c2_unit_side} MF=1 m=1
XRZN zn hold 0 sky130_fd_pr__res_high_po W=0.35 L=1163 mult=1 m=1
XC2N_0 zn yp sky130_fd_pr__cap_mim_m3_1 W={c2_unit_side} L={c2_unit_side} MF=1 m=1
XC2N_1 zn yp sky130_fd_pr__cap_mim_m3_1 W={c2_unit_side} L={c2_unit_side} MF=1 m=1
XC2N_2 zn yp sky130_fd_pr__cap_mim_m3_1 W={c2_unit_side} L={c2_unit_side} MF=1 m=1
XC2N_3 zn yp sky130_fd_pr__cap_mim_m3_1 W={c2_unit_side} L={c2_unit_side} MF=1 m=1
XC2N_4 zn yp sky130_fd_pr__cap_mim_m3_1 W={c2_unit_side} L={c2_unit_side} MF=1 m=1
XC2N_5 zn yp sky130_fd_pr__cap_mim_m3_1 W={c2_unit_side} L={c2_unit_side} MF=1 m=1
XC2N_6 zn yp sky130_fd_pr__cap_mim_m3_1 W={c2_unit_side} L={c2_unit_side} MF=1 m=1
XC2N_7 zn yp sky130_fd_pr__cap_mim_m3_1 W={c2_unit_side} L={c2_unit_side} MF=1 m=1
XSW2P hold 0 yn 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XSW2N hold 0 yp 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
cwyp yp 0 20f
cwyn yn 0 20f

* residue array tracking y, with the previous code c = -1 on its ELD group
xarray vref 0 vcm yp yn topp topn track eld eldb gh ghb gl glb v1enb hi hib lo lob
+ t0 t1 t2 t3 t4 t5 t6 t0b t1b t2b t3b t4b t5b t6b residue_array
vtrack track 0 {vdd}
veld eld 0 0
veldb eldb 0 {vdd}
vgh gh 0 0
vghb ghb 0 {vdd}
vgl gl 0 0
vglb glb 0 {vdd}
vv1enb v1enb 0 {vdd}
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

* both coarse comparators and the flash with its ladder, clocks low
.include spice/flash.spice
xhigh vdd 0 ck1 topp topn tp2 tn2 pb hq hqb comp_pre
xlow vdd 0 ck1 topn topp tp2 tn2 pb lq lqb comp_pre
xflash vdd 0 vref ck2 topp topn vcm tp2 tn2 f0 f1 f2 f3 f4 f5 f6 f0b f1b f2b f3b f4b f5b f6b flash
vck1 ck1 0 0
vck2 ck2 0 0

* Start both outputs at VCM, which spares the operating point a gmin search.
.nodeset v(x1p)={vref/2} v(x1n)={vref/2} v(yp)={vref/2} v(yn)={vref/2}

.control
set num_threads=1

* open-loop responses at balance
ac dec 20 0.1 100meg
let a1 = (v(x1p) - v(x1n))/(v(i1p) - v(i1n))
let a2 = (v(yp) - v(yn))/(v(i2p) - v(i2n))
let m1 = abs(a1)
let m2 = abs(a2)
let phase1 = 180/pi*cph(a1)
let phase2 = 180/pi*cph(a2)
let ota1_a0 = m1[0]
let ota2_a0 = m2[0]
let corner1 = ota1_a0/sqrt(2)
let corner2 = ota2_a0/sqrt(2)
meas ac pole1 when m1=corner1 fall=1
meas ac pole2 when m2=corner2 fall=1
let ota1_gbw = ota1_a0*pole1
let ota2_gbw = ota2_a0*pole2
let droop1 = 1 - m1[20]/m1[0]
let droop2 = 1 - m2[20]/m2[0]
let start1 = phase1[0]
let start2 = phase2[0]
echo "OTA1 corner $&pole1 Hz, droop to 1 Hz $&droop1, phase $&start1 deg"
echo "OTA2 corner $&pole2 Hz, droop to 1 Hz $&droop2, phase $&start2 deg"
set response = $curplot

* input differences at balance
op
let in1 = v(i1p) - v(i1n)
let out1 = v(x1p) - v(x1n)
let in2 = v(i2p) - v(i2n)
let out2 = v(yp) - v(yn)
echo "OTA1 input $&in1 V, output $&out1 V, OTA2 input $&in2 V, output $&out2 V"

* Refer each offset to a source in series with the input, output = A0 (input + offset),
* so the offset is minus the input that nulls the output.
let ota1_offset = out1/{$response}.ota1_a0 - in1
let ota2_offset = out2/{$response}.ota2_a0 - in2
set balance = $curplot

* Print a single-pole fit only where the gain is flat and in phase at 0.1 Hz.
setplot $response
if (droop1 lt 1e-3) and (abs(start1) lt 1)
  print ota1_a0 ota1_gbw
else
  echo "ota1 fit withheld: the gain at 0.1 Hz is not the DC gain"
end
if (droop2 lt 1e-3) and (abs(start2) lt 1)
  print ota2_a0 ota2_gbw
else
  echo "ota2 fit withheld: the gain at 0.1 Hz is not the DC gain"
end
setplot $balance
print ota1_offset ota2_offset
.endc
.end
