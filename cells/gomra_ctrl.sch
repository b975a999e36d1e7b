v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -600 0 0 {name=p1 lab=PCH_N}
C {ipin.sym} -600 -570 0 0 {name=p2 lab=DWL}
C {ipin.sym} -600 -540 0 0 {name=p3 lab=SAE}
C {ipin.sym} -600 -300 0 0 {name=p11 lab=CUT}
C {ipin.sym} -600 -510 0 0 {name=p4 lab=WDEN}
C {ipin.sym} -600 -480 0 0 {name=p5 lab=RST_N}
C {opin.sym} -600 -450 0 0 {name=p6 lab=PCHB}
C {opin.sym} -600 -420 0 0 {name=p7 lab=WDE}
C {opin.sym} -600 -390 0 0 {name=p8 lab=WLCUT}
C {iopin.sym} -600 -360 0 0 {name=p9 lab=VDD}
C {iopin.sym} -600 -330 0 0 {name=p10 lab=VSS}
T {PRECHARGE} -400 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -200 0 0 {name=MPPRE1 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -230 0 1 {name=l1 lab=PREP1}
C {lab_pin.sym} -420 -200 0 0 {name=l2 lab=DWL}
C {lab_pin.sym} -380 -170 0 1 {name=l3 lab=PRE}
C {lab_pin.sym} -380 -200 0 1 {name=l4 lab=VDD}
T {DWL falls last, so it sits at the output} -360 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -290 0 0 {name=MPPRE2 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -320 0 1 {name=l5 lab=PREP2}
C {lab_pin.sym} -420 -290 0 0 {name=l6 lab=SAE}
C {lab_pin.sym} -380 -260 0 1 {name=l7 lab=PREP1}
C {lab_pin.sym} -380 -290 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -380 0 0 {name=MPPRE3 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -410 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} -420 -380 0 0 {name=l10 lab=PCH_N}
C {lab_pin.sym} -380 -350 0 1 {name=l11 lab=PREP2}
C {lab_pin.sym} -380 -380 0 1 {name=l12 lab=VDD}
T {three in series, three times the NMOS: PRE rises only once PCH_N, SAE and DWL are all low} -360 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 0 0 0 {name=MNPRE1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -30 0 1 {name=l13 lab=PRE}
C {lab_pin.sym} -420 0 0 0 {name=l14 lab=PCH_N}
C {lab_pin.sym} -380 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} -380 0 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 90 0 0 {name=MNPRE2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 60 0 1 {name=l17 lab=PRE}
C {lab_pin.sym} -420 90 0 0 {name=l18 lab=DWL}
C {lab_pin.sym} -380 120 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} -380 90 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 180 0 0 {name=MNPRE3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 150 0 1 {name=l21 lab=PRE}
C {lab_pin.sym} -420 180 0 0 {name=l22 lab=SAE}
C {lab_pin.sym} -380 210 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} -380 180 0 1 {name=l24 lab=VSS}
T {any input ends the precharge} -360 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -200 0 0 {name=MPPRE4 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -230 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} -120 -200 0 0 {name=l26 lab=PRE}
C {lab_pin.sym} -80 -170 0 1 {name=l27 lab=PRE1}
C {lab_pin.sym} -80 -200 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 0 0 0 {name=MNPRE4 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -30 0 1 {name=l29 lab=PRE1}
C {lab_pin.sym} -120 0 0 0 {name=l30 lab=PRE}
C {lab_pin.sym} -80 30 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} -80 0 0 1 {name=l32 lab=VSS}
T {PCHB buffer, 1.2/0.6 for the 5 um of gate of the PCHB stage} -80 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -200 0 0 {name=MPPRE5 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -230 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 80 -200 0 0 {name=l34 lab=PRE1}
C {lab_pin.sym} 120 -170 0 1 {name=l35 lab=PRE2}
C {lab_pin.sym} 120 -200 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=MNPRE5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l37 lab=PRE2}
C {lab_pin.sym} 80 0 0 0 {name=l38 lab=PRE1}
C {lab_pin.sym} 120 30 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 120 0 0 1 {name=l40 lab=VSS}
T {PCHB buffer} 120 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=MPPCHB1 l=0.13u w=3.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 280 -200 0 0 {name=l42 lab=PRE2}
C {lab_pin.sym} 320 -170 0 1 {name=l43 lab=PCHB}
C {lab_pin.sym} 320 -200 0 1 {name=l44 lab=VDD}
T {releases 16 precharges and 16 sense-node precharges, about 45 fF with the wire, well before the wordline rises. W3.0 is enough, because the wordline waits for the predecoder's enable delay; a wider stage only adds gate charge on PRE2} 340 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -200 0 0 {name=MPPCHB2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -230 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 480 -200 0 0 {name=l46 lab=RST_N}
C {lab_pin.sym} 520 -170 0 1 {name=l47 lab=PCHB}
C {lab_pin.sym} 520 -200 0 1 {name=l48 lab=VDD}
T {holds precharge off in reset, so the bitlines float and the access devices leak almost nothing. Slow is fine} 540 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MNPCHB1 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l49 lab=PCHB}
C {lab_pin.sym} 280 0 0 0 {name=l50 lab=PRE2}
C {lab_pin.sym} 320 30 0 1 {name=l51 lab=PCHBN}
C {lab_pin.sym} 320 0 0 1 {name=l52 lab=VSS}
T {precharge starts in the low phase and has 10 ns; two of W2.0 in series} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 90 0 0 {name=MNPCHB2 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 60 0 1 {name=l53 lab=PCHBN}
C {lab_pin.sym} 280 90 0 0 {name=l54 lab=RST_N}
C {lab_pin.sym} 320 120 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 320 90 0 1 {name=l56 lab=VSS}
T {WRITE ENABLE} -400 300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 400 0 0 {name=MPWDE1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 370 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} -420 400 0 0 {name=l58 lab=DWL}
C {lab_pin.sym} -380 430 0 1 {name=l59 lab=WDEB}
C {lab_pin.sym} -380 400 0 1 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -250 400 0 0 {name=MPWDE2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -230 370 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} -270 400 0 0 {name=l62 lab=WDEN}
C {lab_pin.sym} -230 430 0 1 {name=l63 lab=WDEB}
C {lab_pin.sym} -230 400 0 1 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 550 0 0 {name=MNWDE1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 520 0 1 {name=l65 lab=WDEB}
C {lab_pin.sym} -420 550 0 0 {name=l66 lab=DWL}
C {lab_pin.sym} -380 580 0 1 {name=l67 lab=WDEN_N}
C {lab_pin.sym} -380 550 0 1 {name=l68 lab=VSS}
T {write drive waits for DWL, so A_Q and D_Q have settled} -360 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 640 0 0 {name=MNWDE2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 610 0 1 {name=l69 lab=WDEN_N}
C {lab_pin.sym} -420 640 0 0 {name=l70 lab=WDEN}
C {lab_pin.sym} -380 670 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} -380 640 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -50 400 0 0 {name=MPWDE3 l=0.13u w=4.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -30 370 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} -70 400 0 0 {name=l74 lab=WDEB}
C {lab_pin.sym} -30 430 0 1 {name=l75 lab=WDE}
C {lab_pin.sym} -30 400 0 1 {name=l76 lab=VDD}
T {16 write drivers, about 60 fF} -10 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -50 550 0 0 {name=MNWDE3 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -30 520 0 1 {name=l77 lab=WDE}
C {lab_pin.sym} -70 550 0 0 {name=l78 lab=WDEB}
C {lab_pin.sym} -30 580 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} -30 550 0 1 {name=l80 lab=VSS}
T {WORDLINE CUT} 300 300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=MPCUT1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l81 lab=CUTP}
C {lab_pin.sym} 280 400 0 0 {name=l82 lab=DONE}
C {lab_pin.sym} 320 430 0 1 {name=l83 lab=CUTB}
C {lab_pin.sym} 320 400 0 1 {name=l84 lab=VDD}
T {DONE clears last, so it sits at the output. Three of W1.0 in series raise CUTB quickly enough that the WLCUT inverter does not conduct long through a slow input edge} 340 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 310 0 0 {name=MPCUT2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 280 0 1 {name=l85 lab=CUTR}
C {lab_pin.sym} 280 310 0 0 {name=l86 lab=CUT}
C {lab_pin.sym} 320 340 0 1 {name=l87 lab=CUTP}
C {lab_pin.sym} 320 310 0 1 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 220 0 0 {name=MPCUT3 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 190 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 280 220 0 0 {name=l122 lab=RSTB}
C {lab_pin.sym} 320 250 0 1 {name=l123 lab=CUTR}
C {lab_pin.sym} 320 220 0 1 {name=l124 lab=VDD}
T {reset holds the wordline cut: VWL is pulled to ground, so the 16 wordline drivers' PMOS no longer leak in retention} 340 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 550 0 0 {name=MNCUT3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 520 0 1 {name=l125 lab=CUTB}
C {lab_pin.sym} 580 550 0 0 {name=l126 lab=RSTB}
C {lab_pin.sym} 620 580 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 620 550 0 1 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 220 0 0 {name=MPRSTB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 190 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} 780 220 0 0 {name=l130 lab=RST_N}
C {lab_pin.sym} 820 250 0 1 {name=l131 lab=RSTB}
C {lab_pin.sym} 820 220 0 1 {name=l132 lab=VDD}
T {reset inverter, minimum: RSTB moves only at reset and its release} 840 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 320 0 0 {name=MNRSTB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 290 0 1 {name=l133 lab=RSTB}
C {lab_pin.sym} 780 320 0 0 {name=l134 lab=RST_N}
C {lab_pin.sym} 820 350 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 820 320 0 1 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 550 0 0 {name=MNCUT1 l=0.13u w=2.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 520 0 1 {name=l89 lab=CUTB}
C {lab_pin.sym} 280 550 0 0 {name=l90 lab=CUT}
C {lab_pin.sym} 320 580 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 320 550 0 1 {name=l92 lab=VSS}
T {CUT, the delay line's early copy of SAE, sets the read-done latch, and this edge times the wordline cut. W2.5 pulls CUTB down through the WLCUT driver's 7 um of gate in about 40 ps at ss, because every picosecond here adds to the bitline swing} 340 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 550 0 0 {name=MNCUT2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 520 0 1 {name=l93 lab=CUTB}
C {lab_pin.sym} 430 550 0 0 {name=l94 lab=DONE}
C {lab_pin.sym} 470 580 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 470 550 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 400 0 0 {name=MPDONE1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 670 370 0 1 {name=l97 lab=DONEP}
C {lab_pin.sym} 630 400 0 0 {name=l98 lab=CUTB}
C {lab_pin.sym} 670 430 0 1 {name=l99 lab=DONE}
C {lab_pin.sym} 670 400 0 1 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 310 0 0 {name=MPDONE2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 670 280 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} 630 310 0 0 {name=l102 lab=PRE}
C {lab_pin.sym} 670 340 0 1 {name=l103 lab=DONEP}
C {lab_pin.sym} 670 310 0 1 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 550 0 0 {name=MNDONE1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 670 520 0 1 {name=l105 lab=DONE}
C {lab_pin.sym} 630 550 0 0 {name=l106 lab=PRE}
C {lab_pin.sym} 670 580 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 670 550 0 1 {name=l108 lab=VSS}
T {precharge clears the latch, so the wordline cannot rise again when SAE falls with CLK} 690 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 550 0 0 {name=MNDONE2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 520 0 1 {name=l109 lab=DONE}
C {lab_pin.sym} 780 550 0 0 {name=l110 lab=CUTB}
C {lab_pin.sym} 820 580 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 820 550 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 400 0 0 {name=MPWLCUT l=0.13u w=6.0u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 980 400 0 0 {name=l114 lab=CUTB}
C {lab_pin.sym} 1020 430 0 1 {name=l115 lab=WLCUT}
C {lab_pin.sym} 1020 400 0 1 {name=l116 lab=VDD}
T {the wordline supply switch and its pull-down, 16 cut devices and the decoder's height of wire, about 40 fF} 1040 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 550 0 0 {name=MNWLCUT l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 520 0 1 {name=l117 lab=WLCUT}
C {lab_pin.sym} 980 550 0 0 {name=l118 lab=CUTB}
C {lab_pin.sym} 1020 580 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 1020 550 0 1 {name=l120 lab=VSS}
T {WLCUT falls in the precharge phase, which has time: W1.0 halves the CUTB load and the crossover current of the 2.0 it replaces} 1040 600 0 0 0.2 0.2 {}
