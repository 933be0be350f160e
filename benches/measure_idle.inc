* Idle currents of the quantizer timing and array in the low phase
* Expects the vectors clk, itiming and iarray (currents drawn, A) and the scalars vsup,
* idle_clock and tstop. The currents are averaged from 1 us after CLK fall idle_clock
* to 1.9 us after it, when the delay capacitors are empty and the codes have settled.
.control

* check that the window lies inside the run
let ok = 1
let tend = time[length(time) - 1]
let half = 0.5 * vsup
let t_fall = -1
meas tran t_fall when clk=$&half fall=$&idle_clock
let t_from = t_fall + 1u
let t_to = t_fall + 1.9u
if t_fall lt 0
  echo "idle figures withheld: no CLK fall $&idle_clock"
  let ok = 0
end
if t_to gt tend
  echo "idle figures withheld: the run stopped at $&tend s"
  let ok = 0
end
if ok = 1
  meas tran timing_avg avg itiming from=$&t_from to=$&t_to
  meas tran array_avg avg iarray from=$&t_from to=$&t_to
  let idle_timing_na = timing_avg * 1e9
  let idle_array_na = array_avg * 1e9
  print idle_timing_na idle_array_na
end
.endc
