Loop filter passives at the corner

* MIM unit sides of C1 and C2, the same values as in the loop filter
.param c1_unit_side=30.109 c2_unit_side=27.236

* Hold every group's far end at VCM and its near end 50 mV below, through sense sources.
vcm vcm 0 {vref/2}
vlow low 0 {vref/2-0.05}

* input resistors, 15 Ru a side
XRINP_0 rinp vcm 0 sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRINP_1 rinp vcm 0 sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRINP_2 rinp vcm 0 sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRINP_3 rinp vcm 0 sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRINP_4 rinp vcm 0 sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRINP_5 rinp vcm 0 sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRINP_6 rinp vcm 0 sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRINP_7 rinp vcm 0 sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRINP_8 rinp vcm 0 sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRINP_9 rinp vcm 0 sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRINP_10 rinp vcm 0 sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRINP_11 rinp vcm 0 sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRINP_12 rinp vcm 0 sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRINP_13 rinp vcm 0 sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRINP_14 rinp vcm 0 sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRINN_0 rinn vcm 0 sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRINN_1 rinn vcm 0 sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRINN_2 rinn vcm 0 sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRINN_3 rinn vcm 0 sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRINN_4 rinn vcm 0 sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRINN_5 rinn vcm 0 sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRINN_6 rinn vcm 0 sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRINN_7 rinn vcm 0 sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRINN_8 rinn vcm 0 sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRINN_9 rinn vcm 0 sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRINN_10 rinn vcm 0 sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRINN_11 rinn vcm 0 sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRINN_12 rinn vcm 0 sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRINN_13 rinn vcm 0 sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XRINN_14 rinn vcm 0 sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
vrinp rinp low 0
vrinn rinn low 0

* R2, two Ru in series a side
XR2P_0 r2pmid vcm 0 sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XR2P_1 r2p r2pmid 0 sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XR2N_0 r2nmid vcm 0 sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XR2N_1 r2n r2nmid 0 sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
vr2p r2p low 0
vr2n r2n low 0

* Rz
XRZP rzp vcm 0 sky130_fd_pr__res_high_po W=0.35 L=1163 mult=1 m=1
XRZN rzn vcm 0 sky130_fd_pr__res_high_po W=0.35 L=1163 mult=1 m=1
vrzp rzp low 0
vrzn rzn low 0

