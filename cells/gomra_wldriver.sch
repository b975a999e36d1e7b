v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=PA}
C {ipin.sym} -400 -370 0 0 {name=p2 lab=PB}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=WLCUT}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=VWL}
C {opin.sym} -400 -280 0 0 {name=p5 lab=WL}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -100 0 0 {name=MPA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -130 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -220 -100 0 0 {name=l2 lab=PA}
C {lab_pin.sym} -180 -70 0 1 {name=l3 lab=WLB}
C {lab_pin.sym} -180 -100 0 1 {name=l4 lab=VDD}
T {WLB rises only when the access ends} -360 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -40 -100 0 0 {name=MPB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -130 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} -60 -100 0 0 {name=l6 lab=PB}
C {lab_pin.sym} -20 -70 0 1 {name=l7 lab=WLB}
C {lab_pin.sym} -20 -100 0 1 {name=l8 lab=VDD}
T {as MPA} -20 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 100 0 0 {name=MNA l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 70 0 1 {name=l9 lab=WLB}
C {lab_pin.sym} -220 100 0 0 {name=l10 lab=PA}
C {lab_pin.sym} -180 130 0 1 {name=l11 lab=NAB}
C {lab_pin.sym} -180 100 0 1 {name=l12 lab=VSS}
T {PA is the timed predecoder line and comes last, so it sits at the output} -360 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 200 0 0 {name=MNB l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 170 0 1 {name=l13 lab=NAB}
C {lab_pin.sym} -220 200 0 0 {name=l14 lab=PB}
C {lab_pin.sym} -180 230 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} -180 200 0 1 {name=l16 lab=VSS}
T {two in series, so WLB falls in about 30 ps into the driver's 4 um of gate} -360 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=MPWL l=0.13u w=3.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=l17 lab=VWL}
C {lab_pin.sym} 180 -100 0 0 {name=l18 lab=WLB}
C {lab_pin.sym} 220 -70 0 1 {name=l19 lab=WL}
C {lab_pin.sym} 220 -100 0 1 {name=l20 lab=VDD}
T {32 access gates of 0.15/0.5 and 10 fF of wire, near 55 fF, 10-90% rise near 140 ps with the supply switch in series. Its source is the switched wordline supply} 240 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MNWL l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l21 lab=WL}
C {lab_pin.sym} 180 100 0 0 {name=l22 lab=WLB}
C {lab_pin.sym} 220 130 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 220 100 0 1 {name=l24 lab=VSS}
T {ends a write with CLK and holds idle wordlines low against bitline coupling} 240 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=MNCUT l=0.13u w=0.35u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 70 0 1 {name=l25 lab=WL}
C {lab_pin.sym} 480 100 0 0 {name=l26 lab=WLCUT}
C {lab_pin.sym} 520 130 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 520 100 0 1 {name=l28 lab=VSS}
T {holds a cut wordline at ground once the driver PMOS, its supply pulled low, lets go near 0.4 V. The supply switch does the fast part, so W0.35 is enough and keeps the WLCUT line light} 540 150 0 0 0.2 0.2 {}
