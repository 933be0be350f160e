Decision thresholds of the coarse comparators and the flash

* supplies, reference and bias
vdd vdd 0 {vdd}
vref vrefsrc 0 {vref}
rref vrefsrc vref 10
xbias vdd 0 pb nb bias

* reference ladder
xladder vref 0 vcm tp1 tp2 tp3 tn1 tn2 tn3 ladder

* Each run starts from the operating point with the comparators in reset, which settles
* every preamplifier, and fires the clock once, 5 ns in, through 100 Ohm.
vclk clksrc 0 pwl(0 0 5n 0 6n {vdd})
rck1 clksrc ck1 100
rck2 clksrc ck2 100

* Give the solver a time point every 0.5 ns for 50 ns after the rise, so that a decision
* on a few microvolts regenerates under a short step. The coarse comparators take up to
* 40 ns at ss_cold. Against a 50 ps bound the thresholds agree within 0.3 mV.
vguard guard 0 pwl(0 0 5.5n 1 6n 0 6.5n 1 7n 0 7.5n 1 8n 0 8.5n 1 9n 0 9.5n 1 10n 0 10.5n 1 11n 0
+ 11.5n 1 12n 0 12.5n 1 13n 0 13.5n 1 14n 0 14.5n 1 15n 0 15.5n 1 16n 0 16.5n 1 17n 0 17.5n 1 18n 0
+ 18.5n 1 19n 0 19.5n 1 20n 0 20.5n 1 21n 0 21.5n 1 22n 0 22.5n 1 23n 0 23.5n 1 24n 0 24.5n 1 25n 0
+ 25.5n 1 26n 0 26.5n 1 27n 0 27.5n 1 28n 0 28.5n 1 29n 0 29.5n 1 30n 0 30.5n 1 31n 0 31.5n 1 32n 0
+ 32.5n 1 33n 0 33.5n 1 34n 0 34.5n 1 35n 0 35.5n 1 36n 0 36.5n 1 37n 0 37.5n 1 38n 0 38.5n 1 39n 0
+ 39.5n 1 40n 0 40.5n 1 41n 0 41.5n 1 42n 0 42.5n 1 43n 0 43.5n 1 44n 0 44.5n 1 45n 0 45.5n 1 46n 0
+ 46.5n 1 47n 0 47.5n 1 48n 0 48.5n 1 49n 0 49.5n 1 50n 0 50.5n 1 51n 0 51.5n 1 52n 0 52.5n 1 53n 0
+ 53.5n 1 54n 0 54.5n 1 55n 0)
rguard guard 0 1k

* The guard costs some nine time points a nanosecond, so each run stops about 10 ns after
* all nine latches have parted by 60% of the supply, once their outputs have settled. A latch
* that never parts runs on to 80 ns and counts as undecided.
.func sstep(x) {0.5*(1+tanh(200*x))}
.func parted(a, b) {sstep(abs(a-b)/v(vdd)-0.6)}
bparted parted_all 0 v=parted(v(x0.outx),v(x0.outy))*parted(v(x1.outx),v(x1.outy))
+ *parted(v(x2.outx),v(x2.outy))*parted(v(x3.outx),v(x3.outy))*parted(v(x4.outx),v(x4.outy))
+ *parted(v(x5.outx),v(x5.outy))*parted(v(x6.outx),v(x6.outy))
+ *parted(v(xhigh.outx),v(xhigh.outy))*parted(v(xlow.outx),v(xlow.outy))
rsettle parted_all settled 1k
csettle settled 0 4p

* Residue of each comparator through 1 kOhm, set before each run, about the common mode at
* which the loop holds the top plates: the ladder's own VCM tap less 5 mV, because the stf2
* testbench reads the top plates 5.2, 3.8 and 7.4 mV below TP1 and TN1 at the flash decision
* at tt, ss_cold and ff_hot (schematic comp_sa and quant_timing, extracted array)
vcmo cmo 0 -5m
ecmi cmi cmo vcm 0 1
vrflash0 rflash0 0 dc 0
eflash0p sflash0p cmi rflash0 0 0.5
eflash0n sflash0n cmi rflash0 0 -0.5
rflash0p sflash0p pflash0 1k
rflash0n sflash0n nflash0 1k
vrflash1 rflash1 0 dc 0
eflash1p sflash1p cmi rflash1 0 0.5
eflash1n sflash1n cmi rflash1 0 -0.5
rflash1p sflash1p pflash1 1k
rflash1n sflash1n nflash1 1k
vrflash2 rflash2 0 dc 0
eflash2p sflash2p cmi rflash2 0 0.5
eflash2n sflash2n cmi rflash2 0 -0.5
rflash2p sflash2p pflash2 1k
rflash2n sflash2n nflash2 1k
vrflash3 rflash3 0 dc 0
eflash3p sflash3p cmi rflash3 0 0.5
eflash3n sflash3n cmi rflash3 0 -0.5
rflash3p sflash3p pflash3 1k
rflash3n sflash3n nflash3 1k
vrflash4 rflash4 0 dc 0
eflash4p sflash4p cmi rflash4 0 0.5
eflash4n sflash4n cmi rflash4 0 -0.5
rflash4p sflash4p pflash4 1k
rflash4n sflash4n nflash4 1k
vrflash5 rflash5 0 dc 0
eflash5p sflash5p cmi rflash5 0 0.5
eflash5n sflash5n cmi rflash5 0 -0.5
rflash5p sflash5p pflash5 1k
rflash5n sflash5n nflash5 1k
vrflash6 rflash6 0 dc 0
eflash6p sflash6p cmi rflash6 0 0.5
eflash6n sflash6n cmi rflash6 0 -0.5
rflash6p sflash6p pflash6 1k
rflash6n sflash6n nflash6 1k
vrhigh rhigh 0 dc 0
ehighp shighp cmi rhigh 0 0.5
ehighn shighn cmi rhigh 0 -0.5
rhighp shighp phigh 1k
rhighn shighn nhigh 1k
vrlow rlow 0 dc 0
elowp slowp cmi rlow 0 0.5
elown slown cmi rlow 0 -0.5
rlowp slowp plow 1k
rlown slown nlow 1k

