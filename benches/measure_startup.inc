* Start-up settle rule
* Expects the vectors ib (bias supply current), vsg_pb, vgs_nb and leak, and the scalars
* t_ramp, t_dip, t_back, t_end, vsg_lo, vsg_hi, vgs_lo, vgs_hi from the deck.
.control

* preset every result, so a failed measure leaves an impossible value
let ib_final = -1
let t_cross_ramp = -1
let t_cross_dip = -1
let err_ramp_end = 1
let pb_final = -1
let nb_final = -1
let leak_final = 1

* final values at the end of the run
let t_probe = t_end - 1u
meas tran ib_final find ib at=$&t_probe
meas tran pb_final find vsg_pb at=$&t_probe
meas tran nb_final find vgs_nb at=$&t_probe
meas tran leak_final find leak at=$&t_probe
let err = abs(ib/(abs(ib_final)+1e-15)-1)

* last crossing of the 5% band after the ramp and after the dip
let t_before_dip = t_dip - 1u
meas tran err_ramp_end find err at=$&t_before_dip
meas tran t_cross_ramp when err=0.05 cross=last from=0 to=$&t_before_dip
meas tran t_cross_dip when err=0.05 cross=last from=$&t_dip to=$&t_probe
let settle_ramp_us = (t_cross_ramp - t_ramp)*1e6
let settle_dip_us = (t_cross_dip - t_back)*1e6
if settle_ramp_us < 0
  let settle_ramp_us = 0
end
if settle_dip_us < 0
  let settle_dip_us = 0
end

* final current and start-up leakage, printed whatever the verdict once measured
let ib_final_ua = ib_final*1e6
let startup_leak_na = abs(leak_final)*1e9
if ib_final ge 0
  print ib_final_ua
end
if abs(leak_final) lt 1
  print startup_leak_na
end
echo "PB $&pb_final V below VDD (window $&vsg_lo to $&vsg_hi), NB $&nb_final V (window $&vgs_lo to $&vgs_hi)"

* settle_us only when every condition holds
let ok = 1
if t_cross_ramp < 0
  echo "settle_us withheld: the ramp never brought the current across its 5% band"
  let ok = 0
end
if err_ramp_end > 0.05
  echo "settle_us withheld: the current before the dip is more than 5% off its final value"
  let ok = 0
end
if t_cross_dip < 0
  echo "settle_us withheld: the current never crossed its 5% band after the dip"
  let ok = 0
end
if ib_final < 0.5u
  echo "settle_us withheld: final bias current below 0.5 uA"
  let ok = 0
end
if ib_final > 2u
  echo "settle_us withheld: final bias current above 2 uA"
  let ok = 0
end
if pb_final < vsg_lo
  echo "settle_us withheld: PB outside its window"
  let ok = 0
end
if pb_final > vsg_hi
  echo "settle_us withheld: PB outside its window"
  let ok = 0
end
if nb_final < vgs_lo
  echo "settle_us withheld: NB outside its window"
  let ok = 0
end
if nb_final > vgs_hi
  echo "settle_us withheld: NB outside its window"
  let ok = 0
end
if startup_leak_na > 1
  echo "settle_us withheld: the start-up device conducts more than 1 nA"
  let ok = 0
end
if ok = 1
  let settle_us = settle_ramp_us
  if settle_dip_us > settle_ramp_us
    let settle_us = settle_dip_us
  end
  print settle_ramp_us settle_dip_us
  print settle_us
end
.endc
