v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DAC element: two Ru steered between the first virtual grounds} 0 -220 0 0 0.3 0.3 {}
C {iopin.sym} -400 -160 0 0 {name=p1 lab=VREF}
C {iopin.sym} -400 -120 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -80 0 0 {name=p3 lab=VGP}
C {iopin.sym} -400 -40 0 0 {name=p4 lab=VGN}
C {ipin.sym} -400 0 0 0 {name=p5 lab=B}
C {ipin.sym} -400 40 0 0 {name=p6 lab=BB}
T {Ru units} 0 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RREF W=0.35 L=3010 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 1 {name=l7 lab=VREF}
C {lab_pin.sym} 0 30 0 1 {name=l8 lab=HIGHEND}
C {lab_pin.sym} -20 0 0 0 {name=l9 lab=VSS}
T {3 MOhm, 1050 um2: 0.05% a pair} 40 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=RGND W=0.35 L=3010 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 170 0 1 {name=l10 lab=LOWEND}
C {lab_pin.sym} 0 230 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} -20 200 0 0 {name=l12 lab=VSS}
T {same unit as Rin} 40 240 0 0 0.15 0.15 {}
T {steering switches} 300 -120 0 0 0.2 0.2 {}
T {set element: ground unit to VGP, reference unit to VGN} 300 -100 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MSETP W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -30 0 1 {name=l13 lab=VGP}
C {lab_pin.sym} 280 0 0 0 {name=l14 lab=B}
C {lab_pin.sym} 320 30 0 1 {name=l15 lab=LOWEND}
C {lab_pin.sym} 320 0 0 1 {name=l16 lab=VSS}
T {switches sit near 0.45 V, Ron 2 kOhm} 340 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MSETN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 -30 0 1 {name=l17 lab=VGN}
C {lab_pin.sym} 480 0 0 0 {name=l18 lab=B}
C {lab_pin.sym} 520 30 0 1 {name=l19 lab=HIGHEND}
C {lab_pin.sym} 520 0 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MCLRP W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 170 0 1 {name=l21 lab=VGP}
C {lab_pin.sym} 280 200 0 0 {name=l22 lab=BB}
C {lab_pin.sym} 320 230 0 1 {name=l23 lab=HIGHEND}
C {lab_pin.sym} 320 200 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=MCLRN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 170 0 1 {name=l25 lab=VGN}
C {lab_pin.sym} 480 200 0 0 {name=l26 lab=BB}
C {lab_pin.sym} 520 230 0 1 {name=l27 lab=LOWEND}
C {lab_pin.sym} 520 200 0 1 {name=l28 lab=VSS}
T {wire-load estimates} 700 -120 0 0 0.2 0.2 {}
C {capa.sym} 700 0 0 0 {name=CWH value=3f}
C {lab_pin.sym} 700 -30 0 1 {name=l29 lab=HIGHEND}
C {lab_pin.sym} 700 30 0 1 {name=l30 lab=VSS}
C {capa.sym} 700 200 0 0 {name=CWL value=3f}
C {lab_pin.sym} 700 170 0 1 {name=l31 lab=LOWEND}
C {lab_pin.sym} 700 230 0 1 {name=l32 lab=VSS}
