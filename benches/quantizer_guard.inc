* Step guard on the quantizer and flash of a testbench
.include $ROOT/benches/step_guard.inc
xguard vdd clk xquant.xtiming.dbeld xquant.eld xquant.xtiming.dbck1
+ xquant.xhigh.outx xquant.xhigh.outy xquant.xlow.outx xquant.xlow.outy
+ xquant.xtiming.dbv1en xquant.xtiming.v1en xquant.v1enb xquant.xtiming.dbck2
+ xflash.x0.outx xflash.x0.outy xflash.x1.outx xflash.x1.outy xflash.x2.outx xflash.x2.outy xflash.x3.outx xflash.x3.outy
+ xflash.x4.outx xflash.x4.outy xflash.x5.outx xflash.x5.outy xflash.x6.outx xflash.x6.outy step_guard
