* Residue gain against the ladder, worst of both signs
* Expects the scalars pos_before, pos_after, neg_before, neg_after, ladder_pos and ladder_neg,
* each preset to 99 V before its measure, so a failed measure withholds the figure.
.control

* D1eff against 8 cu of the ladder
let eight_cu = 2 * (ladder_pos - ladder_neg)
let d1_pos = pos_before - pos_after
let d1_neg = neg_after - neg_before
let error_pos = abs(d1_pos / eight_cu - 1) * 100
let error_neg = abs(d1_neg / eight_cu - 1) * 100
print d1_pos d1_neg eight_cu error_pos error_neg

* check the inputs and the direction of both steps
let ok = 1
if abs(pos_before) + abs(pos_after) + abs(neg_before) + abs(neg_after) + abs(ladder_pos) + abs(ladder_neg) gt 10
  echo "gain_error_pct withheld: a measure of the steps failed"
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
if eight_cu le 0
  echo "gain_error_pct withheld: the ladder taps are reversed"
  let ok = 0
end
if ok = 1
  let gain_error_pct = (error_pos + error_neg + abs(error_pos - error_neg)) / 2
  print gain_error_pct
end
.endc
