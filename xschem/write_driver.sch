v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 1 {name=p1 lab=BL}
C {iopin.sym} -400 -250 0 1 {name=p2 lab=BLB}
C {ipin.sym} -400 -200 0 0 {name=p3 lab=DW}
C {ipin.sym} -400 -150 0 0 {name=p4 lab=DWB}
C {ipin.sym} -400 -100 0 0 {name=p5 lab=WEP}
C {iopin.sym} -400 -50 0 1 {name=p6 lab=VDD}
C {iopin.sym} -400 0 0 1 {name=p7 lab=VSS}

T {data pull-downs, each data rail on the opposite line} -20 -130 0 0 0.3 0.3 {}
T {0.8u each, the whole DW and DWB budget. DWB high pulls BL and writes a 0} -20 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -50 0 0 {name=MDBL l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -80 0 1 {name=l1 lab=BL}
C {lab_pin.sym} -20 -50 0 0 {name=l2 lab=DWB}
C {lab_pin.sym} 20 -20 0 1 {name=l3 lab=FOOT}
C {lab_pin.sym} 20 -50 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -50 0 0 {name=MDBLB l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -80 0 1 {name=l5 lab=BLB}
C {lab_pin.sym} 280 -50 0 0 {name=l6 lab=DW}
C {lab_pin.sym} 320 -20 0 1 {name=l7 lab=FOOT}
C {lab_pin.sym} 320 -50 0 1 {name=l8 lab=VSS}

T {shared foot} -20 120 0 0 0.3 0.3 {}
T {1.2u, the whole WEP budget in one device, because only one data device conducts. With WEP low both lines see only leakage} -20 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MFOOT l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l9 lab=FOOT}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=WEP}
C {lab_pin.sym} 20 230 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l12 lab=VSS}

T {cross-coupled restore, enabled only inside WEP} 500 -130 0 0 0.3 0.3 {}
T {both lines start precharged, so neither PMOS conducts until one line falls; then the other is held at VDD against the far cell pulling it down} 500 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -50 0 0 {name=MXBL l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -80 0 1 {name=l13 lab=CROSS}
C {lab_pin.sym} 580 -50 0 0 {name=l14 lab=BLB}
C {lab_pin.sym} 620 -20 0 1 {name=l15 lab=BL}
C {lab_pin.sym} 620 -50 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -50 0 0 {name=MXBLB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -80 0 1 {name=l17 lab=CROSS}
C {lab_pin.sym} 780 -50 0 0 {name=l18 lab=BL}
C {lab_pin.sym} 820 -20 0 1 {name=l19 lab=BLB}
C {lab_pin.sym} 820 -50 0 1 {name=l20 lab=VDD}
T {minimum width: restores the high line and barely slows the pull-down} 600 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 150 0 0 {name=MXEN l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 120 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 680 150 0 0 {name=l22 lab=WEP_B}
C {lab_pin.sym} 720 180 0 1 {name=l23 lab=CROSS}
C {lab_pin.sym} 720 150 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 250 0 0 {name=MWEPP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 220 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 480 250 0 0 {name=l26 lab=WEP}
C {lab_pin.sym} 520 280 0 1 {name=l27 lab=WEP_B}
C {lab_pin.sym} 520 250 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 350 0 0 {name=MWEPN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 320 0 1 {name=l29 lab=WEP_B}
C {lab_pin.sym} 480 350 0 0 {name=l30 lab=WEP}
C {lab_pin.sym} 520 380 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 520 350 0 1 {name=l32 lab=VSS}
T {local WEP inverter, 0.15u of extra WEP load} 500 400 0 0 0.2 0.2 {}
