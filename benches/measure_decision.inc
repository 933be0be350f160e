* Decisions of one run, and after the last run their comparison
* Expects the vectors clock, ckpre, cksa (comparator clocks), seppre, sepsa (latch separations)
* and qpre, qsa (latched outputs), all in parts of VDD, the scalars ncycles, first_cycle, nruns
* and tstop, and in the const plot the counter runs and the vectors expected (the input signs),
* decisions and delays (2 x nruns x ncycles each). Cycle i is judged on the first comparator
* clock rise after CLK rise first_cycle + i. A decision is the first time after that rise at
* which a separation reaches 0.9, and its sign is read from the latched output 1 us later;
* a decision whose latched output can't be read within the run counts as not made.
.control

* check that the run reached its end
let tend = time[length(time) - 1]
if tend lt tstop * 0.9999
  echo "decision figures withheld: run $&const.runs stopped at $&tend s"
  let const.complete = 0
end

* sign and delay of every decision
let i = 0
while i lt ncycles
  let k = first_cycle + i
  let t_clk = -1
  meas tran t_clk when clock=0.5 rise=$&k
  let offset = 0
  foreach cell pre sa
    let t_clock = -1
    let t_decision = -1
    if t_clk gt 0
      meas tran t_clock when ck$cell=0.5 rise=1 from=$&t_clk
    end
    let t_late = t_clock + 1u
    meas tran t_decision when sep$cell=0.9 rise=1 from=$&t_clock to=$&t_late
    let q_late = -1
    meas tran q_late find q$cell at=$&t_late
    let slot = 2 * (const.runs * ncycles + i) + offset
    let sign = 0
    if t_clock gt 0
      if t_decision gt 0
        if q_late gt -0.5
          let sign = 1
          if q_late lt 0.5
            let sign = -1
          end
        end
      end
    end
    let delay = -1
    if sign ne 0
      let delay = t_decision - t_clock
    end
    let const.decisions[slot] = sign
    let const.delays[slot] = delay
    echo "run $&const.runs, cycle $&i, $cell: decision $&sign after $&delay s"
    let offset = offset + 1
  end
  let i = i + 1
end
let const.runs = const.runs + 1

* compare the runs with each other and with the input signs
if const.runs = nruns
  let mismatches = 0
  let frozen = 0
  let slowest = 0
  let slowest_ref = 0
  let case = 0
  while case lt 2 * ncycles
    let wrong = 0
    let run = 0
    while run lt nruns
      let slot = run * 2 * ncycles + case
      let sign = const.decisions[slot]
      if sign ne const.expected[case]
        let wrong = 1
      end
      if sign = 0
        let frozen = frozen + 1
      end
      if run = 0
        if const.delays[slot] gt slowest
          let slowest = const.delays[slot]
        end
      else
        if const.delays[slot] gt slowest_ref
          let slowest_ref = const.delays[slot]
        end
      end
      let run = run + 1
    end
    let mismatches = mismatches + wrong
    let case = case + 1
  end
  if const.complete = 1
    let decision_mismatches = mismatches
    print decision_mismatches
    if frozen = 0
      let decision_slowest_ns = slowest * 1e9
      let decision_slowest_ref_ns = slowest_ref * 1e9
      print decision_slowest_ns decision_slowest_ref_ns
    else
      echo "decision_slowest_ns withheld: $&frozen decisions were not made"
    end
  end
end
.endc