* flash comparators on their taps as in the flash, threshold k at (k - 3) x 40 mV
x0 vdd 0 ck2 pflash0 nflash0 tn3 tp3 f0 f0b comp_sa
x1 vdd 0 ck2 pflash1 nflash1 tn2 tp2 f1 f1b comp_sa
x2 vdd 0 ck2 pflash2 nflash2 tn1 tp1 f2 f2b comp_sa
x3 vdd 0 ck2 pflash3 nflash3 vcm vcm f3 f3b comp_sa
x4 vdd 0 ck2 pflash4 nflash4 tp1 tn1 f4 f4b comp_sa
x5 vdd 0 ck2 pflash5 nflash5 tp2 tn2 f5 f5b comp_sa
x6 vdd 0 ck2 pflash6 nflash6 tp3 tn3 f6 f6b comp_sa

* coarse comparators as in the quantizer, at +80 mV and -80 mV
xhigh vdd 0 ck1 phigh nhigh tp2 tn2 pb hq hqb comp_pre
xlow vdd 0 ck1 nlow plow tp2 tn2 pb lq lqb comp_pre

.control
set num_threads=1
option noinit
save v(settled) v(vdd) v(f0) v(f1) v(f2) v(f3) v(f4) v(f5) v(f6) v(hq) v(lq) v(tp1) v(tp2) v(tp3) v(tn1) v(tn2) v(tn3)

* Bracket each threshold 100 mV about its nominal value, and the coarse ones 160 mV,
* because their preamplifiers add some -30 mV of their own. A high output means a residue
* above the threshold, except for the low comparator.
let nominal = (vector(9) - 3)*0.04
let nominal[7] = 0.08
let nominal[8] = -0.08
let width = vector(9)*0 + 0.1
let width[7] = 0.16
let width[8] = 0.16
let polarity = vector(9)*0 + 1
let polarity[8] = -1
let below = nominal - width
let above = nominal + width
let valid = vector(9)*0 + 1

* Halve every bracket in each of eleven runs.
stop when v(settled) > 0.9
let trial = 0
while trial < 11
  let tried = (below + above)/2
  let index = 0
  foreach name flash0 flash1 flash2 flash3 flash4 flash5 flash6 high low
    let value = tried[index]
    alter vr$name dc = $&value
    let index = index + 1
  end
  tran 0.1n 80n 0 5n
  let index = 0
  foreach node f0 f1 f2 f3 f4 f5 f6 hq lq
    let output = v($node)[length(time) - 1]
    let supply = v(vdd)[0]
    let over = (output gt supply*0.5)*(polarity[index] gt 0) + (output lt supply*0.5)*(polarity[index] lt 0)
    * A comparator still undecided at the end of the run is within its resolution of
    * the threshold, so the bracket closes on that input.
    if (output gt supply*0.2) and (output lt supply*0.8)
      let input = tried[index]
      echo "$node undecided at $&input V, taken as its threshold"
      let above[index] = tried[index]
      let below[index] = tried[index]
    else
      if over
        let above[index] = tried[index]
      else
        let below[index] = tried[index]
      end
    end
    let index = index + 1
  end
  let trial = trial + 1
end

* A bracket whose end never moved did not hold its threshold.
let index = 0
while index < 9
  if (below[index] eq nominal[index] - width[index]) or (above[index] eq nominal[index] + width[index])
    let valid[index] = 0
  end
  let index = index + 1
end

* thresholds from brackets that held, and the ladder taps as a check
let threshold = (below + above)/2
let index = 0
foreach name flash_0 flash_1 flash_2 flash_3 flash_4 flash_5 flash_6 coarse_high coarse_low
  if valid[index]
    let $name = threshold[index]
    print $name
  else
    echo "$name withheld: its decisions did not bracket the threshold"
  end
  let index = index + 1
end
let tap_1 = v(tp1)[0] - v(tn1)[0]
let tap_2 = v(tp2)[0] - v(tn2)[0]
let tap_3 = v(tp3)[0] - v(tn3)[0]
echo "ladder taps $&tap_1 $&tap_2 $&tap_3 V differential at the operating point"
.endc
.end
