v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -500 0 0 {name=p1 lab=BL}
C {iopin.sym} -600 -470 0 0 {name=p2 lab=BLB}
C {ipin.sym} -600 -440 0 0 {name=p3 lab=SAE}
C {ipin.sym} -600 -260 0 0 {name=p9 lab=ISO}
C {ipin.sym} -600 -410 0 0 {name=p4 lab=PCHB}
C {opin.sym} -600 -380 0 0 {name=p5 lab=SO}
C {opin.sym} -600 -350 0 0 {name=p6 lab=SOB}
C {iopin.sym} -600 -320 0 0 {name=p7 lab=VDD}
C {iopin.sym} -600 -290 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 100 0 0 {name=MNSO l=0.25u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 70 0 1 {name=l1 lab=SO}
C {lab_pin.sym} -220 100 0 0 {name=l2 lab=SOB}
C {lab_pin.sym} -180 130 0 1 {name=l3 lab=TAIL}
C {lab_pin.sym} -180 100 0 1 {name=l4 lab=VSS}
T {W1.2 L0.25: the gate area (0.30 um2) sets the pair's Vt mismatch, about 10 mV across the pair from 3.9 mV um over sqrt(W L), against 15 mV allowed. Each SO carries the other side's gate and swings full rail every read, so a larger pair costs read energy} -160 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MNSOB l=0.25u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l5 lab=SOB}
C {lab_pin.sym} 180 100 0 0 {name=l6 lab=SO}
C {lab_pin.sym} 220 130 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} 220 100 0 1 {name=l8 lab=VSS}
T {as MNSO, the pair is placed common-centroid} 240 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -100 0 0 {name=MPSO l=0.25u w=0.72u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -130 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} -220 -100 0 0 {name=l10 lab=SOB}
C {lab_pin.sym} -180 -70 0 1 {name=l11 lab=SO}
C {lab_pin.sym} -180 -100 0 1 {name=l12 lab=VDD}
T {W0.72 L0.25: 0.18 um2, PMOS mismatch (2.2 mV um) weighs less than the NMOS pair's. W/L near 3 pulls the high side back from the common-mode dip quickly enough for the slow corner} -160 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=MPSOB l=0.25u w=0.72u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 180 -100 0 0 {name=l14 lab=SO}
C {lab_pin.sym} 220 -70 0 1 {name=l15 lab=SOB}
C {lab_pin.sym} 220 -100 0 1 {name=l16 lab=VDD}
T {as MPSO} 240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MNSE l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l17 lab=TAIL}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=SAE}
C {lab_pin.sym} 20 330 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l20 lab=VSS}
T {W1.0: near the pair's width, so it does not limit gm at the start of regeneration. Sixteen of these load SAE, so it is no wider} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -100 0 0 {name=MPISO l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 -130 0 1 {name=l21 lab=BL}
C {lab_pin.sym} -520 -100 0 0 {name=l22 lab=ISO}
C {lab_pin.sym} -480 -70 0 1 {name=l23 lab=SO}
C {lab_pin.sym} -480 -100 0 1 {name=l24 lab=VDD}
T {W1.2: isolation, passes the bitline split to SO while ISO is low and cuts the bitline load when ISO rises with SAE. SO trails BL by its on-resistance times the drawn sense node (about 24 fF of wire), which at W0.6 cost a third of the split at SAE. ISO is also high in reset, so the latch cannot hold a bitline up into the cells that store 0 on its side} -560 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -100 0 0 {name=MPISOB l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -130 0 1 {name=l25 lab=BLB}
C {lab_pin.sym} 480 -100 0 0 {name=l26 lab=ISO}
C {lab_pin.sym} 520 -70 0 1 {name=l27 lab=SOB}
C {lab_pin.sym} 520 -100 0 1 {name=l28 lab=VDD}
T {as MPISO} 540 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -350 0 0 {name=MPPSO l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -380 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} -220 -350 0 0 {name=l30 lab=PCHB}
C {lab_pin.sym} -180 -320 0 1 {name=l31 lab=SO}
C {lab_pin.sym} -180 -350 0 1 {name=l32 lab=VDD}
T {W0.15: precharges SO to VDD between reads. Minimum, because SO is small and is also restored from the bitline through the isolation device} -160 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -350 0 0 {name=MPPSOB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -380 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 180 -350 0 0 {name=l34 lab=PCHB}
C {lab_pin.sym} 220 -320 0 1 {name=l35 lab=SOB}
C {lab_pin.sym} 220 -350 0 1 {name=l36 lab=VDD}
T {as MPPSO} 240 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -500 0 0 {name=MPEQ l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -530 0 1 {name=l37 lab=SO}
C {lab_pin.sym} -20 -500 0 0 {name=l38 lab=PCHB}
C {lab_pin.sym} 20 -470 0 1 {name=l39 lab=SOB}
C {lab_pin.sym} 20 -500 0 1 {name=l40 lab=VDD}
T {W0.15: equalizes SO and SOB during precharge so the latch starts balanced, minimum like the precharge devices} 40 -460 0 0 0.2 0.2 {}
