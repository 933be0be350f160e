* Overlap of the C_V1 neutral switch with its drive, worst over the clocks
* Expects the vectors clk, neutral and drive, the gate-source voltages towards conduction of the
* neutral switch and of the most conducting drive switch in parts of VDD, and the scalars vsup,
* nclk and tstop. A switch counts as on from 0.1 VDD, far below its threshold, so the figures
* err towards overlap. Negative figures are gaps.
.control

* check that the run reached its end
let ok = 1
let tend = time[length(time) - 1]
if tend lt tstop * 0.9999
  echo "v1_overlap figures withheld: the run stopped at $&tend s"
  let ok = 0
end

* both edges in every clock that drives C_V1
let half = 0.5 * vsup
let worst_on = -1
let worst_off = -1
let driven = 0
let k = 2
while k le nclk
  let t_rise = -1
  let t_next = -1
  let next = k + 1
  meas tran t_rise when clk=$&half rise=$&k
  meas tran t_next when clk=$&half rise=$&next
  if t_next lt 0
    let t_next = tend
  end
  let t_drive_on = -1
  meas tran t_drive_on when drive=0.1 rise=1 from=$&t_rise to=$&t_next
  if t_rise gt 0
    if t_drive_on gt 0
      let t_drive_off = -1
      let t_neutral_off = -1
      let t_neutral_on = -1
      meas tran t_neutral_off when neutral=0.1 fall=1 from=$&t_rise to=$&t_next
      meas tran t_drive_off when drive=0.1 fall=1 from=$&t_drive_on to=$&t_next
      if t_neutral_off gt 0
        meas tran t_neutral_on when neutral=0.1 rise=1 from=$&t_neutral_off to=$&t_next
      end
      if t_neutral_off lt 0
        echo "v1_overlap figures withheld: the neutral switch did not open in clock $&k"
        let ok = 0
      end
      if t_drive_off lt 0
        echo "v1_overlap figures withheld: the drive did not open in clock $&k"
        let ok = 0
      end
      if t_neutral_on lt 0
        echo "v1_overlap figures withheld: the neutral switch did not close after clock $&k"
        let ok = 0
      end
      let overlap_on = t_neutral_off - t_drive_on
      let overlap_off = t_drive_off - t_neutral_on
      echo "clock $&k: overlap $&overlap_on s as the drive closes, $&overlap_off s as it opens"
      if overlap_on gt worst_on
        let worst_on = overlap_on
      end
      if overlap_off gt worst_off
        let worst_off = overlap_off
      end
      let driven = driven + 1
    end
  end
  let k = k + 1
end

if driven = 0
  echo "v1_overlap figures withheld: no clock drove C_V1"
  let ok = 0
end
if ok = 1
  let v1_overlap_on_ns = worst_on * 1e9
  let v1_overlap_off_ns = worst_off * 1e9
  print v1_overlap_on_ns v1_overlap_off_ns
end
.endc
