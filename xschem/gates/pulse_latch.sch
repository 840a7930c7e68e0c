v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {transparent while G is high; the feedback is clocked so the pass gate never fights it} -200 -200 0 0 0.2 0.2 {}
C {ipin.sym} -200 -100 0 0 {name=p1 lab=D}
C {ipin.sym} -200 -60 0 0 {name=p2 lab=G}
C {ipin.sym} -200 -20 0 0 {name=p3 lab=GB}
C {opin.sym} 200 -100 0 0 {name=p4 lab=Q}
C {opin.sym} 200 -60 0 0 {name=p5 lab=QB}
C {iopin.sym} 200 -20 0 0 {name=p6 lab=VDD}
C {iopin.sym} 200 20 0 0 {name=p7 lab=VSS}
T {pass gate} -20 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l1 lab=D}
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=G}
C {lab_pin.sym} 20 130 0 1 {name=l3 lab=store}
C {lab_pin.sym} 20 100 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 100 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 70 0 1 {name=l5 lab=D}
C {lab_pin.sym} 130 100 0 0 {name=l6 lab=GB}
C {lab_pin.sym} 170 130 0 1 {name=l7 lab=store}
C {lab_pin.sym} 170 100 0 1 {name=l8 lab=VDD}
T {forward inverter} 280 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 100 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 280 100 0 0 {name=l10 lab=store}
C {lab_pin.sym} 320 130 0 1 {name=l11 lab=inverse}
C {lab_pin.sym} 320 100 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=M4 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l13 lab=inverse}
C {lab_pin.sym} 280 200 0 0 {name=l14 lab=store}
C {lab_pin.sym} 320 230 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 320 200 0 1 {name=l16 lab=VSS}
T {clocked feedback, minimum width so the pass gate overrides it at once} 430 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 100 0 0 {name=M5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 70 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 430 100 0 0 {name=l18 lab=inverse}
C {lab_pin.sym} 470 130 0 1 {name=l19 lab=pull_up}
C {lab_pin.sym} 470 100 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 200 0 0 {name=M6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 170 0 1 {name=l21 lab=pull_up}
C {lab_pin.sym} 430 200 0 0 {name=l22 lab=G}
C {lab_pin.sym} 470 230 0 1 {name=l23 lab=store}
C {lab_pin.sym} 470 200 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 300 0 0 {name=M7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 270 0 1 {name=l25 lab=store}
C {lab_pin.sym} 430 300 0 0 {name=l26 lab=GB}
C {lab_pin.sym} 470 330 0 1 {name=l27 lab=pull_down}
C {lab_pin.sym} 470 300 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 400 0 0 {name=M8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 370 0 1 {name=l29 lab=pull_down}
C {lab_pin.sym} 430 400 0 0 {name=l30 lab=inverse}
C {lab_pin.sym} 470 430 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 470 400 0 1 {name=l32 lab=VSS}
T {output buffers} 580 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 100 0 0 {name=M9 l=0.13u w=\{wp\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 580 100 0 0 {name=l34 lab=inverse}
C {lab_pin.sym} 620 130 0 1 {name=l35 lab=Q}
C {lab_pin.sym} 620 100 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M10 l=0.13u w=\{wn\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l37 lab=Q}
C {lab_pin.sym} 580 200 0 0 {name=l38 lab=inverse}
C {lab_pin.sym} 620 230 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 620 200 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 100 0 0 {name=M11 l=0.13u w=\{wp\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 70 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 730 100 0 0 {name=l42 lab=store}
C {lab_pin.sym} 770 130 0 1 {name=l43 lab=QB}
C {lab_pin.sym} 770 100 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 200 0 0 {name=M12 l=0.13u w=\{wn\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 170 0 1 {name=l45 lab=QB}
C {lab_pin.sym} 730 200 0 0 {name=l46 lab=store}
C {lab_pin.sym} 770 230 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 770 200 0 1 {name=l48 lab=VSS}
