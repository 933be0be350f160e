* Loop filter
.subckt loop_filter VDD VSS INP INN VG1P VG1N YP YN VCM PB RST

* Side of one MIM unit in um. C1 is eight units a side (14.65 pF) and C2 eight units
* a side (12.0 pF), so a new coefficient only changes these two values.
.param c1_unit_side=30.109 c2_unit_side=27.236

* input resistors, 15 Ru a side
XRINP_0 VG1P INP VSS sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRINP_1 VG1P INP VSS sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRINP_2 VG1P INP VSS sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRINP_3 VG1P INP VSS sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRINP_4 VG1P INP VSS sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRINP_5 VG1P INP VSS sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRINP_6 VG1P INP VSS sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRINP_7 VG1P INP VSS sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRINP_8 VG1P INP VSS sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRINP_9 VG1P INP VSS sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRINP_10 VG1P INP VSS sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRINP_11 VG1P INP VSS sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRINP_12 VG1P INP VSS sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRINP_13 VG1P INP VSS sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRINP_14 VG1P INP VSS sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRINN_0 VG1N INN VSS sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRINN_1 VG1N INN VSS sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRINN_2 VG1N INN VSS sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRINN_3 VG1N INN VSS sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRINN_4 VG1N INN VSS sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRINN_5 VG1N INN VSS sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRINN_6 VG1N INN VSS sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRINN_7 VG1N INN VSS sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRINN_8 VG1N INN VSS sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRINN_9 VG1N INN VSS sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRINN_10 VG1N INN VSS sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRINN_11 VG1N INN VSS sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRINN_12 VG1N INN VSS sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRINN_13 VG1N INN VSS sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRINN_14 VG1N INN VSS sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1

* first integrator
XOTA1 VDD VSS VG1P VG1N X1P X1N VCM PB ota1
XC1P_0 VG1P X1N sky130_fd_pr__cap_mim_m3_1 W={c1_unit_side} L={c1_unit_side} MF=1 m=1
XC1P_1 VG1P X1N sky130_fd_pr__cap_mim_m3_1 W={c1_unit_side} L={c1_unit_side} MF=1 m=1
XC1P_2 VG1P X1N sky130_fd_pr__cap_mim_m3_1 W={c1_unit_side} L={c1_unit_side} MF=1 m=1
XC1P_3 VG1P X1N sky130_fd_pr__cap_mim_m3_1 W={c1_unit_side} L={c1_unit_side} MF=1 m=1
XC1P_4 VG1P X1N sky130_fd_pr__cap_mim_m3_1 W={c1_unit_side} L={c1_unit_side} MF=1 m=1
XC1P_5 VG1P X1N sky130_fd_pr__cap_mim_m3_1 W={c1_unit_side} L={c1_unit_side} MF=1 m=1
XC1P_6 VG1P X1N sky130_fd_pr__cap_mim_m3_1 W={c1_unit_side} L={c1_unit_side} MF=1 m=1
XC1P_7 VG1P X1N sky130_fd_pr__cap_mim_m3_1 W={c1_unit_side} L={c1_unit_side} MF=1 m=1
XC1N_0 VG1N X1P sky130_fd_pr__cap_mim_m3_1 W={c1_unit_side} L={c1_unit_side} MF=1 m=1
XC1N_1 VG1N X1P sky130_fd_pr__cap_mim_m3_1 W={c1_unit_side} L={c1_unit_side} MF=1 m=1
XC1N_2 VG1N X1P sky130_fd_pr__cap_mim_m3_1 W={c1_unit_side} L={c1_unit_side} MF=1 m=1
XC1N_3 VG1N X1P sky130_fd_pr__cap_mim_m3_1 W={c1_unit_side} L={c1_unit_side} MF=1 m=1
XC1N_4 VG1N X1P sky130_fd_pr__cap_mim_m3_1 W={c1_unit_side} L={c1_unit_side} MF=1 m=1
XC1N_5 VG1N X1P sky130_fd_pr__cap_mim_m3_1 W={c1_unit_side} L={c1_unit_side} MF=1 m=1
XC1N_6 VG1N X1P sky130_fd_pr__cap_mim_m3_1 W={c1_unit_side} L={c1_unit_side} MF=1 m=1
XC1N_7 VG1N X1P sky130_fd_pr__cap_mim_m3_1 W={c1_unit_side} L={c1_unit_side} MF=1 m=1

