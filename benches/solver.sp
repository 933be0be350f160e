* Whole modulator, production step bound against a fine step
.include $ROOT/benches/modulator_drive.inc
.param vin_diff={dc_input*0.9}

* DC input around 0.45 V, 100 Ohm a side
vinp inpsrc 0 {0.45+vin_diff/2}
vinn innsrc 0 {0.45-vin_diff/2}
rinp inpsrc inp 100
rinn innsrc inn 100

.control
set num_threads=1
option klu
save v(clk) v(rst_n) v(inp) v(inn) v(hi) v(lo) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) i(vdd) i(vref) v(xguard.window) v(xdut.xquant.eld) v(xdut.xquant.ck1) v(xdut.xquant.xtiming.v1en) v(xdut.ck2)

* 30 DAC windows after the reset release, first at the production settings, then at a 1 ns
* bound with trtol 1
foreach bound 80n 1n
  echo "solver: maximum step $bound"
  tran 5n 132.97u 0 $bound
  rusage trantime tranpoints
  let clk = v(clk)
  let rst_n = v(rst_n)
  let vin = v(inp) - v(inn)
  let hi = v(hi)
  let lo = v(lo)
  let t0 = v(t0)
  let t1 = v(t1)
  let t2 = v(t2)
  let t3 = v(t3)
  let t4 = v(t4)
  let t5 = v(t5)
  let t6 = v(t6)
  let ivdd = -i(vdd)
  let ivref = -i(vref)
  let window = v(xguard.window)
  let eld = v(xdut.xquant.eld)
  let ck1 = v(xdut.xquant.ck1)
  let v1en = v(xdut.xquant.xtiming.v1en)
  let ck2 = v(xdut.ck2)
  set wr_singlescale
  set wr_vecnames
  wrdata solver_$bound clk rst_n vin hi lo t0 t1 t2 t3 t4 t5 t6 ivdd ivref window eld ck1 v1en ck2
  option trtol=1
end
.endc
.end
