v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1000 -600 0 0 {name=p1 lab=IREF}
C {ipin.sym} -1000 -570 0 0 {name=p2 lab=DWL}
C {ipin.sym} -1000 -540 0 0 {name=p3 lab=SEN}
C {ipin.sym} -1000 -510 0 0 {name=p4 lab=TRIM0}
C {ipin.sym} -1000 -480 0 0 {name=p5 lab=TRIM1}
C {ipin.sym} -1000 -450 0 0 {name=p6 lab=TRIM2}
C {ipin.sym} -1000 -420 0 0 {name=p7 lab=RST_N}
C {opin.sym} -1000 -390 0 0 {name=p8 lab=SAE}
C {iopin.sym} -1000 -360 0 0 {name=p9 lab=VDD}
C {iopin.sym} -1000 -330 0 0 {name=p10 lab=VSS}
C {opin.sym} -1000 -300 0 0 {name=p11 lab=CUT}
C {opin.sym} -1000 -270 0 0 {name=p12 lab=ISO}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 400 0 0 {name=MNDIO l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 370 0 1 {name=l1 lab=IREF}
C {lab_pin.sym} -820 400 0 0 {name=l2 lab=IREF}
C {lab_pin.sym} -780 430 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} -780 400 0 1 {name=l4 lab=VSS}
T {reference diode for 10 uA. L 1 for matching and output resistance} -760 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 400 0 0 {name=MNLEG1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 370 0 1 {name=l5 lab=NLEG}
C {lab_pin.sym} -620 400 0 0 {name=l6 lab=IREF}
C {lab_pin.sym} -580 430 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -580 400 0 1 {name=l8 lab=VSS}
T {three legs of twice the diode, 1:6, 60 uA. The current sets the step against the trim unit and the base ramp at code 0 against the fixed load on X. It is low so that the split at code 5 reaches 150 mV on the drawn sense nodes at every corner, while code 0 stays under 90 mV at tt} -560 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 400 0 0 {name=MNLEG2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 370 0 1 {name=l9 lab=NLEG}
C {lab_pin.sym} -420 400 0 0 {name=l10 lab=IREF}
C {lab_pin.sym} -380 430 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} -380 400 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 400 0 0 {name=MNLEG3 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 370 0 1 {name=l13 lab=NLEG}
C {lab_pin.sym} -220 400 0 0 {name=l14 lab=IREF}
C {lab_pin.sym} -180 430 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} -180 400 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 200 0 0 {name=MNRST l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 170 0 1 {name=l21 lab=NSTART}
C {lab_pin.sym} -420 200 0 0 {name=l22 lab=RST_N}
C {lab_pin.sym} -380 230 0 1 {name=l23 lab=NLEG}
C {lab_pin.sym} -380 200 0 1 {name=l24 lab=VSS}
T {cuts the legs in reset. Above the legs, so their sources sit at VSS like the diode's} -360 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 0 0 0 {name=MNSTART l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -30 0 1 {name=l25 lab=X}
C {lab_pin.sym} -420 0 0 0 {name=l26 lab=DWL}
C {lab_pin.sym} -380 30 0 1 {name=l27 lab=NSTART}
C {lab_pin.sym} -380 0 0 1 {name=l28 lab=VSS}
T {DWL starts the ramp. A wider switch starts X faster but makes the first trim step short, because NSTART takes a share of X's charge that depends on the code} -360 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -200 0 0 {name=MPRESTORE l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -230 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} -420 -200 0 0 {name=l30 lab=DWL}
C {lab_pin.sym} -380 -170 0 1 {name=l31 lab=X}
C {lab_pin.sym} -380 -200 0 1 {name=l32 lab=VDD}
T {unstarved, so X and the trim caps are back at VDD early in precharge} -360 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=MPT0 l=0.13u w=3.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 180 -200 0 0 {name=l34 lab=TRIMB0}
C {lab_pin.sym} 220 -170 0 1 {name=l35 lab=BOT0}
C {lab_pin.sym} 220 -200 0 1 {name=l36 lab=VDD}
T {bottom-plate switch to VDD with the full gate drive. A unit joins the ramp only after its switch's RC, which cost the short ramps of the low codes a larger share, so at W1.2 a unit the first step was 16% short at ff. At 3.6 um a unit the steps stay within 6% of their mean. Off, the plate floats between the rails and adds only its junction in series. W scales with the cap} 240 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=MPT1 l=0.13u w=7.2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 380 -200 0 0 {name=l38 lab=TRIMB1}
C {lab_pin.sym} 420 -170 0 1 {name=l39 lab=BOT1}
C {lab_pin.sym} 420 -200 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=MPT2 l=0.13u w=14.4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 580 -200 0 0 {name=l42 lab=TRIMB2}
C {lab_pin.sym} 620 -170 0 1 {name=l43 lab=BOT2}
C {lab_pin.sym} 620 -200 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 220 0 0 0 {name=CT0 model=cap_cmim w=3.2e-6 l=3.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l45 lab=X}
C {lab_pin.sym} 220 30 0 1 {name=l46 lab=BOT0}
T {trim unit, about 15 fF between X and its switch. One step is C x (VDD - trip) / 60 uA, about 94 ps at tt and 136 ps at ss. Below the model's 7 um range, as a MIM this small must be; its area term dominates} 240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 0 0 0 {name=CT1A model=cap_cmim w=3.2e-6 l=3.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l47 lab=X}
C {lab_pin.sym} 420 30 0 1 {name=l48 lab=BOT1}
C {sg13g2_pr/cap_cmim.sym} 480 0 0 0 {name=CT1B model=cap_cmim w=3.2e-6 l=3.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 -30 0 1 {name=l49 lab=X}
C {lab_pin.sym} 480 30 0 1 {name=l50 lab=BOT1}
C {sg13g2_pr/cap_cmim.sym} 620 0 0 0 {name=CT2A model=cap_cmim w=3.2e-6 l=3.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l51 lab=X}
C {lab_pin.sym} 620 30 0 1 {name=l52 lab=BOT2}
C {sg13g2_pr/cap_cmim.sym} 680 0 0 0 {name=CT2B model=cap_cmim w=3.2e-6 l=3.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 680 -30 0 1 {name=l53 lab=X}
C {lab_pin.sym} 680 30 0 1 {name=l54 lab=BOT2}
C {sg13g2_pr/cap_cmim.sym} 740 0 0 0 {name=CT2C model=cap_cmim w=3.2e-6 l=3.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l55 lab=X}
C {lab_pin.sym} 740 30 0 1 {name=l56 lab=BOT2}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=CT2D model=cap_cmim w=3.2e-6 l=3.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l57 lab=X}
C {lab_pin.sym} 800 30 0 1 {name=l58 lab=BOT2}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -500 0 0 {name=MPTB0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -530 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 180 -500 0 0 {name=l60 lab=TRIM0}
C {lab_pin.sym} 220 -470 0 1 {name=l61 lab=TRIMB0}
C {lab_pin.sym} 220 -500 0 1 {name=l62 lab=VDD}
T {static trim inverters, minimum} 240 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -350 0 0 {name=MNTB0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -380 0 1 {name=l63 lab=TRIMB0}
C {lab_pin.sym} 180 -350 0 0 {name=l64 lab=TRIM0}
C {lab_pin.sym} 220 -320 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 220 -350 0 1 {name=l66 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -500 0 0 {name=MPTB1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -530 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 380 -500 0 0 {name=l68 lab=TRIM1}
C {lab_pin.sym} 420 -470 0 1 {name=l69 lab=TRIMB1}
C {lab_pin.sym} 420 -500 0 1 {name=l70 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -350 0 0 {name=MNTB1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -380 0 1 {name=l71 lab=TRIMB1}
C {lab_pin.sym} 380 -350 0 0 {name=l72 lab=TRIM1}
C {lab_pin.sym} 420 -320 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 420 -350 0 1 {name=l74 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -500 0 0 {name=MPTB2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -530 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 580 -500 0 0 {name=l76 lab=TRIM2}
C {lab_pin.sym} 620 -470 0 1 {name=l77 lab=TRIMB2}
C {lab_pin.sym} 620 -500 0 1 {name=l78 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -350 0 0 {name=MNTB2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -380 0 1 {name=l79 lab=TRIMB2}
C {lab_pin.sym} 580 -350 0 0 {name=l80 lab=TRIM2}
C {lab_pin.sym} 620 -320 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 620 -350 0 1 {name=l82 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=MPTRIP l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 980 -200 0 0 {name=l84 lab=X}
C {lab_pin.sym} 1020 -170 0 1 {name=l85 lab=LINE}
C {lab_pin.sym} 1020 -200 0 1 {name=l86 lab=VDD}
T {the PMOS barely conducts until X is near 0.4 V, so it is wide and LINE rises quickly once it does. Its gate is a fixed part of the load on X} 1040 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MNTRIP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l87 lab=LINE}
C {lab_pin.sym} 980 0 0 0 {name=l88 lab=X}
C {lab_pin.sym} 1020 30 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 1020 0 0 1 {name=l90 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -200 0 0 {name=MPSEN l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -230 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 1280 -200 0 0 {name=l92 lab=SEN}
C {lab_pin.sym} 1320 -170 0 1 {name=l93 lab=SAEB}
C {lab_pin.sym} 1320 -200 0 1 {name=l94 lab=VDD}
T {SAE = SEN AND LINE. The 5 um NMOS stack pulls SAEB down quickly into the output stage} 1340 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -200 0 0 {name=MPLINE l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -230 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} 1480 -200 0 0 {name=l96 lab=LINE}
C {lab_pin.sym} 1520 -170 0 1 {name=l97 lab=SAEB}
C {lab_pin.sym} 1520 -200 0 1 {name=l98 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MNLINE l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l99 lab=SAEB}
C {lab_pin.sym} 1280 0 0 0 {name=l100 lab=LINE}
C {lab_pin.sym} 1320 30 0 1 {name=l101 lab=NSEN}
C {lab_pin.sym} 1320 0 0 1 {name=l102 lab=VSS}
T {LINE is the late input, so it sits next to the output} 1340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=MNSEN l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 1 {name=l103 lab=NSEN}
C {lab_pin.sym} 1280 200 0 0 {name=l104 lab=SEN}
C {lab_pin.sym} 1320 230 0 1 {name=l105 lab=VSS}
C {lab_pin.sym} 1320 200 0 1 {name=l106 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -200 0 0 {name=MPSAE l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 1780 -200 0 0 {name=l108 lab=SAEB}
C {lab_pin.sym} 1820 -170 0 1 {name=l109 lab=SAE}
C {lab_pin.sym} 1820 -200 0 1 {name=l110 lab=VDD}
T {SAE carries 16 tails and output latches, the phase control and the wire, about 80 fF. The SAE edge is most of the window at code 0, so the PMOS is 8 um} 1840 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MNSAE l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l111 lab=SAE}
C {lab_pin.sym} 1780 0 0 0 {name=l112 lab=SAEB}
C {lab_pin.sym} 1820 30 0 1 {name=l113 lab=VSS}
C {lab_pin.sym} 1820 0 0 1 {name=l114 lab=VSS}
T {under a third of the pmos. SAE falls while precharge waits on it, so its edge is not critical} 1840 40 0 0 0.2 0.2 {}
T {ISOLATION ENABLE} 1800 300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 400 0 0 {name=MPISO l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=l131 lab=VDD}
C {lab_pin.sym} 1780 400 0 0 {name=l132 lab=SAEB}
C {lab_pin.sym} 1820 430 0 1 {name=l133 lab=ISO}
C {lab_pin.sym} 1820 400 0 1 {name=l134 lab=VDD}
T {ISO = SAE OR reset, one stage from SAEB beside the SAE driver, so the isolation devices turn off with the tails. ISO carries the 32 isolation gates and the wire, about 70 fF, so the PMOS is as wide as SAE's} 1840 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 400 0 0 {name=MPISORST l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 370 0 1 {name=l135 lab=VDD}
C {lab_pin.sym} 2080 400 0 0 {name=l136 lab=RST_N}
C {lab_pin.sym} 2120 430 0 1 {name=l137 lab=ISO}
C {lab_pin.sym} 2120 400 0 1 {name=l138 lab=VDD}
T {holds the isolation off in reset, so the bitlines float and no sense amplifier holds one up into the cells. Slow is fine} 2140 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=MNISO l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 1 {name=l139 lab=ISO}
C {lab_pin.sym} 1780 600 0 0 {name=l140 lab=SAEB}
C {lab_pin.sym} 1820 630 0 1 {name=l141 lab=NISO}
C {lab_pin.sym} 1820 600 0 1 {name=l142 lab=VSS}
T {two in series, each wider than MNSAE. ISO falls with SAE while precharge waits on SAE, so its edge is not critical either} 1840 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 800 0 0 {name=MNISORST l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 770 0 1 {name=l143 lab=NISO}
C {lab_pin.sym} 1780 800 0 0 {name=l144 lab=RST_N}
C {lab_pin.sym} 1820 830 0 1 {name=l145 lab=VSS}
C {lab_pin.sym} 1820 800 0 1 {name=l146 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -200 0 0 {name=MPCUT l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -230 0 1 {name=l123 lab=VDD}
C {lab_pin.sym} 2180 -200 0 0 {name=l124 lab=SAEB}
C {lab_pin.sym} 2220 -170 0 1 {name=l125 lab=CUT}
C {lab_pin.sym} 2220 -200 0 1 {name=l126 lab=VDD}
T {CUT starts the wordline cut from SAEB, so it does not wait for the SAE driver and its 100 fF. Its only load is the phase control's cut latch, whose set device is wide, so this inverter is twice the size of a minimum one} 2240 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 0 0 0 {name=MNCUT l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 1 {name=l127 lab=CUT}
C {lab_pin.sym} 2180 0 0 0 {name=l128 lab=SAEB}
C {lab_pin.sym} 2220 30 0 1 {name=l129 lab=VSS}
C {lab_pin.sym} 2220 0 0 1 {name=l130 lab=VSS}
