v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=INP}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=INN}
C {opin.sym} -600 -240 0 0 {name=p5 lab=OUTP}
C {opin.sym} -600 -200 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -600 -160 0 0 {name=p7 lab=VCM}
C {ipin.sym} -600 -120 0 0 {name=p8 lab=PB}
T {OTA1} -600 -520 0 0 0.4 0.4 {}
T {tail, 8 units (2 uA)} 0 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MT0 W=1 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -370 0 1 {name=l1 lab=TAIL}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=PB}
C {lab_pin.sym} 20 -430 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=MT1 W=1 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -370 0 1 {name=l5 lab=TAIL}
C {lab_pin.sym} 180 -400 0 0 {name=l6 lab=PB}
C {lab_pin.sym} 220 -430 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 220 -400 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=MT2 W=1 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -370 0 1 {name=l9 lab=TAIL}
C {lab_pin.sym} 380 -400 0 0 {name=l10 lab=PB}
C {lab_pin.sym} 420 -430 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 420 -400 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=MT3 W=1 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -370 0 1 {name=l13 lab=TAIL}
C {lab_pin.sym} 580 -400 0 0 {name=l14 lab=PB}
C {lab_pin.sym} 620 -430 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 620 -400 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=MT4 W=1 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -370 0 1 {name=l17 lab=TAIL}
C {lab_pin.sym} 780 -400 0 0 {name=l18 lab=PB}
C {lab_pin.sym} 820 -430 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 820 -400 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -400 0 0 {name=MT5 W=1 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 -370 0 1 {name=l21 lab=TAIL}
C {lab_pin.sym} 980 -400 0 0 {name=l22 lab=PB}
C {lab_pin.sym} 1020 -430 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 1020 -400 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=MT6 W=1 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -370 0 1 {name=l25 lab=TAIL}
C {lab_pin.sym} 1180 -400 0 0 {name=l26 lab=PB}
C {lab_pin.sym} 1220 -430 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 1220 -400 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -400 0 0 {name=MT7 W=1 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 -370 0 1 {name=l29 lab=TAIL}
C {lab_pin.sym} 1380 -400 0 0 {name=l30 lab=PB}
C {lab_pin.sym} 1420 -430 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 1420 -400 0 1 {name=l32 lab=VDD}
T {input pair, 100 um2 for flicker, body on tail for headroom} 0 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -180 0 0 {name=MINP W=100 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -150 0 1 {name=l33 lab=D1P}
C {lab_pin.sym} -20 -180 0 0 {name=l34 lab=INP}
C {lab_pin.sym} 20 -210 0 1 {name=l35 lab=TAIL}
C {lab_pin.sym} 20 -180 0 1 {name=l36 lab=TAIL}
C {sky130_fd_pr/pfet_01v8.sym} 200 -180 0 0 {name=MINN W=100 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -150 0 1 {name=l37 lab=D1N}
C {lab_pin.sym} 180 -180 0 0 {name=l38 lab=INN}
C {lab_pin.sym} 220 -210 0 1 {name=l39 lab=TAIL}
C {lab_pin.sym} 220 -180 0 1 {name=l40 lab=TAIL}
T {NMOS loads, 1.3 MOhm degeneration for low noise} 0 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 40 0 0 {name=MLP0 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 10 0 1 {name=l41 lab=D1P}
C {lab_pin.sym} -20 40 0 0 {name=l42 lab=CTL}
C {lab_pin.sym} 20 70 0 1 {name=l43 lab=SLP0}
C {lab_pin.sym} 20 40 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 20 140 0 0 {name=RLP0 W=0.35 L=1300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 20 110 0 1 {name=l45 lab=SLP0}
C {lab_pin.sym} 20 170 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 0 140 0 0 {name=l47 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 40 0 0 {name=MLP1 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 10 0 1 {name=l48 lab=D1P}
C {lab_pin.sym} 180 40 0 0 {name=l49 lab=CTL}
C {lab_pin.sym} 220 70 0 1 {name=l50 lab=SLP1}
C {lab_pin.sym} 220 40 0 1 {name=l51 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 220 140 0 0 {name=RLP1 W=0.35 L=1300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 220 110 0 1 {name=l52 lab=SLP1}
C {lab_pin.sym} 220 170 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 200 140 0 0 {name=l54 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 40 0 0 {name=MLP2 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 10 0 1 {name=l55 lab=D1P}
C {lab_pin.sym} 380 40 0 0 {name=l56 lab=CTL}
C {lab_pin.sym} 420 70 0 1 {name=l57 lab=SLP2}
C {lab_pin.sym} 420 40 0 1 {name=l58 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 420 140 0 0 {name=RLP2 W=0.35 L=1300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 110 0 1 {name=l59 lab=SLP2}
C {lab_pin.sym} 420 170 0 1 {name=l60 lab=VSS}
C {lab_pin.sym} 400 140 0 0 {name=l61 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 40 0 0 {name=MLP3 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 10 0 1 {name=l62 lab=D1P}
C {lab_pin.sym} 580 40 0 0 {name=l63 lab=CTL}
C {lab_pin.sym} 620 70 0 1 {name=l64 lab=SLP3}
C {lab_pin.sym} 620 40 0 1 {name=l65 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 620 140 0 0 {name=RLP3 W=0.35 L=1300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 620 110 0 1 {name=l66 lab=SLP3}
C {lab_pin.sym} 620 170 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 600 140 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 40 0 0 {name=MLN0 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 10 0 1 {name=l69 lab=D1N}
C {lab_pin.sym} 880 40 0 0 {name=l70 lab=CTL}
C {lab_pin.sym} 920 70 0 1 {name=l71 lab=SLN0}
C {lab_pin.sym} 920 40 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 920 140 0 0 {name=RLN0 W=0.35 L=1300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 920 110 0 1 {name=l73 lab=SLN0}
C {lab_pin.sym} 920 170 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 900 140 0 0 {name=l75 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 40 0 0 {name=MLN1 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 10 0 1 {name=l76 lab=D1N}
C {lab_pin.sym} 1080 40 0 0 {name=l77 lab=CTL}
C {lab_pin.sym} 1120 70 0 1 {name=l78 lab=SLN1}
C {lab_pin.sym} 1120 40 0 1 {name=l79 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1120 140 0 0 {name=RLN1 W=0.35 L=1300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1120 110 0 1 {name=l80 lab=SLN1}
C {lab_pin.sym} 1120 170 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 1100 140 0 0 {name=l82 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 40 0 0 {name=MLN2 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 10 0 1 {name=l83 lab=D1N}
C {lab_pin.sym} 1280 40 0 0 {name=l84 lab=CTL}
C {lab_pin.sym} 1320 70 0 1 {name=l85 lab=SLN2}
C {lab_pin.sym} 1320 40 0 1 {name=l86 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1320 140 0 0 {name=RLN2 W=0.35 L=1300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1320 110 0 1 {name=l87 lab=SLN2}
C {lab_pin.sym} 1320 170 0 1 {name=l88 lab=VSS}
C {lab_pin.sym} 1300 140 0 0 {name=l89 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 40 0 0 {name=MLN3 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 10 0 1 {name=l90 lab=D1N}
C {lab_pin.sym} 1480 40 0 0 {name=l91 lab=CTL}
C {lab_pin.sym} 1520 70 0 1 {name=l92 lab=SLN3}
C {lab_pin.sym} 1520 40 0 1 {name=l93 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1520 140 0 0 {name=RLN3 W=0.35 L=1300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1520 110 0 1 {name=l94 lab=SLN3}
C {lab_pin.sym} 1520 170 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1500 140 0 0 {name=l96 lab=VSS}
T {second stage} 0 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=M2P W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 450 0 1 {name=l97 lab=OUTP}
C {lab_pin.sym} -20 480 0 0 {name=l98 lab=D1P}
C {lab_pin.sym} 20 510 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 20 480 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 480 0 0 {name=M2N W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 450 0 1 {name=l101 lab=OUTN}
C {lab_pin.sym} 180 480 0 0 {name=l102 lab=D1N}
C {lab_pin.sym} 220 510 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 220 480 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 480 0 0 {name=MSP0 W=1 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 510 0 1 {name=l105 lab=OUTP}
C {lab_pin.sym} 480 480 0 0 {name=l106 lab=PB}
C {lab_pin.sym} 520 450 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 520 480 0 1 {name=l108 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 480 0 0 {name=MSP1 W=1 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 510 0 1 {name=l109 lab=OUTP}
C {lab_pin.sym} 680 480 0 0 {name=l110 lab=PB}
C {lab_pin.sym} 720 450 0 1 {name=l111 lab=VDD}
C {lab_pin.sym} 720 480 0 1 {name=l112 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 480 0 0 {name=MSP2 W=1 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 510 0 1 {name=l113 lab=OUTP}
C {lab_pin.sym} 880 480 0 0 {name=l114 lab=PB}
C {lab_pin.sym} 920 450 0 1 {name=l115 lab=VDD}
C {lab_pin.sym} 920 480 0 1 {name=l116 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 480 0 0 {name=MSN0 W=1 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 510 0 1 {name=l117 lab=OUTN}
C {lab_pin.sym} 1180 480 0 0 {name=l118 lab=PB}
C {lab_pin.sym} 1220 450 0 1 {name=l119 lab=VDD}
C {lab_pin.sym} 1220 480 0 1 {name=l120 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 480 0 0 {name=MSN1 W=1 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 510 0 1 {name=l121 lab=OUTN}
C {lab_pin.sym} 1380 480 0 0 {name=l122 lab=PB}
C {lab_pin.sym} 1420 450 0 1 {name=l123 lab=VDD}
C {lab_pin.sym} 1420 480 0 1 {name=l124 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 480 0 0 {name=MSN2 W=1 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 510 0 1 {name=l125 lab=OUTN}
C {lab_pin.sym} 1580 480 0 0 {name=l126 lab=PB}
C {lab_pin.sym} 1620 450 0 1 {name=l127 lab=VDD}
C {lab_pin.sym} 1620 480 0 1 {name=l128 lab=VDD}
T {Miller compensation} 0 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 700 0 0 {name=RCP W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 670 0 1 {name=l129 lab=D1P}
C {lab_pin.sym} 0 730 0 1 {name=l130 lab=ZP}
C {lab_pin.sym} -20 700 0 0 {name=l131 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 700 0 0 {name=CCP model=cap_mim_m3_1 W=36 L=36 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 670 0 1 {name=l132 lab=ZP}
C {lab_pin.sym} 200 730 0 1 {name=l133 lab=OUTP}
C {sky130_fd_pr/res_high_po.sym} 400 700 0 0 {name=RCN W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 670 0 1 {name=l134 lab=D1N}
C {lab_pin.sym} 400 730 0 1 {name=l135 lab=ZN}
C {lab_pin.sym} 380 700 0 0 {name=l136 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 700 0 0 {name=CCN model=cap_mim_m3_1 W=36 L=36 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 670 0 1 {name=l137 lab=ZN}
C {lab_pin.sym} 600 730 0 1 {name=l138 lab=OUTN}
T {CM sense and CMFB pair, VCM on a gate only} 0 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 920 0 0 {name=RSP W=0.35 L=3010 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 890 0 1 {name=l139 lab=OUTP}
C {lab_pin.sym} 0 950 0 1 {name=l140 lab=CMS}
C {lab_pin.sym} -20 920 0 0 {name=l141 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 920 0 0 {name=CSP model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 890 0 1 {name=l142 lab=CMS}
C {lab_pin.sym} 200 950 0 1 {name=l143 lab=OUTP}
C {sky130_fd_pr/res_high_po.sym} 400 920 0 0 {name=RSN W=0.35 L=3010 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 890 0 1 {name=l144 lab=OUTN}
C {lab_pin.sym} 400 950 0 1 {name=l145 lab=CMS}
C {lab_pin.sym} 380 920 0 0 {name=l146 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 920 0 0 {name=CSN model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 890 0 1 {name=l147 lab=CMS}
C {lab_pin.sym} 600 950 0 1 {name=l148 lab=OUTN}
C {sky130_fd_pr/pfet_01v8.sym} 900 920 0 0 {name=MTC0 W=1 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 950 0 1 {name=l149 lab=CT}
C {lab_pin.sym} 880 920 0 0 {name=l150 lab=PB}
C {lab_pin.sym} 920 890 0 1 {name=l151 lab=VDD}
C {lab_pin.sym} 920 920 0 1 {name=l152 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1100 920 0 0 {name=MTC1 W=1 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 950 0 1 {name=l153 lab=CT}
C {lab_pin.sym} 1080 920 0 0 {name=l154 lab=PB}
C {lab_pin.sym} 1120 890 0 1 {name=l155 lab=VDD}
C {lab_pin.sym} 1120 920 0 1 {name=l156 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 920 0 0 {name=MCS W=20 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 950 0 1 {name=l157 lab=CTL}
C {lab_pin.sym} 1380 920 0 0 {name=l158 lab=CMS}
C {lab_pin.sym} 1420 890 0 1 {name=l159 lab=CT}
C {lab_pin.sym} 1420 920 0 1 {name=l160 lab=CT}
C {sky130_fd_pr/pfet_01v8.sym} 1600 920 0 0 {name=MCR W=20 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 950 0 1 {name=l161 lab=CMR}
C {lab_pin.sym} 1580 920 0 0 {name=l162 lab=VCM}
C {lab_pin.sym} 1620 890 0 1 {name=l163 lab=CT}
C {lab_pin.sym} 1620 920 0 1 {name=l164 lab=CT}
T {CMFB diodes, degenerated like the loads} 0 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1140 0 0 {name=MDS W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1110 0 1 {name=l165 lab=CTL}
C {lab_pin.sym} -20 1140 0 0 {name=l166 lab=CTL}
C {lab_pin.sym} 20 1170 0 1 {name=l167 lab=SDS}
C {lab_pin.sym} 20 1140 0 1 {name=l168 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 20 1240 0 0 {name=RDS W=0.35 L=1300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 20 1210 0 1 {name=l169 lab=SDS}
C {lab_pin.sym} 20 1270 0 1 {name=l170 lab=VSS}
C {lab_pin.sym} 0 1240 0 0 {name=l171 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 1140 0 0 {name=MDR W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 1110 0 1 {name=l172 lab=CMR}
C {lab_pin.sym} 180 1140 0 0 {name=l173 lab=CMR}
C {lab_pin.sym} 220 1170 0 1 {name=l174 lab=SDR}
C {lab_pin.sym} 220 1140 0 1 {name=l175 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 220 1240 0 0 {name=RDR W=0.35 L=1300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 220 1210 0 1 {name=l176 lab=SDR}
C {lab_pin.sym} 220 1270 0 1 {name=l177 lab=VSS}
C {lab_pin.sym} 200 1240 0 0 {name=l178 lab=VSS}
T {wire-load estimates} 0 1490 0 0 0.2 0.2 {}
C {capa.sym} 0 1580 0 0 {name=CW0 m=1 value=5f}
C {lab_pin.sym} 0 1550 0 1 {name=l179 lab=TAIL}
C {lab_pin.sym} 0 1610 0 1 {name=l180 lab=VSS}
C {capa.sym} 200 1580 0 0 {name=CW1 m=1 value=5f}
C {lab_pin.sym} 200 1550 0 1 {name=l181 lab=D1P}
C {lab_pin.sym} 200 1610 0 1 {name=l182 lab=VSS}
C {capa.sym} 400 1580 0 0 {name=CW2 m=1 value=5f}
C {lab_pin.sym} 400 1550 0 1 {name=l183 lab=D1N}
C {lab_pin.sym} 400 1610 0 1 {name=l184 lab=VSS}
C {capa.sym} 600 1580 0 0 {name=CW3 m=1 value=5f}
C {lab_pin.sym} 600 1550 0 1 {name=l185 lab=CTL}
C {lab_pin.sym} 600 1610 0 1 {name=l186 lab=VSS}
C {capa.sym} 800 1580 0 0 {name=CW4 m=1 value=10f}
C {lab_pin.sym} 800 1550 0 1 {name=l187 lab=OUTP}
C {lab_pin.sym} 800 1610 0 1 {name=l188 lab=VSS}
C {capa.sym} 1000 1580 0 0 {name=CW5 m=1 value=10f}
C {lab_pin.sym} 1000 1550 0 1 {name=l189 lab=OUTN}
C {lab_pin.sym} 1000 1610 0 1 {name=l190 lab=VSS}
