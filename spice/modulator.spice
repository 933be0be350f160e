* Sturdy MASH modulator
.subckt modulator VDD VSS VREF INP INN CLK RST_N HI LO T0 T1 T2 T3 T4 T5 T6

xbias VDD VSS PB NB bias

* loop filter and feedback
xfilter VDD VSS INP INN VG1P VG1N YP YN VCM PB RST loop_filter
xdac VDD VSS VREF VG1P VG1N HI HIB LO LOB T0 T1 T2 T3 T4 T5 T6 T0B T1B T2B T3B T4B T5B T6B dac

* quantizers
xquant VDD VSS VREF VCM TP2 TN2 PB CLK RST_N YP YN F0 F1 F2 F3 F4 F5 F6
+ TOPP TOPN CK2 RST HI HIB LO LOB T0 T1 T2 T3 T4 T5 T6 T0B T1B T2B T3B T4B T5B T6B quantizer
xflash VDD VSS VREF CK2 TOPP TOPN VCM TP2 TN2 F0 F1 F2 F3 F4 F5 F6 F0B F1B F2B F3B F4B F5B F6B flash
.ends modulator
