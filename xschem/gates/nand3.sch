v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -100 0 0 {name=p1 lab=A}
C {ipin.sym} -200 -60 0 0 {name=p2 lab=B}
C {ipin.sym} -200 -20 0 0 {name=p3 lab=C}
C {opin.sym} 200 -100 0 0 {name=p4 lab=Y}
C {iopin.sym} 200 -60 0 0 {name=p5 lab=VDD}
C {iopin.sym} 200 -20 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=\{wp\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=Y}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 0 0 0 {name=M2 l=0.13u w=\{wp\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 130 0 0 0 {name=l6 lab=B}
C {lab_pin.sym} 170 30 0 1 {name=l7 lab=Y}
C {lab_pin.sym} 170 0 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M3 l=0.13u w=\{wp\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 280 0 0 0 {name=l10 lab=C}
C {lab_pin.sym} 320 30 0 1 {name=l11 lab=Y}
C {lab_pin.sym} 320 0 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M4 l=0.13u w=\{wn\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l13 lab=Y}
C {lab_pin.sym} -20 100 0 0 {name=l14 lab=A}
C {lab_pin.sym} 20 130 0 1 {name=l15 lab=upper}
C {lab_pin.sym} 20 100 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M5 l=0.13u w=\{wn\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=upper}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=B}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=lower}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M6 l=0.13u w=\{wn\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l21 lab=lower}
C {lab_pin.sym} -20 300 0 0 {name=l22 lab=C}
C {lab_pin.sym} 20 330 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l24 lab=VSS}
