v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=VSS}
C {opin.sym} -600 -320 0 0 {name=p3 lab=PB}
C {opin.sym} -600 -280 0 0 {name=p4 lab=NB}
T {Bias} -600 -520 0 0 0.4 0.4 {}
T {PMOS mirror, W=1 L=2 units like the users} 0 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MPD0 W=1 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -370 0 1 {name=l1 lab=PB}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=PB}
C {lab_pin.sym} 20 -430 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=MPD1 W=1 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -370 0 1 {name=l5 lab=PB}
C {lab_pin.sym} 180 -400 0 0 {name=l6 lab=PB}
C {lab_pin.sym} 220 -430 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 220 -400 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 -400 0 0 {name=MPM0 W=1 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 -370 0 1 {name=l9 lab=NB}
C {lab_pin.sym} 480 -400 0 0 {name=l10 lab=PB}
C {lab_pin.sym} 520 -430 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 520 -400 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 -400 0 0 {name=MPM1 W=1 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 -370 0 1 {name=l13 lab=NB}
C {lab_pin.sym} 680 -400 0 0 {name=l14 lab=PB}
C {lab_pin.sym} 720 -430 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 720 -400 0 1 {name=l16 lab=VDD}
T {NMOS diode, two units} 0 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -180 0 0 {name=MND0 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -210 0 1 {name=l17 lab=NB}
C {lab_pin.sym} -20 -180 0 0 {name=l18 lab=NB}
C {lab_pin.sym} 20 -150 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 -180 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -180 0 0 {name=MND1 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -210 0 1 {name=l21 lab=NB}
C {lab_pin.sym} 180 -180 0 0 {name=l22 lab=NB}
C {lab_pin.sym} 220 -150 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 220 -180 0 1 {name=l24 lab=VSS}
T {K = 4 side on 110 kOhm} 0 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 40 0 0 {name=MNK0 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 10 0 1 {name=l25 lab=PB}
C {lab_pin.sym} -20 40 0 0 {name=l26 lab=NB}
C {lab_pin.sym} 20 70 0 1 {name=l27 lab=NR}
C {lab_pin.sym} 20 40 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 40 0 0 {name=MNK1 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 10 0 1 {name=l29 lab=PB}
C {lab_pin.sym} 180 40 0 0 {name=l30 lab=NB}
C {lab_pin.sym} 220 70 0 1 {name=l31 lab=NR}
C {lab_pin.sym} 220 40 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 40 0 0 {name=MNK2 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 10 0 1 {name=l33 lab=PB}
C {lab_pin.sym} 380 40 0 0 {name=l34 lab=NB}
C {lab_pin.sym} 420 70 0 1 {name=l35 lab=NR}
C {lab_pin.sym} 420 40 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 40 0 0 {name=MNK3 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 10 0 1 {name=l37 lab=PB}
C {lab_pin.sym} 580 40 0 0 {name=l38 lab=NB}
C {lab_pin.sym} 620 70 0 1 {name=l39 lab=NR}
C {lab_pin.sym} 620 40 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 40 0 0 {name=MNK4 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 10 0 1 {name=l41 lab=PB}
C {lab_pin.sym} 780 40 0 0 {name=l42 lab=NB}
C {lab_pin.sym} 820 70 0 1 {name=l43 lab=NR}
C {lab_pin.sym} 820 40 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 40 0 0 {name=MNK5 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 10 0 1 {name=l45 lab=PB}
C {lab_pin.sym} 980 40 0 0 {name=l46 lab=NB}
C {lab_pin.sym} 1020 70 0 1 {name=l47 lab=NR}
C {lab_pin.sym} 1020 40 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 40 0 0 {name=MNK6 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 10 0 1 {name=l49 lab=PB}
C {lab_pin.sym} 1180 40 0 0 {name=l50 lab=NB}
C {lab_pin.sym} 1220 70 0 1 {name=l51 lab=NR}
C {lab_pin.sym} 1220 40 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 40 0 0 {name=MNK7 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 10 0 1 {name=l53 lab=PB}
C {lab_pin.sym} 1380 40 0 0 {name=l54 lab=NB}
C {lab_pin.sym} 1420 70 0 1 {name=l55 lab=NR}
C {lab_pin.sym} 1420 40 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1700 70 0 0 {name=RS W=0.35 L=110 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1700 40 0 1 {name=l57 lab=NR}
C {lab_pin.sym} 1700 100 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 1680 70 0 0 {name=l59 lab=VSS}
T {start-up: CSU lifts SU with the supply and MSU pulls PB down,} 0 150 0 0 0.2 0.2 {}
T {then MSD empties SU, so no current flows once started} 0 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 260 0 0 {name=CSU model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 230 0 1 {name=l60 lab=VDD}
C {lab_pin.sym} 0 290 0 1 {name=l61 lab=SU}
C {sky130_fd_pr/nfet_01v8.sym} 200 260 0 0 {name=MSU W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 230 0 1 {name=l62 lab=PB}
C {lab_pin.sym} 180 260 0 0 {name=l63 lab=SU}
C {lab_pin.sym} 220 290 0 1 {name=l64 lab=VSS}
C {lab_pin.sym} 220 260 0 1 {name=l65 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 260 0 0 {name=MSD W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 230 0 1 {name=l66 lab=SU}
C {lab_pin.sym} 380 260 0 0 {name=l67 lab=NB}
C {lab_pin.sym} 420 290 0 1 {name=l68 lab=VSS}
C {lab_pin.sym} 420 260 0 1 {name=l69 lab=VSS}
T {wire-load estimates, PB and NB run to all users} 0 390 0 0 0.2 0.2 {}
C {capa.sym} 0 480 0 0 {name=CW0 m=1 value=50f}
C {lab_pin.sym} 0 450 0 1 {name=l70 lab=PB}
C {lab_pin.sym} 0 510 0 1 {name=l71 lab=VSS}
C {capa.sym} 200 480 0 0 {name=CW1 m=1 value=20f}
C {lab_pin.sym} 200 450 0 1 {name=l72 lab=NB}
C {lab_pin.sym} 200 510 0 1 {name=l73 lab=VSS}
