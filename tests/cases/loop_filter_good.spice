* loop filter with values at the synthesis

.subckt loop_filter INP INN YP YN VDD VSS IBIAS1 IBIAS2

* input resistors
XRINP_1 INP VG1P VSS sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRINP_2 INP VG1P VSS sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRINP_3 INP VG1P VSS sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRINP_4 INP VG1P VSS sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRINP_5 INP VG1P VSS sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRINP_6 INP VG1P VSS sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRINP_7 INP VG1P VSS sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRINP_8 INP VG1P VSS sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRINP_9 INP VG1P VSS sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRINP_10 INP VG1P VSS sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRINP_11 INP VG1P VSS sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRINP_12 INP VG1P VSS sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRINP_13 INP VG1P VSS sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRINP_14 INP VG1P VSS sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRINP_15 INP VG1P VSS sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRINN_1 INN VG1N VSS sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=15

* integrator 1
XOTA1 VG1P VG1N X1P X1N IBIAS1 VDD VSS ota1
XC1P_1 VG1P X1N sky130_fd_pr__cap_mim_m3_1 W={10 * 3.01} L=30.1 MF=1 m=1
XC1N_1 VG1N X1P sky130_fd_pr__cap_mim_m3_1 W=30.1 L=30.1 MF=1 m=1
XC1P_2 VG1P X1N sky130_fd_pr__cap_mim_m3_1 W=30.1 L=30.1 MF=1 m=1
XC1N_2 VG1N X1P sky130_fd_pr__cap_mim_m3_1 W=30.1 L=30.1 MF=1 m=1
XC1P_3 VG1P X1N sky130_fd_pr__cap_mim_m3_1 W=30.1 L=30.1 MF=1 m=1
XC1N_3 VG1N X1P sky130_fd_pr__cap_mim_m3_1 W=30.1 L=30.1 MF=1 m=1
XC1P_4 VG1P X1N sky130_fd_pr__cap_mim_m3_1 W=30.1 L=30.1 MF=1 m=1
XC1N_4 VG1N X1P sky130_fd_pr__cap_mim_m3_1 W=30.1 L=30.1 MF=1 m=1
XC1P_5 VG1P X1N sky130_fd_pr__cap_mim_m3_1 W=30.1 L=30.1 MF=1 m=1
XC1N_5 VG1N X1P sky130_fd_pr__cap_mim_m3_1 W=30.1 L=30.1 MF=1 m=1
XC1P_6 VG1P X1N sky130_fd_pr__cap_mim_m3_1 W=30.1 L=30.1 MF=1 m=1
XC1N_6 VG1N X1P sky130_fd_pr__cap_mim_m3_1 W=30.1 L=30.1 MF=1 m=1
XC1P_7 VG1P X1N sky130_fd_pr__cap_mim_m3_1 W=30.1 L=30.1 MF=1 m=1
XC1N_7 VG1N X1P sky130_fd_pr__cap_mim_m3_1 W=30.1 L=30.1 MF=1 m=1
XC1P_8 VG1P X1N sky130_fd_pr__cap_mim_m3_1 W=30.1 L=30.1 MF=1 m=1
XC1N_8 VG1N X1P sky130_fd_pr__cap_mim_m3_1 W=30.1 L=30.1 MF=1 m=1

* integrator 2
XR2P_1 X1N R2MIDP VSS sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XR2P_2 R2MIDP VG2P VSS sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XR2N_1 X1P R2MIDN VSS sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XR2N_2 R2MIDN VG2N VSS sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XOTA2 VG2P VG2N YP YN IBIAS2 VDD VSS ota2
XC2P_1 VG2P RZMIDP sky130_fd_pr__cap_mim_m3_1 W=27.3 L=27.3 MF=1 m=1
XC2P_2 VG2P RZMIDP sky130_fd_pr__cap_mim_m3_1 W=27.3 L=27.3 MF=1 m=1
XC2P_3 VG2P RZMIDP sky130_fd_pr__cap_mim_m3_1 W=27.3 L=27.3 MF=1 m=1
XC2P_4 VG2P RZMIDP sky130_fd_pr__cap_mim_m3_1 W=27.3 L=27.3 MF=1 m=1
XC2P_5 VG2P RZMIDP sky130_fd_pr__cap_mim_m3_1 W=27.3 L=27.3 MF=1 m=1
XC2P_6 VG2P RZMIDP sky130_fd_pr__cap_mim_m3_1 W=27.3 L=27.3 MF=1 m=1
XC2P_7 VG2P RZMIDP sky130_fd_pr__cap_mim_m3_1 W=27.3 L=27.3 MF=1 m=1
XC2P_8 VG2P RZMIDP sky130_fd_pr__cap_mim_m3_1 W=27.3 L=27.3 MF=1 m=1
XRZP_1 YN RZAP VSS sky130_fd_pr__res_high_po W=0.35 L=582.3 mult=1 m=1
XRZP_2 RZAP RZMIDP VSS sky130_fd_pr__res_high_po
+ W=0.35 L=582.3 mult=1 m=1
XC2N_1 VG2N RZMIDN sky130_fd_pr__cap_mim_m3_1 W=27.3 L=27.3 MF=1 m=1
XC2N_2 VG2N RZMIDN sky130_fd_pr__cap_mim_m3_1 W=27.3 L=27.3 MF=1 m=1
XC2N_3 VG2N RZMIDN sky130_fd_pr__cap_mim_m3_1 W=27.3 L=27.3 MF=1 m=1
XC2N_4 VG2N RZMIDN sky130_fd_pr__cap_mim_m3_1 W=27.3 L=27.3 MF=1 m=1
XC2N_5 VG2N RZMIDN sky130_fd_pr__cap_mim_m3_1 W=27.3 L=27.3 MF=1 m=1
XC2N_6 VG2N RZMIDN sky130_fd_pr__cap_mim_m3_1 W=27.3 L=27.3 MF=1 m=1
XC2N_7 VG2N RZMIDN sky130_fd_pr__cap_mim_m3_1 W=27.3 L=27.3 MF=1 m=1
XC2N_8 VG2N RZMIDN sky130_fd_pr__cap_mim_m3_1 W=27.3 L=27.3 MF=1 m=1
XRZN_1 YP RZAN VSS sky130_fd_pr__res_high_po W=0.35 L=582.3 mult=1 m=1
XRZN_2 RZAN RZMIDN VSS sky130_fd_pr__res_high_po
+ W=0.35 L=582.3 mult=1 m=1

.ends
