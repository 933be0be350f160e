* STF2 of the second stage, worst of both signs: the C_V1 step against four spacings of the
* flash's own thresholds. Expects the mean C_V1 steps d1_pos and d1_neg, and ladder_pos and
* ladder_neg (TP1 and TN1), each preset to 99 V before its measure or mean, and the
* brackets lo2, hi2, lo4 and hi4 of comparators x2 and x4 (the highest residue that each put
* below its threshold and the lowest that it put above), -99 or 99 V for a side never seen.
.control

* the thresholds as the middles of their brackets
let th2 = (lo2 + hi2) / 2
let th4 = (lo4 + hi4) / 2
let spacing = (th4 - th2) / 2
let tap = ladder_pos - ladder_neg

* check the inputs, the brackets and the direction of both steps
let ok = 1
if abs(d1_pos) + abs(d1_neg) + abs(ladder_pos) + abs(ladder_neg) gt 10
  echo "gain_error_pct withheld: a measure of the steps failed"
  let ok = 0
end
if abs(lo2) + abs(hi2) + abs(lo4) + abs(hi4) gt 10
  echo "gain_error_pct withheld: a threshold was not seen from both sides"
  let ok = 0
end
if abs(hi2 - lo2) gt 0.5e-3
  echo "gain_error_pct withheld: the threshold of x2 is not pinned within 0.5 mV"
  let ok = 0
end
if abs(hi4 - lo4) gt 0.5e-3
  echo "gain_error_pct withheld: the threshold of x4 is not pinned within 0.5 mV"
  let ok = 0
end
if d1_pos le 0
  echo "gain_error_pct withheld: no positive C_V1 step"
  let ok = 0
end
if d1_neg le 0
  echo "gain_error_pct withheld: no negative C_V1 step"
  let ok = 0
end
if spacing le 0
  echo "gain_error_pct withheld: the thresholds are reversed"
  let ok = 0
end
if tap le 0
  echo "gain_error_pct withheld: the ladder taps are reversed"
  let ok = 0
end
if ok = 1
  let stf2_pos = d1_pos / (4 * spacing)
  let stf2_neg = d1_neg / (4 * spacing)
  let error_pos = abs(stf2_pos - 1) * 100
  let error_neg = abs(stf2_neg - 1) * 100
  let spacing_error_pct = (spacing / tap - 1) * 100
  let step_error_pct = ((d1_pos + d1_neg) / (8 * tap) - 1) * 100
  print th2 th4 spacing tap spacing_error_pct step_error_pct stf2_pos stf2_neg
  let gain_error_pct = (error_pos + error_neg + abs(error_pos - error_neg)) / 2
  print gain_error_pct
end
.endc
