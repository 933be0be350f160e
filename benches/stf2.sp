* STF2 of the second stage: the C_V1 step on the top plates against the flash's own thresholds,
* with the quantizer, array and flash driven by OTA2 and VCM and the taps from the loaded ladder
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

* A differential charge on the held top plates moves the residue that the flash decides on,
* and nothing else: vlvl sets a level that a 2 fF capacitor a side puts on the top plates
* 10 ns after each rise, after the sample and before the ELD elements switch, and takes off
* again while the top plates track y. The common mode and y stay where the loop puts them.
* 2 fF adds under 0.1% to the top plates. The resistors give each source a load; without
* them ngspice took some 0.3 s a time point.
vgate gate 0 pulse(0 1 {0.5*ts+10n} 5n 5n {0.5*ts+60n} {ts})
rgate gate 0 1k
vlvl lvl 0 dc 0
rlvl lvl 0 1k
binjp injp 0 v=v(lvl)*v(gate)
rinjp injp 0 1meg
binjn injn 0 v=-v(lvl)*v(gate)
rinjn injn 0 1meg
cinjp injp topp 2f
cinjn injn topn 2f

.control
set num_threads=1
option klu
save v(topp) v(topn) v(xflash.tp1) v(xflash.tn1) v(ck2) v(xquant.v1enb) v(xquant.hq) v(xquant.lq)
save v(f0) v(f1) v(f2) v(f3) v(f4) v(f5) v(f6)

