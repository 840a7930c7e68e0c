v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 1 {name=p1 lab=BL}
C {iopin.sym} -400 -250 0 1 {name=p2 lab=BLB}
C {ipin.sym} -400 -200 0 0 {name=p3 lab=WL}
C {iopin.sym} -400 -150 0 1 {name=p4 lab=VVDD}
C {iopin.sym} -400 -100 0 1 {name=p5 lab=VDDA}
C {iopin.sym} -400 -50 0 1 {name=p6 lab=VSS}

T {Q side} -20 -250 0 0 0.3 0.3 {}
T {pull-up at minimum so the write driver wins through the pass gate} -20 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MPUL l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=VVDD}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=QB}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=Q}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=VDDA}
T {0.60/0.13: four times the pass gate, for the read SNM at a 90 % rail} -20 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MPDL l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=Q}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=QB}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=VSS}
T {0.15/0.13: a longer gate leaks more from the bitline in this kit} -320 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 100 0 0 {name=MPGL l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 70 0 1 {name=l9 lab=BL}
C {lab_pin.sym} -220 100 0 0 {name=l10 lab=WL}
C {lab_pin.sym} -180 130 0 1 {name=l11 lab=Q}
C {lab_pin.sym} -180 100 0 1 {name=l12 lab=VSS}

T {QB side, a mirror of the Q side} 300 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=MPUR l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l13 lab=VVDD}
C {lab_pin.sym} 280 -100 0 0 {name=l14 lab=Q}
C {lab_pin.sym} 320 -70 0 1 {name=l15 lab=QB}
C {lab_pin.sym} 320 -100 0 1 {name=l16 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MPDR l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l17 lab=QB}
C {lab_pin.sym} 280 100 0 0 {name=l18 lab=Q}
C {lab_pin.sym} 320 130 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 320 100 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=MPGR l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 70 0 1 {name=l21 lab=BLB}
C {lab_pin.sym} 480 100 0 0 {name=l22 lab=WL}
C {lab_pin.sym} 520 130 0 1 {name=l23 lab=QB}
C {lab_pin.sym} 520 100 0 1 {name=l24 lab=VSS}
