v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=SEL}
C {ipin.sym} -400 -350 0 0 {name=p2 lab=AWAKE}
C {opin.sym} -250 -400 0 0 {name=p3 lab=HDR_B}
C {iopin.sym} -400 -250 0 1 {name=p4 lab=VVDD}
C {iopin.sym} -400 -200 0 1 {name=p5 lab=VRET}
C {iopin.sym} -400 -150 0 1 {name=p6 lab=VDD}
C {iopin.sym} -400 -100 0 1 {name=p7 lab=VDDA}
C {iopin.sym} -400 -50 0 1 {name=p8 lab=VSS}

T {keep-alive input} -20 -220 0 0 0.3 0.3 {}
T {the co-simulation bridge sees only this gate} -20 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=AWAKE}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=AWAKE_B}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M2 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=AWAKE_B}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=AWAKE}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=M3 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 180 -100 0 0 {name=l10 lab=AWAKE_B}
C {lab_pin.sym} 220 -70 0 1 {name=l11 lab=AWAKE_I}
C {lab_pin.sym} 220 -100 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=M4 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l13 lab=AWAKE_I}
C {lab_pin.sym} 180 100 0 0 {name=l14 lab=AWAKE_B}
C {lab_pin.sym} 220 130 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 220 100 0 1 {name=l16 lab=VSS}

