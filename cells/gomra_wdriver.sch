v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 -400 0 0 {name=p1 lab=BL}
C {iopin.sym} -500 -370 0 0 {name=p2 lab=BLB}
C {ipin.sym} -500 -340 0 0 {name=p3 lab=D}
C {ipin.sym} -500 -310 0 0 {name=p4 lab=WDE}
C {iopin.sym} -500 -280 0 0 {name=p5 lab=VDD}
C {iopin.sym} -500 -250 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -250 0 0 {name=MPINV l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -280 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -250 0 0 {name=l2 lab=D}
C {lab_pin.sym} 20 -220 0 1 {name=l3 lab=DB}
C {lab_pin.sym} 20 -250 0 1 {name=l4 lab=VDD}
T {local inverter: drives one stack gate, settles long before WDE} 40 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -150 0 0 {name=MNINV l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l5 lab=DB}
C {lab_pin.sym} -20 -150 0 0 {name=l6 lab=D}
C {lab_pin.sym} 20 -120 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -150 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 0 0 0 {name=MNBLW l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -30 0 1 {name=l9 lab=BL}
C {lab_pin.sym} -220 0 0 0 {name=l10 lab=WDE}
C {lab_pin.sym} -180 30 0 1 {name=l11 lab=NBL}
C {lab_pin.sym} -180 0 0 1 {name=l12 lab=VSS}
T {enable next to the bitline, so an idle driver adds one junction} -460 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 100 0 0 {name=MNBLD l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 70 0 1 {name=l13 lab=NBL}
C {lab_pin.sym} -220 100 0 0 {name=l14 lab=DB}
C {lab_pin.sym} -180 130 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} -180 100 0 1 {name=l16 lab=VSS}
T {stack: 30 fF below 0.1 V against an open cell in 0.46 ns at sf_1v08_m40 and 0.52 ns at ss_1v08_m40, about half the 1 ns budget} -460 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MNBLBW l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l17 lab=BLB}
C {lab_pin.sym} 180 0 0 0 {name=l18 lab=WDE}
C {lab_pin.sym} 220 30 0 1 {name=l19 lab=NBLB}
C {lab_pin.sym} 220 0 0 1 {name=l20 lab=VSS}
T {as MNBLW} 240 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MNBLBD l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l21 lab=NBLB}
C {lab_pin.sym} 180 100 0 0 {name=l22 lab=D}
C {lab_pin.sym} 220 130 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 220 100 0 1 {name=l24 lab=VSS}
T {as MNBLD} 240 80 0 0 0.2 0.2 {}
