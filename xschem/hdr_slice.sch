v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -150 0 0 {name=p1 lab=HDR_B}
C {iopin.sym} -300 -100 0 1 {name=p2 lab=VVDD}
C {iopin.sym} -300 -50 0 1 {name=p3 lab=VDDA}

T {minimum 0.15/0.13 already wakes the rail in 0.2 ns at fs 85 C, and any more width adds off current in retention} -20 50 0 0 0.2 0.2 {}
T {16 slices make 2.4u of header a segment} -20 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MHDR l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=HDR_B}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VVDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDA}
