v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=PCH_N}
C {ipin.sym} -300 -430 0 0 {name=p2 lab=DWL}
C {ipin.sym} -300 -460 0 0 {name=p3 lab=SAE}
C {ipin.sym} -300 -490 0 0 {name=p4 lab=WDEN}
C {opin.sym} -300 -520 0 0 {name=p5 lab=PCHB}
C {opin.sym} -300 -550 0 0 {name=p6 lab=WDE}
C {opin.sym} -300 -580 0 0 {name=p7 lab=WLCUTB}
C {iopin.sym} -300 -610 0 0 {name=p8 lab=VDD}
C {iopin.sym} -300 -640 0 0 {name=p9 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M1 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=PRE_p1}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=PCH_N}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=PRE}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -190 0 0 {name=M2 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -220 0 0 {name=l5 lab=PRE_p2}
C {lab_pin.sym} -20 -190 0 0 {name=l6 lab=DWL}
C {lab_pin.sym} 20 -160 0 0 {name=l7 lab=PRE_p1}
C {lab_pin.sym} 20 -190 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -280 0 0 {name=M3 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -310 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} -20 -280 0 0 {name=l10 lab=SAE}
C {lab_pin.sym} 20 -250 0 0 {name=l11 lab=PRE_p2}
C {lab_pin.sym} 20 -280 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l13 lab=PRE}
C {lab_pin.sym} -20 100 0 0 {name=l14 lab=PCH_N}
C {lab_pin.sym} 20 130 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 20 100 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 190 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 160 0 0 {name=l17 lab=PRE}
C {lab_pin.sym} -20 190 0 0 {name=l18 lab=DWL}
C {lab_pin.sym} 20 220 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 20 190 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 280 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 0 {name=l21 lab=PRE}
C {lab_pin.sym} -20 280 0 0 {name=l22 lab=SAE}
C {lab_pin.sym} 20 310 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 20 280 0 0 {name=l24 lab=VSS}
T {precharge only once PCH_N, DWL and SAE are low} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -100 0 0 {name=M7 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -130 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 240 -100 0 0 {name=l26 lab=PRE}
C {lab_pin.sym} 280 -70 0 0 {name=l27 lab=PRE1}
C {lab_pin.sym} 280 -100 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 100 0 0 {name=M8 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 70 0 0 {name=l29 lab=PRE1}
C {lab_pin.sym} 240 100 0 0 {name=l30 lab=PRE}
C {lab_pin.sym} 280 130 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 280 100 0 0 {name=l32 lab=VSS}
T {PCHB buffer} 300 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -100 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -130 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 500 -100 0 0 {name=l34 lab=PRE1}
C {lab_pin.sym} 540 -70 0 0 {name=l35 lab=PRE2}
C {lab_pin.sym} 540 -100 0 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 100 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 70 0 0 {name=l37 lab=PRE2}
C {lab_pin.sym} 500 100 0 0 {name=l38 lab=PRE1}
C {lab_pin.sym} 540 130 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 540 100 0 0 {name=l40 lab=VSS}
T {PCHB buffer} 560 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -100 0 0 {name=M11 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -130 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 760 -100 0 0 {name=l42 lab=PRE2}
C {lab_pin.sym} 800 -70 0 0 {name=l43 lab=PCHB}
C {lab_pin.sym} 800 -100 0 0 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 100 0 0 {name=M12 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 70 0 0 {name=l45 lab=PCHB}
C {lab_pin.sym} 760 100 0 0 {name=l46 lab=PRE2}
C {lab_pin.sym} 800 130 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 800 100 0 0 {name=l48 lab=VSS}
T {16 precharges and 16 sense-node EQs, about 120 fF} 820 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -100 0 0 {name=M13 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -130 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 1020 -100 0 0 {name=l50 lab=DWL}
C {lab_pin.sym} 1060 -70 0 0 {name=l51 lab=WDEB}
C {lab_pin.sym} 1060 -100 0 0 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -190 0 0 {name=M14 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -220 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 1020 -190 0 0 {name=l54 lab=WDEN}
C {lab_pin.sym} 1060 -160 0 0 {name=l55 lab=WDEB}
C {lab_pin.sym} 1060 -190 0 0 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 100 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 70 0 0 {name=l57 lab=WDEB}
C {lab_pin.sym} 1020 100 0 0 {name=l58 lab=DWL}
C {lab_pin.sym} 1060 130 0 0 {name=l59 lab=WDEB_n1}
C {lab_pin.sym} 1060 100 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 190 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 160 0 0 {name=l61 lab=WDEB_n1}
C {lab_pin.sym} 1020 190 0 0 {name=l62 lab=WDEN}
C {lab_pin.sym} 1060 220 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1060 190 0 0 {name=l64 lab=VSS}
T {write drive waits for the wordline, so for A_Q and D_Q} 1080 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -100 0 0 {name=M17 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -130 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 1280 -100 0 0 {name=l66 lab=WDEB}
C {lab_pin.sym} 1320 -70 0 0 {name=l67 lab=WDE}
C {lab_pin.sym} 1320 -100 0 0 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 100 0 0 {name=M18 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 70 0 0 {name=l69 lab=WDE}
C {lab_pin.sym} 1280 100 0 0 {name=l70 lab=WDEB}
C {lab_pin.sym} 1320 130 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1320 100 0 0 {name=l72 lab=VSS}
T {16 write drivers, about 60 fF} 1340 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -100 0 0 {name=M19 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -130 0 0 {name=l73 lab=CUTB_p1}
C {lab_pin.sym} 1540 -100 0 0 {name=l74 lab=SAE}
C {lab_pin.sym} 1580 -70 0 0 {name=l75 lab=CUTB}
C {lab_pin.sym} 1580 -100 0 0 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -190 0 0 {name=M20 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -220 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 1540 -190 0 0 {name=l78 lab=DONE}
C {lab_pin.sym} 1580 -160 0 0 {name=l79 lab=CUTB_p1}
C {lab_pin.sym} 1580 -190 0 0 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 100 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 70 0 0 {name=l81 lab=CUTB}
C {lab_pin.sym} 1540 100 0 0 {name=l82 lab=SAE}
C {lab_pin.sym} 1580 130 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 1580 100 0 0 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 190 0 0 {name=M22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 160 0 0 {name=l85 lab=CUTB}
C {lab_pin.sym} 1540 190 0 0 {name=l86 lab=DONE}
C {lab_pin.sym} 1580 220 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 1580 190 0 0 {name=l88 lab=VSS}
T {read done: set by SAE} 1600 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 -100 0 0 {name=M23 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 -130 0 0 {name=l89 lab=DONE_p1}
C {lab_pin.sym} 1800 -100 0 0 {name=l90 lab=PRE}
C {lab_pin.sym} 1840 -70 0 0 {name=l91 lab=DONE}
C {lab_pin.sym} 1840 -100 0 0 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 -190 0 0 {name=M24 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 -220 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} 1800 -190 0 0 {name=l94 lab=CUTB}
C {lab_pin.sym} 1840 -160 0 0 {name=l95 lab=DONE_p1}
C {lab_pin.sym} 1840 -190 0 0 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 100 0 0 {name=M25 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 70 0 0 {name=l97 lab=DONE}
C {lab_pin.sym} 1800 100 0 0 {name=l98 lab=PRE}
C {lab_pin.sym} 1840 130 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 1840 100 0 0 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 190 0 0 {name=M26 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 160 0 0 {name=l101 lab=DONE}
C {lab_pin.sym} 1800 190 0 0 {name=l102 lab=CUTB}
C {lab_pin.sym} 1840 220 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 1840 190 0 0 {name=l104 lab=VSS}
T {cleared by precharge, so no wordline glitch after SAE falls} 1860 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 -100 0 0 {name=M27 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 -130 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} 2060 -100 0 0 {name=l106 lab=CUTB}
C {lab_pin.sym} 2100 -70 0 0 {name=l107 lab=CUT1}
C {lab_pin.sym} 2100 -100 0 0 {name=l108 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 100 0 0 {name=M28 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 70 0 0 {name=l109 lab=CUT1}
C {lab_pin.sym} 2060 100 0 0 {name=l110 lab=CUTB}
C {lab_pin.sym} 2100 130 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 2100 100 0 0 {name=l112 lab=VSS}
T {WLCUTB buffer} 2120 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 -100 0 0 {name=M29 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 -130 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} 2320 -100 0 0 {name=l114 lab=CUT1}
C {lab_pin.sym} 2360 -70 0 0 {name=l115 lab=WLCUTB}
C {lab_pin.sym} 2360 -100 0 0 {name=l116 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 100 0 0 {name=M30 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 70 0 0 {name=l117 lab=WLCUTB}
C {lab_pin.sym} 2320 100 0 0 {name=l118 lab=CUT1}
C {lab_pin.sym} 2360 130 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 2360 100 0 0 {name=l120 lab=VSS}
T {16 wordline NAND3 inputs, about 30 fF} 2380 -20 0 0 0.2 0.2 {}
T {generated by cells/schgen.py from its gate tables; edit the script, not this file} -300 -730 0 0 0.25 0.25 {}
