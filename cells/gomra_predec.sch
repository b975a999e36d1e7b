v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -700 0 0 {name=p1 lab=A0}
C {ipin.sym} -600 -670 0 0 {name=p2 lab=A1}
C {ipin.sym} -600 -640 0 0 {name=p3 lab=EN}
C {opin.sym} -600 -610 0 0 {name=p4 lab=Y0}
C {opin.sym} -600 -580 0 0 {name=p5 lab=Y1}
C {opin.sym} -600 -550 0 0 {name=p6 lab=Y2}
C {opin.sym} -600 -520 0 0 {name=p7 lab=Y3}
C {opin.sym} -600 -430 0 0 {name=p10 lab=ENA}
C {iopin.sym} -600 -490 0 0 {name=p8 lab=VDD}
C {iopin.sym} -600 -460 0 0 {name=p9 lab=VSS}
T {ADDRESS RAILS} -400 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -300 0 0 {name=MPA0B l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -330 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -420 -300 0 0 {name=l2 lab=A0}
C {lab_pin.sym} -380 -270 0 1 {name=l3 lab=A0B}
C {lab_pin.sym} -380 -300 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -200 0 0 {name=MNA0B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -230 0 1 {name=l5 lab=A0B}
C {lab_pin.sym} -420 -200 0 0 {name=l6 lab=A0}
C {lab_pin.sym} -380 -170 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -380 -200 0 1 {name=l8 lab=VSS}
T {each rail drives two NAND3 inputs and the next inverter} -400 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -300 0 0 {name=MPA0T l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -330 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} -220 -300 0 0 {name=l10 lab=A0B}
C {lab_pin.sym} -180 -270 0 1 {name=l11 lab=A0T}
C {lab_pin.sym} -180 -300 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -200 0 0 {name=MNA0T l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -230 0 1 {name=l13 lab=A0T}
C {lab_pin.sym} -220 -200 0 0 {name=l14 lab=A0B}
C {lab_pin.sym} -180 -170 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} -180 -200 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MPA1B l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l18 lab=A1}
C {lab_pin.sym} 20 -270 0 1 {name=l19 lab=A1B}
C {lab_pin.sym} 20 -300 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MNA1B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l21 lab=A1B}
C {lab_pin.sym} -20 -200 0 0 {name=l22 lab=A1}
C {lab_pin.sym} 20 -170 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 -200 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=MPA1T l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 180 -300 0 0 {name=l26 lab=A1B}
C {lab_pin.sym} 220 -270 0 1 {name=l27 lab=A1T}
C {lab_pin.sym} 220 -300 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=MNA1T l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l29 lab=A1T}
C {lab_pin.sym} 180 -200 0 0 {name=l30 lab=A1B}
C {lab_pin.sym} 220 -170 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 220 -200 0 1 {name=l32 lab=VSS}
T {ENABLE DELAY} 400 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=MPEND1 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 380 -300 0 0 {name=l34 lab=EN}
C {lab_pin.sym} 420 -270 0 1 {name=l35 lab=END1}
C {lab_pin.sym} 420 -300 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=MNEND1 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l37 lab=END1}
C {lab_pin.sym} 380 -200 0 0 {name=l38 lab=EN}
C {lab_pin.sym} 420 -170 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 420 -200 0 1 {name=l40 lab=VSS}
T {four slow inverters of L 0.3 hold the enable until A_Q has settled after CLK, so no second wordline glitches up} 400 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=MPEND2 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 580 -300 0 0 {name=l42 lab=END1}
C {lab_pin.sym} 620 -270 0 1 {name=l43 lab=END2}
C {lab_pin.sym} 620 -300 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 0 {name=MNEND2 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l45 lab=END2}
C {lab_pin.sym} 580 -200 0 0 {name=l46 lab=END1}
C {lab_pin.sym} 620 -170 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 620 -200 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=MPEND3 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -330 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 780 -300 0 0 {name=l50 lab=END2}
C {lab_pin.sym} 820 -270 0 1 {name=l51 lab=END3}
C {lab_pin.sym} 820 -300 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -200 0 0 {name=MNEND3 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=l53 lab=END3}
C {lab_pin.sym} 780 -200 0 0 {name=l54 lab=END2}
C {lab_pin.sym} 820 -170 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 820 -200 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=MPEND4 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 980 -300 0 0 {name=l58 lab=END3}
C {lab_pin.sym} 1020 -270 0 1 {name=l59 lab=END4}
C {lab_pin.sym} 1020 -300 0 1 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -200 0 0 {name=MNEND4 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 1 {name=l61 lab=END4}
C {lab_pin.sym} 980 -200 0 0 {name=l62 lab=END3}
C {lab_pin.sym} 1020 -170 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1020 -200 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=MPENB1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 1180 -300 0 0 {name=l66 lab=EN}
C {lab_pin.sym} 1220 -270 0 1 {name=l67 lab=ENB}
C {lab_pin.sym} 1220 -300 0 1 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 -300 0 0 {name=MPENB2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 -330 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 1330 -300 0 0 {name=l70 lab=END4}
C {lab_pin.sym} 1370 -270 0 1 {name=l71 lab=ENB}
C {lab_pin.sym} 1370 -300 0 1 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -200 0 0 {name=MNENB1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 1 {name=l73 lab=ENB}
C {lab_pin.sym} 1180 -200 0 0 {name=l74 lab=EN}
C {lab_pin.sym} 1220 -170 0 1 {name=l75 lab=ENBN}
C {lab_pin.sym} 1220 -200 0 1 {name=l76 lab=VSS}
T {NAND of EN and its delayed copy: the rise waits, the fall does not, so the wordline still ends with CLK} 1200 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -110 0 0 {name=MNENB2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -140 0 1 {name=l77 lab=ENBN}
C {lab_pin.sym} 1180 -110 0 0 {name=l78 lab=END4}
C {lab_pin.sym} 1220 -80 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1220 -110 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -300 0 0 {name=MPENA l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -330 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 1580 -300 0 0 {name=l82 lab=ENB}
C {lab_pin.sym} 1620 -270 0 1 {name=l83 lab=ENA}
C {lab_pin.sym} 1620 -300 0 1 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -200 0 0 {name=MNENA l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 1 {name=l85 lab=ENA}
C {lab_pin.sym} 1580 -200 0 0 {name=l86 lab=ENB}
C {lab_pin.sym} 1620 -170 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1620 -200 0 1 {name=l88 lab=VSS}
T {drives the four NAND3 enable inputs, and in the low predecoder the dummy wordline's one as well} 1600 -150 0 0 0.2 0.2 {}
T {OUTPUTS} -400 20 0 0 0.3 0.3 {}
T {Yk is selected by A1 and A0 as k = 2 A1 + A0. Each NAND3 has ENA nearest its output, because the enable arrives last. Each output drives four wordline NAND2 inputs and 5 fF of wire} -400 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 200 0 0 {name=MPY0E l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 170 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} -420 200 0 0 {name=l90 lab=ENA}
C {lab_pin.sym} -380 230 0 1 {name=l91 lab=Y0B}
C {lab_pin.sym} -380 200 0 1 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 200 0 0 {name=MPY0H l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 170 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} -320 200 0 0 {name=l94 lab=A1B}
C {lab_pin.sym} -280 230 0 1 {name=l95 lab=Y0B}
C {lab_pin.sym} -280 200 0 1 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 200 0 0 {name=MPY0L l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 170 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} -220 200 0 0 {name=l98 lab=A0B}
C {lab_pin.sym} -180 230 0 1 {name=l99 lab=Y0B}
C {lab_pin.sym} -180 200 0 1 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 300 0 0 {name=MNY0E l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 270 0 1 {name=l101 lab=Y0B}
C {lab_pin.sym} -420 300 0 0 {name=l102 lab=ENA}
C {lab_pin.sym} -380 330 0 1 {name=l103 lab=Y0N1}
C {lab_pin.sym} -380 300 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 390 0 0 {name=MNY0H l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 360 0 1 {name=l105 lab=Y0N1}
C {lab_pin.sym} -420 390 0 0 {name=l106 lab=A1B}
C {lab_pin.sym} -380 420 0 1 {name=l107 lab=Y0N2}
C {lab_pin.sym} -380 390 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 480 0 0 {name=MNY0L l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 450 0 1 {name=l109 lab=Y0N2}
C {lab_pin.sym} -420 480 0 0 {name=l110 lab=A0B}
C {lab_pin.sym} -380 510 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} -380 480 0 1 {name=l112 lab=VSS}
T {three in series, 1.5x an inverter's NMOS} -360 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 200 0 0 {name=MPY0 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 170 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} -120 200 0 0 {name=l114 lab=Y0B}
C {lab_pin.sym} -80 230 0 1 {name=l115 lab=Y0}
C {lab_pin.sym} -80 200 0 1 {name=l116 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 300 0 0 {name=MNY0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 270 0 1 {name=l117 lab=Y0}
C {lab_pin.sym} -120 300 0 0 {name=l118 lab=Y0B}
C {lab_pin.sym} -80 330 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} -80 300 0 1 {name=l120 lab=VSS}
T {predecoder line driver} -80 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 200 0 0 {name=MPY1E l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 170 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 80 200 0 0 {name=l122 lab=ENA}
C {lab_pin.sym} 120 230 0 1 {name=l123 lab=Y1B}
C {lab_pin.sym} 120 200 0 1 {name=l124 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=MPY1H l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l125 lab=VDD}
C {lab_pin.sym} 180 200 0 0 {name=l126 lab=A1B}
C {lab_pin.sym} 220 230 0 1 {name=l127 lab=Y1B}
C {lab_pin.sym} 220 200 0 1 {name=l128 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=MPY1L l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} 280 200 0 0 {name=l130 lab=A0T}
C {lab_pin.sym} 320 230 0 1 {name=l131 lab=Y1B}
C {lab_pin.sym} 320 200 0 1 {name=l132 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 300 0 0 {name=MNY1E l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 270 0 1 {name=l133 lab=Y1B}
C {lab_pin.sym} 80 300 0 0 {name=l134 lab=ENA}
C {lab_pin.sym} 120 330 0 1 {name=l135 lab=Y1N1}
C {lab_pin.sym} 120 300 0 1 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 390 0 0 {name=MNY1H l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 360 0 1 {name=l137 lab=Y1N1}
C {lab_pin.sym} 80 390 0 0 {name=l138 lab=A1B}
C {lab_pin.sym} 120 420 0 1 {name=l139 lab=Y1N2}
C {lab_pin.sym} 120 390 0 1 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 480 0 0 {name=MNY1L l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 450 0 1 {name=l141 lab=Y1N2}
C {lab_pin.sym} 80 480 0 0 {name=l142 lab=A0T}
C {lab_pin.sym} 120 510 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 120 480 0 1 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=MPY1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l145 lab=VDD}
C {lab_pin.sym} 380 200 0 0 {name=l146 lab=Y1B}
C {lab_pin.sym} 420 230 0 1 {name=l147 lab=Y1}
C {lab_pin.sym} 420 200 0 1 {name=l148 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MNY1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l149 lab=Y1}
C {lab_pin.sym} 380 300 0 0 {name=l150 lab=Y1B}
C {lab_pin.sym} 420 330 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 420 300 0 1 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MPY2E l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l153 lab=VDD}
C {lab_pin.sym} 580 200 0 0 {name=l154 lab=ENA}
C {lab_pin.sym} 620 230 0 1 {name=l155 lab=Y2B}
C {lab_pin.sym} 620 200 0 1 {name=l156 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 200 0 0 {name=MPY2H l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 170 0 1 {name=l157 lab=VDD}
C {lab_pin.sym} 680 200 0 0 {name=l158 lab=A1T}
C {lab_pin.sym} 720 230 0 1 {name=l159 lab=Y2B}
C {lab_pin.sym} 720 200 0 1 {name=l160 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=MPY2L l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l161 lab=VDD}
C {lab_pin.sym} 780 200 0 0 {name=l162 lab=A0B}
C {lab_pin.sym} 820 230 0 1 {name=l163 lab=Y2B}
C {lab_pin.sym} 820 200 0 1 {name=l164 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MNY2E l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l165 lab=Y2B}
C {lab_pin.sym} 580 300 0 0 {name=l166 lab=ENA}
C {lab_pin.sym} 620 330 0 1 {name=l167 lab=Y2N1}
C {lab_pin.sym} 620 300 0 1 {name=l168 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 390 0 0 {name=MNY2H l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 360 0 1 {name=l169 lab=Y2N1}
C {lab_pin.sym} 580 390 0 0 {name=l170 lab=A1T}
C {lab_pin.sym} 620 420 0 1 {name=l171 lab=Y2N2}
C {lab_pin.sym} 620 390 0 1 {name=l172 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 480 0 0 {name=MNY2L l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 450 0 1 {name=l173 lab=Y2N2}
C {lab_pin.sym} 580 480 0 0 {name=l174 lab=A0B}
C {lab_pin.sym} 620 510 0 1 {name=l175 lab=VSS}
C {lab_pin.sym} 620 480 0 1 {name=l176 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=MPY2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l177 lab=VDD}
C {lab_pin.sym} 880 200 0 0 {name=l178 lab=Y2B}
C {lab_pin.sym} 920 230 0 1 {name=l179 lab=Y2}
C {lab_pin.sym} 920 200 0 1 {name=l180 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=MNY2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 1 {name=l181 lab=Y2}
C {lab_pin.sym} 880 300 0 0 {name=l182 lab=Y2B}
C {lab_pin.sym} 920 330 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 920 300 0 1 {name=l184 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 200 0 0 {name=MPY3E l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 170 0 1 {name=l185 lab=VDD}
C {lab_pin.sym} 1080 200 0 0 {name=l186 lab=ENA}
C {lab_pin.sym} 1120 230 0 1 {name=l187 lab=Y3B}
C {lab_pin.sym} 1120 200 0 1 {name=l188 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MPY3H l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l189 lab=VDD}
C {lab_pin.sym} 1180 200 0 0 {name=l190 lab=A1T}
C {lab_pin.sym} 1220 230 0 1 {name=l191 lab=Y3B}
C {lab_pin.sym} 1220 200 0 1 {name=l192 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 200 0 0 {name=MPY3L l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 1 {name=l193 lab=VDD}
C {lab_pin.sym} 1280 200 0 0 {name=l194 lab=A0T}
C {lab_pin.sym} 1320 230 0 1 {name=l195 lab=Y3B}
C {lab_pin.sym} 1320 200 0 1 {name=l196 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 300 0 0 {name=MNY3E l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 270 0 1 {name=l197 lab=Y3B}
C {lab_pin.sym} 1080 300 0 0 {name=l198 lab=ENA}
C {lab_pin.sym} 1120 330 0 1 {name=l199 lab=Y3N1}
C {lab_pin.sym} 1120 300 0 1 {name=l200 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 390 0 0 {name=MNY3H l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 360 0 1 {name=l201 lab=Y3N1}
C {lab_pin.sym} 1080 390 0 0 {name=l202 lab=A1T}
C {lab_pin.sym} 1120 420 0 1 {name=l203 lab=Y3N2}
C {lab_pin.sym} 1120 390 0 1 {name=l204 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 480 0 0 {name=MNY3L l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 450 0 1 {name=l205 lab=Y3N2}
C {lab_pin.sym} 1080 480 0 0 {name=l206 lab=A0T}
C {lab_pin.sym} 1120 510 0 1 {name=l207 lab=VSS}
C {lab_pin.sym} 1120 480 0 1 {name=l208 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=MPY3 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l209 lab=VDD}
C {lab_pin.sym} 1380 200 0 0 {name=l210 lab=Y3B}
C {lab_pin.sym} 1420 230 0 1 {name=l211 lab=Y3}
C {lab_pin.sym} 1420 200 0 1 {name=l212 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 300 0 0 {name=MNY3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 270 0 1 {name=l213 lab=Y3}
C {lab_pin.sym} 1380 300 0 0 {name=l214 lab=Y3B}
C {lab_pin.sym} 1420 330 0 1 {name=l215 lab=VSS}
C {lab_pin.sym} 1420 300 0 1 {name=l216 lab=VSS}
