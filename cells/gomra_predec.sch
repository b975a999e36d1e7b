v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=A0}
C {ipin.sym} -300 -430 0 0 {name=p2 lab=A1}
C {ipin.sym} -300 -460 0 0 {name=p3 lab=EN}
C {opin.sym} -300 -490 0 0 {name=p4 lab=Y0}
C {opin.sym} -300 -520 0 0 {name=p5 lab=Y1}
C {opin.sym} -300 -550 0 0 {name=p6 lab=Y2}
C {opin.sym} -300 -580 0 0 {name=p7 lab=Y3}
C {iopin.sym} -300 -610 0 0 {name=p8 lab=VDD}
C {iopin.sym} -300 -640 0 0 {name=p9 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=A0}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=A0B}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=A0B}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=A0}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=VSS}
T {address buffer, two NAND3 inputs} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -100 0 0 {name=M3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -130 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 240 -100 0 0 {name=l10 lab=A0B}
C {lab_pin.sym} 280 -70 0 0 {name=l11 lab=A0T}
C {lab_pin.sym} 280 -100 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 100 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 70 0 0 {name=l13 lab=A0T}
C {lab_pin.sym} 240 100 0 0 {name=l14 lab=A0B}
C {lab_pin.sym} 280 130 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 280 100 0 0 {name=l16 lab=VSS}
T {true rail, two NAND3 inputs} 300 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -100 0 0 {name=M5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -130 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 500 -100 0 0 {name=l18 lab=A1}
C {lab_pin.sym} 540 -70 0 0 {name=l19 lab=A1B}
C {lab_pin.sym} 540 -100 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 100 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 70 0 0 {name=l21 lab=A1B}
C {lab_pin.sym} 500 100 0 0 {name=l22 lab=A1}
C {lab_pin.sym} 540 130 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 540 100 0 0 {name=l24 lab=VSS}
T {address buffer, two NAND3 inputs} 560 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -100 0 0 {name=M7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -130 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 760 -100 0 0 {name=l26 lab=A1B}
C {lab_pin.sym} 800 -70 0 0 {name=l27 lab=A1T}
C {lab_pin.sym} 800 -100 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 100 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 70 0 0 {name=l29 lab=A1T}
C {lab_pin.sym} 760 100 0 0 {name=l30 lab=A1B}
C {lab_pin.sym} 800 130 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 800 100 0 0 {name=l32 lab=VSS}
T {true rail, two NAND3 inputs} 820 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -100 0 0 {name=M9 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -130 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 1020 -100 0 0 {name=l34 lab=EN}
C {lab_pin.sym} 1060 -70 0 0 {name=l35 lab=END1}
C {lab_pin.sym} 1060 -100 0 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 100 0 0 {name=M10 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 70 0 0 {name=l37 lab=END1}
C {lab_pin.sym} 1020 100 0 0 {name=l38 lab=EN}
C {lab_pin.sym} 1060 130 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1060 100 0 0 {name=l40 lab=VSS}
T {long-L delay: EN rises after the new address has settled} 1080 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -100 0 0 {name=M11 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -130 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 1280 -100 0 0 {name=l42 lab=END1}
C {lab_pin.sym} 1320 -70 0 0 {name=l43 lab=END2}
C {lab_pin.sym} 1320 -100 0 0 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 100 0 0 {name=M12 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 70 0 0 {name=l45 lab=END2}
C {lab_pin.sym} 1280 100 0 0 {name=l46 lab=END1}
C {lab_pin.sym} 1320 130 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1320 100 0 0 {name=l48 lab=VSS}
T {long-L delay: EN rises after the new address has settled} 1340 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -100 0 0 {name=M13 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -130 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 1540 -100 0 0 {name=l50 lab=END2}
C {lab_pin.sym} 1580 -70 0 0 {name=l51 lab=END3}
C {lab_pin.sym} 1580 -100 0 0 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 100 0 0 {name=M14 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 70 0 0 {name=l53 lab=END3}
C {lab_pin.sym} 1540 100 0 0 {name=l54 lab=END2}
C {lab_pin.sym} 1580 130 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1580 100 0 0 {name=l56 lab=VSS}
T {long-L delay: EN rises after the new address has settled} 1600 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 -100 0 0 {name=M15 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 -130 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 1800 -100 0 0 {name=l58 lab=END3}
C {lab_pin.sym} 1840 -70 0 0 {name=l59 lab=END4}
C {lab_pin.sym} 1840 -100 0 0 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 100 0 0 {name=M16 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 70 0 0 {name=l61 lab=END4}
C {lab_pin.sym} 1800 100 0 0 {name=l62 lab=END3}
C {lab_pin.sym} 1840 130 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1840 100 0 0 {name=l64 lab=VSS}
T {long-L delay: EN rises after the new address has settled} 1860 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 -100 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 -130 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 2060 -100 0 0 {name=l66 lab=EN}
C {lab_pin.sym} 2100 -70 0 0 {name=l67 lab=ENB}
C {lab_pin.sym} 2100 -100 0 0 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 -190 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 -220 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 2060 -190 0 0 {name=l70 lab=END4}
C {lab_pin.sym} 2100 -160 0 0 {name=l71 lab=ENB}
C {lab_pin.sym} 2100 -190 0 0 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 100 0 0 {name=M19 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 70 0 0 {name=l73 lab=ENB}
C {lab_pin.sym} 2060 100 0 0 {name=l74 lab=EN}
C {lab_pin.sym} 2100 130 0 0 {name=l75 lab=ENB_n1}
C {lab_pin.sym} 2100 100 0 0 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 190 0 0 {name=M20 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 160 0 0 {name=l77 lab=ENB_n1}
C {lab_pin.sym} 2060 190 0 0 {name=l78 lab=END4}
C {lab_pin.sym} 2100 220 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 2100 190 0 0 {name=l80 lab=VSS}
T {rise delayed, fall at once: wordline ends with CLK} 2120 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 -100 0 0 {name=M21 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 -130 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 2320 -100 0 0 {name=l82 lab=ENB}
C {lab_pin.sym} 2360 -70 0 0 {name=l83 lab=ENA}
C {lab_pin.sym} 2360 -100 0 0 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 100 0 0 {name=M22 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 70 0 0 {name=l85 lab=ENA}
C {lab_pin.sym} 2320 100 0 0 {name=l86 lab=ENB}
C {lab_pin.sym} 2360 130 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 2360 100 0 0 {name=l88 lab=VSS}
T {drives four NAND3 inputs} 2380 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -100 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -130 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 2580 -100 0 0 {name=l90 lab=ENA}
C {lab_pin.sym} 2620 -70 0 0 {name=l91 lab=Y0B}
C {lab_pin.sym} 2620 -100 0 0 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -190 0 0 {name=M24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -220 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} 2580 -190 0 0 {name=l94 lab=A1B}
C {lab_pin.sym} 2620 -160 0 0 {name=l95 lab=Y0B}
C {lab_pin.sym} 2620 -190 0 0 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -280 0 0 {name=M25 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -310 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} 2580 -280 0 0 {name=l98 lab=A0B}
C {lab_pin.sym} 2620 -250 0 0 {name=l99 lab=Y0B}
C {lab_pin.sym} 2620 -280 0 0 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 100 0 0 {name=M26 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 70 0 0 {name=l101 lab=Y0B}
C {lab_pin.sym} 2580 100 0 0 {name=l102 lab=ENA}
C {lab_pin.sym} 2620 130 0 0 {name=l103 lab=Y0B_n1}
C {lab_pin.sym} 2620 100 0 0 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 190 0 0 {name=M27 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 160 0 0 {name=l105 lab=Y0B_n1}
C {lab_pin.sym} 2580 190 0 0 {name=l106 lab=A1B}
C {lab_pin.sym} 2620 220 0 0 {name=l107 lab=Y0B_n2}
C {lab_pin.sym} 2620 190 0 0 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 280 0 0 {name=M28 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 250 0 0 {name=l109 lab=Y0B_n2}
C {lab_pin.sym} 2580 280 0 0 {name=l110 lab=A0B}
C {lab_pin.sym} 2620 310 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 2620 280 0 0 {name=l112 lab=VSS}
T {enable nearest the output, it arrives last} 2640 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2860 -100 0 0 {name=M29 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2880 -130 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} 2840 -100 0 0 {name=l114 lab=Y0B}
C {lab_pin.sym} 2880 -70 0 0 {name=l115 lab=Y0}
C {lab_pin.sym} 2880 -100 0 0 {name=l116 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 100 0 0 {name=M30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2880 70 0 0 {name=l117 lab=Y0}
C {lab_pin.sym} 2840 100 0 0 {name=l118 lab=Y0B}
C {lab_pin.sym} 2880 130 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 2880 100 0 0 {name=l120 lab=VSS}
T {four wordline NAND3 inputs and 5 fF of wire} 2900 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 -100 0 0 {name=M31 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3140 -130 0 0 {name=l121 lab=VDD}
C {lab_pin.sym} 3100 -100 0 0 {name=l122 lab=ENA}
C {lab_pin.sym} 3140 -70 0 0 {name=l123 lab=Y1B}
C {lab_pin.sym} 3140 -100 0 0 {name=l124 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 -190 0 0 {name=M32 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3140 -220 0 0 {name=l125 lab=VDD}
C {lab_pin.sym} 3100 -190 0 0 {name=l126 lab=A1B}
C {lab_pin.sym} 3140 -160 0 0 {name=l127 lab=Y1B}
C {lab_pin.sym} 3140 -190 0 0 {name=l128 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 -280 0 0 {name=M33 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3140 -310 0 0 {name=l129 lab=VDD}
C {lab_pin.sym} 3100 -280 0 0 {name=l130 lab=A0T}
C {lab_pin.sym} 3140 -250 0 0 {name=l131 lab=Y1B}
C {lab_pin.sym} 3140 -280 0 0 {name=l132 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 100 0 0 {name=M34 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 70 0 0 {name=l133 lab=Y1B}
C {lab_pin.sym} 3100 100 0 0 {name=l134 lab=ENA}
C {lab_pin.sym} 3140 130 0 0 {name=l135 lab=Y1B_n1}
C {lab_pin.sym} 3140 100 0 0 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 190 0 0 {name=M35 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 160 0 0 {name=l137 lab=Y1B_n1}
C {lab_pin.sym} 3100 190 0 0 {name=l138 lab=A1B}
C {lab_pin.sym} 3140 220 0 0 {name=l139 lab=Y1B_n2}
C {lab_pin.sym} 3140 190 0 0 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 280 0 0 {name=M36 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 250 0 0 {name=l141 lab=Y1B_n2}
C {lab_pin.sym} 3100 280 0 0 {name=l142 lab=A0T}
C {lab_pin.sym} 3140 310 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 3140 280 0 0 {name=l144 lab=VSS}
T {enable nearest the output, it arrives last} 3160 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3380 -100 0 0 {name=M37 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3400 -130 0 0 {name=l145 lab=VDD}
C {lab_pin.sym} 3360 -100 0 0 {name=l146 lab=Y1B}
C {lab_pin.sym} 3400 -70 0 0 {name=l147 lab=Y1}
C {lab_pin.sym} 3400 -100 0 0 {name=l148 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3380 100 0 0 {name=M38 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3400 70 0 0 {name=l149 lab=Y1}
C {lab_pin.sym} 3360 100 0 0 {name=l150 lab=Y1B}
C {lab_pin.sym} 3400 130 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 3400 100 0 0 {name=l152 lab=VSS}
T {four wordline NAND3 inputs and 5 fF of wire} 3420 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3640 -100 0 0 {name=M39 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3660 -130 0 0 {name=l153 lab=VDD}
C {lab_pin.sym} 3620 -100 0 0 {name=l154 lab=ENA}
C {lab_pin.sym} 3660 -70 0 0 {name=l155 lab=Y2B}
C {lab_pin.sym} 3660 -100 0 0 {name=l156 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3640 -190 0 0 {name=M40 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3660 -220 0 0 {name=l157 lab=VDD}
C {lab_pin.sym} 3620 -190 0 0 {name=l158 lab=A1T}
C {lab_pin.sym} 3660 -160 0 0 {name=l159 lab=Y2B}
C {lab_pin.sym} 3660 -190 0 0 {name=l160 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3640 -280 0 0 {name=M41 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3660 -310 0 0 {name=l161 lab=VDD}
C {lab_pin.sym} 3620 -280 0 0 {name=l162 lab=A0B}
C {lab_pin.sym} 3660 -250 0 0 {name=l163 lab=Y2B}
C {lab_pin.sym} 3660 -280 0 0 {name=l164 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3640 100 0 0 {name=M42 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3660 70 0 0 {name=l165 lab=Y2B}
C {lab_pin.sym} 3620 100 0 0 {name=l166 lab=ENA}
C {lab_pin.sym} 3660 130 0 0 {name=l167 lab=Y2B_n1}
C {lab_pin.sym} 3660 100 0 0 {name=l168 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3640 190 0 0 {name=M43 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3660 160 0 0 {name=l169 lab=Y2B_n1}
C {lab_pin.sym} 3620 190 0 0 {name=l170 lab=A1T}
C {lab_pin.sym} 3660 220 0 0 {name=l171 lab=Y2B_n2}
C {lab_pin.sym} 3660 190 0 0 {name=l172 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3640 280 0 0 {name=M44 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3660 250 0 0 {name=l173 lab=Y2B_n2}
C {lab_pin.sym} 3620 280 0 0 {name=l174 lab=A0B}
C {lab_pin.sym} 3660 310 0 0 {name=l175 lab=VSS}
C {lab_pin.sym} 3660 280 0 0 {name=l176 lab=VSS}
T {enable nearest the output, it arrives last} 3680 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 -100 0 0 {name=M45 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3920 -130 0 0 {name=l177 lab=VDD}
C {lab_pin.sym} 3880 -100 0 0 {name=l178 lab=Y2B}
C {lab_pin.sym} 3920 -70 0 0 {name=l179 lab=Y2}
C {lab_pin.sym} 3920 -100 0 0 {name=l180 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 100 0 0 {name=M46 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 70 0 0 {name=l181 lab=Y2}
C {lab_pin.sym} 3880 100 0 0 {name=l182 lab=Y2B}
C {lab_pin.sym} 3920 130 0 0 {name=l183 lab=VSS}
C {lab_pin.sym} 3920 100 0 0 {name=l184 lab=VSS}
T {four wordline NAND3 inputs and 5 fF of wire} 3940 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4160 -100 0 0 {name=M47 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4180 -130 0 0 {name=l185 lab=VDD}
C {lab_pin.sym} 4140 -100 0 0 {name=l186 lab=ENA}
C {lab_pin.sym} 4180 -70 0 0 {name=l187 lab=Y3B}
C {lab_pin.sym} 4180 -100 0 0 {name=l188 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4160 -190 0 0 {name=M48 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4180 -220 0 0 {name=l189 lab=VDD}
C {lab_pin.sym} 4140 -190 0 0 {name=l190 lab=A1T}
C {lab_pin.sym} 4180 -160 0 0 {name=l191 lab=Y3B}
C {lab_pin.sym} 4180 -190 0 0 {name=l192 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4160 -280 0 0 {name=M49 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4180 -310 0 0 {name=l193 lab=VDD}
C {lab_pin.sym} 4140 -280 0 0 {name=l194 lab=A0T}
C {lab_pin.sym} 4180 -250 0 0 {name=l195 lab=Y3B}
C {lab_pin.sym} 4180 -280 0 0 {name=l196 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4160 100 0 0 {name=M50 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4180 70 0 0 {name=l197 lab=Y3B}
C {lab_pin.sym} 4140 100 0 0 {name=l198 lab=ENA}
C {lab_pin.sym} 4180 130 0 0 {name=l199 lab=Y3B_n1}
C {lab_pin.sym} 4180 100 0 0 {name=l200 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4160 190 0 0 {name=M51 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4180 160 0 0 {name=l201 lab=Y3B_n1}
C {lab_pin.sym} 4140 190 0 0 {name=l202 lab=A1T}
C {lab_pin.sym} 4180 220 0 0 {name=l203 lab=Y3B_n2}
C {lab_pin.sym} 4180 190 0 0 {name=l204 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4160 280 0 0 {name=M52 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4180 250 0 0 {name=l205 lab=Y3B_n2}
C {lab_pin.sym} 4140 280 0 0 {name=l206 lab=A0T}
C {lab_pin.sym} 4180 310 0 0 {name=l207 lab=VSS}
C {lab_pin.sym} 4180 280 0 0 {name=l208 lab=VSS}
T {enable nearest the output, it arrives last} 4200 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4420 -100 0 0 {name=M53 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4440 -130 0 0 {name=l209 lab=VDD}
C {lab_pin.sym} 4400 -100 0 0 {name=l210 lab=Y3B}
C {lab_pin.sym} 4440 -70 0 0 {name=l211 lab=Y3}
C {lab_pin.sym} 4440 -100 0 0 {name=l212 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4420 100 0 0 {name=M54 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4440 70 0 0 {name=l213 lab=Y3}
C {lab_pin.sym} 4400 100 0 0 {name=l214 lab=Y3B}
C {lab_pin.sym} 4440 130 0 0 {name=l215 lab=VSS}
C {lab_pin.sym} 4440 100 0 0 {name=l216 lab=VSS}
T {four wordline NAND3 inputs and 5 fF of wire} 4460 -20 0 0 0.2 0.2 {}
T {generated by cells/schgen.py from its gate tables; edit the script, not this file} -300 -730 0 0 0.25 0.25 {}
