v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 -300 0 0 {name=p1 lab=BL}
C {iopin.sym} -500 -330 0 0 {name=p2 lab=BLB}
C {ipin.sym} -500 -360 0 0 {name=p3 lab=WL}
C {iopin.sym} -500 -390 0 0 {name=p4 lab=VDDAR}
C {iopin.sym} -500 -420 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -100 0 0 {name=MPUQ l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -130 0 1 {name=l1 lab=VDDAR}
C {lab_pin.sym} -220 -100 0 0 {name=l2 lab=QB}
C {lab_pin.sym} -180 -70 0 1 {name=l3 lab=Q}
C {lab_pin.sym} -180 -100 0 1 {name=l4 lab=VDDAR}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 100 0 0 {name=MPDQ l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 70 0 1 {name=l5 lab=Q}
C {lab_pin.sym} -220 100 0 0 {name=l6 lab=QB}
C {lab_pin.sym} -180 130 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -180 100 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 0 0 0 {name=MACQ l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -30 0 1 {name=l9 lab=BL}
C {lab_pin.sym} -420 0 0 0 {name=l10 lab=WL}
C {lab_pin.sym} -380 30 0 1 {name=l11 lab=Q}
C {lab_pin.sym} -380 0 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=MPUQB l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=l13 lab=VDDAR}
C {lab_pin.sym} 180 -100 0 0 {name=l14 lab=Q}
C {lab_pin.sym} 220 -70 0 1 {name=l15 lab=QB}
C {lab_pin.sym} 220 -100 0 1 {name=l16 lab=VDDAR}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MPDQB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l17 lab=QB}
C {lab_pin.sym} 180 100 0 0 {name=l18 lab=Q}
C {lab_pin.sym} 220 130 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 220 100 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MACQB l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l21 lab=BLB}
C {lab_pin.sym} 380 0 0 0 {name=l22 lab=WL}
C {lab_pin.sym} 420 30 0 1 {name=l23 lab=QB}
C {lab_pin.sym} 420 0 0 1 {name=l24 lab=VSS}
T {pull-up: L 0.5 as the access device, so PR is 1 and V_Q stays near 110 mV in a write at sf_1v08_m40. Long pmos also leak less} -160 -140 0 0 0.2 0.2 {}
T {pull-down: smallest width whose read rise meets VTn/2 at ff and fs by the lecture equation (model/sizing.py --choose)} -160 120 0 0 0.2 0.2 {}
T {access: L 0.5 halves the read current to about 30 uA at tt, so the bitline falls slowly enough for a trimmed sense window and a bounded swing. It leaks 5.5 nA at ff 85 C from a bitline at VDD, so the bitlines float in reset} -520 50 0 0 0.2 0.2 {}
T {pull-up: as MPUQ} 240 -140 0 0 0.2 0.2 {}
T {pull-down: as MPDQ} 240 120 0 0 0.2 0.2 {}
T {access: as MACQ} 440 50 0 0 0.2 0.2 {}
