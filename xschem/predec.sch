v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=A1}
C {ipin.sym} -400 -350 0 0 {name=p2 lab=A0}
C {ipin.sym} -400 -300 0 0 {name=p3 lab=EN}
C {opin.sym} -250 -400 0 0 {name=p4 lab=Y3}
C {opin.sym} -250 -350 0 0 {name=p5 lab=Y2}
C {opin.sym} -250 -300 0 0 {name=p6 lab=Y1}
C {opin.sym} -250 -250 0 0 {name=p7 lab=Y0}
C {iopin.sym} -400 -200 0 1 {name=p8 lab=VDD}
C {iopin.sym} -400 -150 0 1 {name=p9 lab=VSS}

T {address complements} -20 -220 0 0 0.3 0.3 {}
T {0.8/0.4 for two NAND3 inputs each} -20 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=A1}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=A1B}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=A1B}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=A1}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=M3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 180 -100 0 0 {name=l10 lab=A0}
C {lab_pin.sym} 220 -70 0 1 {name=l11 lab=A0B}
C {lab_pin.sym} 220 -100 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=M4 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l13 lab=A0B}
C {lab_pin.sym} 180 100 0 0 {name=l14 lab=A0}
C {lab_pin.sym} 220 130 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 220 100 0 1 {name=l16 lab=VSS}

