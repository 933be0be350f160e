v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Flash reference ladder} -600 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -400 400 0 0 {name=R1 W=1.41 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -400 370 0 1 {name=l1 lab=N1}
C {lab_pin.sym} -400 430 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} -420 400 0 0 {name=l3 lab=VSS}
T {20 kOhm unit, 1.41 x 90 um for matching} -360 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -400 300 0 0 {name=R2 W=1.41 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -400 270 0 1 {name=l4 lab=N2}
C {lab_pin.sym} -400 330 0 1 {name=l5 lab=N1}
C {lab_pin.sym} -420 300 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -400 200 0 0 {name=R3 W=1.41 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -400 170 0 1 {name=l7 lab=N3}
C {lab_pin.sym} -400 230 0 1 {name=l8 lab=N2}
C {lab_pin.sym} -420 200 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -400 100 0 0 {name=R4 W=1.41 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -400 70 0 1 {name=l10 lab=N4}
C {lab_pin.sym} -400 130 0 1 {name=l11 lab=N3}
C {lab_pin.sym} -420 100 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -400 0 0 0 {name=R5 W=1.41 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -400 -30 0 1 {name=l13 lab=N5}
C {lab_pin.sym} -400 30 0 1 {name=l14 lab=N4}
C {lab_pin.sym} -420 0 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -400 -100 0 0 {name=R6 W=1.41 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -400 -130 0 1 {name=l16 lab=N6}
C {lab_pin.sym} -400 -70 0 1 {name=l17 lab=N5}
C {lab_pin.sym} -420 -100 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -400 -200 0 0 {name=R7 W=1.41 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -400 -230 0 1 {name=l19 lab=N7}
C {lab_pin.sym} -400 -170 0 1 {name=l20 lab=N6}
C {lab_pin.sym} -420 -200 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -400 -300 0 0 {name=R8 W=1.41 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -400 -330 0 1 {name=l22 lab=N8}
C {lab_pin.sym} -400 -270 0 1 {name=l23 lab=N7}
C {lab_pin.sym} -420 -300 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -400 -400 0 0 {name=R9 W=1.41 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -400 -430 0 1 {name=l25 lab=N9}
C {lab_pin.sym} -400 -370 0 1 {name=l26 lab=N8}
C {lab_pin.sym} -420 -400 0 0 {name=l27 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -400 -500 0 0 {name=R10 W=1.41 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -400 -530 0 1 {name=l28 lab=N10}
C {lab_pin.sym} -400 -470 0 1 {name=l29 lab=N9}
C {lab_pin.sym} -420 -500 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -240 400 0 0 {name=R11 W=1.41 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -240 370 0 1 {name=l31 lab=N11}
C {lab_pin.sym} -240 430 0 1 {name=l32 lab=N10}
C {lab_pin.sym} -260 400 0 0 {name=l33 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -240 300 0 0 {name=R12 W=1.41 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -240 270 0 1 {name=l34 lab=N12}
C {lab_pin.sym} -240 330 0 1 {name=l35 lab=N11}
C {lab_pin.sym} -260 300 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -240 200 0 0 {name=R13 W=1.41 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -240 170 0 1 {name=l37 lab=N13}
C {lab_pin.sym} -240 230 0 1 {name=l38 lab=N12}
C {lab_pin.sym} -260 200 0 0 {name=l39 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -240 100 0 0 {name=R14 W=1.41 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -240 70 0 1 {name=l40 lab=N14}
C {lab_pin.sym} -240 130 0 1 {name=l41 lab=N13}
C {lab_pin.sym} -260 100 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -240 0 0 0 {name=R15 W=1.41 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -240 -30 0 1 {name=l43 lab=N15}
C {lab_pin.sym} -240 30 0 1 {name=l44 lab=N14}
C {lab_pin.sym} -260 0 0 0 {name=l45 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -240 -100 0 0 {name=R16 W=1.41 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -240 -130 0 1 {name=l46 lab=N16}
C {lab_pin.sym} -240 -70 0 1 {name=l47 lab=N15}
C {lab_pin.sym} -260 -100 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -240 -200 0 0 {name=R17 W=1.41 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -240 -230 0 1 {name=l49 lab=N17}
C {lab_pin.sym} -240 -170 0 1 {name=l50 lab=N16}
C {lab_pin.sym} -260 -200 0 0 {name=l51 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -240 -300 0 0 {name=R18 W=1.41 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -240 -330 0 1 {name=l52 lab=N18}
C {lab_pin.sym} -240 -270 0 1 {name=l53 lab=N17}
C {lab_pin.sym} -260 -300 0 0 {name=l54 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -240 -400 0 0 {name=R19 W=1.41 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -240 -430 0 1 {name=l55 lab=N19}
C {lab_pin.sym} -240 -370 0 1 {name=l56 lab=N18}
C {lab_pin.sym} -260 -400 0 0 {name=l57 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -240 -500 0 0 {name=R20 W=1.41 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -240 -530 0 1 {name=l58 lab=N20}
C {lab_pin.sym} -240 -470 0 1 {name=l59 lab=N19}
C {lab_pin.sym} -260 -500 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -80 400 0 0 {name=R21 W=1.41 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -80 370 0 1 {name=l61 lab=N21}
C {lab_pin.sym} -80 430 0 1 {name=l62 lab=N20}
C {lab_pin.sym} -100 400 0 0 {name=l63 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -80 300 0 0 {name=R22 W=1.41 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -80 270 0 1 {name=l64 lab=N22}
C {lab_pin.sym} -80 330 0 1 {name=l65 lab=N21}
C {lab_pin.sym} -100 300 0 0 {name=l66 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -80 200 0 0 {name=R23 W=1.41 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -80 170 0 1 {name=l67 lab=N23}
C {lab_pin.sym} -80 230 0 1 {name=l68 lab=N22}
C {lab_pin.sym} -100 200 0 0 {name=l69 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -80 100 0 0 {name=R24 W=1.41 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -80 70 0 1 {name=l70 lab=N24}
C {lab_pin.sym} -80 130 0 1 {name=l71 lab=N23}
C {lab_pin.sym} -100 100 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -80 0 0 0 {name=R25 W=1.41 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -80 -30 0 1 {name=l73 lab=N25}
C {lab_pin.sym} -80 30 0 1 {name=l74 lab=N24}
C {lab_pin.sym} -100 0 0 0 {name=l75 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -80 -100 0 0 {name=R26 W=1.41 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -80 -130 0 1 {name=l76 lab=N26}
C {lab_pin.sym} -80 -70 0 1 {name=l77 lab=N25}
C {lab_pin.sym} -100 -100 0 0 {name=l78 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -80 -200 0 0 {name=R27 W=1.41 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -80 -230 0 1 {name=l79 lab=N27}
C {lab_pin.sym} -80 -170 0 1 {name=l80 lab=N26}
C {lab_pin.sym} -100 -200 0 0 {name=l81 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -80 -300 0 0 {name=R28 W=1.41 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -80 -330 0 1 {name=l82 lab=N28}
C {lab_pin.sym} -80 -270 0 1 {name=l83 lab=N27}
C {lab_pin.sym} -100 -300 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -80 -400 0 0 {name=R29 W=1.41 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -80 -430 0 1 {name=l85 lab=N29}
C {lab_pin.sym} -80 -370 0 1 {name=l86 lab=N28}
C {lab_pin.sym} -100 -400 0 0 {name=l87 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -80 -500 0 0 {name=R30 W=1.41 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -80 -530 0 1 {name=l88 lab=N30}
C {lab_pin.sym} -80 -470 0 1 {name=l89 lab=N29}
C {lab_pin.sym} -100 -500 0 0 {name=l90 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 80 400 0 0 {name=R31 W=1.41 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 80 370 0 1 {name=l91 lab=N31}
C {lab_pin.sym} 80 430 0 1 {name=l92 lab=N30}
C {lab_pin.sym} 60 400 0 0 {name=l93 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 80 300 0 0 {name=R32 W=1.41 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 80 270 0 1 {name=l94 lab=N32}
C {lab_pin.sym} 80 330 0 1 {name=l95 lab=N31}
C {lab_pin.sym} 60 300 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 80 200 0 0 {name=R33 W=1.41 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 80 170 0 1 {name=l97 lab=N33}
C {lab_pin.sym} 80 230 0 1 {name=l98 lab=N32}
C {lab_pin.sym} 60 200 0 0 {name=l99 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 80 100 0 0 {name=R34 W=1.41 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 80 70 0 1 {name=l100 lab=N34}
C {lab_pin.sym} 80 130 0 1 {name=l101 lab=N33}
C {lab_pin.sym} 60 100 0 0 {name=l102 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 80 0 0 0 {name=R35 W=1.41 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 80 -30 0 1 {name=l103 lab=N35}
C {lab_pin.sym} 80 30 0 1 {name=l104 lab=N34}
C {lab_pin.sym} 60 0 0 0 {name=l105 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 80 -100 0 0 {name=R36 W=1.41 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 80 -130 0 1 {name=l106 lab=N36}
C {lab_pin.sym} 80 -70 0 1 {name=l107 lab=N35}
C {lab_pin.sym} 60 -100 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 80 -200 0 0 {name=R37 W=1.41 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 80 -230 0 1 {name=l109 lab=N37}
C {lab_pin.sym} 80 -170 0 1 {name=l110 lab=N36}
C {lab_pin.sym} 60 -200 0 0 {name=l111 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 80 -300 0 0 {name=R38 W=1.41 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 80 -330 0 1 {name=l112 lab=N38}
C {lab_pin.sym} 80 -270 0 1 {name=l113 lab=N37}
C {lab_pin.sym} 60 -300 0 0 {name=l114 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 80 -400 0 0 {name=R39 W=1.41 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 80 -430 0 1 {name=l115 lab=TN3}
C {lab_pin.sym} 80 -370 0 1 {name=l116 lab=N38}
C {lab_pin.sym} 60 -400 0 0 {name=l117 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 80 -500 0 0 {name=R40 W=1.41 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 80 -530 0 1 {name=l118 lab=N40}
C {lab_pin.sym} 80 -470 0 1 {name=l119 lab=TN3}
C {lab_pin.sym} 60 -500 0 0 {name=l120 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 240 400 0 0 {name=R41 W=1.41 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 240 370 0 1 {name=l121 lab=TN2}
C {lab_pin.sym} 240 430 0 1 {name=l122 lab=N40}
C {lab_pin.sym} 220 400 0 0 {name=l123 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 240 300 0 0 {name=R42 W=1.41 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 240 270 0 1 {name=l124 lab=N42}
C {lab_pin.sym} 240 330 0 1 {name=l125 lab=TN2}
C {lab_pin.sym} 220 300 0 0 {name=l126 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 240 200 0 0 {name=R43 W=1.41 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 240 170 0 1 {name=l127 lab=TN1}
C {lab_pin.sym} 240 230 0 1 {name=l128 lab=N42}
C {lab_pin.sym} 220 200 0 0 {name=l129 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 240 100 0 0 {name=R44 W=1.41 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 240 70 0 1 {name=l130 lab=N44}
C {lab_pin.sym} 240 130 0 1 {name=l131 lab=TN1}
C {lab_pin.sym} 220 100 0 0 {name=l132 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 240 0 0 0 {name=R45 W=1.41 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 240 -30 0 1 {name=l133 lab=VCM}
C {lab_pin.sym} 240 30 0 1 {name=l134 lab=N44}
C {lab_pin.sym} 220 0 0 0 {name=l135 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 240 -100 0 0 {name=R46 W=1.41 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 240 -130 0 1 {name=l136 lab=N46}
C {lab_pin.sym} 240 -70 0 1 {name=l137 lab=VCM}
C {lab_pin.sym} 220 -100 0 0 {name=l138 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 240 -200 0 0 {name=R47 W=1.41 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 240 -230 0 1 {name=l139 lab=TP1}
C {lab_pin.sym} 240 -170 0 1 {name=l140 lab=N46}
C {lab_pin.sym} 220 -200 0 0 {name=l141 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 240 -300 0 0 {name=R48 W=1.41 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 240 -330 0 1 {name=l142 lab=N48}
C {lab_pin.sym} 240 -270 0 1 {name=l143 lab=TP1}
C {lab_pin.sym} 220 -300 0 0 {name=l144 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 240 -400 0 0 {name=R49 W=1.41 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 240 -430 0 1 {name=l145 lab=TP2}
C {lab_pin.sym} 240 -370 0 1 {name=l146 lab=N48}
C {lab_pin.sym} 220 -400 0 0 {name=l147 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 240 -500 0 0 {name=R50 W=1.41 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 240 -530 0 1 {name=l148 lab=N50}
C {lab_pin.sym} 240 -470 0 1 {name=l149 lab=TP2}
C {lab_pin.sym} 220 -500 0 0 {name=l150 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 400 0 0 {name=R51 W=1.41 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 370 0 1 {name=l151 lab=TP3}
C {lab_pin.sym} 400 430 0 1 {name=l152 lab=N50}
C {lab_pin.sym} 380 400 0 0 {name=l153 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 300 0 0 {name=R52 W=1.41 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 270 0 1 {name=l154 lab=N52}
C {lab_pin.sym} 400 330 0 1 {name=l155 lab=TP3}
C {lab_pin.sym} 380 300 0 0 {name=l156 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 200 0 0 {name=R53 W=1.41 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 170 0 1 {name=l157 lab=N53}
C {lab_pin.sym} 400 230 0 1 {name=l158 lab=N52}
C {lab_pin.sym} 380 200 0 0 {name=l159 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 100 0 0 {name=R54 W=1.41 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 70 0 1 {name=l160 lab=N54}
C {lab_pin.sym} 400 130 0 1 {name=l161 lab=N53}
C {lab_pin.sym} 380 100 0 0 {name=l162 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=R55 W=1.41 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -30 0 1 {name=l163 lab=N55}
C {lab_pin.sym} 400 30 0 1 {name=l164 lab=N54}
C {lab_pin.sym} 380 0 0 0 {name=l165 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 -100 0 0 {name=R56 W=1.41 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -130 0 1 {name=l166 lab=N56}
C {lab_pin.sym} 400 -70 0 1 {name=l167 lab=N55}
C {lab_pin.sym} 380 -100 0 0 {name=l168 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 -200 0 0 {name=R57 W=1.41 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -230 0 1 {name=l169 lab=N57}
C {lab_pin.sym} 400 -170 0 1 {name=l170 lab=N56}
C {lab_pin.sym} 380 -200 0 0 {name=l171 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 -300 0 0 {name=R58 W=1.41 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -330 0 1 {name=l172 lab=N58}
C {lab_pin.sym} 400 -270 0 1 {name=l173 lab=N57}
C {lab_pin.sym} 380 -300 0 0 {name=l174 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 -400 0 0 {name=R59 W=1.41 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -430 0 1 {name=l175 lab=N59}
C {lab_pin.sym} 400 -370 0 1 {name=l176 lab=N58}
C {lab_pin.sym} 380 -400 0 0 {name=l177 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 -500 0 0 {name=R60 W=1.41 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -530 0 1 {name=l178 lab=N60}
C {lab_pin.sym} 400 -470 0 1 {name=l179 lab=N59}
C {lab_pin.sym} 380 -500 0 0 {name=l180 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 560 400 0 0 {name=R61 W=1.41 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 560 370 0 1 {name=l181 lab=N61}
C {lab_pin.sym} 560 430 0 1 {name=l182 lab=N60}
C {lab_pin.sym} 540 400 0 0 {name=l183 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 560 300 0 0 {name=R62 W=1.41 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 560 270 0 1 {name=l184 lab=N62}
C {lab_pin.sym} 560 330 0 1 {name=l185 lab=N61}
C {lab_pin.sym} 540 300 0 0 {name=l186 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 560 200 0 0 {name=R63 W=1.41 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 560 170 0 1 {name=l187 lab=N63}
C {lab_pin.sym} 560 230 0 1 {name=l188 lab=N62}
C {lab_pin.sym} 540 200 0 0 {name=l189 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 560 100 0 0 {name=R64 W=1.41 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 560 70 0 1 {name=l190 lab=N64}
C {lab_pin.sym} 560 130 0 1 {name=l191 lab=N63}
C {lab_pin.sym} 540 100 0 0 {name=l192 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 560 0 0 0 {name=R65 W=1.41 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 560 -30 0 1 {name=l193 lab=N65}
C {lab_pin.sym} 560 30 0 1 {name=l194 lab=N64}
C {lab_pin.sym} 540 0 0 0 {name=l195 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 560 -100 0 0 {name=R66 W=1.41 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 560 -130 0 1 {name=l196 lab=N66}
C {lab_pin.sym} 560 -70 0 1 {name=l197 lab=N65}
C {lab_pin.sym} 540 -100 0 0 {name=l198 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 560 -200 0 0 {name=R67 W=1.41 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 560 -230 0 1 {name=l199 lab=N67}
C {lab_pin.sym} 560 -170 0 1 {name=l200 lab=N66}
C {lab_pin.sym} 540 -200 0 0 {name=l201 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 560 -300 0 0 {name=R68 W=1.41 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 560 -330 0 1 {name=l202 lab=N68}
C {lab_pin.sym} 560 -270 0 1 {name=l203 lab=N67}
C {lab_pin.sym} 540 -300 0 0 {name=l204 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 560 -400 0 0 {name=R69 W=1.41 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 560 -430 0 1 {name=l205 lab=N69}
C {lab_pin.sym} 560 -370 0 1 {name=l206 lab=N68}
C {lab_pin.sym} 540 -400 0 0 {name=l207 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 560 -500 0 0 {name=R70 W=1.41 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 560 -530 0 1 {name=l208 lab=N70}
C {lab_pin.sym} 560 -470 0 1 {name=l209 lab=N69}
C {lab_pin.sym} 540 -500 0 0 {name=l210 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 720 400 0 0 {name=R71 W=1.41 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 370 0 1 {name=l211 lab=N71}
C {lab_pin.sym} 720 430 0 1 {name=l212 lab=N70}
C {lab_pin.sym} 700 400 0 0 {name=l213 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 720 300 0 0 {name=R72 W=1.41 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 270 0 1 {name=l214 lab=N72}
C {lab_pin.sym} 720 330 0 1 {name=l215 lab=N71}
C {lab_pin.sym} 700 300 0 0 {name=l216 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 720 200 0 0 {name=R73 W=1.41 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 170 0 1 {name=l217 lab=N73}
C {lab_pin.sym} 720 230 0 1 {name=l218 lab=N72}
C {lab_pin.sym} 700 200 0 0 {name=l219 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 720 100 0 0 {name=R74 W=1.41 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 70 0 1 {name=l220 lab=N74}
C {lab_pin.sym} 720 130 0 1 {name=l221 lab=N73}
C {lab_pin.sym} 700 100 0 0 {name=l222 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 720 0 0 0 {name=R75 W=1.41 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 -30 0 1 {name=l223 lab=N75}
C {lab_pin.sym} 720 30 0 1 {name=l224 lab=N74}
C {lab_pin.sym} 700 0 0 0 {name=l225 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 720 -100 0 0 {name=R76 W=1.41 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 -130 0 1 {name=l226 lab=N76}
C {lab_pin.sym} 720 -70 0 1 {name=l227 lab=N75}
C {lab_pin.sym} 700 -100 0 0 {name=l228 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 720 -200 0 0 {name=R77 W=1.41 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 -230 0 1 {name=l229 lab=N77}
C {lab_pin.sym} 720 -170 0 1 {name=l230 lab=N76}
C {lab_pin.sym} 700 -200 0 0 {name=l231 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 720 -300 0 0 {name=R78 W=1.41 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 -330 0 1 {name=l232 lab=N78}
C {lab_pin.sym} 720 -270 0 1 {name=l233 lab=N77}
C {lab_pin.sym} 700 -300 0 0 {name=l234 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 720 -400 0 0 {name=R79 W=1.41 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 -430 0 1 {name=l235 lab=N79}
C {lab_pin.sym} 720 -370 0 1 {name=l236 lab=N78}
C {lab_pin.sym} 700 -400 0 0 {name=l237 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 720 -500 0 0 {name=R80 W=1.41 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 -530 0 1 {name=l238 lab=N80}
C {lab_pin.sym} 720 -470 0 1 {name=l239 lab=N79}
C {lab_pin.sym} 700 -500 0 0 {name=l240 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 880 400 0 0 {name=R81 W=1.41 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 880 370 0 1 {name=l241 lab=N81}
C {lab_pin.sym} 880 430 0 1 {name=l242 lab=N80}
C {lab_pin.sym} 860 400 0 0 {name=l243 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 880 300 0 0 {name=R82 W=1.41 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 880 270 0 1 {name=l244 lab=N82}
C {lab_pin.sym} 880 330 0 1 {name=l245 lab=N81}
C {lab_pin.sym} 860 300 0 0 {name=l246 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 880 200 0 0 {name=R83 W=1.41 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 880 170 0 1 {name=l247 lab=N83}
C {lab_pin.sym} 880 230 0 1 {name=l248 lab=N82}
C {lab_pin.sym} 860 200 0 0 {name=l249 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 880 100 0 0 {name=R84 W=1.41 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 880 70 0 1 {name=l250 lab=N84}
C {lab_pin.sym} 880 130 0 1 {name=l251 lab=N83}
C {lab_pin.sym} 860 100 0 0 {name=l252 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 880 0 0 0 {name=R85 W=1.41 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 880 -30 0 1 {name=l253 lab=N85}
C {lab_pin.sym} 880 30 0 1 {name=l254 lab=N84}
C {lab_pin.sym} 860 0 0 0 {name=l255 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 880 -100 0 0 {name=R86 W=1.41 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 880 -130 0 1 {name=l256 lab=N86}
C {lab_pin.sym} 880 -70 0 1 {name=l257 lab=N85}
C {lab_pin.sym} 860 -100 0 0 {name=l258 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 880 -200 0 0 {name=R87 W=1.41 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 880 -230 0 1 {name=l259 lab=N87}
C {lab_pin.sym} 880 -170 0 1 {name=l260 lab=N86}
C {lab_pin.sym} 860 -200 0 0 {name=l261 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 880 -300 0 0 {name=R88 W=1.41 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 880 -330 0 1 {name=l262 lab=N88}
C {lab_pin.sym} 880 -270 0 1 {name=l263 lab=N87}
C {lab_pin.sym} 860 -300 0 0 {name=l264 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 880 -400 0 0 {name=R89 W=1.41 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 880 -430 0 1 {name=l265 lab=N89}
C {lab_pin.sym} 880 -370 0 1 {name=l266 lab=N88}
C {lab_pin.sym} 860 -400 0 0 {name=l267 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 880 -500 0 0 {name=R90 W=1.41 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 880 -530 0 1 {name=l268 lab=VREF}
C {lab_pin.sym} 880 -470 0 1 {name=l269 lab=N89}
C {lab_pin.sym} 860 -500 0 0 {name=l270 lab=VSS}
T {tap decoupling} 1200 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -500 0 0 {name=C1 W=17.0 L=17.0 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1200 -530 0 1 {name=l271 lab=TN3}
C {lab_pin.sym} 1200 -470 0 1 {name=l272 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1340 -500 0 0 {name=C2 W=17.0 L=17.0 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1340 -530 0 1 {name=l273 lab=TN2}
C {lab_pin.sym} 1340 -470 0 1 {name=l274 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 -500 0 0 {name=C3 W=17.0 L=17.0 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1480 -530 0 1 {name=l275 lab=TN1}
C {lab_pin.sym} 1480 -470 0 1 {name=l276 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1620 -500 0 0 {name=C4 W=17.0 L=17.0 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1620 -530 0 1 {name=l277 lab=VCM}
C {lab_pin.sym} 1620 -470 0 1 {name=l278 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 -500 0 0 {name=C5 W=17.0 L=17.0 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1760 -530 0 1 {name=l279 lab=TP1}
C {lab_pin.sym} 1760 -470 0 1 {name=l280 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 -500 0 0 {name=C6 W=17.0 L=17.0 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1900 -530 0 1 {name=l281 lab=TP2}
C {lab_pin.sym} 1900 -470 0 1 {name=l282 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2040 -500 0 0 {name=C7 W=17.0 L=17.0 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2040 -530 0 1 {name=l283 lab=TP3}
C {lab_pin.sym} 2040 -470 0 1 {name=l284 lab=VSS}
T {Equal caps of about 2/7 of a top plate, because each tap carries two of the seven reference gates and its kick must track the residue kick.} 1200 -400 0 0 0.2 0.2 {}
C {iopin.sym} -800 -600 0 0 {name=p1 lab=VREF}
C {iopin.sym} -800 -560 0 0 {name=p2 lab=VSS}
C {opin.sym} -800 -520 0 0 {name=p3 lab=VCM}
C {opin.sym} -800 -480 0 0 {name=p4 lab=TP1}
C {opin.sym} -800 -440 0 0 {name=p5 lab=TP2}
C {opin.sym} -800 -400 0 0 {name=p6 lab=TP3}
C {opin.sym} -800 -360 0 0 {name=p7 lab=TN1}
C {opin.sym} -800 -320 0 0 {name=p8 lab=TN2}
C {opin.sym} -800 -280 0 0 {name=p9 lab=TN3}
T {VCM reservoir, 3.3 pF} 2200 -620 0 0 0.2 0.2 {}
T {The C_V1 and ELD neutral switches and the flash kick VCM; this keeps the steps near 10 mV.} 2200 -595 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 -500 0 0 {name=C8 W=40 L=40 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2200 -530 0 1 {name=l901 lab=VCM}
C {lab_pin.sym} 2200 -470 0 1 {name=l902 lab=VSS}
