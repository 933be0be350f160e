* Residue step of C_V1 against 8 cu of the exact ladder
* Needs tpos_before, tpos_after, tneg_before and tneg_after, and nodes topp and topn.

.param eight_cu=0.16

* residue before and after the C_V1 step, both signs
.meas tran pos_before_topp find v(topp) at=tpos_before
.meas tran pos_before_topn find v(topn) at=tpos_before
.meas tran pos_after_topp find v(topp) at=tpos_after
.meas tran pos_after_topn find v(topn) at=tpos_after
.meas tran neg_before_topp find v(topp) at=tneg_before
.meas tran neg_before_topn find v(topn) at=tneg_before
.meas tran neg_after_topp find v(topp) at=tneg_after
.meas tran neg_after_topn find v(topn) at=tneg_after
.meas tran pos_before param='pos_before_topp - pos_before_topn'
.meas tran pos_after param='pos_after_topp - pos_after_topn'
.meas tran neg_before param='neg_before_topp - neg_before_topn'
.meas tran neg_after param='neg_after_topp - neg_after_topn'

* V1 = +1 pulls the residue down, V1 = -1 pushes it up
.meas tran d1_pos param='pos_before - pos_after'
.meas tran d1_neg param='neg_after - neg_before'
.meas tran error_pos param='abs(d1_pos / eight_cu - 1) * 100'
.meas tran error_neg param='abs(d1_neg / eight_cu - 1) * 100'
.meas tran stf2_error_pct param='(error_pos + error_neg + abs(error_pos - error_neg)) / 2'
