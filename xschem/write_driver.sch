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
T {a PMOS keeper tried here fought the falling line while the far cell read the other line down, so there is none} -20 75 0 0 0.2 0.2 {}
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
