* residue array with the ELD ratio of the synthesis

.subckt residue_array TOPP TOPN V1P V1N VCM VSS

* ELD group P
XCEP_1 TOPP BEP_1 sky130_fd_pr__cap_mim_m3_1 W=2.82 L=2.82 MF=1 m=1
XCEP_2 TOPP BEP_2 sky130_fd_pr__cap_mim_m3_1 W=2.82 L=2.82 MF=1 m=1
XCEP_3 TOPP BEP_3 sky130_fd_pr__cap_mim_m3_1 W=2.82 L=2.82 MF=1 m=1
XCEP_4 TOPP BEP_4 sky130_fd_pr__cap_mim_m3_1 W=2.82 L=2.82 MF=1 m=1
XCEP_5 TOPP BEP_5 sky130_fd_pr__cap_mim_m3_1 W=2.82 L=2.82 MF=1 m=1
XCEP_6 TOPP BEP_6 sky130_fd_pr__cap_mim_m3_1 W=2.82 L=2.82 MF=1 m=1
XCEP_7 TOPP BEP_7 sky130_fd_pr__cap_mim_m3_1 W=2.82 L=2.82 MF=1 m=1
XCEP_8 TOPP BEP_8 sky130_fd_pr__cap_mim_m3_1 W=2.82 L=2.82 MF=1 m=1
XCEP_9 TOPP BEP_9 sky130_fd_pr__cap_mim_m3_1 W=2.82 L=2.82 MF=1 m=1
XCEP_10 TOPP BEP_10 sky130_fd_pr__cap_mim_m3_1 W=2.82 L=2.82 MF=1 m=1
XCEP_11 TOPP BEP_11 sky130_fd_pr__cap_mim_m3_1 W=2.82 L=2.82 MF=1 m=1
XCEP_12 TOPP BEP_12 sky130_fd_pr__cap_mim_m3_1 W=2.82 L=2.82 MF=1 m=1
XCEP_13 TOPP BEP_13 sky130_fd_pr__cap_mim_m3_1 W=2.82 L=2.82 MF=1 m=1
XCEP_14 TOPP BEP_14 sky130_fd_pr__cap_mim_m3_1 W=2.82 L=2.82 MF=1 m=1
XCEP_15 TOPP BEP_15 sky130_fd_pr__cap_mim_m3_1 W=2.82 L=2.82 MF=1 m=1
XCVP_1 TOPP V1P sky130_fd_pr__cap_mim_m3_1 W=6.85 L=6.85 MF=1 m=1
XCVP_2 TOPP V1P sky130_fd_pr__cap_mim_m3_1 W=6.85 L=6.85 MF=1 m=1
XCVP_3 TOPP V1P sky130_fd_pr__cap_mim_m3_1 W=6.85 L=6.85 MF=1 m=1
XCVP_4 TOPP V1P sky130_fd_pr__cap_mim_m3_1 W=6.85 L=6.85 MF=1 m=1
XCRP_1 TOPP VCM sky130_fd_pr__cap_mim_m3_1 W=27.66 L=27.66 MF=1 m=1
XCSP VCM VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1

* ELD group N
XCEN_1 TOPN BEN_1 sky130_fd_pr__cap_mim_m3_1 W=2.82 L=2.82 MF=1 m=1
XCEN_2 TOPN BEN_2 sky130_fd_pr__cap_mim_m3_1 W=2.82 L=2.82 MF=1 m=1
XCEN_3 TOPN BEN_3 sky130_fd_pr__cap_mim_m3_1 W=2.82 L=2.82 MF=1 m=1
XCEN_4 TOPN BEN_4 sky130_fd_pr__cap_mim_m3_1 W=2.82 L=2.82 MF=1 m=1
XCEN_5 TOPN BEN_5 sky130_fd_pr__cap_mim_m3_1 W=2.82 L=2.82 MF=1 m=1
XCEN_6 TOPN BEN_6 sky130_fd_pr__cap_mim_m3_1 W=2.82 L=2.82 MF=1 m=1
XCEN_7 TOPN BEN_7 sky130_fd_pr__cap_mim_m3_1 W=2.82 L=2.82 MF=1 m=1
XCEN_8 TOPN BEN_8 sky130_fd_pr__cap_mim_m3_1 W=2.82 L=2.82 MF=1 m=1
XCEN_9 TOPN BEN_9 sky130_fd_pr__cap_mim_m3_1 W=2.82 L=2.82 MF=1 m=1
XCEN_10 TOPN BEN_10 sky130_fd_pr__cap_mim_m3_1 W=2.82 L=2.82 MF=1 m=1
XCEN_11 TOPN BEN_11 sky130_fd_pr__cap_mim_m3_1 W=2.82 L=2.82 MF=1 m=1
XCEN_12 TOPN BEN_12 sky130_fd_pr__cap_mim_m3_1 W=2.82 L=2.82 MF=1 m=1
XCEN_13 TOPN BEN_13 sky130_fd_pr__cap_mim_m3_1 W=2.82 L=2.82 MF=1 m=1
XCEN_14 TOPN BEN_14 sky130_fd_pr__cap_mim_m3_1 W=2.82 L=2.82 MF=1 m=1
XCEN_15 TOPN BEN_15 sky130_fd_pr__cap_mim_m3_1 W=2.82 L=2.82 MF=1 m=1
XCVN_1 TOPN V1N sky130_fd_pr__cap_mim_m3_1 W=6.85 L=6.85 MF=1 m=1
XCVN_2 TOPN V1N sky130_fd_pr__cap_mim_m3_1 W=6.85 L=6.85 MF=1 m=1
XCVN_3 TOPN V1N sky130_fd_pr__cap_mim_m3_1 W=6.85 L=6.85 MF=1 m=1
XCVN_4 TOPN V1N sky130_fd_pr__cap_mim_m3_1 W=6.85 L=6.85 MF=1 m=1
XCRN_1 TOPN VCM sky130_fd_pr__cap_mim_m3_1 W=27.66 L=27.66 MF=1 m=1
XCSN VCM VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1

.ends
