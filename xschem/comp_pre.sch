v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Preamplified StrongARM comparator} -600 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -650 0 0 {name=M23 W=1 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -180 -620 0 1 {name=l1 lab=TAILA}
C {lab_pin.sym} -220 -650 0 0 {name=l2 lab=PB}
C {lab_pin.sym} -180 -680 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} -180 -650 0 1 {name=l4 lab=VDD}
T {one bias unit, 0.25 uA} -140 -670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -650 0 0 {name=M24 W=1 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -620 0 1 {name=l5 lab=TAILB}
C {lab_pin.sym} 280 -650 0 0 {name=l6 lab=PB}
C {lab_pin.sym} 320 -680 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 320 -650 0 1 {name=l8 lab=VDD}
T {one bias unit, 0.25 uA} 360 -670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -500 0 0 {name=M25 W=2.8 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -280 -470 0 1 {name=l9 lab=AN}
C {lab_pin.sym} -320 -500 0 0 {name=l10 lab=INP}
C {lab_pin.sym} -280 -530 0 1 {name=l11 lab=TAILA}
C {lab_pin.sym} -280 -500 0 1 {name=l12 lab=VDD}
T {residue pair, small for top-plate load} -240 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 -500 0 0 {name=M26 W=2.8 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -80 -470 0 1 {name=l13 lab=AP}
C {lab_pin.sym} -120 -500 0 0 {name=l14 lab=INN}
C {lab_pin.sym} -80 -530 0 1 {name=l15 lab=TAILA}
C {lab_pin.sym} -80 -500 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -500 0 0 {name=M27 W=2.8 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -470 0 1 {name=l17 lab=AN}
C {lab_pin.sym} 180 -500 0 0 {name=l18 lab=REFN}
C {lab_pin.sym} 220 -530 0 1 {name=l19 lab=TAILB}
C {lab_pin.sym} 220 -500 0 1 {name=l20 lab=VDD}
T {threshold pair, same size for equal gm} 260 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -500 0 0 {name=M28 W=2.8 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -470 0 1 {name=l21 lab=AP}
C {lab_pin.sym} 380 -500 0 0 {name=l22 lab=REFP}
C {lab_pin.sym} 420 -530 0 1 {name=l23 lab=TAILB}
C {lab_pin.sym} 420 -500 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 0 -350 0 0 {name=R1 W=0.35 L=1000 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -380 0 1 {name=l25 lab=AN}
C {lab_pin.sym} 0 -320 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} -20 -350 0 0 {name=l27 lab=VSS}
T {load, about 1 MOhm} 40 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 150 -350 0 0 {name=R2 W=0.35 L=1000 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 150 -380 0 1 {name=l28 lab=AP}
C {lab_pin.sym} 150 -320 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 130 -350 0 0 {name=l30 lab=VSS}
T {Low output common mode keeps the latch pair strong at ss_cold.} -300 -300 0 0 0.2 0.2 {}
C {capa.sym} 700 -450 0 0 {name=C1 m=1 value=1f}
C {lab_pin.sym} 700 -480 0 1 {name=l31 lab=AN}
C {lab_pin.sym} 700 -420 0 1 {name=l32 lab=VSS}
T {wire-load estimate} 740 -470 0 0 0.2 0.2 {}
C {capa.sym} 800 -450 0 0 {name=C2 m=1 value=1f}
C {lab_pin.sym} 800 -480 0 1 {name=l33 lab=AP}
C {lab_pin.sym} 800 -420 0 1 {name=l34 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -400 -100 0 0 {name=M20 W=0.84 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -380 -70 0 1 {name=l35 lab=CLKB}
C {lab_pin.sym} -420 -100 0 0 {name=l36 lab=CLK}
C {lab_pin.sym} -380 -130 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} -380 -100 0 1 {name=l38 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -400 0 0 0 {name=M21 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -380 -30 0 1 {name=l39 lab=CLKB}
C {lab_pin.sym} -420 0 0 0 {name=l40 lab=CLK}
C {lab_pin.sym} -380 30 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} -380 0 0 1 {name=l42 lab=VSS}
T {clock inverter} -420 -180 0 0 0.2 0.2 {}
T {PMOS at L = 0.3 in the logic, because L = 0.15 leaks 75 nA at ff_hot.} -420 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M0 W=0.6 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -170 0 1 {name=l43 lab=TAIL}
C {lab_pin.sym} -20 -200 0 0 {name=l44 lab=CLKBT}
C {lab_pin.sym} 20 -230 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 20 -200 0 1 {name=l46 lab=VDD}
T {tail switch, W 0.6 L 0.5} 60 -220 0 0 0.2 0.2 {}
T {A stronger tail decides faster but lets more latch offset reach the input.} 60 -200 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -50 0 0 {name=M1 W=1.0 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -180 -20 0 1 {name=l47 lab=X}
C {lab_pin.sym} -220 -50 0 0 {name=l48 lab=AP}
C {lab_pin.sym} -180 -80 0 1 {name=l49 lab=TAIL}
C {lab_pin.sym} -180 -50 0 1 {name=l50 lab=VDD}
T {latch input pair} -140 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -50 0 0 {name=M2 W=1.0 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -20 0 1 {name=l51 lab=Y}
C {lab_pin.sym} 180 -50 0 0 {name=l52 lab=AN}
C {lab_pin.sym} 220 -80 0 1 {name=l53 lab=TAIL}
C {lab_pin.sym} 220 -50 0 1 {name=l54 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -200 100 0 0 {name=M5 W=1.4 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -180 130 0 1 {name=l55 lab=OUTX}
C {lab_pin.sym} -220 100 0 0 {name=l56 lab=OUTY}
C {lab_pin.sym} -180 70 0 1 {name=l57 lab=X}
C {lab_pin.sym} -180 100 0 1 {name=l58 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=M6 W=1.4 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 130 0 1 {name=l59 lab=OUTY}
C {lab_pin.sym} 180 100 0 0 {name=l60 lab=OUTX}
C {lab_pin.sym} 220 70 0 1 {name=l61 lab=Y}
C {lab_pin.sym} 220 100 0 1 {name=l62 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -200 250 0 0 {name=M7 W=0.7 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -180 220 0 1 {name=l63 lab=OUTX}
C {lab_pin.sym} -220 250 0 0 {name=l64 lab=OUTY}
C {lab_pin.sym} -180 280 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} -180 250 0 1 {name=l66 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 250 0 0 {name=M8 W=0.7 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 220 0 1 {name=l67 lab=OUTY}
C {lab_pin.sym} 180 250 0 0 {name=l68 lab=OUTX}
C {lab_pin.sym} 220 280 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 220 250 0 1 {name=l70 lab=VSS}
T {cross-coupled latch} -200 310 0 0 0.2 0.2 {}
C {capa.sym} 500 250 0 0 {name=C3 m=1 value=0.5f}
C {lab_pin.sym} 500 220 0 1 {name=l71 lab=X}
C {lab_pin.sym} 500 280 0 1 {name=l72 lab=VSS}
T {wire-load estimate} 540 230 0 0 0.2 0.2 {}
C {capa.sym} 600 250 0 0 {name=C4 m=1 value=0.5f}
C {lab_pin.sym} 600 220 0 1 {name=l73 lab=Y}
C {lab_pin.sym} 600 280 0 1 {name=l74 lab=VSS}
C {capa.sym} 700 250 0 0 {name=C5 m=1 value=0.5f}
C {lab_pin.sym} 700 220 0 1 {name=l75 lab=OUTX}
C {lab_pin.sym} 700 280 0 1 {name=l76 lab=VSS}
C {capa.sym} 800 250 0 0 {name=C6 m=1 value=0.5f}
C {lab_pin.sym} 800 220 0 1 {name=l77 lab=OUTY}
C {lab_pin.sym} 800 280 0 1 {name=l78 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 -50 0 0 {name=M9 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 -80 0 1 {name=l79 lab=X}
C {lab_pin.sym} 480 -50 0 0 {name=l80 lab=CLKB}
C {lab_pin.sym} 520 -20 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 520 -50 0 1 {name=l82 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 650 -50 0 0 {name=M10 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 670 -80 0 1 {name=l83 lab=Y}
C {lab_pin.sym} 630 -50 0 0 {name=l84 lab=CLKB}
C {lab_pin.sym} 670 -20 0 1 {name=l85 lab=VSS}
C {lab_pin.sym} 670 -50 0 1 {name=l86 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=M11 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 70 0 1 {name=l87 lab=OUTX}
C {lab_pin.sym} 480 100 0 0 {name=l88 lab=CLKB}
C {lab_pin.sym} 520 130 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 520 100 0 1 {name=l90 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 650 100 0 0 {name=M12 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 670 70 0 1 {name=l91 lab=OUTY}
C {lab_pin.sym} 630 100 0 0 {name=l92 lab=CLKB}
C {lab_pin.sym} 670 130 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} 670 100 0 1 {name=l94 lab=VSS}
T {reset to VSS while CLK is low} 500 -130 0 0 0.2 0.2 {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -560 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -520 0 0 {name=p3 lab=CLK}
C {ipin.sym} -600 -480 0 0 {name=p4 lab=INP}
C {ipin.sym} -600 -440 0 0 {name=p5 lab=INN}
C {ipin.sym} -600 -400 0 0 {name=p6 lab=REFP}
C {ipin.sym} -600 -360 0 0 {name=p7 lab=REFN}
C {ipin.sym} -600 -320 0 0 {name=p8 lab=PB}
C {opin.sym} -600 -280 0 0 {name=p9 lab=Q}
C {opin.sym} -600 -240 0 0 {name=p10 lab=QB}
C {sky130_fd_pr/pfet_01v8.sym} 950 -100 0 0 {name=M13 W=0.84 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 970 -70 0 1 {name=lq130 lab=OUTXB}
C {lab_pin.sym} 930 -100 0 0 {name=lq131 lab=OUTX}
C {lab_pin.sym} 970 -130 0 1 {name=lq132 lab=VDD}
C {lab_pin.sym} 970 -100 0 1 {name=lq133 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 950 0 0 0 {name=M15 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 970 -30 0 1 {name=lq150 lab=OUTXB}
C {lab_pin.sym} 930 0 0 0 {name=lq151 lab=OUTX}
C {lab_pin.sym} 970 30 0 1 {name=lq152 lab=VSS}
C {lab_pin.sym} 970 0 0 1 {name=lq153 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -100 0 0 {name=M17 W=0.84 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 -70 0 1 {name=lq170 lab=OUTYB}
C {lab_pin.sym} 1080 -100 0 0 {name=lq171 lab=OUTY}
C {lab_pin.sym} 1120 -130 0 1 {name=lq172 lab=VDD}
C {lab_pin.sym} 1120 -100 0 1 {name=lq173 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=M19 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 -30 0 1 {name=lq190 lab=OUTYB}
C {lab_pin.sym} 1080 0 0 0 {name=lq191 lab=OUTY}
C {lab_pin.sym} 1120 30 0 1 {name=lq192 lab=VSS}
C {lab_pin.sym} 1120 0 0 1 {name=lq193 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -100 0 0 {name=M14 W=0.84 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 -70 0 1 {name=lq140 lab=QB}
C {lab_pin.sym} 1280 -100 0 0 {name=lq141 lab=OUTXB}
C {lab_pin.sym} 1320 -130 0 1 {name=lq142 lab=VDD}
C {lab_pin.sym} 1320 -100 0 1 {name=lq143 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1450 -100 0 0 {name=M16 W=0.84 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1470 -70 0 1 {name=lq160 lab=QB}
C {lab_pin.sym} 1430 -100 0 0 {name=lq161 lab=Q}
C {lab_pin.sym} 1470 -130 0 1 {name=lq162 lab=VDD}
C {lab_pin.sym} 1470 -100 0 1 {name=lq163 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=M18 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 -30 0 1 {name=lq180 lab=QB}
C {lab_pin.sym} 1280 0 0 0 {name=lq181 lab=OUTXB}
C {lab_pin.sym} 1320 30 0 1 {name=lq182 lab=MQB}
C {lab_pin.sym} 1320 0 0 1 {name=lq183 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 100 0 0 {name=M22 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 70 0 1 {name=lq220 lab=MQB}
C {lab_pin.sym} 1280 100 0 0 {name=lq221 lab=Q}
C {lab_pin.sym} 1320 130 0 1 {name=lq222 lab=VSS}
C {lab_pin.sym} 1320 100 0 1 {name=lq223 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -100 0 0 {name=M29 W=0.84 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 -70 0 1 {name=lq290 lab=Q}
C {lab_pin.sym} 1580 -100 0 0 {name=lq291 lab=OUTYB}
C {lab_pin.sym} 1620 -130 0 1 {name=lq292 lab=VDD}
C {lab_pin.sym} 1620 -100 0 1 {name=lq293 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1750 -100 0 0 {name=M30 W=0.84 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1770 -70 0 1 {name=lq300 lab=Q}
C {lab_pin.sym} 1730 -100 0 0 {name=lq301 lab=QB}
C {lab_pin.sym} 1770 -130 0 1 {name=lq302 lab=VDD}
C {lab_pin.sym} 1770 -100 0 1 {name=lq303 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M31 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 -30 0 1 {name=lq310 lab=Q}
C {lab_pin.sym} 1580 0 0 0 {name=lq311 lab=OUTYB}
C {lab_pin.sym} 1620 30 0 1 {name=lq312 lab=MQ}
C {lab_pin.sym} 1620 0 0 1 {name=lq313 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 100 0 0 {name=M32 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 70 0 1 {name=lq320 lab=MQ}
C {lab_pin.sym} 1580 100 0 0 {name=lq321 lab=QB}
C {lab_pin.sym} 1620 130 0 1 {name=lq322 lab=VSS}
C {lab_pin.sym} 1620 100 0 1 {name=lq323 lab=VSS}
T {output inverters} 950 160 0 0 0.2 0.2 {}
T {NAND set-reset latch, holds through reset} 1300 160 0 0 0.2 0.2 {}
T {The inverters give OUTX and OUTY the same load in every cycle. Driven directly, the latch} 950 190 0 0 0.15 0.15 {}
T {gates loaded them by the previous code, which flipped decisions below about 20 uV.} 950 210 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -1000 -100 0 0 {name=M33 W=0.84 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -980 -70 0 1 {name=lt330 lab=CLKD}
C {lab_pin.sym} -1020 -100 0 0 {name=lt331 lab=CLKB}
C {lab_pin.sym} -980 -130 0 1 {name=lt332 lab=VDD}
C {lab_pin.sym} -980 -100 0 1 {name=lt333 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -1000 0 0 0 {name=M34 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -980 -30 0 1 {name=lt340 lab=CLKD}
C {lab_pin.sym} -1020 0 0 0 {name=lt341 lab=CLKB}
C {lab_pin.sym} -980 30 0 1 {name=lt342 lab=VSS}
C {lab_pin.sym} -980 0 0 1 {name=lt343 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -850 -100 0 0 {name=M35 W=0.84 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -830 -70 0 1 {name=lt350 lab=CLKBT}
C {lab_pin.sym} -870 -100 0 0 {name=lt351 lab=CLKD}
C {lab_pin.sym} -830 -130 0 1 {name=lt352 lab=VDD}
C {lab_pin.sym} -830 -100 0 1 {name=lt353 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -850 0 0 0 {name=M36 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -830 -30 0 1 {name=lt360 lab=CLKBT}
C {lab_pin.sym} -870 0 0 0 {name=lt361 lab=CLKD}
C {lab_pin.sym} -830 30 0 1 {name=lt362 lab=VSS}
C {lab_pin.sym} -830 0 0 1 {name=lt363 lab=VSS}
T {tail clock, two inverters after CLKB} -1000 -180 0 0 0.2 0.2 {}
T {The reset switches open before the tail turns on, so their mismatch does not reach the decision.} -1000 70 0 0 0.15 0.15 {}