* R2, two Ru a side
XR2P_0 R2P X1P VSS sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XR2P_1 VG2P R2P VSS sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XR2N_0 R2N X1N VSS sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XR2N_1 VG2N R2N VSS sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1

* second integrator, Rz of 1.16 MOhm in series with C2
XOTA2 VDD VSS VG2P VG2N YP YN VCM PB ota2
XRZP ZP VG2P VSS sky130_fd_pr__res_high_po W=0.35 L=1163 mult=1 m=1
XC2P_0 ZP YN sky130_fd_pr__cap_mim_m3_1 W={c2_unit_side} L={c2_unit_side} MF=1 m=1
XC2P_1 ZP YN sky130_fd_pr__cap_mim_m3_1 W={c2_unit_side} L={c2_unit_side} MF=1 m=1
XC2P_2 ZP YN sky130_fd_pr__cap_mim_m3_1 W={c2_unit_side} L={c2_unit_side} MF=1 m=1
XC2P_3 ZP YN sky130_fd_pr__cap_mim_m3_1 W={c2_unit_side} L={c2_unit_side} MF=1 m=1
XC2P_4 ZP YN sky130_fd_pr__cap_mim_m3_1 W={c2_unit_side} L={c2_unit_side} MF=1 m=1
XC2P_5 ZP YN sky130_fd_pr__cap_mim_m3_1 W={c2_unit_side} L={c2_unit_side} MF=1 m=1
XC2P_6 ZP YN sky130_fd_pr__cap_mim_m3_1 W={c2_unit_side} L={c2_unit_side} MF=1 m=1
XC2P_7 ZP YN sky130_fd_pr__cap_mim_m3_1 W={c2_unit_side} L={c2_unit_side} MF=1 m=1
XRZN ZN VG2N VSS sky130_fd_pr__res_high_po W=0.35 L=1163 mult=1 m=1
XC2N_0 ZN YP sky130_fd_pr__cap_mim_m3_1 W={c2_unit_side} L={c2_unit_side} MF=1 m=1
XC2N_1 ZN YP sky130_fd_pr__cap_mim_m3_1 W={c2_unit_side} L={c2_unit_side} MF=1 m=1
XC2N_2 ZN YP sky130_fd_pr__cap_mim_m3_1 W={c2_unit_side} L={c2_unit_side} MF=1 m=1
XC2N_3 ZN YP sky130_fd_pr__cap_mim_m3_1 W={c2_unit_side} L={c2_unit_side} MF=1 m=1
XC2N_4 ZN YP sky130_fd_pr__cap_mim_m3_1 W={c2_unit_side} L={c2_unit_side} MF=1 m=1
XC2N_5 ZN YP sky130_fd_pr__cap_mim_m3_1 W={c2_unit_side} L={c2_unit_side} MF=1 m=1
XC2N_6 ZN YP sky130_fd_pr__cap_mim_m3_1 W={c2_unit_side} L={c2_unit_side} MF=1 m=1
XC2N_7 ZN YP sky130_fd_pr__cap_mim_m3_1 W={c2_unit_side} L={c2_unit_side} MF=1 m=1

* reset switches, RST high shorts C1 and Rz+C2
XSW1P VG1P RST X1N VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XSW1N VG1N RST X1P VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XSW2P VG2P RST YN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XSW2N VG2N RST YP VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

* Wire-load estimates. The Rin units already lump about 0.78 pF on each first virtual ground.
CWVG1P VG1P VSS 50f
CWVG1N VG1N VSS 50f
CWX1P X1P VSS 20f
CWX1N X1N VSS 20f
CWVG2P VG2P VSS 10f
CWVG2N VG2N VSS 10f
CWYP YP VSS 20f
CWYN YN VSS 20f
.ends loop_filter
