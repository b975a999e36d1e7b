v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -500 0 0 {name=p1 lab=SO}
C {ipin.sym} -600 -470 0 0 {name=p2 lab=SOB}
C {ipin.sym} -600 -530 0 0 {name=p7 lab=SAE}
C {ipin.sym} -600 -440 0 0 {name=p3 lab=RST_N}
C {opin.sym} -600 -410 0 0 {name=p4 lab=DOUT}
C {iopin.sym} -600 -380 0 0 {name=p5 lab=VDD}
C {iopin.sym} -600 -350 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -150 0 0 {name=MPSON l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -180 0 1 {name=l1 lab=SONP}
C {lab_pin.sym} -320 -150 0 0 {name=l2 lab=SO}
C {lab_pin.sym} -280 -120 0 1 {name=l3 lab=SON}
C {lab_pin.sym} -280 -150 0 1 {name=l4 lab=VDD}
T {SON = NOR(SO, SAEB), series P0.3 (as one P0.15) against N0.22: trips low, so it switches only once SO leaves the common-mode dip of the latch. Small, because it is the sense node's load} -260 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 50 0 0 {name=MNSON l=0.13u w=0.22u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 20 0 1 {name=l5 lab=SON}
C {lab_pin.sym} -320 50 0 0 {name=l6 lab=SO}
C {lab_pin.sym} -280 80 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -280 50 0 1 {name=l8 lab=VSS}
T {as MPSON. SO drives nothing else, so its load does not depend on the latch state} -260 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -150 0 0 {name=MPSOBN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -180 0 1 {name=l9 lab=SOBNP}
C {lab_pin.sym} -120 -150 0 0 {name=l10 lab=SOB}
C {lab_pin.sym} -80 -120 0 1 {name=l11 lab=SOBN}
C {lab_pin.sym} -80 -150 0 1 {name=l12 lab=VDD}
T {as MPSON, SO and SOB see the same load} -60 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 50 0 0 {name=MNSOBN l=0.13u w=0.22u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 20 0 1 {name=l13 lab=SOBN}
C {lab_pin.sym} -120 50 0 0 {name=l14 lab=SOB}
C {lab_pin.sym} -80 80 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} -80 50 0 1 {name=l16 lab=VSS}
T {as MNSON} -60 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -350 0 0 {name=MPQA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -380 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 180 -350 0 0 {name=l18 lab=SON}
C {lab_pin.sym} 220 -320 0 1 {name=l19 lab=QP}
C {lab_pin.sym} 220 -350 0 1 {name=l20 lab=VDD}
T {Q = NOR(SON, QN): series pull-up, twice the NMOS, which is minimum because Q drives two small gates} 240 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -150 0 0 {name=MPQB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -180 0 1 {name=l21 lab=QP}
C {lab_pin.sym} 180 -150 0 0 {name=l22 lab=QN}
C {lab_pin.sym} 220 -120 0 1 {name=l23 lab=Q}
C {lab_pin.sym} 220 -150 0 1 {name=l24 lab=VDD}
T {as MPQA} 240 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 50 0 0 {name=MNQA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 20 0 1 {name=l25 lab=Q}
C {lab_pin.sym} 180 50 0 0 {name=l26 lab=SON}
C {lab_pin.sym} 220 80 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 220 50 0 1 {name=l28 lab=VSS}
T {clears Q when SO falls, minimum} 240 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 50 0 0 {name=MNQB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 20 0 1 {name=l29 lab=Q}
C {lab_pin.sym} 340 50 0 0 {name=l30 lab=QN}
C {lab_pin.sym} 380 80 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 380 50 0 1 {name=l32 lab=VSS}
T {hold leg, minimum} 400 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -350 0 0 {name=MPNA l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -380 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 580 -350 0 0 {name=l34 lab=SOBN}
C {lab_pin.sym} 620 -320 0 1 {name=l35 lab=QNP}
C {lab_pin.sym} 620 -350 0 1 {name=l36 lab=VDD}
T {QN = NOT(RST_N AND (SOBN OR Q)): series pull-up, W0.4 drives the DOUT driver (1.5 um of gate) for the DOUT fall} 640 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -150 0 0 {name=MPNB l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -180 0 1 {name=l37 lab=QNP}
C {lab_pin.sym} 580 -150 0 0 {name=l38 lab=Q}
C {lab_pin.sym} 620 -120 0 1 {name=l39 lab=QN}
C {lab_pin.sym} 620 -150 0 1 {name=l40 lab=VDD}
T {as MPNA} 640 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -150 0 0 {name=MPNC l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -180 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 740 -150 0 0 {name=l42 lab=RST_N}
C {lab_pin.sym} 780 -120 0 1 {name=l43 lab=QN}
C {lab_pin.sym} 780 -150 0 1 {name=l44 lab=VDD}
T {reset forces QN high, so DOUT resets to 0. Minimum, reset has no timing} 800 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 50 0 0 {name=MNNA l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 20 0 1 {name=l45 lab=QN}
C {lab_pin.sym} 580 50 0 0 {name=l46 lab=SOBN}
C {lab_pin.sym} 620 80 0 1 {name=l47 lab=QNS}
C {lab_pin.sym} 620 50 0 1 {name=l48 lab=VSS}
T {set leg, W0.4 in series with MNNC for the DOUT rise} 640 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 50 0 0 {name=MNNB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 20 0 1 {name=l49 lab=QN}
C {lab_pin.sym} 740 50 0 0 {name=l50 lab=Q}
C {lab_pin.sym} 780 80 0 1 {name=l51 lab=QNS}
C {lab_pin.sym} 780 50 0 1 {name=l52 lab=VSS}
T {hold leg, minimum} 800 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 250 0 0 {name=MNNC l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 220 0 1 {name=l53 lab=QNS}
C {lab_pin.sym} 580 250 0 0 {name=l54 lab=RST_N}
C {lab_pin.sym} 620 280 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 620 250 0 1 {name=l56 lab=VSS}
T {RST_N cuts the pull-down in reset, as MNNA} 640 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -150 0 0 {name=MPOUT l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -180 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 980 -150 0 0 {name=l58 lab=QN}
C {lab_pin.sym} 1020 -120 0 1 {name=l59 lab=DOUT}
C {lab_pin.sym} 1020 -150 0 1 {name=l60 lab=VDD}
T {DOUT = INV(QN), P1 N0.5: drives the pin load (20 fF and one sg13g2_inv_1) from QN to DOUT in 120 to 150 ps at tt and at most 240 ps at ss. A larger driver mostly adds its own gate and drain charge} 1040 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 50 0 0 {name=MNOUT l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 20 0 1 {name=l61 lab=DOUT}
C {lab_pin.sym} 980 50 0 0 {name=l62 lab=QN}
C {lab_pin.sym} 1020 80 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1020 50 0 1 {name=l64 lab=VSS}
T {half the PMOS for a balanced edge} 1040 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -350 0 0 {name=MPSONE l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -380 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} -320 -350 0 0 {name=l102 lab=SAEB}
C {lab_pin.sym} -280 -320 0 1 {name=l103 lab=SONP}
C {lab_pin.sym} -280 -350 0 1 {name=l104 lab=VDD}
T {SAEB cuts the inputs outside SAE. In a write the isolation devices pass the driven bitlines to SO and SOB, and DOUT must hold. W0.3 as MPSON, for the same trip point} -260 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 250 0 0 {name=MNSONE l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 220 0 1 {name=l105 lab=SON}
C {lab_pin.sym} -320 250 0 0 {name=l106 lab=SAEB}
C {lab_pin.sym} -280 280 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} -280 250 0 1 {name=l108 lab=VSS}
T {holds SON low outside SAE, minimum} -260 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -350 0 0 {name=MPSOBNE l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -380 0 1 {name=l109 lab=VDD}
C {lab_pin.sym} -120 -350 0 0 {name=l110 lab=SAEB}
C {lab_pin.sym} -80 -320 0 1 {name=l111 lab=SOBNP}
C {lab_pin.sym} -80 -350 0 1 {name=l112 lab=VDD}
T {as MPSONE} -60 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 250 0 0 {name=MNSOBNE l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 220 0 1 {name=l113 lab=SOBN}
C {lab_pin.sym} -120 250 0 0 {name=l114 lab=SAEB}
C {lab_pin.sym} -80 280 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} -80 250 0 1 {name=l116 lab=VSS}
T {as MNSONE} -60 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -350 0 0 {name=MPSAEB l=0.13u w=0.22u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 -380 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} -520 -350 0 0 {name=l118 lab=SAE}
C {lab_pin.sym} -480 -320 0 1 {name=l119 lab=SAEB}
C {lab_pin.sym} -480 -350 0 1 {name=l120 lab=VDD}
T {local SAE inverter, near minimum: four small gates of load} -460 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 250 0 0 {name=MNSAEB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 220 0 1 {name=l121 lab=SAEB}
C {lab_pin.sym} -520 250 0 0 {name=l122 lab=SAE}
C {lab_pin.sym} -480 280 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} -480 250 0 1 {name=l124 lab=VSS}
T {as MPSAEB} -460 290 0 0 0.2 0.2 {}
