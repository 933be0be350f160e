* 1.5-bit quantizer with residue array
.subckt quantizer VDD VSS VREF VCM TP2 TN2 PB CLK RST_N YP YN F0 F1 F2 F3 F4 F5 F6
+ TOPP TOPN CK2 RST HI HIB LO LOB T0 T1 T2 T3 T4 T5 T6 T0B T1B T2B T3B T4B T5B T6B

* sampling array
xarray VREF VSS VCM YP YN TOPP TOPN TRACK ELD ELDB GH GHB GL GLB V1ENB HI HIB LO LOB
+ T0 T1 T2 T3 T4 T5 T6 T0B T1B T2B T3B T4B T5B T6B residue_array

* thresholds at +-4 cu
xhigh VDD VSS CK1 TOPP TOPN TP2 TN2 PB HQ HQB comp_pre
xlow VDD VSS CK1 TOPN TOPP TP2 TN2 PB LQ LQB comp_pre

* phases and code latches
xtiming VDD VSS CLK RST_N HQ LQ F0 F1 F2 F3 F4 F5 F6 TRACK ELD ELDB CK1 CK2 GH GHB GL GLB V1ENB RST
+ HI HIB LO LOB T0 T1 T2 T3 T4 T5 T6 T0B T1B T2B T3B T4B T5B T6B quant_timing
.ends quantizer
