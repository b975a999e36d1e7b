v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=WLEN}
C {opin.sym} -300 -430 0 0 {name=p2 lab=DWL}
C {iopin.sym} -300 -460 0 0 {name=p3 lab=VDD}
C {iopin.sym} -300 -490 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M1 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=WLEN}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=END1}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M2 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=END1}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=WLEN}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=VSS}
T {replica of the predecoder's enable delay} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -100 0 0 {name=M3 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -130 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 240 -100 0 0 {name=l10 lab=END1}
C {lab_pin.sym} 280 -70 0 0 {name=l11 lab=END2}
C {lab_pin.sym} 280 -100 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 100 0 0 {name=M4 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 70 0 0 {name=l13 lab=END2}
C {lab_pin.sym} 240 100 0 0 {name=l14 lab=END1}
C {lab_pin.sym} 280 130 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 280 100 0 0 {name=l16 lab=VSS}
T {replica of the predecoder's enable delay} 300 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -100 0 0 {name=M5 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -130 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 500 -100 0 0 {name=l18 lab=END2}
C {lab_pin.sym} 540 -70 0 0 {name=l19 lab=END3}
C {lab_pin.sym} 540 -100 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 100 0 0 {name=M6 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 70 0 0 {name=l21 lab=END3}
C {lab_pin.sym} 500 100 0 0 {name=l22 lab=END2}
C {lab_pin.sym} 540 130 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 540 100 0 0 {name=l24 lab=VSS}
T {replica of the predecoder's enable delay} 560 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -100 0 0 {name=M7 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -130 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 760 -100 0 0 {name=l26 lab=END3}
C {lab_pin.sym} 800 -70 0 0 {name=l27 lab=END4}
C {lab_pin.sym} 800 -100 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 100 0 0 {name=M8 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 70 0 0 {name=l29 lab=END4}
C {lab_pin.sym} 760 100 0 0 {name=l30 lab=END3}
C {lab_pin.sym} 800 130 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 800 100 0 0 {name=l32 lab=VSS}
T {replica of the predecoder's enable delay} 820 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -100 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -130 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 1020 -100 0 0 {name=l34 lab=WLEN}
C {lab_pin.sym} 1060 -70 0 0 {name=l35 lab=ENB}
C {lab_pin.sym} 1060 -100 0 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -190 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -220 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 1020 -190 0 0 {name=l38 lab=END4}
C {lab_pin.sym} 1060 -160 0 0 {name=l39 lab=ENB}
C {lab_pin.sym} 1060 -190 0 0 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 100 0 0 {name=M11 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 70 0 0 {name=l41 lab=ENB}
C {lab_pin.sym} 1020 100 0 0 {name=l42 lab=WLEN}
C {lab_pin.sym} 1060 130 0 0 {name=l43 lab=ENB_n1}
C {lab_pin.sym} 1060 100 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 190 0 0 {name=M12 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 160 0 0 {name=l45 lab=ENB_n1}
C {lab_pin.sym} 1020 190 0 0 {name=l46 lab=END4}
C {lab_pin.sym} 1060 220 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1060 190 0 0 {name=l48 lab=VSS}
T {replica enable gate} 1080 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -100 0 0 {name=M13 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -130 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 1280 -100 0 0 {name=l50 lab=ENB}
C {lab_pin.sym} 1320 -70 0 0 {name=l51 lab=ENA}
C {lab_pin.sym} 1320 -100 0 0 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 100 0 0 {name=M14 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 70 0 0 {name=l53 lab=ENA}
C {lab_pin.sym} 1280 100 0 0 {name=l54 lab=ENB}
C {lab_pin.sym} 1320 130 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1320 100 0 0 {name=l56 lab=VSS}
T {replica enable buffer} 1340 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -100 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -130 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 1540 -100 0 0 {name=l58 lab=ENA}
C {lab_pin.sym} 1580 -70 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 1580 -100 0 0 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 100 0 0 {name=M16 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 70 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 1540 100 0 0 {name=l62 lab=ENA}
C {lab_pin.sym} 1580 130 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1580 100 0 0 {name=l64 lab=VSS}
T {the other three predecoder NAND3 inputs} 1600 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 -100 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 -130 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 1800 -100 0 0 {name=l66 lab=ENA}
C {lab_pin.sym} 1840 -70 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 1840 -100 0 0 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 100 0 0 {name=M18 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 70 0 0 {name=l69 lab=VSS}
C {lab_pin.sym} 1800 100 0 0 {name=l70 lab=ENA}
C {lab_pin.sym} 1840 130 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1840 100 0 0 {name=l72 lab=VSS}
T {the other three predecoder NAND3 inputs} 1860 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 -100 0 0 {name=M19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 -130 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 2060 -100 0 0 {name=l74 lab=ENA}
C {lab_pin.sym} 2100 -70 0 0 {name=l75 lab=VDD}
C {lab_pin.sym} 2100 -100 0 0 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 100 0 0 {name=M20 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 70 0 0 {name=l77 lab=VSS}
C {lab_pin.sym} 2060 100 0 0 {name=l78 lab=ENA}
C {lab_pin.sym} 2100 130 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 2100 100 0 0 {name=l80 lab=VSS}
T {the other three predecoder NAND3 inputs} 2120 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 -100 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 -130 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 2320 -100 0 0 {name=l82 lab=ENA}
C {lab_pin.sym} 2360 -70 0 0 {name=l83 lab=PB}
C {lab_pin.sym} 2360 -100 0 0 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 -190 0 0 {name=M22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 -220 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 2320 -190 0 0 {name=l86 lab=VDD}
C {lab_pin.sym} 2360 -160 0 0 {name=l87 lab=PB}
C {lab_pin.sym} 2360 -190 0 0 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 -280 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 -310 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 2320 -280 0 0 {name=l90 lab=VDD}
C {lab_pin.sym} 2360 -250 0 0 {name=l91 lab=PB}
C {lab_pin.sym} 2360 -280 0 0 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 100 0 0 {name=M24 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 70 0 0 {name=l93 lab=PB}
C {lab_pin.sym} 2320 100 0 0 {name=l94 lab=ENA}
C {lab_pin.sym} 2360 130 0 0 {name=l95 lab=PB_n1}
C {lab_pin.sym} 2360 100 0 0 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 190 0 0 {name=M25 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 160 0 0 {name=l97 lab=PB_n1}
C {lab_pin.sym} 2320 190 0 0 {name=l98 lab=VDD}
C {lab_pin.sym} 2360 220 0 0 {name=l99 lab=PB_n2}
C {lab_pin.sym} 2360 190 0 0 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 280 0 0 {name=M26 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 250 0 0 {name=l101 lab=PB_n2}
C {lab_pin.sym} 2320 280 0 0 {name=l102 lab=VDD}
C {lab_pin.sym} 2360 310 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 2360 280 0 0 {name=l104 lab=VSS}
T {replica predecoder NAND3, address inputs selected} 2380 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -100 0 0 {name=M27 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -130 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} 2580 -100 0 0 {name=l106 lab=PB}
C {lab_pin.sym} 2620 -70 0 0 {name=l107 lab=P}
C {lab_pin.sym} 2620 -100 0 0 {name=l108 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 100 0 0 {name=M28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 70 0 0 {name=l109 lab=P}
C {lab_pin.sym} 2580 100 0 0 {name=l110 lab=PB}
C {lab_pin.sym} 2620 130 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 2620 100 0 0 {name=l112 lab=VSS}
T {replica predecoder output} 2640 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2860 -100 0 0 {name=M29 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2880 -130 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} 2840 -100 0 0 {name=l114 lab=P}
C {lab_pin.sym} 2880 -70 0 0 {name=l115 lab=VDD}
C {lab_pin.sym} 2880 -100 0 0 {name=l116 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 100 0 0 {name=M30 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2880 70 0 0 {name=l117 lab=VSS}
C {lab_pin.sym} 2840 100 0 0 {name=l118 lab=P}
C {lab_pin.sym} 2880 130 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 2880 100 0 0 {name=l120 lab=VSS}
T {the other three wordline NAND3 inputs} 2900 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 -100 0 0 {name=M31 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3140 -130 0 0 {name=l121 lab=VDD}
C {lab_pin.sym} 3100 -100 0 0 {name=l122 lab=P}
C {lab_pin.sym} 3140 -70 0 0 {name=l123 lab=VDD}
C {lab_pin.sym} 3140 -100 0 0 {name=l124 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 100 0 0 {name=M32 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 70 0 0 {name=l125 lab=VSS}
C {lab_pin.sym} 3100 100 0 0 {name=l126 lab=P}
C {lab_pin.sym} 3140 130 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 3140 100 0 0 {name=l128 lab=VSS}
T {the other three wordline NAND3 inputs} 3160 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3380 -100 0 0 {name=M33 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3400 -130 0 0 {name=l129 lab=VDD}
C {lab_pin.sym} 3360 -100 0 0 {name=l130 lab=P}
C {lab_pin.sym} 3400 -70 0 0 {name=l131 lab=VDD}
C {lab_pin.sym} 3400 -100 0 0 {name=l132 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3380 100 0 0 {name=M34 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3400 70 0 0 {name=l133 lab=VSS}
C {lab_pin.sym} 3360 100 0 0 {name=l134 lab=P}
C {lab_pin.sym} 3400 130 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 3400 100 0 0 {name=l136 lab=VSS}
T {the other three wordline NAND3 inputs} 3420 -20 0 0 0.2 0.2 {}
C {capa.sym} 3640 0 0 0 {name=C35 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3640 -30 0 0 {name=l137 lab=P}
C {lab_pin.sym} 3640 30 0 0 {name=l138 lab=VSS}
T {estimated predecoder line wire} 3680 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 -100 0 0 {name=M36 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3920 -130 0 0 {name=l139 lab=VDD}
C {lab_pin.sym} 3880 -100 0 0 {name=l140 lab=P}
C {lab_pin.sym} 3920 -70 0 0 {name=l141 lab=DWLB}
C {lab_pin.sym} 3920 -100 0 0 {name=l142 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 -190 0 0 {name=M37 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3920 -220 0 0 {name=l143 lab=VDD}
C {lab_pin.sym} 3880 -190 0 0 {name=l144 lab=VDD}
C {lab_pin.sym} 3920 -160 0 0 {name=l145 lab=DWLB}
C {lab_pin.sym} 3920 -190 0 0 {name=l146 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 -280 0 0 {name=M38 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3920 -310 0 0 {name=l147 lab=VDD}
C {lab_pin.sym} 3880 -280 0 0 {name=l148 lab=VDD}
C {lab_pin.sym} 3920 -250 0 0 {name=l149 lab=DWLB}
C {lab_pin.sym} 3920 -280 0 0 {name=l150 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 100 0 0 {name=M39 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 70 0 0 {name=l151 lab=DWLB}
C {lab_pin.sym} 3880 100 0 0 {name=l152 lab=P}
C {lab_pin.sym} 3920 130 0 0 {name=l153 lab=DWLB_n1}
C {lab_pin.sym} 3920 100 0 0 {name=l154 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 190 0 0 {name=M40 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 160 0 0 {name=l155 lab=DWLB_n1}
C {lab_pin.sym} 3880 190 0 0 {name=l156 lab=VDD}
C {lab_pin.sym} 3920 220 0 0 {name=l157 lab=DWLB_n2}
C {lab_pin.sym} 3920 190 0 0 {name=l158 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 280 0 0 {name=M41 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 250 0 0 {name=l159 lab=DWLB_n2}
C {lab_pin.sym} 3880 280 0 0 {name=l160 lab=VDD}
C {lab_pin.sym} 3920 310 0 0 {name=l161 lab=VSS}
C {lab_pin.sym} 3920 280 0 0 {name=l162 lab=VSS}
T {replica wordline NAND3; SAE never ends DWL} 3940 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4160 -100 0 0 {name=M42 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4180 -130 0 0 {name=l163 lab=VDD}
C {lab_pin.sym} 4140 -100 0 0 {name=l164 lab=DWLB}
C {lab_pin.sym} 4180 -70 0 0 {name=l165 lab=DWL}
C {lab_pin.sym} 4180 -100 0 0 {name=l166 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4160 100 0 0 {name=M43 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4180 70 0 0 {name=l167 lab=DWL}
C {lab_pin.sym} 4140 100 0 0 {name=l168 lab=DWLB}
C {lab_pin.sym} 4180 130 0 0 {name=l169 lab=VSS}
C {lab_pin.sym} 4180 100 0 0 {name=l170 lab=VSS}
T {replica wordline driver} 4200 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4420 100 0 0 {name=M44 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4440 70 0 0 {name=l171 lab=VSS}
C {lab_pin.sym} 4400 100 0 0 {name=l172 lab=DWL}
C {lab_pin.sym} 4440 130 0 0 {name=l173 lab=VSS}
C {lab_pin.sym} 4440 100 0 0 {name=l174 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4540 100 0 0 {name=M45 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4560 70 0 0 {name=l175 lab=VSS}
C {lab_pin.sym} 4520 100 0 0 {name=l176 lab=DWL}
C {lab_pin.sym} 4560 130 0 0 {name=l177 lab=VSS}
C {lab_pin.sym} 4560 100 0 0 {name=l178 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4660 100 0 0 {name=M46 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4680 70 0 0 {name=l179 lab=VSS}
C {lab_pin.sym} 4640 100 0 0 {name=l180 lab=DWL}
C {lab_pin.sym} 4680 130 0 0 {name=l181 lab=VSS}
C {lab_pin.sym} 4680 100 0 0 {name=l182 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4780 100 0 0 {name=M47 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4800 70 0 0 {name=l183 lab=VSS}
C {lab_pin.sym} 4760 100 0 0 {name=l184 lab=DWL}
C {lab_pin.sym} 4800 130 0 0 {name=l185 lab=VSS}
C {lab_pin.sym} 4800 100 0 0 {name=l186 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 100 0 0 {name=M48 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 70 0 0 {name=l187 lab=VSS}
C {lab_pin.sym} 4880 100 0 0 {name=l188 lab=DWL}
C {lab_pin.sym} 4920 130 0 0 {name=l189 lab=VSS}
C {lab_pin.sym} 4920 100 0 0 {name=l190 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5020 100 0 0 {name=M49 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5040 70 0 0 {name=l191 lab=VSS}
C {lab_pin.sym} 5000 100 0 0 {name=l192 lab=DWL}
C {lab_pin.sym} 5040 130 0 0 {name=l193 lab=VSS}
C {lab_pin.sym} 5040 100 0 0 {name=l194 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5140 100 0 0 {name=M50 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5160 70 0 0 {name=l195 lab=VSS}
C {lab_pin.sym} 5120 100 0 0 {name=l196 lab=DWL}
C {lab_pin.sym} 5160 130 0 0 {name=l197 lab=VSS}
C {lab_pin.sym} 5160 100 0 0 {name=l198 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5260 100 0 0 {name=M51 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5280 70 0 0 {name=l199 lab=VSS}
C {lab_pin.sym} 5240 100 0 0 {name=l200 lab=DWL}
C {lab_pin.sym} 5280 130 0 0 {name=l201 lab=VSS}
C {lab_pin.sym} 5280 100 0 0 {name=l202 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4420 190 0 0 {name=M52 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4440 160 0 0 {name=l203 lab=VSS}
C {lab_pin.sym} 4400 190 0 0 {name=l204 lab=DWL}
C {lab_pin.sym} 4440 220 0 0 {name=l205 lab=VSS}
C {lab_pin.sym} 4440 190 0 0 {name=l206 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4540 190 0 0 {name=M53 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4560 160 0 0 {name=l207 lab=VSS}
C {lab_pin.sym} 4520 190 0 0 {name=l208 lab=DWL}
C {lab_pin.sym} 4560 220 0 0 {name=l209 lab=VSS}
C {lab_pin.sym} 4560 190 0 0 {name=l210 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4660 190 0 0 {name=M54 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4680 160 0 0 {name=l211 lab=VSS}
C {lab_pin.sym} 4640 190 0 0 {name=l212 lab=DWL}
C {lab_pin.sym} 4680 220 0 0 {name=l213 lab=VSS}
C {lab_pin.sym} 4680 190 0 0 {name=l214 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4780 190 0 0 {name=M55 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4800 160 0 0 {name=l215 lab=VSS}
C {lab_pin.sym} 4760 190 0 0 {name=l216 lab=DWL}
C {lab_pin.sym} 4800 220 0 0 {name=l217 lab=VSS}
C {lab_pin.sym} 4800 190 0 0 {name=l218 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 190 0 0 {name=M56 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 160 0 0 {name=l219 lab=VSS}
C {lab_pin.sym} 4880 190 0 0 {name=l220 lab=DWL}
C {lab_pin.sym} 4920 220 0 0 {name=l221 lab=VSS}
C {lab_pin.sym} 4920 190 0 0 {name=l222 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5020 190 0 0 {name=M57 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5040 160 0 0 {name=l223 lab=VSS}
C {lab_pin.sym} 5000 190 0 0 {name=l224 lab=DWL}
C {lab_pin.sym} 5040 220 0 0 {name=l225 lab=VSS}
C {lab_pin.sym} 5040 190 0 0 {name=l226 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5140 190 0 0 {name=M58 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5160 160 0 0 {name=l227 lab=VSS}
C {lab_pin.sym} 5120 190 0 0 {name=l228 lab=DWL}
C {lab_pin.sym} 5160 220 0 0 {name=l229 lab=VSS}
C {lab_pin.sym} 5160 190 0 0 {name=l230 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5260 190 0 0 {name=M59 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5280 160 0 0 {name=l231 lab=VSS}
C {lab_pin.sym} 5240 190 0 0 {name=l232 lab=DWL}
C {lab_pin.sym} 5280 220 0 0 {name=l233 lab=VSS}
C {lab_pin.sym} 5280 190 0 0 {name=l234 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4420 280 0 0 {name=M60 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4440 250 0 0 {name=l235 lab=VSS}
C {lab_pin.sym} 4400 280 0 0 {name=l236 lab=DWL}
C {lab_pin.sym} 4440 310 0 0 {name=l237 lab=VSS}
C {lab_pin.sym} 4440 280 0 0 {name=l238 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4540 280 0 0 {name=M61 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4560 250 0 0 {name=l239 lab=VSS}
C {lab_pin.sym} 4520 280 0 0 {name=l240 lab=DWL}
C {lab_pin.sym} 4560 310 0 0 {name=l241 lab=VSS}
C {lab_pin.sym} 4560 280 0 0 {name=l242 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4660 280 0 0 {name=M62 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4680 250 0 0 {name=l243 lab=VSS}
C {lab_pin.sym} 4640 280 0 0 {name=l244 lab=DWL}
C {lab_pin.sym} 4680 310 0 0 {name=l245 lab=VSS}
C {lab_pin.sym} 4680 280 0 0 {name=l246 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4780 280 0 0 {name=M63 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4800 250 0 0 {name=l247 lab=VSS}
C {lab_pin.sym} 4760 280 0 0 {name=l248 lab=DWL}
C {lab_pin.sym} 4800 310 0 0 {name=l249 lab=VSS}
C {lab_pin.sym} 4800 280 0 0 {name=l250 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 280 0 0 {name=M64 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 250 0 0 {name=l251 lab=VSS}
C {lab_pin.sym} 4880 280 0 0 {name=l252 lab=DWL}
C {lab_pin.sym} 4920 310 0 0 {name=l253 lab=VSS}
C {lab_pin.sym} 4920 280 0 0 {name=l254 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5020 280 0 0 {name=M65 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5040 250 0 0 {name=l255 lab=VSS}
C {lab_pin.sym} 5000 280 0 0 {name=l256 lab=DWL}
C {lab_pin.sym} 5040 310 0 0 {name=l257 lab=VSS}
C {lab_pin.sym} 5040 280 0 0 {name=l258 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5140 280 0 0 {name=M66 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5160 250 0 0 {name=l259 lab=VSS}
C {lab_pin.sym} 5120 280 0 0 {name=l260 lab=DWL}
C {lab_pin.sym} 5160 310 0 0 {name=l261 lab=VSS}
C {lab_pin.sym} 5160 280 0 0 {name=l262 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5260 280 0 0 {name=M67 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5280 250 0 0 {name=l263 lab=VSS}
C {lab_pin.sym} 5240 280 0 0 {name=l264 lab=DWL}
C {lab_pin.sym} 5280 310 0 0 {name=l265 lab=VSS}
C {lab_pin.sym} 5280 280 0 0 {name=l266 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4420 370 0 0 {name=M68 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4440 340 0 0 {name=l267 lab=VSS}
C {lab_pin.sym} 4400 370 0 0 {name=l268 lab=DWL}
C {lab_pin.sym} 4440 400 0 0 {name=l269 lab=VSS}
C {lab_pin.sym} 4440 370 0 0 {name=l270 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4540 370 0 0 {name=M69 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4560 340 0 0 {name=l271 lab=VSS}
C {lab_pin.sym} 4520 370 0 0 {name=l272 lab=DWL}
C {lab_pin.sym} 4560 400 0 0 {name=l273 lab=VSS}
C {lab_pin.sym} 4560 370 0 0 {name=l274 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4660 370 0 0 {name=M70 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4680 340 0 0 {name=l275 lab=VSS}
C {lab_pin.sym} 4640 370 0 0 {name=l276 lab=DWL}
C {lab_pin.sym} 4680 400 0 0 {name=l277 lab=VSS}
C {lab_pin.sym} 4680 370 0 0 {name=l278 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4780 370 0 0 {name=M71 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4800 340 0 0 {name=l279 lab=VSS}
C {lab_pin.sym} 4760 370 0 0 {name=l280 lab=DWL}
C {lab_pin.sym} 4800 400 0 0 {name=l281 lab=VSS}
C {lab_pin.sym} 4800 370 0 0 {name=l282 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 370 0 0 {name=M72 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 340 0 0 {name=l283 lab=VSS}
C {lab_pin.sym} 4880 370 0 0 {name=l284 lab=DWL}
C {lab_pin.sym} 4920 400 0 0 {name=l285 lab=VSS}
C {lab_pin.sym} 4920 370 0 0 {name=l286 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5020 370 0 0 {name=M73 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5040 340 0 0 {name=l287 lab=VSS}
C {lab_pin.sym} 5000 370 0 0 {name=l288 lab=DWL}
C {lab_pin.sym} 5040 400 0 0 {name=l289 lab=VSS}
C {lab_pin.sym} 5040 370 0 0 {name=l290 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5140 370 0 0 {name=M74 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5160 340 0 0 {name=l291 lab=VSS}
C {lab_pin.sym} 5120 370 0 0 {name=l292 lab=DWL}
C {lab_pin.sym} 5160 400 0 0 {name=l293 lab=VSS}
C {lab_pin.sym} 5160 370 0 0 {name=l294 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5260 370 0 0 {name=M75 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5280 340 0 0 {name=l295 lab=VSS}
C {lab_pin.sym} 5240 370 0 0 {name=l296 lab=DWL}
C {lab_pin.sym} 5280 400 0 0 {name=l297 lab=VSS}
C {lab_pin.sym} 5280 370 0 0 {name=l298 lab=VSS}
T {32 access gates of one wordline} 4460 -20 0 0 0.2 0.2 {}
C {capa.sym} 5720 0 0 0 {name=C76 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 5720 -30 0 0 {name=l299 lab=DWL}
C {lab_pin.sym} 5720 30 0 0 {name=l300 lab=VSS}
T {estimated wordline wire, as a real wordline} 5760 -20 0 0 0.2 0.2 {}
T {generated by cells/schgen.py from its gate tables; edit the script, not this file} -300 -580 0 0 0.25 0.25 {}
