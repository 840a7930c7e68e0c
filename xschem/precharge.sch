v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 1 {name=p1 lab=BL}
C {iopin.sym} -400 -250 0 1 {name=p2 lab=BLB}
C {ipin.sym} -400 -200 0 0 {name=p3 lab=PCH_B}
C {iopin.sym} -400 -150 0 1 {name=p4 lab=VDD}

T {line pull-ups} -20 -150 0 0 0.3 0.3 {}
T {0.6u brings a line written to 0 V back to 95 % of VDD in 0.65 ns at ss -40 C, well inside the 10 ns cycle, with less gate on PCH_B} -20 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPBL l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PCH_B}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=BL}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MPBLB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=PCH_B}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=BLB}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VDD}

T {equalizer} 580 -150 0 0 0.3 0.3 {}
T {0.3u shares the written line's charge first. The three gates put 1.5u on PCH_B} 580 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPEQ l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=BL}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=PCH_B}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=BLB}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=VDD}