* Two runs, y at +14 cu with the 1.5-bit decision at +1 and then at -14 cu with it at -1.
* From clock 2 of the first run the charge brings the residue to the threshold of x4
* (+2 cu), in the second to that of x2 (-2 cu); each clock aims at the middle of the bracket
* between the residues that the comparator put below and above its threshold, found first by
* steps from the tap that double, until the bracket is 0.4 mV wide or clock 16 has decided.
* Every clock also gives a C_V1 step, the sampled residue less the residue at CK2. The run
* stops 1 us after each rise, when the flash has decided, and sets the next level from what
* it measured.
*
* Starting guesses, read from this circuit at tt, ss_cold and ff_hot with mismatch: the charge
* moves the residue by about 1.63 mV a volt; without it the residue at clock 2, after the
* reset, sits near +128 mV in the first run and -112 mV in the second, and after a flash code
* n near 114.5 - 15.3 n mV and -8.5 - 15.3 n mV. They only aim the first clocks, until the run
* has measured its own: a guess that misses costs clocks, never accuracy, because every
* bracket is set by the residues at which the comparator decided.
let tsv = 3.90625e-6
let lo2 = -99
let hi2 = 99
let lo4 = -99
let hi4 = 99
let sum_pos = 0
let n_pos = 0
let sum_neg = 0
let n_neg = 0
let ladder_pos = 99
let ladder_neg = 99
let failed = 0
let sum_cm = 0
let n_cm = 0
let ystep = @vtarget[dc]
let run = 1
while run le 2
  if run = 2
    let ytarget = -ystep
    alter vtarget dc = $&ytarget
  end
  let sgn = 3 - 2 * run

  * clock 2 aims at the nominal threshold from the residue guessed after the reset
  let r0_reset = 0.128
  let r0_line = 0.1145
  if run = 2
    let r0_reset = -0.112
    let r0_line = -0.0085
  end
  let level = (sgn * 0.040 - r0_reset) / 0.00163
  alter vlvl dc = $&level
  let tnext = 1.5 * tsv + 1.0e-6
  set tnext_s = "$&tnext"
  stop when time > $tnext_s
  tran 2n 64u 0 40n
  delete all
  let tap = 99
  let t_prev = 99
  let fit_n = 0
  let fit_t = 0
  let fit_r = 0
  let fit_tt = 0
  let fit_tr = 0
  let gain = 0.00163
  let g_n = 0
  let g_l = 0
  let g_d = 0
  let g_ll = 0
  let g_ld = 0
  let r0m = vector(8) * 0 + 99
  let k = 2
  let pinned = 0
  while (k le 16) and (pinned = 0)
    let ta = 99
    let tb = 99
    let rb = 99
    let rk = 99
    let r_off = 99
    let r_on = 99
    let dx2 = 99
    let dx4 = 99
    let dhq = 99
    let dlq = 99
    let tp = 99
    let tn = 99
    let trise = (k - 0.5) * tsv
    let t_off = trise + 8n
    let t_on = trise + 25n
    meas tran ta when v(xquant.v1enb)=0.8 fall=$&k
    meas tran tb when v(ck2)=0.8 rise=$&k
    let ta = ta - 10n
    let td = tb + 100n
    let tb = tb - 10n
    let res = v(topp) - v(topn)
    meas tran r_off find res at=$&t_off
    meas tran r_on find res at=$&t_on
    meas tran rb find res at=$&ta
    meas tran rk find res at=$&tb
    let code = 0
    foreach node f0 f1 f3 f5 f6
      let dec = 99
      meas tran dec find v($node) at=$&td
      let code = code + (dec gt 0.9) + 100 * (abs(dec) gt 9)
    end
    meas tran dx2 find v(f2) at=$&td
    meas tran dx4 find v(f4) at=$&td
    meas tran dhq find v(xquant.hq) at=$&td
    meas tran dlq find v(xquant.lq) at=$&td
    meas tran tp find v(xflash.tp1) at=$&tb
    meas tran tn find v(xflash.tn1) at=$&tb
    let cm = (v(topp) + v(topn)) / 2
    let cm_top = 99
    meas tran cm_top find cm at=$&tb
    if abs(rb) + abs(rk) + abs(r_off) + abs(r_on) + abs(dx2) + abs(dx4) + abs(dhq) + abs(dlq) + abs(tp) + abs(tn) + abs(cm_top) + code gt 50
      echo "run $&run clock $&k: a measure failed"
      let failed = 1
      break
    end
    if k = 2
      let tap = tp - tn
      if run = 1
        let ladder_pos = tp
        let ladder_neg = tn
      end
    end

    * top plates' common mode against that of TP1 and TN1 at the decision
    let sum_cm = sum_cm + cm_top - (tp + tn) / 2
    let n_cm = n_cm + 1

    * bracket of the run's comparator from this decision: x4 in the first run, x2 in the second
    if (run = 1) and (dx4 gt 0.9)
      if rk lt hi4
        let hi4 = rk
      end
    end
    if (run = 1) and (dx4 lt 0.9)
      if rk gt lo4
        let lo4 = rk
      end
    end
    if (run = 2) and (dx2 gt 0.9)
      if rk lt hi2
        let hi2 = rk
      end
    end
    if (run = 2) and (dx2 lt 0.9)
      if rk gt lo2
        let lo2 = rk
      end
    end

    * C_V1 step where the 1.5-bit decision is that of the run
    if run = 1
      if (dhq gt 0.9) and (dlq lt 0.9)
        let sum_pos = sum_pos + rb - rk
        let n_pos = n_pos + 1
      end
    else
      if (dlq gt 0.9) and (dhq lt 0.9)
        let sum_neg = sum_neg + rk - rb
        let n_neg = n_neg + 1
      end
    end

    * The residue without the charge follows the code of the clock before, because the ELD
    * elements put it on at the rise, by about -15 mV a flash step. The last value seen after
    * each code is kept, and a line fitted in that code over the clocks after the first, whose
    * code before is the reset code, stands in for a code not yet seen; before any such clock,
    * the guessed line does.
    let code = code + (dx2 gt 0.9) + (dx4 gt 0.9)
    * The charge's share is the slope of the residue's step across the charge (r_on less
    * r_off) against the level, fitted with an intercept over the clocks of the run, because
    * something else moves the residue by up to a millivolt in the same 17 ns; until the
    * levels spread by 10 V, the step over a level above 20 V stands in.
    let g_n = g_n + 1
    let g_l = g_l + level
    let g_d = g_d + r_on - r_off
    let g_ll = g_ll + level * level
    let g_ld = g_ld + level * (r_on - r_off)
    if g_n * g_ll - g_l * g_l gt 100 * g_n * g_n
      let gain = (g_n * g_ld - g_l * g_d) / (g_n * g_ll - g_l * g_l)
    else
      if abs(level) gt 20
        let gain = (r_on - r_off) / level
      end
    end
    let r0 = rk - gain * level
    if k gt 2
      let fit_n = fit_n + 1
      let fit_t = fit_t + t_prev
      let fit_r = fit_r + r0
      let fit_tt = fit_tt + t_prev * t_prev
      let fit_tr = fit_tr + t_prev * r0
    end
    let slope = -0.0153
    if fit_n * fit_tt - fit_t * fit_t gt 0.5
      let slope = (fit_n * fit_tr - fit_t * fit_r) / (fit_n * fit_tt - fit_t * fit_t)
    end
    if k gt 2
      let r0m[t_prev] = r0
    end
    let r0_next = r0_line + slope * code
    if fit_n gt 0
      let r0_next = (fit_r - slope * fit_t) / fit_n + slope * code
    end
    if r0m[code] lt 9
      let r0_next = r0m[code]
    end
    if run = 1
      let slo = lo4
      let shi = hi4
    else
      let slo = lo2
      let shi = hi2
    end
    if (slo gt -9) and (shi lt 9) and (abs(shi - slo) le 0.4e-3)
      let pinned = 1
    end
    echo "run $&run clock $&k: level $&level V, residue $&rk V, code $&code, charge share $&gain, x2 $&dx2, x4 $&dx4"

    * Next level: the middle of the bracket once both sides are seen; until then 12 mV past
    * the tap on the side not yet seen, and then twice as far past it each clock, so that a
    * threshold far from its tap is still found.
    let nom = sgn * tap
    let aim = nom
    if (slo gt -9) and (shi lt 9)
      let aim = (slo + shi) / 2
    end
    if (slo lt -9) and (shi lt 9)
      let aim = nom - max(0.012, 2 * (nom - shi))
    end
    if (slo gt -9) and (shi gt 9)
      let aim = nom + max(0.012, 2 * (slo - nom))
    end
    let level = (aim - r0_next) / gain
    alter vlvl dc = $&level
    let t_prev = code
    let k = k + 1
    let tnext = (k - 0.5) * tsv + 1.0e-6
    set tnext_s = "$&tnext"
    if (k le 16) and (pinned = 0)
      stop when time > $tnext_s
      resume
      delete all
    end
  end
  if failed = 1
    break
  end
  let run = run + 1
end

* mean C_V1 steps, withheld (99 V) where a run failed or no clock gave one
let d1_pos = 99
let d1_neg = 99
if (failed = 0) and (n_pos gt 0)
  let d1_pos = sum_pos / n_pos
end
if (failed = 0) and (n_neg gt 0)
  let d1_neg = sum_neg / n_neg
end
if failed = 1
  let lo2 = -99
  let lo4 = -99
end
print n_pos n_neg
if (failed = 0) and (n_cm gt 0)
  let cm_offset_mv = sum_cm / n_cm * 1000
  print cm_offset_mv
end
.endc
.include $ROOT/benches/measure_stf2.inc
.end
