Step guard: one CK1 window opened by its inverter output and shut by the decisions

.include ../../benches/step_guard.inc

* 1.8 V supply; DBCK1 falls from 1.8 V to 0 between 100 and 120 ns, so the coarse window
* opens at 102 ns (0.9 VDD) and the fine one at 109 ns (0.55 VDD); the latch outputs stay low
* (integrating) until 125 ns and regenerate from 126 ns, half the supply each; both comp_pre
* separate fully at 140 ns, so the window shuts some 1.5 ns later
vdd vdd 0 1.8
vdbck1 dbck1 0 pwl(0 1.8 100n 1.8 120n 0)
vhx hx 0 pwl(0 0 125n 0 126n 0.9 140n 0.9 141n 1.8)
vhy hy 0 pwl(0 0 125n 0 126n 0.9 140n 0.9 141n 0)
vlx lx 0 pwl(0 0 125n 0 126n 0.9 140n 0.9 141n 0)
vly ly 0 pwl(0 0 125n 0 126n 0.9 140n 0.9 141n 1.8)
* CLK low, the other phases idle: their inverter outputs high, ELD and V1EN done, flash decided
vhigh high 0 1.8
vlow low 0 0
xguard vdd low high high dbck1 hx hy lx ly high high low high
+ high low high low high low high low high low high low high low step_guard

.control
pre_osdi ../../build/osdi/step_bound.osdi
tran 1n 400n 0 10n
let n = length(time)
let i = 1
let coarse_step = 0
let approach_step = 0
let fine_step = 0
let after_step = 0
while i lt n
  let t = time[i - 1]
  let dt = time[i] - time[i - 1]
  if t ge 103n
    if t lt 108n
      if dt gt coarse_step
        let coarse_step = dt
      end
    end
  end
  if t ge 110n
    if t lt 124n
      if dt gt approach_step
        let approach_step = dt
      end
    end
  end
  if t ge 128n
    if t lt 139n
      if dt gt fine_step
        let fine_step = dt
      end
    end
  end
  if t ge 150n
    if dt gt after_step
      let after_step = dt
    end
  end
  let i = i + 1
end
let coarse_step_ns = coarse_step * 1e9
let approach_step_ns = approach_step * 1e9
let fine_step_ns = fine_step * 1e9
let after_step_ns = after_step * 1e9
print coarse_step_ns approach_step_ns fine_step_ns after_step_ns
.endc
.end