T {ON_B = SEL nor AWAKE} 380 -320 0 0 0.3 0.3 {}
T {2.0u SEL pull-down carries the wake edge alone} 380 -290 0 0 0.2 0.2 {}
T {series 1.0u pull-ups act only on sleep} 440 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=M5 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 380 -200 0 0 {name=l18 lab=AWAKE_I}
C {lab_pin.sym} 420 -170 0 1 {name=l19 lab=ON_B_MID}
C {lab_pin.sym} 420 -200 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=M6 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=l21 lab=ON_B_MID}
C {lab_pin.sym} 380 -100 0 0 {name=l22 lab=SEL}
C {lab_pin.sym} 420 -70 0 1 {name=l23 lab=ON_B}
C {lab_pin.sym} 420 -100 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=M7 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l25 lab=ON_B}
C {lab_pin.sym} 380 100 0 0 {name=l26 lab=SEL}
C {lab_pin.sym} 420 130 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 420 100 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 100 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 570 70 0 1 {name=l29 lab=ON_B}
C {lab_pin.sym} 530 100 0 0 {name=l30 lab=AWAKE_I}
C {lab_pin.sym} 570 130 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 570 100 0 1 {name=l32 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 750 -100 0 0 {name=M9 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 -130 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 730 -100 0 0 {name=l34 lab=ON_B}
C {lab_pin.sym} 770 -70 0 1 {name=l35 lab=ON}
C {lab_pin.sym} 770 -100 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 100 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 70 0 1 {name=l37 lab=ON}
C {lab_pin.sym} 730 100 0 0 {name=l38 lab=ON_B}
C {lab_pin.sym} 770 130 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 770 100 0 1 {name=l40 lab=VSS}

T {RETG = ON_B nand HDR_B_SENSE} 930 -320 0 0 0.3 0.3 {}
T {1.0u pull-up holds ON behind RETG} 690 -30 0 0 0.2 0.2 {}
T {low only once HDR_B is sensed high} 930 -290 0 0 0.2 0.2 {}
T {5.0u pull-up lifts RETG before ON turns the header on} 930 -250 0 0 0.2 0.2 {}
T {0.4u stack, a slow fall is harmless} 1140 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 -100 0 0 {name=M11 l=0.13u w=5.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 970 -130 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 930 -100 0 0 {name=l42 lab=ON_B}
C {lab_pin.sym} 970 -70 0 1 {name=l43 lab=RETG}
C {lab_pin.sym} 970 -100 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -100 0 0 {name=M12 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -130 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 1080 -100 0 0 {name=l46 lab=HDR_B_SENSE}
C {lab_pin.sym} 1120 -70 0 1 {name=l47 lab=RETG}
C {lab_pin.sym} 1120 -100 0 1 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 50 0 0 {name=M13 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 20 0 1 {name=l49 lab=RETG}
C {lab_pin.sym} 1080 50 0 0 {name=l50 lab=HDR_B_SENSE}
C {lab_pin.sym} 1120 80 0 1 {name=l51 lab=RETG_MID}
C {lab_pin.sym} 1120 50 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 150 0 0 {name=M14 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 120 0 1 {name=l53 lab=RETG_MID}
C {lab_pin.sym} 1080 150 0 0 {name=l54 lab=ON_B}
C {lab_pin.sym} 1120 180 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1120 150 0 1 {name=l56 lab=VSS}

T {HDR_B = ON nand RETG} 1280 -320 0 0 0.3 0.3 {}
T {low only once RETG is high, ON on top because it arrives last} 1280 -290 0 0 0.2 0.2 {}
T {5.0u stack for the header gates and 10 fF} 1490 200 0 0 0.2 0.2 {}
T {2.0u pull-up releases the header on sleep} 1280 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -100 0 0 {name=M15 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -130 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 1280 -100 0 0 {name=l58 lab=ON}
C {lab_pin.sym} 1320 -70 0 1 {name=l59 lab=HDR_B}
C {lab_pin.sym} 1320 -100 0 1 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1450 -100 0 0 {name=M16 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1470 -130 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 1430 -100 0 0 {name=l62 lab=RETG}
C {lab_pin.sym} 1470 -70 0 1 {name=l63 lab=HDR_B}
C {lab_pin.sym} 1470 -100 0 1 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 50 0 0 {name=M17 l=0.13u w=5.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1470 20 0 1 {name=l65 lab=HDR_B}
C {lab_pin.sym} 1430 50 0 0 {name=l66 lab=ON}
C {lab_pin.sym} 1470 80 0 1 {name=l67 lab=HDR_B_MID}
C {lab_pin.sym} 1470 50 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 150 0 0 {name=M18 l=0.13u w=5.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1470 120 0 1 {name=l69 lab=HDR_B_MID}
C {lab_pin.sym} 1430 150 0 0 {name=l70 lab=RETG}
C {lab_pin.sym} 1470 180 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1470 150 0 1 {name=l72 lab=VSS}

T {retention switch} 1680 -320 0 0 0.3 0.3 {}
T {1.0/0.13 settles 150 fF within 4 ns at ss} 1680 -290 0 0 0.2 0.2 {}
T {and leaks 2.6 nA when off at ff, 85 C} 1680 -265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -100 0 0 {name=M19 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -130 0 1 {name=l73 lab=VRET}
C {lab_pin.sym} 1680 -100 0 0 {name=l74 lab=RETG}
C {lab_pin.sym} 1720 -70 0 1 {name=l75 lab=VVDD}
C {lab_pin.sym} 1720 -100 0 1 {name=l76 lab=VDDA}

T {HDR_B sense} 1880 -320 0 0 0.3 0.3 {}
T {weak pull-down trips near the top of HDR_B} 1880 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -100 0 0 {name=M20 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -130 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 1880 -100 0 0 {name=l78 lab=HDR_B}
C {lab_pin.sym} 1920 -70 0 1 {name=l79 lab=HDR_B_SENSE_B}
C {lab_pin.sym} 1920 -100 0 1 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 100 0 0 {name=M21 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 70 0 1 {name=l81 lab=HDR_B_SENSE_B}
C {lab_pin.sym} 1880 100 0 0 {name=l82 lab=HDR_B}
C {lab_pin.sym} 1920 130 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 1920 100 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -100 0 0 {name=M22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -130 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 2080 -100 0 0 {name=l86 lab=HDR_B_SENSE_B}
C {lab_pin.sym} 2120 -70 0 1 {name=l87 lab=HDR_B_SENSE}
C {lab_pin.sym} 2120 -100 0 1 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 100 0 0 {name=M23 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 70 0 1 {name=l89 lab=HDR_B_SENSE}
C {lab_pin.sym} 2080 100 0 0 {name=l90 lab=HDR_B_SENSE_B}
C {lab_pin.sym} 2120 130 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 2120 100 0 1 {name=l92 lab=VSS}
