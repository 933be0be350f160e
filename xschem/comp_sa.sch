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
C {sky130_fd_pr/pfet_01v8.sym} 0 -500 0 0 {name=M0 W=0.6 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -470 0 1 {name=l9 lab=TAIL}
C {lab_pin.sym} -20 -500 0 0 {name=l10 lab=CLKBT}
C {lab_pin.sym} 20 -530 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 20 -500 0 1 {name=l12 lab=VDD}
T {tail switch, W 0.6 L 0.5} 60 -520 0 0 0.2 0.2 {}
T {A stronger tail decides faster but lets more latch offset reach the input.} 60 -500 0 0 0.15 0.15 {}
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
C {sky130_fd_pr/pfet_01v8.sym} -200 -50 0 0 {name=M5 W=1.4 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -180 -20 0 1 {name=l29 lab=OUTX}
C {lab_pin.sym} -220 -50 0 0 {name=l30 lab=OUTY}
C {lab_pin.sym} -180 -80 0 1 {name=l31 lab=X}
C {lab_pin.sym} -180 -50 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -50 0 0 {name=M6 W=1.4 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -20 0 1 {name=l33 lab=OUTY}
C {lab_pin.sym} 180 -50 0 0 {name=l34 lab=OUTX}
C {lab_pin.sym} 220 -80 0 1 {name=l35 lab=Y}
C {lab_pin.sym} 220 -50 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -200 100 0 0 {name=M7 W=0.7 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -180 70 0 1 {name=l37 lab=OUTX}
C {lab_pin.sym} -220 100 0 0 {name=l38 lab=OUTY}
C {lab_pin.sym} -180 130 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} -180 100 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M8 W=0.7 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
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
C {iopin.sym} -600 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -560 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -520 0 0 {name=p3 lab=CLK}
C {ipin.sym} -600 -480 0 0 {name=p4 lab=INP}
C {ipin.sym} -600 -440 0 0 {name=p5 lab=INN}
C {ipin.sym} -600 -400 0 0 {name=p6 lab=REFP}
C {ipin.sym} -600 -360 0 0 {name=p7 lab=REFN}
C {opin.sym} -600 -320 0 0 {name=p8 lab=Q}
C {opin.sym} -600 -280 0 0 {name=p9 lab=QB}
C {sky130_fd_pr/pfet_01v8.sym} 950 -400 0 0 {name=M13 W=0.84 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 970 -370 0 1 {name=lq130 lab=OUTXB}
C {lab_pin.sym} 930 -400 0 0 {name=lq131 lab=OUTX}
C {lab_pin.sym} 970 -430 0 1 {name=lq132 lab=VDD}
C {lab_pin.sym} 970 -400 0 1 {name=lq133 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 950 -300 0 0 {name=M15 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 970 -330 0 1 {name=lq150 lab=OUTXB}
C {lab_pin.sym} 930 -300 0 0 {name=lq151 lab=OUTX}
C {lab_pin.sym} 970 -270 0 1 {name=lq152 lab=VSS}
C {lab_pin.sym} 970 -300 0 1 {name=lq153 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -400 0 0 {name=M17 W=0.84 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 -370 0 1 {name=lq170 lab=OUTYB}
C {lab_pin.sym} 1080 -400 0 0 {name=lq171 lab=OUTY}
C {lab_pin.sym} 1120 -430 0 1 {name=lq172 lab=VDD}
C {lab_pin.sym} 1120 -400 0 1 {name=lq173 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -300 0 0 {name=M19 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 -330 0 1 {name=lq190 lab=OUTYB}
C {lab_pin.sym} 1080 -300 0 0 {name=lq191 lab=OUTY}
C {lab_pin.sym} 1120 -270 0 1 {name=lq192 lab=VSS}
C {lab_pin.sym} 1120 -300 0 1 {name=lq193 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -400 0 0 {name=M14 W=0.84 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 -370 0 1 {name=lq140 lab=QB}
C {lab_pin.sym} 1280 -400 0 0 {name=lq141 lab=OUTXB}
C {lab_pin.sym} 1320 -430 0 1 {name=lq142 lab=VDD}
C {lab_pin.sym} 1320 -400 0 1 {name=lq143 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1450 -400 0 0 {name=M16 W=0.84 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1470 -370 0 1 {name=lq160 lab=QB}
C {lab_pin.sym} 1430 -400 0 0 {name=lq161 lab=Q}
C {lab_pin.sym} 1470 -430 0 1 {name=lq162 lab=VDD}
C {lab_pin.sym} 1470 -400 0 1 {name=lq163 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -300 0 0 {name=M18 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 -330 0 1 {name=lq180 lab=QB}
C {lab_pin.sym} 1280 -300 0 0 {name=lq181 lab=OUTXB}
C {lab_pin.sym} 1320 -270 0 1 {name=lq182 lab=MQB}
C {lab_pin.sym} 1320 -300 0 1 {name=lq183 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -200 0 0 {name=M22 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 -230 0 1 {name=lq220 lab=MQB}
C {lab_pin.sym} 1280 -200 0 0 {name=lq221 lab=Q}
C {lab_pin.sym} 1320 -170 0 1 {name=lq222 lab=VSS}
C {lab_pin.sym} 1320 -200 0 1 {name=lq223 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -400 0 0 {name=M29 W=0.84 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 -370 0 1 {name=lq290 lab=Q}
C {lab_pin.sym} 1580 -400 0 0 {name=lq291 lab=OUTYB}
C {lab_pin.sym} 1620 -430 0 1 {name=lq292 lab=VDD}
C {lab_pin.sym} 1620 -400 0 1 {name=lq293 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1750 -400 0 0 {name=M30 W=0.84 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1770 -370 0 1 {name=lq300 lab=Q}
C {lab_pin.sym} 1730 -400 0 0 {name=lq301 lab=QB}
C {lab_pin.sym} 1770 -430 0 1 {name=lq302 lab=VDD}
C {lab_pin.sym} 1770 -400 0 1 {name=lq303 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -300 0 0 {name=M31 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 -330 0 1 {name=lq310 lab=Q}
C {lab_pin.sym} 1580 -300 0 0 {name=lq311 lab=OUTYB}
C {lab_pin.sym} 1620 -270 0 1 {name=lq312 lab=MQ}
C {lab_pin.sym} 1620 -300 0 1 {name=lq313 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -200 0 0 {name=M32 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 -230 0 1 {name=lq320 lab=MQ}
C {lab_pin.sym} 1580 -200 0 0 {name=lq321 lab=QB}
C {lab_pin.sym} 1620 -170 0 1 {name=lq322 lab=VSS}
C {lab_pin.sym} 1620 -200 0 1 {name=lq323 lab=VSS}
T {output inverters} 950 -140 0 0 0.2 0.2 {}
T {NAND set-reset latch, holds through reset} 1300 -140 0 0 0.2 0.2 {}
T {The inverters give OUTX and OUTY the same load in every cycle. Driven directly, the latch} 950 -110 0 0 0.15 0.15 {}
T {gates loaded them by the previous code, which flipped decisions below about 20 uV.} 950 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -1000 -400 0 0 {name=M33 W=0.84 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -980 -370 0 1 {name=lt330 lab=CLKD}
C {lab_pin.sym} -1020 -400 0 0 {name=lt331 lab=CLKB}
C {lab_pin.sym} -980 -430 0 1 {name=lt332 lab=VDD}
C {lab_pin.sym} -980 -400 0 1 {name=lt333 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -1000 -300 0 0 {name=M34 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -980 -330 0 1 {name=lt340 lab=CLKD}
C {lab_pin.sym} -1020 -300 0 0 {name=lt341 lab=CLKB}
C {lab_pin.sym} -980 -270 0 1 {name=lt342 lab=VSS}
C {lab_pin.sym} -980 -300 0 1 {name=lt343 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -850 -400 0 0 {name=M35 W=0.84 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -830 -370 0 1 {name=lt350 lab=CLKBT}
C {lab_pin.sym} -870 -400 0 0 {name=lt351 lab=CLKD}
C {lab_pin.sym} -830 -430 0 1 {name=lt352 lab=VDD}
C {lab_pin.sym} -830 -400 0 1 {name=lt353 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -850 -300 0 0 {name=M36 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -830 -330 0 1 {name=lt360 lab=CLKBT}
C {lab_pin.sym} -870 -300 0 0 {name=lt361 lab=CLKD}
C {lab_pin.sym} -830 -270 0 1 {name=lt362 lab=VSS}
C {lab_pin.sym} -830 -300 0 1 {name=lt363 lab=VSS}
T {tail clock, two inverters after CLKB} -1000 -480 0 0 0.2 0.2 {}
T {The reset switches open before the tail turns on, so their mismatch does not reach the decision.} -1000 -230 0 0 0.15 0.15 {}
