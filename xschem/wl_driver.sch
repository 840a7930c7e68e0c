v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=S}
C {ipin.sym} -400 -350 0 0 {name=p2 lab=R}
C {ipin.sym} -400 -300 0 0 {name=p3 lab=WLEN}
C {opin.sym} -250 -400 0 0 {name=p4 lab=WL}
C {iopin.sym} -400 -200 0 1 {name=p5 lab=VDD}
C {iopin.sym} -400 -150 0 1 {name=p6 lab=VSS}

T {row decode} -20 -220 0 0 0.3 0.3 {}
T {WLEN is the top of the stack because it arrives last} -20 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=WLEN}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=WLB}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 -100 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 -130 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 130 -100 0 0 {name=l6 lab=S}
C {lab_pin.sym} 170 -70 0 1 {name=l7 lab=WLB}
C {lab_pin.sym} 170 -100 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 280 -100 0 0 {name=l10 lab=R}
C {lab_pin.sym} 320 -70 0 1 {name=l11 lab=WLB}
C {lab_pin.sym} 320 -100 0 1 {name=l12 lab=VDD}
T {0.6u, the WLEN gate budget, closes the row} -20 -30 0 0 0.2 0.2 {}
T {S and R fall only after WLEN} 340 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 50 0 0 {name=M4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 20 0 1 {name=l13 lab=WLB}
C {lab_pin.sym} 130 50 0 0 {name=l14 lab=WLEN}
C {lab_pin.sym} 170 80 0 1 {name=l15 lab=WLB_MID}
C {lab_pin.sym} 170 50 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 150 0 0 {name=M5 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 120 0 1 {name=l17 lab=WLB_MID}
C {lab_pin.sym} 130 150 0 0 {name=l18 lab=S}
C {lab_pin.sym} 170 180 0 1 {name=l19 lab=WLB_LOW}
C {lab_pin.sym} 170 150 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 250 0 0 {name=M6 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 220 0 1 {name=l21 lab=WLB_LOW}
C {lab_pin.sym} 130 250 0 0 {name=l22 lab=R}
C {lab_pin.sym} 170 280 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 170 250 0 1 {name=l24 lab=VSS}
T {2.0u below the 0.6u WLEN device shortens the stack} 190 170 0 0 0.2 0.2 {}

T {wordline inverter} 480 -220 0 0 0.3 0.3 {}
T {4.0/1.6 in two fingers for 32 pass gates of 0.15/0.40 and 8 fF} 480 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -100 0 0 {name=M7 l=0.13u w=4.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -130 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 480 -100 0 0 {name=l26 lab=WLB}
C {lab_pin.sym} 520 -70 0 1 {name=l27 lab=WL}
C {lab_pin.sym} 520 -100 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=M8 l=0.13u w=1.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 70 0 1 {name=l29 lab=WL}
C {lab_pin.sym} 480 100 0 0 {name=l30 lab=WLB}
C {lab_pin.sym} 520 130 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 520 100 0 1 {name=l32 lab=VSS}
