v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=BL}
C {ipin.sym} -400 -250 0 0 {name=p2 lab=BLB}
C {ipin.sym} -400 -200 0 0 {name=p3 lab=SAE}
C {opin.sym} -400 -150 0 0 {name=p4 lab=SO}
C {opin.sym} -400 -100 0 0 {name=p5 lab=SOB}
C {iopin.sym} -400 -50 0 1 {name=p6 lab=VDD}
C {iopin.sym} -400 0 0 1 {name=p7 lab=VSS}

T {output reset} -20 -650 0 0 0.3 0.3 {}
T {0.25u on each output and a 0.15u equalizer restore SO and SOB within 1.5 ns of SAE low. The input-pair drains get no reset, since its mismatch during the SAE edge set most of the extracted offset} -20 -450 0 0 0.2 0.2 {}
T {without the equalizer the offset read 7 mV off at ss after 1.5 ns of reset, from the last decision} -20 -425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -550 0 0 {name=MRSOB l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -580 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -550 0 0 {name=l2 lab=SAE}
C {lab_pin.sym} 20 -520 0 1 {name=l3 lab=SOB}
C {lab_pin.sym} 20 -550 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -550 0 0 {name=MRSO l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -580 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 280 -550 0 0 {name=l6 lab=SAE}
C {lab_pin.sym} 320 -520 0 1 {name=l7 lab=SO}
C {lab_pin.sym} 320 -550 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -550 0 0 {name=MEQO l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -580 0 1 {name=l45 lab=SO}
C {lab_pin.sym} 1180 -550 0 0 {name=l46 lab=SAE}
C {lab_pin.sym} 1220 -520 0 1 {name=l47 lab=SOB}
C {lab_pin.sym} 1220 -550 0 1 {name=l48 lab=VDD}

T {PMOS latch} -20 -380 0 0 0.3 0.3 {}
T {1.5/0.25: its offset reaches the input at about 0.4, so a modest area does} -20 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MPL l=0.25u w=1.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l18 lab=SO}
C {lab_pin.sym} 20 -270 0 1 {name=l19 lab=SOB}
C {lab_pin.sym} 20 -300 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=MPR l=0.25u w=1.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -330 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 280 -300 0 0 {name=l22 lab=SOB}
C {lab_pin.sym} 320 -270 0 1 {name=l23 lab=SO}
C {lab_pin.sym} 320 -300 0 1 {name=l24 lab=VDD}

T {NMOS latch} -20 -130 0 0 0.3 0.3 {}
T {3/0.25: its gate and drain are most of the SO and SOB load and set the energy of a read, which the 0.3 mW power limit holds down} -20 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -50 0 0 {name=MNL l=0.25u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -80 0 1 {name=l25 lab=SOB}
C {lab_pin.sym} -20 -50 0 0 {name=l26 lab=SO}
C {lab_pin.sym} 20 -20 0 1 {name=l27 lab=BL_DRAIN}
C {lab_pin.sym} 20 -50 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -50 0 0 {name=MNR l=0.25u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -80 0 1 {name=l29 lab=SO}
C {lab_pin.sym} 280 -50 0 0 {name=l30 lab=SOB}
C {lab_pin.sym} 320 -20 0 1 {name=l31 lab=BLB_DRAIN}
C {lab_pin.sym} 320 -50 0 1 {name=l32 lab=VSS}

T {input pair, IN_BL on the SOB side} -20 120 0 0 0.3 0.3 {}
T {4/0.25 for 5.5 mV of pair offset. A smaller gate would draw less charge off IN_BL and IN_BLB at SAE} -20 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MINL l=0.25u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l33 lab=BL_DRAIN}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=IN_BL}
C {lab_pin.sym} 20 230 0 1 {name=l35 lab=TAIL}
C {lab_pin.sym} 20 200 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MINR l=0.25u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l37 lab=BLB_DRAIN}
C {lab_pin.sym} 280 200 0 0 {name=l38 lab=IN_BLB}
C {lab_pin.sym} 320 230 0 1 {name=l39 lab=TAIL}
C {lab_pin.sym} 320 200 0 1 {name=l40 lab=VSS}

T {tail} 580 120 0 0 0.3 0.3 {}
T {0.6u, half the SAE budget: a weaker tail lets the pair integrate longer before the latch} 580 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MTAIL l=0.13u w=0.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l41 lab=TAIL}
C {lab_pin.sym} 580 200 0 0 {name=l42 lab=SAE}
C {lab_pin.sym} 620 230 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 620 200 0 1 {name=l44 lab=VSS}

T {end dummies of the NMOS stacks, every terminal on VSS} 880 -130 0 0 0.3 0.3 {}
T {one 2/0.25 finger above the pull-down latch and one below the input pair} 880 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -50 0 0 {name=MDUM1 l=0.25u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -80 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 880 -50 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 920 -20 0 1 {name=l52 lab=VSS}
C {lab_pin.sym} 920 -50 0 1 {name=l53 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -50 0 0 {name=MDUM2 l=0.25u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -80 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 1080 -50 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1120 -20 0 1 {name=l56 lab=VSS}
C {lab_pin.sym} 1120 -50 0 1 {name=l57 lab=VSS}

T {bitline isolation} 1580 -650 0 0 0.3 0.3 {}
T {0.6/0.13, open while SAE is high, so the pair's gate charge at the tail edge comes off IN_BL and IN_BLB rather than the bitlines} 1580 -450 0 0 0.2 0.2 {}
T {IN_BL lags BL, so at the midpoint of SAE the pair sees about half of the line's split (113 of 227 mV at tt). A 0.3u switch lags more, and a wider one loads SAE} 1580 -425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -550 0 0 {name=MISOL l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -580 0 1 {name=l60 lab=BL}
C {lab_pin.sym} 1580 -550 0 0 {name=l61 lab=SAE}
C {lab_pin.sym} 1620 -520 0 1 {name=l62 lab=IN_BL}
C {lab_pin.sym} 1620 -550 0 1 {name=l63 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -550 0 0 {name=MISOR l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -580 0 1 {name=l64 lab=BLB}
C {lab_pin.sym} 1880 -550 0 0 {name=l65 lab=SAE}
C {lab_pin.sym} 1920 -520 0 1 {name=l66 lab=IN_BLB}
C {lab_pin.sym} 1920 -550 0 1 {name=l67 lab=VDD}
