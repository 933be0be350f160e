* Margin from the last comparator decision to the CLK fall, worst over the clocks
* Expects the vectors clk and sep0 to sep8 (latch separations in parts of VDD) and the
* scalars vsup, nclk and tstop. Clocks 2 to nclk are judged. A decision is the first time
* in the high phase at which a separation reaches 0.9.
.control

* check that the run reached its end
let ok = 1
let tend = time[length(time) - 1]
if tend lt tstop * 0.9999
  echo "decision_margin_us withheld: the run stopped at $&tend s"
  let ok = 0
end

* latest decision in each clock
let half = 0.5 * vsup
let worst_margin = 1
let worst_latest = 0
let k = 2
while k le nclk
  let t_rise = -1
  let t_fall = -1
  meas tran t_rise when clk=$&half rise=$&k
  meas tran t_fall when clk=$&half fall=$&k
  if t_rise lt 0
    echo "decision_margin_us withheld: no CLK rise $&k"
    let ok = 0
  end
  if t_fall le t_rise
    echo "decision_margin_us withheld: no CLK fall after rise $&k"
    let ok = 0
  end
  let t_last = t_rise
  if ok = 1
    foreach comparator 0 1 2 3 4 5 6 7 8
      let t_decision = -1
      meas tran t_decision when sep$comparator=0.9 rise=1 from=$&t_rise to=$&t_fall
      if t_decision lt 0
        echo "decision_margin_us withheld: comparator $comparator made no decision in clock $&k"
        let ok = 0
      end
      if t_decision gt t_last
        let t_last = t_decision
      end
    end
  end
  let margin = t_fall - t_last
  let latest = t_last - t_rise
  echo "clock $&k: latest decision $&latest s after the rise, $&margin s before the fall"
  if margin lt worst_margin
    let worst_margin = margin
  end
  if latest gt worst_latest
    let worst_latest = latest
  end
  let k = k + 1
end

if ok = 1
  let decision_margin_us = worst_margin * 1e6
  let decision_latest_us = worst_latest * 1e6
  print decision_margin_us decision_latest_us
end
.endc