T {Y3 = EN A1 A0} 480 -220 0 0 0.3 0.3 {}
T {EN is at the top of the stack because it arrives last} 480 -190 0 0 0.2 0.2 {}
T {1.5u stack for about 100 ps from ACT to S} 690 230 0 0 0.2 0.2 {}
T {0.4u pull-ups only end the select} 480 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -100 0 0 {name=M5 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -130 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 480 -100 0 0 {name=l18 lab=EN}
C {lab_pin.sym} 520 -70 0 1 {name=l19 lab=Y3B}
C {lab_pin.sym} 520 -100 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 -100 0 0 {name=M6 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 670 -130 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 630 -100 0 0 {name=l22 lab=A1}
C {lab_pin.sym} 670 -70 0 1 {name=l23 lab=Y3B}
C {lab_pin.sym} 670 -100 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=M7 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 780 -100 0 0 {name=l26 lab=A0}
C {lab_pin.sym} 820 -70 0 1 {name=l27 lab=Y3B}
C {lab_pin.sym} 820 -100 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 50 0 0 {name=M8 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 670 20 0 1 {name=l29 lab=Y3B}
C {lab_pin.sym} 630 50 0 0 {name=l30 lab=EN}
C {lab_pin.sym} 670 80 0 1 {name=l31 lab=Y3_MID}
C {lab_pin.sym} 670 50 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 150 0 0 {name=M9 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 670 120 0 1 {name=l33 lab=Y3_MID}
C {lab_pin.sym} 630 150 0 0 {name=l34 lab=A1}
C {lab_pin.sym} 670 180 0 1 {name=l35 lab=Y3_LOW}
C {lab_pin.sym} 670 150 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 250 0 0 {name=M10 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 670 220 0 1 {name=l37 lab=Y3_LOW}
C {lab_pin.sym} 630 250 0 0 {name=l38 lab=A0}
C {lab_pin.sym} 670 280 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 670 250 0 1 {name=l40 lab=VSS}
T {3.0/1.0 for one SEL, four wl_driver inputs and 10 fF} 940 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -100 0 0 {name=M11 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 980 -100 0 0 {name=l42 lab=Y3B}
C {lab_pin.sym} 1020 -70 0 1 {name=l43 lab=Y3}
C {lab_pin.sym} 1020 -100 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=M12 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=l45 lab=Y3}
C {lab_pin.sym} 980 100 0 0 {name=l46 lab=Y3B}
C {lab_pin.sym} 1020 130 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1020 100 0 1 {name=l48 lab=VSS}

T {Y2 = EN A1 A0B} 1180 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=M13 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 1180 -100 0 0 {name=l50 lab=EN}
C {lab_pin.sym} 1220 -70 0 1 {name=l51 lab=Y2B}
C {lab_pin.sym} 1220 -100 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 -100 0 0 {name=M14 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 -130 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 1330 -100 0 0 {name=l54 lab=A1}
C {lab_pin.sym} 1370 -70 0 1 {name=l55 lab=Y2B}
C {lab_pin.sym} 1370 -100 0 1 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -100 0 0 {name=M15 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -130 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 1480 -100 0 0 {name=l58 lab=A0B}
C {lab_pin.sym} 1520 -70 0 1 {name=l59 lab=Y2B}
C {lab_pin.sym} 1520 -100 0 1 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 50 0 0 {name=M16 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 20 0 1 {name=l61 lab=Y2B}
C {lab_pin.sym} 1330 50 0 0 {name=l62 lab=EN}
C {lab_pin.sym} 1370 80 0 1 {name=l63 lab=Y2_MID}
C {lab_pin.sym} 1370 50 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 150 0 0 {name=M17 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 120 0 1 {name=l65 lab=Y2_MID}
C {lab_pin.sym} 1330 150 0 0 {name=l66 lab=A1}
C {lab_pin.sym} 1370 180 0 1 {name=l67 lab=Y2_LOW}
C {lab_pin.sym} 1370 150 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 250 0 0 {name=M18 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 220 0 1 {name=l69 lab=Y2_LOW}
C {lab_pin.sym} 1330 250 0 0 {name=l70 lab=A0B}
C {lab_pin.sym} 1370 280 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1370 250 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -100 0 0 {name=M19 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -130 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 1680 -100 0 0 {name=l74 lab=Y2B}
C {lab_pin.sym} 1720 -70 0 1 {name=l75 lab=Y2}
C {lab_pin.sym} 1720 -100 0 1 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 100 0 0 {name=M20 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 70 0 1 {name=l77 lab=Y2}
C {lab_pin.sym} 1680 100 0 0 {name=l78 lab=Y2B}
C {lab_pin.sym} 1720 130 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1720 100 0 1 {name=l80 lab=VSS}

T {Y1 = EN A1B A0} 1880 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -100 0 0 {name=M21 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -130 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 1880 -100 0 0 {name=l82 lab=EN}
C {lab_pin.sym} 1920 -70 0 1 {name=l83 lab=Y1B}
C {lab_pin.sym} 1920 -100 0 1 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2050 -100 0 0 {name=M22 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2070 -130 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 2030 -100 0 0 {name=l86 lab=A1B}
C {lab_pin.sym} 2070 -70 0 1 {name=l87 lab=Y1B}
C {lab_pin.sym} 2070 -100 0 1 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -100 0 0 {name=M23 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -130 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 2180 -100 0 0 {name=l90 lab=A0}
C {lab_pin.sym} 2220 -70 0 1 {name=l91 lab=Y1B}
C {lab_pin.sym} 2220 -100 0 1 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2050 50 0 0 {name=M24 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2070 20 0 1 {name=l93 lab=Y1B}
C {lab_pin.sym} 2030 50 0 0 {name=l94 lab=EN}
C {lab_pin.sym} 2070 80 0 1 {name=l95 lab=Y1_MID}
C {lab_pin.sym} 2070 50 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2050 150 0 0 {name=M25 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2070 120 0 1 {name=l97 lab=Y1_MID}
C {lab_pin.sym} 2030 150 0 0 {name=l98 lab=A1B}
C {lab_pin.sym} 2070 180 0 1 {name=l99 lab=Y1_LOW}
C {lab_pin.sym} 2070 150 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2050 250 0 0 {name=M26 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2070 220 0 1 {name=l101 lab=Y1_LOW}
C {lab_pin.sym} 2030 250 0 0 {name=l102 lab=A0}
C {lab_pin.sym} 2070 280 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 2070 250 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -100 0 0 {name=M27 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -130 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 2380 -100 0 0 {name=l106 lab=Y1B}
C {lab_pin.sym} 2420 -70 0 1 {name=l107 lab=Y1}
C {lab_pin.sym} 2420 -100 0 1 {name=l108 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 100 0 0 {name=M28 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 70 0 1 {name=l109 lab=Y1}
C {lab_pin.sym} 2380 100 0 0 {name=l110 lab=Y1B}
C {lab_pin.sym} 2420 130 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 2420 100 0 1 {name=l112 lab=VSS}

T {Y0 = EN A1B A0B} 2580 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -100 0 0 {name=M29 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -130 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 2580 -100 0 0 {name=l114 lab=EN}
C {lab_pin.sym} 2620 -70 0 1 {name=l115 lab=Y0B}
C {lab_pin.sym} 2620 -100 0 1 {name=l116 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2750 -100 0 0 {name=M30 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2770 -130 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} 2730 -100 0 0 {name=l118 lab=A1B}
C {lab_pin.sym} 2770 -70 0 1 {name=l119 lab=Y0B}
C {lab_pin.sym} 2770 -100 0 1 {name=l120 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -100 0 0 {name=M31 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 -130 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 2880 -100 0 0 {name=l122 lab=A0B}
C {lab_pin.sym} 2920 -70 0 1 {name=l123 lab=Y0B}
C {lab_pin.sym} 2920 -100 0 1 {name=l124 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2750 50 0 0 {name=M32 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2770 20 0 1 {name=l125 lab=Y0B}
C {lab_pin.sym} 2730 50 0 0 {name=l126 lab=EN}
C {lab_pin.sym} 2770 80 0 1 {name=l127 lab=Y0_MID}
C {lab_pin.sym} 2770 50 0 1 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2750 150 0 0 {name=M33 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2770 120 0 1 {name=l129 lab=Y0_MID}
C {lab_pin.sym} 2730 150 0 0 {name=l130 lab=A1B}
C {lab_pin.sym} 2770 180 0 1 {name=l131 lab=Y0_LOW}
C {lab_pin.sym} 2770 150 0 1 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2750 250 0 0 {name=M34 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2770 220 0 1 {name=l133 lab=Y0_LOW}
C {lab_pin.sym} 2730 250 0 0 {name=l134 lab=A0B}
C {lab_pin.sym} 2770 280 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 2770 250 0 1 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -100 0 0 {name=M35 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 -130 0 1 {name=l137 lab=VDD}
C {lab_pin.sym} 3080 -100 0 0 {name=l138 lab=Y0B}
C {lab_pin.sym} 3120 -70 0 1 {name=l139 lab=Y0}
C {lab_pin.sym} 3120 -100 0 1 {name=l140 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 100 0 0 {name=M36 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 70 0 1 {name=l141 lab=Y0}
C {lab_pin.sym} 3080 100 0 0 {name=l142 lab=Y0B}
C {lab_pin.sym} 3120 130 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 3120 100 0 1 {name=l144 lab=VSS}
