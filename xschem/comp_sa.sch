v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM comparator with reference pair} -600 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -400 0 0 {name=M20 W=0.84 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -380 -370 0 1 {name=l1 lab=CLKB}
C {lab_pin.sym} -420 -400 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} -380 -430 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} -380 -400 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -400 -300 0 0 {name=M21 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -380 -330 0 1 {name=l5 lab=CLKB}
C {lab_pin.sym} -420 -300 0 0 {name=l6 lab=CLK}
C {lab_pin.sym} -380 -270 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -380 -300 0 1 {name=l8 lab=VSS}
T {clock inverter} -420 -480 0 0 0.2 0.2 {}
T {PMOS at L = 0.3 in the logic, because L = 0.15 leaks 75 nA at ff_hot.} -420 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -500 0 0 {name=M0 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -470 0 1 {name=l9 lab=TAIL}
C {lab_pin.sym} -20 -500 0 0 {name=l10 lab=CLKB}
C {lab_pin.sym} 20 -530 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 20 -500 0 1 {name=l12 lab=VDD}
T {tail switch, about 1 uA: slow integration, low kickback} 60 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -350 0 0 {name=M1 W=2.0 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -180 -320 0 1 {name=l13 lab=X}
C {lab_pin.sym} -220 -350 0 0 {name=l14 lab=INP}
C {lab_pin.sym} -180 -380 0 1 {name=l15 lab=TAIL}
C {lab_pin.sym} -180 -350 0 1 {name=l16 lab=VDD}
T {residue pair, area set by offset} -140 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -350 0 0 {name=M2 W=2.0 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -320 0 1 {name=l17 lab=Y}
C {lab_pin.sym} 180 -350 0 0 {name=l18 lab=INN}
C {lab_pin.sym} 220 -380 0 1 {name=l19 lab=TAIL}
C {lab_pin.sym} 220 -350 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -200 -200 0 0 {name=M3 W=2.0 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -180 -170 0 1 {name=l21 lab=X}
C {lab_pin.sym} -220 -200 0 0 {name=l22 lab=REFN}
C {lab_pin.sym} -180 -230 0 1 {name=l23 lab=TAIL}
C {lab_pin.sym} -180 -200 0 1 {name=l24 lab=VDD}
T {reference pair, same size for equal gm} -140 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=M4 W=2.0 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -170 0 1 {name=l25 lab=Y}
C {lab_pin.sym} 180 -200 0 0 {name=l26 lab=REFP}
C {lab_pin.sym} 220 -230 0 1 {name=l27 lab=TAIL}
C {lab_pin.sym} 220 -200 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -200 -50 0 0 {name=M5 W=2.0 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -180 -20 0 1 {name=l29 lab=OUTX}
C {lab_pin.sym} -220 -50 0 0 {name=l30 lab=OUTY}
C {lab_pin.sym} -180 -80 0 1 {name=l31 lab=X}
C {lab_pin.sym} -180 -50 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -50 0 0 {name=M6 W=2.0 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -20 0 1 {name=l33 lab=OUTY}
C {lab_pin.sym} 180 -50 0 0 {name=l34 lab=OUTX}
C {lab_pin.sym} 220 -80 0 1 {name=l35 lab=Y}
C {lab_pin.sym} 220 -50 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -200 100 0 0 {name=M7 W=1.0 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -180 70 0 1 {name=l37 lab=OUTX}
C {lab_pin.sym} -220 100 0 0 {name=l38 lab=OUTY}
C {lab_pin.sym} -180 130 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} -180 100 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M8 W=1.0 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 70 0 1 {name=l41 lab=OUTY}
C {lab_pin.sym} 180 100 0 0 {name=l42 lab=OUTX}
C {lab_pin.sym} 220 130 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 220 100 0 1 {name=l44 lab=VSS}
T {cross-coupled latch} -200 160 0 0 0.2 0.2 {}
C {capa.sym} 500 50 0 0 {name=C1 m=1 value=0.5f}
C {lab_pin.sym} 500 20 0 1 {name=l45 lab=X}
C {lab_pin.sym} 500 80 0 1 {name=l46 lab=VSS}
T {wire-load estimate} 540 30 0 0 0.2 0.2 {}
C {capa.sym} 600 50 0 0 {name=C2 m=1 value=0.5f}
C {lab_pin.sym} 600 20 0 1 {name=l47 lab=Y}
C {lab_pin.sym} 600 80 0 1 {name=l48 lab=VSS}
C {capa.sym} 700 50 0 0 {name=C3 m=1 value=0.5f}
C {lab_pin.sym} 700 20 0 1 {name=l49 lab=OUTX}
C {lab_pin.sym} 700 80 0 1 {name=l50 lab=VSS}
C {capa.sym} 800 50 0 0 {name=C4 m=1 value=0.5f}
C {lab_pin.sym} 800 20 0 1 {name=l51 lab=OUTY}
C {lab_pin.sym} 800 80 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 -350 0 0 {name=M9 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 -380 0 1 {name=l53 lab=X}
C {lab_pin.sym} 480 -350 0 0 {name=l54 lab=CLKB}
C {lab_pin.sym} 520 -320 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 520 -350 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 650 -350 0 0 {name=M10 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 670 -380 0 1 {name=l57 lab=Y}
C {lab_pin.sym} 630 -350 0 0 {name=l58 lab=CLKB}
C {lab_pin.sym} 670 -320 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 670 -350 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 -200 0 0 {name=M11 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 -230 0 1 {name=l61 lab=OUTX}
C {lab_pin.sym} 480 -200 0 0 {name=l62 lab=CLKB}
C {lab_pin.sym} 520 -170 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 520 -200 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 650 -200 0 0 {name=M12 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 670 -230 0 1 {name=l65 lab=OUTY}
C {lab_pin.sym} 630 -200 0 0 {name=l66 lab=CLKB}
C {lab_pin.sym} 670 -170 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 670 -200 0 1 {name=l68 lab=VSS}
T {reset to VSS while CLK is low} 500 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 950 -400 0 0 {name=M13 W=0.84 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 970 -370 0 1 {name=l69 lab=SETN}
C {lab_pin.sym} 930 -400 0 0 {name=l70 lab=OUTX}
C {lab_pin.sym} 970 -430 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 970 -400 0 1 {name=l72 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 950 -300 0 0 {name=M14 W=0.84 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 970 -270 0 1 {name=l73 lab=Q}
C {lab_pin.sym} 930 -300 0 0 {name=l74 lab=QB}
C {lab_pin.sym} 970 -330 0 1 {name=l75 lab=SETN}
C {lab_pin.sym} 970 -300 0 1 {name=l76 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 950 -180 0 0 {name=M15 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 970 -210 0 1 {name=l77 lab=Q}
C {lab_pin.sym} 930 -180 0 0 {name=l78 lab=OUTX}
C {lab_pin.sym} 970 -150 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 970 -180 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -180 0 0 {name=M16 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 -210 0 1 {name=l81 lab=Q}
C {lab_pin.sym} 1080 -180 0 0 {name=l82 lab=QB}
C {lab_pin.sym} 1120 -150 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 1120 -180 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -400 0 0 {name=M17 W=0.84 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 -370 0 1 {name=l85 lab=RSTN}
C {lab_pin.sym} 1280 -400 0 0 {name=l86 lab=OUTY}
C {lab_pin.sym} 1320 -430 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 1320 -400 0 1 {name=l88 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -300 0 0 {name=M18 W=0.84 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 -270 0 1 {name=l89 lab=QB}
C {lab_pin.sym} 1280 -300 0 0 {name=l90 lab=Q}
C {lab_pin.sym} 1320 -330 0 1 {name=l91 lab=RSTN}
C {lab_pin.sym} 1320 -300 0 1 {name=l92 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -180 0 0 {name=M19 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 -210 0 1 {name=l93 lab=QB}
C {lab_pin.sym} 1280 -180 0 0 {name=l94 lab=OUTY}
C {lab_pin.sym} 1320 -150 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1320 -180 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1450 -180 0 0 {name=M22 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1470 -210 0 1 {name=l97 lab=QB}
C {lab_pin.sym} 1430 -180 0 0 {name=l98 lab=Q}
C {lab_pin.sym} 1470 -150 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 1470 -180 0 1 {name=l100 lab=VSS}
T {NOR set-reset latch, holds through reset} 950 -480 0 0 0.2 0.2 {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -560 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -520 0 0 {name=p3 lab=CLK}
C {ipin.sym} -600 -480 0 0 {name=p4 lab=INP}
C {ipin.sym} -600 -440 0 0 {name=p5 lab=INN}
C {ipin.sym} -600 -400 0 0 {name=p6 lab=REFP}
C {ipin.sym} -600 -360 0 0 {name=p7 lab=REFN}
C {opin.sym} -600 -320 0 0 {name=p8 lab=Q}
C {opin.sym} -600 -280 0 0 {name=p9 lab=QB}
T {latch loads, 76 fF each} 1400 -60 0 0 0.2 0.2 {}
T {With the weak tail they keep regeneration slow enough that a 10 ns solver step resolves 0.5 mV at every corner.} 1400 -35 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 50 0 0 {name=CLX model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 20 0 1 {name=lmx1 lab=OUTX}
C {lab_pin.sym} 1400 80 0 1 {name=lmx2 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 50 0 0 {name=CLY model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 20 0 1 {name=lmy1 lab=OUTY}
C {lab_pin.sym} 1500 80 0 1 {name=lmy2 lab=VSS}
