* Tian loop gains and phase margins, worst over the operating points
* Expects the ac plots ac1, ac2, ... in this order: for every point in the list points and
* every loop in the list loops, a voltage run that left the vectors up and down (the two
* sides of the probe) and a current run that left probe (the current through the probe),
* and the variable linear, 1 when every operating point passed its check.
.control

* Collect the runs into the last plot, where meas can read them.
let run = 0
foreach point $points
  foreach loop $loops
    unlet tv_{$loop}_{$point} ti_{$loop}_{$point}
    let run = run + 1
    set voltage_plot = "ac$&run"
    let run = run + 1
    set current_plot = "ac$&run"
    let tv_{$loop}_{$point} = -{$voltage_plot}.up/{$voltage_plot}.down
    let ti_{$loop}_{$point} = -(1+{$current_plot}.probe)/{$current_plot}.probe
  end
end

* Tian's method: T = (Tv Ti - 1) / (Tv + Ti + 2). The phase at the last unity crossing is
* wrapped into (-360, 0] before the margin is taken.
foreach loop $loops
  let worst = 1000
  let missing = 0
  foreach point $points
    unlet tian tian_mag tian_phase
    let tian = (tv_{$loop}_{$point}*ti_{$loop}_{$point}-1)/(tv_{$loop}_{$point}+ti_{$loop}_{$point}+2)
    let tian_mag = abs(tian)
    let tian_phase = 180/pi*cph(tian)
    let fu = -1
    let phase_fu = 1000
    meas ac fu when tian_mag=1 fall=last
    if fu > 0
      meas ac phase_fu find tian_phase at=$&fu
    end
    if phase_fu > 999
      echo "loop $loop at $point: no unity crossing"
      let missing = 1
    else
      let margin = 180+phase_fu-360*ceil(phase_fu/360)
      echo "loop $loop at $point: unity gain at $&fu Hz, margin $&margin deg"
      if margin < worst
        let worst = margin
      end
    end
  end
  if $linear = 0
    echo "pm_$loop withheld: an operating point is not linear"
  else
    if missing = 1
      echo "pm_$loop withheld: a loop gain never crossed unity"
    else
      let pm_{$loop}_deg = worst
      print pm_{$loop}_deg
    end
  end
end
.endc
