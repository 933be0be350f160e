Step guard: the sequence window from the CLK rise until the flash has decided

.include ../../benches/step_guard.inc

* 1.8 V supply; CLK rises at 50 ns and the seven comp_sa separate fully at 300 ns; the
* other phases are idle, with their inverter outputs high and ELD, V1EN and comp_pre done
vdd vdd 0 1.8
vclk clk 0 pwl(0 0 50n 0 51n 1.8)
vfx fx 0 pwl(0 0.9 300n 0.9 301n 1.8)
vfy fy 0 pwl(0 0.9 300n 0.9 301n 0)
vhigh high 0 1.8
vlow low 0 0
xguard vdd clk high high high high low low high high high low high
+ fx fy fx fy fx fy fx fy fx fy fx fy fx fy step_guard

.control
pre_osdi ../../build/osdi/step_bound.osdi
tran 1n 900n 0 40n
let n = length(time)
let i = 1
let sequence_step = 0
let after_step = 0
while i lt n
  let t = time[i - 1]
  let dt = time[i] - time[i - 1]
  if t ge 60n
    if t lt 295n
      if dt gt sequence_step
        let sequence_step = dt
      end
    end
  end
  if t ge 400n
    if dt gt after_step
      let after_step = dt
    end
  end
  let i = i + 1
end
let sequence_step_ns = sequence_step * 1e9
let after_step_ns = after_step * 1e9
print sequence_step_ns after_step_ns
.endc
.end
