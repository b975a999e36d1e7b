v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=WLCUT}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=VWL}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=VDD}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 0 0 0 {name=MPSW l=0.13u w=6.0u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -220 0 0 0 {name=l2 lab=WLCUT}
C {lab_pin.sym} -180 30 0 1 {name=l3 lab=VWL}
C {lab_pin.sym} -180 0 0 1 {name=l4 lab=VDD}
T {wordline supply switch, shared by the 16 drivers because one wordline is up at a time. Twice the driver PMOS, so the series drop costs a few ps of WL rise while the WLCUT line carries less gate} -340 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=MNSW l=0.13u w=4.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l5 lab=VWL}
C {lab_pin.sym} 80 0 0 0 {name=l6 lab=WLCUT}
C {lab_pin.sym} 120 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 120 0 0 1 {name=l8 lab=VSS}
T {ends a read wordline: with the switch open it pulls the supply of the selected driver to ground, so the wordline empties through the driver PMOS. The drivers' own cut devices finish the last 0.4 V} 140 60 0 0 0.2 0.2 {}
