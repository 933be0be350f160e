OTA gain along the output swing

* MIM unit sides of C1 and C2, the same values as in the loop filter
.param c1_unit_side=30.109 c2_unit_side=27.236

* supplies, reference and bias
vdd vdd 0 {vdd}
vref vrefsrc 0 {vref}
rref vrefsrc vref 10
xbias vdd 0 pb nb bias

* output targets, differential
vtarget1 target1 0 dc 0
vtarget2 target2 0 dc 0

* Hold the far ends of C1, R2 and Rz at VCM, as the virtual grounds do.
vhold hold 0 {vref/2}

* OTA1 inputs about VCM. A servo with its pole near 1e-10 Hz trims their difference, by
* up to 50 mV, until the output meets its target, and the AC source rides on the trim.
bsense1 sense1 0 v=v(x1p)-v(x1n)-v(target1)
rservo1 sense1 servo1 1g
cservo1 servo1 0 1
vac1 ac1 0 dc 0 ac 1
bi1p i1psrc 0 v=v(vcm)+0.5*v(ac1)-0.025*tanh(v(servo1)/0.05)
bi1n i1nsrc 0 v=v(vcm)-0.5*v(ac1)+0.025*tanh(v(servo1)/0.05)
ri1p i1psrc i1p 1k
ri1n i1nsrc i1n 1k

* OTA2 inputs about VCM. A servo with its pole near 1e-10 Hz trims their difference, by
* up to 50 mV, until the output meets its target, and the AC source rides on the trim.
bsense2 sense2 0 v=v(yp)-v(yn)-v(target2)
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

* VCM from the ladder. The comparators on the top plates are left out, because they draw
* nothing at 1 Hz and their latches would send every operating point into a gmin search.
xladder vref 0 vcm tp1 tp2 tp3 tn1 tn2 tn3 ladder

.control
set num_threads=1

* gain at balance, the reference for the collapse
ac lin 1 1 1
let balance1 = abs((v(x1p) - v(x1n))/(v(i1p) - v(i1n)))
let balance2 = abs((v(yp) - v(yn))/(v(i2p) - v(i2n)))
set result = $curplot
setplot const
let limit1 = {$result}.balance1/10
let limit2 = {$result}.balance2/10

* Bisect each OTA's target for the gain limit on both sides of balance, after checking
* that the gain has collapsed at the far end.
let swing1 = vector(2)
let swing2 = vector(2)
let side = 0
foreach sign 1 -1
  let low1 = 0
  let low2 = 0
  let high1 = 1.2
  let high2 = 1.2
  let step = 0
  while step < 8
    if step = 0
      let level1 = $sign*high1
      let level2 = $sign*high2
    else
      let level1 = $sign*(low1 + high1)/2
      let level2 = $sign*(low2 + high2)/2
    end
    alter vtarget1 dc = $&level1
    alter vtarget2 dc = $&level2
    ac lin 1 1 1
    let point1 = abs((v(x1p) - v(x1n))/(v(i1p) - v(i1n)))
    let point2 = abs((v(yp) - v(yn))/(v(i2p) - v(i2n)))
    set result = $curplot
    setplot const
    let gain1 = {$result}.point1
    let gain2 = {$result}.point2
    echo "target $&level1 $&level2 V, gain $&gain1 $&gain2"
    if step = 0
      if gain1 ge limit1
        echo "ota1_swing withheld: the gain holds at $&level1 V"
      end
      if gain2 ge limit2
        echo "ota2_swing withheld: the gain holds at $&level2 V"
      end
    else
      if gain1 ge limit1
        let low1 = abs(level1)
      else
        let high1 = abs(level1)
      end
      if gain2 ge limit2
        let low2 = abs(level2)
      else
        let high2 = abs(level2)
      end
    end
    let step = step + 1
  end
  let swing1[side] = (low1 + high1)/2
  let swing2[side] = (low2 + high2)/2
  let side = side + 1
end

* the smaller side of each OTA, from brackets that closed
let ota1_swing = vecmin(swing1)
let ota2_swing = vecmin(swing2)
echo "OTA1 swing $&swing1 V, OTA2 swing $&swing2 V, positive side first"
if vecmax(swing1) lt 1.1
  print ota1_swing
end
if vecmax(swing2) lt 1.1
  print ota2_swing
end
.endc
.end
