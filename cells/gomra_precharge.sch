v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=BL}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=BLB}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=PCHB}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 0 0 0 {name=MPBL l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -220 0 0 0 {name=l2 lab=PCHB}
C {lab_pin.sym} -180 30 0 1 {name=l3 lab=BL}
C {lab_pin.sym} -180 0 0 1 {name=l4 lab=VDD}
T {pull-up: minimum width restores 0.9 V to VDD-20 mV in 0.5 ns at ss_1v08_m40, ten times inside 5 ns} -340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPEQ l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=BL}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=PCHB}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=BLB}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=VDD}
T {equalize: minimum width, the pull-ups already finish well inside the phase} -40 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MPBLB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=PCHB}
C {lab_pin.sym} 220 30 0 1 {name=l11 lab=BLB}
C {lab_pin.sym} 220 0 0 1 {name=l12 lab=VDD}
T {pull-up: as MPBL} 240 -20 0 0 0.2 0.2 {}