* C1 and C2, eight units a side, one plate driven and the other sensed
vdrive drive 0 dc {vref/2} ac 1
XC1P_0 c1p drive sky130_fd_pr__cap_mim_m3_1 W={c1_unit_side} L={c1_unit_side} MF=1 m=1
XC1P_1 c1p drive sky130_fd_pr__cap_mim_m3_1 W={c1_unit_side} L={c1_unit_side} MF=1 m=1
XC1P_2 c1p drive sky130_fd_pr__cap_mim_m3_1 W={c1_unit_side} L={c1_unit_side} MF=1 m=1
XC1P_3 c1p drive sky130_fd_pr__cap_mim_m3_1 W={c1_unit_side} L={c1_unit_side} MF=1 m=1
XC1P_4 c1p drive sky130_fd_pr__cap_mim_m3_1 W={c1_unit_side} L={c1_unit_side} MF=1 m=1
XC1P_5 c1p drive sky130_fd_pr__cap_mim_m3_1 W={c1_unit_side} L={c1_unit_side} MF=1 m=1
XC1P_6 c1p drive sky130_fd_pr__cap_mim_m3_1 W={c1_unit_side} L={c1_unit_side} MF=1 m=1
XC1P_7 c1p drive sky130_fd_pr__cap_mim_m3_1 W={c1_unit_side} L={c1_unit_side} MF=1 m=1
vc1p c1p 0 {vref/2}
XC1N_0 c1n drive sky130_fd_pr__cap_mim_m3_1 W={c1_unit_side} L={c1_unit_side} MF=1 m=1
XC1N_1 c1n drive sky130_fd_pr__cap_mim_m3_1 W={c1_unit_side} L={c1_unit_side} MF=1 m=1
XC1N_2 c1n drive sky130_fd_pr__cap_mim_m3_1 W={c1_unit_side} L={c1_unit_side} MF=1 m=1
XC1N_3 c1n drive sky130_fd_pr__cap_mim_m3_1 W={c1_unit_side} L={c1_unit_side} MF=1 m=1
XC1N_4 c1n drive sky130_fd_pr__cap_mim_m3_1 W={c1_unit_side} L={c1_unit_side} MF=1 m=1
XC1N_5 c1n drive sky130_fd_pr__cap_mim_m3_1 W={c1_unit_side} L={c1_unit_side} MF=1 m=1
XC1N_6 c1n drive sky130_fd_pr__cap_mim_m3_1 W={c1_unit_side} L={c1_unit_side} MF=1 m=1
XC1N_7 c1n drive sky130_fd_pr__cap_mim_m3_1 W={c1_unit_side} L={c1_unit_side} MF=1 m=1
vc1n c1n 0 {vref/2}
XC2P_0 c2p drive sky130_fd_pr__cap_mim_m3_1 W={c2_unit_side} L={c2_unit_side} MF=1 m=1
XC2P_1 c2p drive sky130_fd_pr__cap_mim_m3_1 W={c2_unit_side} L={c2_unit_side} MF=1 m=1
XC2P_2 c2p drive sky130_fd_pr__cap_mim_m3_1 W={c2_unit_side} L={c2_unit_side} MF=1 m=1
XC2P_3 c2p drive sky130_fd_pr__cap_mim_m3_1 W={c2_unit_side} L={c2_unit_side} MF=1 m=1
XC2P_4 c2p drive sky130_fd_pr__cap_mim_m3_1 W={c2_unit_side} L={c2_unit_side} MF=1 m=1
XC2P_5 c2p drive sky130_fd_pr__cap_mim_m3_1 W={c2_unit_side} L={c2_unit_side} MF=1 m=1
XC2P_6 c2p drive sky130_fd_pr__cap_mim_m3_1 W={c2_unit_side} L={c2_unit_side} MF=1 m=1
XC2P_7 c2p drive sky130_fd_pr__cap_mim_m3_1 W={c2_unit_side} L={c2_unit_side} MF=1 m=1
vc2p c2p 0 {vref/2}
XC2N_0 c2n drive sky130_fd_pr__cap_mim_m3_1 W={c2_unit_side} L={c2_unit_side} MF=1 m=1
XC2N_1 c2n drive sky130_fd_pr__cap_mim_m3_1 W={c2_unit_side} L={c2_unit_side} MF=1 m=1
XC2N_2 c2n drive sky130_fd_pr__cap_mim_m3_1 W={c2_unit_side} L={c2_unit_side} MF=1 m=1
XC2N_3 c2n drive sky130_fd_pr__cap_mim_m3_1 W={c2_unit_side} L={c2_unit_side} MF=1 m=1
XC2N_4 c2n drive sky130_fd_pr__cap_mim_m3_1 W={c2_unit_side} L={c2_unit_side} MF=1 m=1
XC2N_5 c2n drive sky130_fd_pr__cap_mim_m3_1 W={c2_unit_side} L={c2_unit_side} MF=1 m=1
XC2N_6 c2n drive sky130_fd_pr__cap_mim_m3_1 W={c2_unit_side} L={c2_unit_side} MF=1 m=1
XC2N_7 c2n drive sky130_fd_pr__cap_mim_m3_1 W={c2_unit_side} L={c2_unit_side} MF=1 m=1
vc2n c2n 0 {vref/2}

.control
set num_threads=1

* resistors at 50 mV, each side's group, then the mean of both sides
op
let rin = 0.05/(2*i(vrinp)) + 0.05/(2*i(vrinn))
let r2 = 0.05/(2*i(vr2p)) + 0.05/(2*i(vr2n))
let rz = 0.05/(2*i(vrzp)) + 0.05/(2*i(vrzn))
print rin r2 rz

* capacitors from the sensed current at 10 kHz
ac lin 1 10k 10k
let c1 = (imag(i(vc1p)) + imag(i(vc1n)))/(4*pi*10k)
let c2 = (imag(i(vc2p)) + imag(i(vc2n)))/(4*pi*10k)
print c1 c2
.endc
.end
