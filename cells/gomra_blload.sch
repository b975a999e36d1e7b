v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=BL}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=BLB}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 0 0 0 {name=MNCBL l=2.0u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -30 0 1 {name=l1 lab=VSS}
C {lab_pin.sym} -220 0 0 0 {name=l2 lab=BL}
C {lab_pin.sym} -180 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} -180 0 0 1 {name=l4 lab=VSS}
T {gate capacitor, about 27 fF in inversion. Sixteen cells give a bitline of only 11 fF, which falls 2.7 mV/ps at tt, faster than the replica window can be cut and trimmed. With this load the bitline falls near 0.8 mV/ps at tt and 1.0 at ff. The bitline stays above 0.6 V in a read, so the channel stays inverted and the load stays near linear} -340 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MNCBLB l=2.0u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=BLB}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=VSS}
T {as MNCBL} 240 60 0 0 0.2 0.2 {}
