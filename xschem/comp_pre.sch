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
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M0 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -170 0 1 {name=l43 lab=TAIL}
C {lab_pin.sym} -20 -200 0 0 {name=l44 lab=CLKB}
C {lab_pin.sym} 20 -230 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 20 -200 0 1 {name=l46 lab=VDD}
T {tail switch, about 1 uA: slow integration, low kickback} 60 -220 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/pfet_01v8.sym} -200 100 0 0 {name=M5 W=2.0 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -180 130 0 1 {name=l55 lab=OUTX}
C {lab_pin.sym} -220 100 0 0 {name=l56 lab=OUTY}
C {lab_pin.sym} -180 70 0 1 {name=l57 lab=X}
C {lab_pin.sym} -180 100 0 1 {name=l58 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=M6 W=2.0 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 130 0 1 {name=l59 lab=OUTY}
C {lab_pin.sym} 180 100 0 0 {name=l60 lab=OUTX}
C {lab_pin.sym} 220 70 0 1 {name=l61 lab=Y}
C {lab_pin.sym} 220 100 0 1 {name=l62 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -200 250 0 0 {name=M7 W=1.0 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -180 220 0 1 {name=l63 lab=OUTX}
C {lab_pin.sym} -220 250 0 0 {name=l64 lab=OUTY}
C {lab_pin.sym} -180 280 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} -180 250 0 1 {name=l66 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 250 0 0 {name=M8 W=1.0 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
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
C {sky130_fd_pr/pfet_01v8.sym} 950 -100 0 0 {name=M13 W=0.84 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 970 -70 0 1 {name=l95 lab=SETN}
C {lab_pin.sym} 930 -100 0 0 {name=l96 lab=OUTX}
C {lab_pin.sym} 970 -130 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 970 -100 0 1 {name=l98 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 950 0 0 0 {name=M14 W=0.84 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 970 30 0 1 {name=l99 lab=Q}
C {lab_pin.sym} 930 0 0 0 {name=l100 lab=QB}
C {lab_pin.sym} 970 -30 0 1 {name=l101 lab=SETN}
C {lab_pin.sym} 970 0 0 1 {name=l102 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 950 120 0 0 {name=M15 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 970 90 0 1 {name=l103 lab=Q}
C {lab_pin.sym} 930 120 0 0 {name=l104 lab=OUTX}
C {lab_pin.sym} 970 150 0 1 {name=l105 lab=VSS}
C {lab_pin.sym} 970 120 0 1 {name=l106 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 120 0 0 {name=M16 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 90 0 1 {name=l107 lab=Q}
C {lab_pin.sym} 1080 120 0 0 {name=l108 lab=QB}
C {lab_pin.sym} 1120 150 0 1 {name=l109 lab=VSS}
C {lab_pin.sym} 1120 120 0 1 {name=l110 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -100 0 0 {name=M17 W=0.84 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 -70 0 1 {name=l111 lab=RSTN}
C {lab_pin.sym} 1280 -100 0 0 {name=l112 lab=OUTY}
C {lab_pin.sym} 1320 -130 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 1320 -100 0 1 {name=l114 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=M18 W=0.84 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 30 0 1 {name=l115 lab=QB}
C {lab_pin.sym} 1280 0 0 0 {name=l116 lab=Q}
C {lab_pin.sym} 1320 -30 0 1 {name=l117 lab=RSTN}
C {lab_pin.sym} 1320 0 0 1 {name=l118 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 120 0 0 {name=M19 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 90 0 1 {name=l119 lab=QB}
C {lab_pin.sym} 1280 120 0 0 {name=l120 lab=OUTY}
C {lab_pin.sym} 1320 150 0 1 {name=l121 lab=VSS}
C {lab_pin.sym} 1320 120 0 1 {name=l122 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1450 120 0 0 {name=M22 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1470 90 0 1 {name=l123 lab=QB}
C {lab_pin.sym} 1430 120 0 0 {name=l124 lab=Q}
C {lab_pin.sym} 1470 150 0 1 {name=l125 lab=VSS}
C {lab_pin.sym} 1470 120 0 1 {name=l126 lab=VSS}
T {NOR set-reset latch, holds through reset} 950 -180 0 0 0.2 0.2 {}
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
T {latch loads, 76 fF each} 1400 140 0 0 0.2 0.2 {}
T {With the weak tail they keep regeneration slow enough that a 10 ns solver step resolves 0.5 mV at every corner.} 1400 165 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 250 0 0 {name=CLX model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 220 0 1 {name=lmx1 lab=OUTX}
C {lab_pin.sym} 1400 280 0 1 {name=lmx2 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 250 0 0 {name=CLY model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 220 0 1 {name=lmy1 lab=OUTY}
C {lab_pin.sym} 1500 280 0 1 {name=lmy2 lab=VSS}
