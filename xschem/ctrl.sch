v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1400 -1400 0 0 {name=p1 lab=CLK}
C {ipin.sym} -1400 -1380 0 0 {name=p2 lab=CE}
C {ipin.sym} -1400 -1360 0 0 {name=p3 lab=WE}
C {ipin.sym} -1400 -1340 0 0 {name=p4 lab=A3}
C {ipin.sym} -1400 -1320 0 0 {name=p5 lab=A2}
C {ipin.sym} -1400 -1300 0 0 {name=p6 lab=A1}
C {ipin.sym} -1400 -1280 0 0 {name=p7 lab=A0}
C {ipin.sym} -1400 -1260 0 0 {name=p8 lab=D15}
C {ipin.sym} -1400 -1240 0 0 {name=p9 lab=D14}
C {ipin.sym} -1400 -1220 0 0 {name=p10 lab=D13}
C {ipin.sym} -1400 -1200 0 0 {name=p11 lab=D12}
C {ipin.sym} -1400 -1180 0 0 {name=p12 lab=D11}
C {ipin.sym} -1400 -1160 0 0 {name=p13 lab=D10}
C {ipin.sym} -1400 -1140 0 0 {name=p14 lab=D9}
C {ipin.sym} -1400 -1120 0 0 {name=p15 lab=D8}
C {ipin.sym} -1400 -1100 0 0 {name=p16 lab=D7}
C {ipin.sym} -1400 -1080 0 0 {name=p17 lab=D6}
C {ipin.sym} -1400 -1060 0 0 {name=p18 lab=D5}
C {ipin.sym} -1400 -1040 0 0 {name=p19 lab=D4}
C {ipin.sym} -1400 -1020 0 0 {name=p20 lab=D3}
C {ipin.sym} -1400 -1000 0 0 {name=p21 lab=D2}
C {ipin.sym} -1400 -980 0 0 {name=p22 lab=D1}
C {ipin.sym} -1400 -960 0 0 {name=p23 lab=D0}
C {opin.sym} -1200 -1400 0 0 {name=p24 lab=a_q3}
C {opin.sym} -1200 -1380 0 0 {name=p25 lab=a_q2}
C {opin.sym} -1200 -1360 0 0 {name=p26 lab=a_q1}
C {opin.sym} -1200 -1340 0 0 {name=p27 lab=a_q0}
C {opin.sym} -1200 -1320 0 0 {name=p28 lab=ACT}
C {opin.sym} -1200 -1300 0 0 {name=p29 lab=PCH_B}
C {opin.sym} -1200 -1280 0 0 {name=p30 lab=WLEN}
C {opin.sym} -1200 -1260 0 0 {name=p31 lab=SAE}
C {opin.sym} -1200 -1240 0 0 {name=p32 lab=WEP}
C {opin.sym} -1200 -1220 0 0 {name=p33 lab=DW15}
C {opin.sym} -1200 -1200 0 0 {name=p34 lab=DW14}
C {opin.sym} -1200 -1180 0 0 {name=p35 lab=DW13}
C {opin.sym} -1200 -1160 0 0 {name=p36 lab=DW12}
C {opin.sym} -1200 -1140 0 0 {name=p37 lab=DW11}
C {opin.sym} -1200 -1120 0 0 {name=p38 lab=DW10}
C {opin.sym} -1200 -1100 0 0 {name=p39 lab=DW9}
C {opin.sym} -1200 -1080 0 0 {name=p40 lab=DW8}
C {opin.sym} -1200 -1060 0 0 {name=p41 lab=DW7}
C {opin.sym} -1200 -1040 0 0 {name=p42 lab=DW6}
C {opin.sym} -1200 -1020 0 0 {name=p43 lab=DW5}
C {opin.sym} -1200 -1000 0 0 {name=p44 lab=DW4}
C {opin.sym} -1200 -980 0 0 {name=p45 lab=DW3}
C {opin.sym} -1200 -960 0 0 {name=p46 lab=DW2}
C {opin.sym} -1200 -940 0 0 {name=p47 lab=DW1}
C {opin.sym} -1200 -920 0 0 {name=p48 lab=DW0}
C {opin.sym} -1000 -1400 0 0 {name=p49 lab=DWB15}
C {opin.sym} -1000 -1380 0 0 {name=p50 lab=DWB14}
C {opin.sym} -1000 -1360 0 0 {name=p51 lab=DWB13}
C {opin.sym} -1000 -1340 0 0 {name=p52 lab=DWB12}
C {opin.sym} -1000 -1320 0 0 {name=p53 lab=DWB11}
C {opin.sym} -1000 -1300 0 0 {name=p54 lab=DWB10}
C {opin.sym} -1000 -1280 0 0 {name=p55 lab=DWB9}
C {opin.sym} -1000 -1260 0 0 {name=p56 lab=DWB8}
C {opin.sym} -1000 -1240 0 0 {name=p57 lab=DWB7}
C {opin.sym} -1000 -1220 0 0 {name=p58 lab=DWB6}
C {opin.sym} -1000 -1200 0 0 {name=p59 lab=DWB5}
C {opin.sym} -1000 -1180 0 0 {name=p60 lab=DWB4}
C {opin.sym} -1000 -1160 0 0 {name=p61 lab=DWB3}
C {opin.sym} -1000 -1140 0 0 {name=p62 lab=DWB2}
C {opin.sym} -1000 -1120 0 0 {name=p63 lab=DWB1}
C {opin.sym} -1000 -1100 0 0 {name=p64 lab=DWB0}
C {iopin.sym} -1000 -1060 0 0 {name=p65 lab=VDD}
C {iopin.sym} -1000 -1040 0 0 {name=p66 lab=VSS}
T {clock gate} -1400 -800 0 0 0.3 0.3 {}
T {armed is set only while CLK and ACT are both low, so a CLK rise during an access or a runt pulse never opens G} -1400 -770 0 0 0.2 0.2 {}
C {gates/inverter.sym} -1300 -650 0 0 {name=xclk wn=0.3u wp=0.45u l=0.13u}
T {min inverter: drives two gate loads} -1340 -605 0 0 0.15 0.15 {}
C {lab_pin.sym} -1340 -650 0 0 {name=l1 lab=CLK}
C {lab_pin.sym} -1260 -650 0 1 {name=l2 lab=clk_b}
C {lab_pin.sym} -1300 -690 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} -1300 -610 0 0 {name=l4 lab=VSS}
C {gates/nand2.sym} -1150 -650 0 0 {name=xarm_set wn=0.4u wp=0.45u}
T {small NAND: local lockout logic} -1190 -605 0 0 0.15 0.15 {}
C {lab_pin.sym} -1190 -660 0 0 {name=l5 lab=clk_b}
C {lab_pin.sym} -1190 -640 0 0 {name=l6 lab=run_b}
C {lab_pin.sym} -1110 -650 0 1 {name=l7 lab=set_b}
C {lab_pin.sym} -1150 -690 0 0 {name=l8 lab=VDD}
C {lab_pin.sym} -1150 -610 0 0 {name=l9 lab=VSS}
C {gates/nand2.sym} -1000 -650 0 0 {name=xarm_a wn=0.4u wp=0.45u}
T {small NAND: armed latch} -1040 -605 0 0 0.15 0.15 {}
C {lab_pin.sym} -1040 -660 0 0 {name=l10 lab=set_b}
C {lab_pin.sym} -1040 -640 0 0 {name=l11 lab=armed_b}
C {lab_pin.sym} -960 -650 0 1 {name=l12 lab=armed}
C {lab_pin.sym} -1000 -690 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} -1000 -610 0 0 {name=l14 lab=VSS}
C {gates/nand2.sym} -850 -650 0 0 {name=xarm_b wn=0.4u wp=0.45u}
T {small NAND: armed latch} -890 -605 0 0 0.15 0.15 {}
C {lab_pin.sym} -890 -660 0 0 {name=l15 lab=rst_b}
C {lab_pin.sym} -890 -640 0 0 {name=l16 lab=armed}
C {lab_pin.sym} -810 -650 0 1 {name=l17 lab=armed_b}
C {lab_pin.sym} -850 -690 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} -850 -610 0 0 {name=l19 lab=VSS}
C {gates/nand2.sym} -700 -650 0 0 {name=xgate wn=0.6u wp=0.6u}
T {0.6/0.6: drives the two G buffers} -740 -605 0 0 0.15 0.15 {}
C {lab_pin.sym} -740 -660 0 0 {name=l20 lab=CLK}
C {lab_pin.sym} -740 -640 0 0 {name=l21 lab=armed}
C {lab_pin.sym} -660 -650 0 1 {name=l22 lab=g_b}
C {lab_pin.sym} -700 -690 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} -700 -610 0 0 {name=l24 lab=VSS}
C {gates/inverter.sym} -550 -650 0 0 {name=xg wn=1u wp=1.5u l=0.13u}
T {1/1.5: G fans out to 21 latches} -590 -605 0 0 0.15 0.15 {}
C {lab_pin.sym} -590 -650 0 0 {name=l25 lab=g_b}
C {lab_pin.sym} -510 -650 0 1 {name=l26 lab=G}
C {lab_pin.sym} -550 -690 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} -550 -610 0 0 {name=l28 lab=VSS}
T {21 latch gates} -440 -690 0 0 0.2 0.2 {}
C {gates/inverter.sym} -400 -650 0 0 {name=xgb wn=1u wp=1.5u l=0.13u}
T {1/1.5: G_B fans out to 21 latches} -440 -605 0 0 0.15 0.15 {}
C {lab_pin.sym} -440 -650 0 0 {name=l29 lab=G}
C {lab_pin.sym} -360 -650 0 1 {name=l30 lab=GB}
C {lab_pin.sym} -400 -690 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} -400 -610 0 0 {name=l32 lab=VSS}
T {capture pulse width} -1400 -550 0 0 0.3 0.3 {}
C {gates/inverter.sym} -1300 -450 0 0 {name=xpw1 wn=0.3u wp=0.45u l=0.13u}
T {min, L 0.13: one gate delay sets the pulse} -1340 -405 0 0 0.15 0.15 {}
C {lab_pin.sym} -1340 -450 0 0 {name=l33 lab=G}
C {lab_pin.sym} -1260 -450 0 1 {name=l34 lab=pw1}
C {lab_pin.sym} -1300 -490 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} -1300 -410 0 0 {name=l36 lab=VSS}
C {gates/inverter.sym} -1150 -450 0 0 {name=xpw2 wn=0.3u wp=0.45u l=0.13u}
T {min: pulse width} -1190 -405 0 0 0.15 0.15 {}
C {lab_pin.sym} -1190 -450 0 0 {name=l37 lab=pw1}
C {lab_pin.sym} -1110 -450 0 1 {name=l38 lab=pw2}
C {lab_pin.sym} -1150 -490 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} -1150 -410 0 0 {name=l40 lab=VSS}
C {gates/inverter.sym} -1000 -450 0 0 {name=xpw3 wn=0.3u wp=0.45u l=0.13u}
T {min: pulse width} -1040 -405 0 0 0.15 0.15 {}
C {lab_pin.sym} -1040 -450 0 0 {name=l41 lab=pw2}
C {lab_pin.sym} -960 -450 0 1 {name=l42 lab=rst_b}
C {lab_pin.sym} -1000 -490 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} -1000 -410 0 0 {name=l44 lab=VSS}
T {access latch} -1400 -350 0 0 0.3 0.3 {}
T {run is set straight from CLK, and ACT waits for armed_b, which rises only as the capture pulse that loads the address latches ends, so the predecoders never decode the last address} -1400 -320 0 0 0.2 0.2 {}
C {gates/inverter.sym} -1300 -250 0 0 {name=xce1 wn=0.3u wp=0.45u l=0.13u}
T {min: CE buffer} -1340 -205 0 0 0.15 0.15 {}
C {lab_pin.sym} -1340 -250 0 0 {name=l45 lab=CE}
C {lab_pin.sym} -1260 -250 0 1 {name=l46 lab=ce_b}
C {lab_pin.sym} -1300 -290 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} -1300 -210 0 0 {name=l48 lab=VSS}
C {gates/inverter.sym} -1150 -250 0 0 {name=xce2 wn=0.3u wp=0.45u l=0.13u}
T {min: CE buffer} -1190 -205 0 0 0.15 0.15 {}
C {lab_pin.sym} -1190 -250 0 0 {name=l49 lab=ce_b}
C {lab_pin.sym} -1110 -250 0 1 {name=l50 lab=ce_buf}
C {lab_pin.sym} -1150 -290 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} -1150 -210 0 0 {name=l52 lab=VSS}
C {gates/nand3.sym} -1000 -250 0 0 {name=xrun_set wn=0.5u wp=0.45u}
T {NAND3 wn 0.5: stacked pull-down kept as fast as a NAND2} -1040 -205 0 0 0.15 0.15 {}
C {lab_pin.sym} -1040 -270 0 0 {name=l53 lab=CLK}
C {lab_pin.sym} -1040 -250 0 0 {name=l54 lab=armed}
C {lab_pin.sym} -1040 -230 0 0 {name=l55 lab=ce_buf}
C {lab_pin.sym} -960 -250 0 1 {name=l56 lab=run_set_b}
C {lab_pin.sym} -1000 -290 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} -1000 -210 0 0 {name=l58 lab=VSS}
C {gates/nand2.sym} -850 -250 0 0 {name=xrun_a wn=0.4u wp=0.45u}
T {small NAND: run latch} -890 -205 0 0 0.15 0.15 {}
C {lab_pin.sym} -890 -260 0 0 {name=l59 lab=run_set_b}
C {lab_pin.sym} -890 -240 0 0 {name=l60 lab=run_nb}
C {lab_pin.sym} -810 -250 0 1 {name=l61 lab=run}
C {lab_pin.sym} -850 -290 0 0 {name=l62 lab=VDD}
C {lab_pin.sym} -850 -210 0 0 {name=l63 lab=VSS}
C {gates/nand2.sym} -700 -250 0 0 {name=xrun_b wn=0.4u wp=0.45u}
T {small NAND: run latch} -740 -205 0 0 0.15 0.15 {}
C {lab_pin.sym} -740 -260 0 0 {name=l64 lab=done_b}
C {lab_pin.sym} -740 -240 0 0 {name=l65 lab=run}
C {lab_pin.sym} -660 -250 0 1 {name=l66 lab=run_nb}
C {lab_pin.sym} -700 -290 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} -700 -210 0 0 {name=l68 lab=VSS}
C {gates/inverter.sym} -550 -250 0 0 {name=xrun_inv wn=0.8u wp=1.2u l=0.13u}
T {0.8/1.2: lockout, busy and enable} -590 -205 0 0 0.15 0.15 {}
C {lab_pin.sym} -590 -250 0 0 {name=l69 lab=run}
C {lab_pin.sym} -510 -250 0 1 {name=l70 lab=run_b}
C {lab_pin.sym} -550 -290 0 0 {name=l71 lab=VDD}
C {lab_pin.sym} -550 -210 0 0 {name=l72 lab=VSS}
T {predecoders} -440 -290 0 0 0.2 0.2 {}
C {gates/inverter.sym} -400 -250 0 0 {name=xact wn=3u wp=4.5u l=0.13u}
T {3/4.5: ACT drives four segctl gates and its wire} -440 -205 0 0 0.15 0.15 {}
C {lab_pin.sym} -440 -250 0 0 {name=l73 lab=en_b}
C {lab_pin.sym} -360 -250 0 1 {name=l74 lab=ACT}
C {lab_pin.sym} -400 -290 0 0 {name=l75 lab=VDD}
C {lab_pin.sym} -400 -210 0 0 {name=l76 lab=VSS}
T {wake delay, replica, windows} -250 -290 0 0 0.2 0.2 {}
C {gates/inverter.sym} -250 -250 0 0 {name=xbusy wn=1u wp=1.5u l=0.13u}
T {1/1.5: the self-timed chain starts here} -290 -205 0 0 0.15 0.15 {}
C {lab_pin.sym} -290 -250 0 0 {name=l1000 lab=run_b}
C {lab_pin.sym} -210 -250 0 1 {name=l1001 lab=busy}
C {lab_pin.sym} -250 -290 0 0 {name=l1002 lab=VDD}
C {lab_pin.sym} -250 -210 0 0 {name=l1003 lab=VSS}
C {gates/nand2.sym} -100 -250 0 0 {name=xen wn=0.6u wp=0.6u}
T {0.6/0.6: enable gate} -140 -205 0 0 0.15 0.15 {}
C {lab_pin.sym} -140 -260 0 0 {name=l1100 lab=busy}
C {lab_pin.sym} -140 -240 0 0 {name=l1101 lab=armed_b}
C {lab_pin.sym} -60 -250 0 1 {name=l1102 lab=en_b}
C {lab_pin.sym} -100 -290 0 0 {name=l1103 lab=VDD}
C {lab_pin.sym} -100 -210 0 0 {name=l1104 lab=VSS}
T {input latches} -1400 -150 0 0 0.3 0.3 {}
T {pulse latches, transparent for the capture pulse only} -1400 -120 0 0 0.2 0.2 {}
C {gates/pulse_latch.sym} -1250 0 0 0 {name=xaddr[3:0] wn=0.8u wp=1.2u}
T {0.8/1.2: address bits drive both predecoders} -1290 45 0 0 0.15 0.15 {}
C {lab_pin.sym} -1300 -20 0 0 {name=l77 lab=A3,A2,A1,A0}
C {lab_pin.sym} -1300 10 0 0 {name=l78 lab=G}
C {lab_pin.sym} -1300 30 0 0 {name=l79 lab=GB}
C {lab_pin.sym} -1200 -20 0 1 {name=l80 lab=a_q3,a_q2,a_q1,a_q0}
C {lab_pin.sym} -1200 10 0 1 {name=l81 lab=a_n3,a_n2,a_n1,a_n0}
C {lab_pin.sym} -1250 -50 0 0 {name=l82 lab=VDD}
C {lab_pin.sym} -1250 60 0 0 {name=l83 lab=VSS}
C {gates/pulse_latch.sym} -1000 0 0 0 {name=xwrite wn=0.3u wp=0.45u}
T {min: WE drives one gate} -1040 45 0 0 0.15 0.15 {}
C {lab_pin.sym} -1050 -20 0 0 {name=l84 lab=WE}
C {lab_pin.sym} -1050 10 0 0 {name=l85 lab=G}
C {lab_pin.sym} -1050 30 0 0 {name=l86 lab=GB}
C {lab_pin.sym} -950 -20 0 1 {name=l87 lab=we_q}
C {lab_pin.sym} -950 10 0 1 {name=l88 lab=we_b}
C {lab_pin.sym} -1000 -50 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} -1000 60 0 0 {name=l90 lab=VSS}
C {gates/pulse_latch.sym} -750 0 0 0 {name=xdata[15:0] wn=0.3u wp=0.45u}
T {min: each bit drives one write driver} -790 45 0 0 0.15 0.15 {}
C {lab_pin.sym} -800 -20 0 0 {name=l91 lab=D15,D14,D13,D12,D11,D10,D9,D8,D7,D6,D5,D4,D3,D2,D1,D0}
C {lab_pin.sym} -800 10 0 0 {name=l92 lab=G}
C {lab_pin.sym} -800 30 0 0 {name=l93 lab=GB}
C {lab_pin.sym} -700 -20 0 1 {name=l94 lab=DW15,DW14,DW13,DW12,DW11,DW10,DW9,DW8,DW7,DW6,DW5,DW4,DW3,DW2,DW1,DW0}
C {lab_pin.sym} -700 10 0 1 {name=l95 lab=DWB15,DWB14,DWB13,DWB12,DWB11,DWB10,DWB9,DWB8,DWB7,DWB6,DWB5,DWB4,DWB3,DWB2,DWB1,DWB0}
C {lab_pin.sym} -750 -50 0 0 {name=l96 lab=VDD}
C {lab_pin.sym} -750 60 0 0 {name=l97 lab=VSS}
T {wake delay} -1400 150 0 0 0.3 0.3 {}
T {long gates set the time the header has to lift the segment rail before WLEN; the far segment carries about 250 fF of extracted wire} -1400 180 0 0 0.2 0.2 {}
C {gates/inverter.sym} -1300 250 0 0 {name=xwake1 wn=0.15u wp=0.22u l=0.37u}
T {L 0.37 at the least width: the long gate sets the delay, and width would only add charge} -1340 295 0 0 0.15 0.15 {}
C {lab_pin.sym} -1340 250 0 0 {name=l1600 lab=busy}
C {lab_pin.sym} -1260 250 0 1 {name=l1601 lab=k1}
C {lab_pin.sym} -1300 210 0 0 {name=l1602 lab=VDD}
C {lab_pin.sym} -1300 290 0 0 {name=l1603 lab=VSS}
C {gates/inverter.sym} -1150 250 0 0 {name=xwake2 wn=0.15u wp=0.22u l=0.37u}
T {L 0.37: wake delay} -1190 295 0 0 0.15 0.15 {}
C {lab_pin.sym} -1190 250 0 0 {name=l1604 lab=k1}
C {lab_pin.sym} -1110 250 0 1 {name=l1605 lab=k2}
C {lab_pin.sym} -1150 210 0 0 {name=l1606 lab=VDD}
C {lab_pin.sym} -1150 290 0 0 {name=l1607 lab=VSS}
C {gates/inverter.sym} -1000 250 0 0 {name=xwake3 wn=0.15u wp=0.22u l=0.37u}
T {L 0.37: wake delay} -1040 295 0 0 0.15 0.15 {}
C {lab_pin.sym} -1040 250 0 0 {name=l1608 lab=k2}
C {lab_pin.sym} -960 250 0 1 {name=l1609 lab=k3}
C {lab_pin.sym} -1000 210 0 0 {name=l1610 lab=VDD}
C {lab_pin.sym} -1000 290 0 0 {name=l1611 lab=VSS}
C {gates/inverter.sym} -850 250 0 0 {name=xwake4 wn=0.15u wp=0.22u l=0.37u}
T {L 0.37: wake delay} -890 295 0 0 0.15 0.15 {}
C {lab_pin.sym} -890 250 0 0 {name=l1612 lab=k3}
C {lab_pin.sym} -810 250 0 1 {name=l1613 lab=k4}
C {lab_pin.sym} -850 210 0 0 {name=l1614 lab=VDD}
C {lab_pin.sym} -850 290 0 0 {name=l1615 lab=VSS}
C {gates/inverter.sym} -700 250 0 0 {name=xwake5 wn=0.15u wp=0.22u l=0.37u}
T {L 0.37: wake delay} -740 295 0 0 0.15 0.15 {}
C {lab_pin.sym} -740 250 0 0 {name=l1616 lab=k4}
C {lab_pin.sym} -660 250 0 1 {name=l1617 lab=k5}
C {lab_pin.sym} -700 210 0 0 {name=l1618 lab=VDD}
C {lab_pin.sym} -700 290 0 0 {name=l1619 lab=VSS}
C {gates/inverter.sym} -550 250 0 0 {name=xwake6 wn=0.15u wp=0.22u l=0.37u}
T {L 0.37: wake delay} -590 295 0 0 0.15 0.15 {}
C {lab_pin.sym} -590 250 0 0 {name=l1620 lab=k5}
C {lab_pin.sym} -510 250 0 1 {name=l1621 lab=k6}
C {lab_pin.sym} -550 210 0 0 {name=l1622 lab=VDD}
C {lab_pin.sym} -550 290 0 0 {name=l1623 lab=VSS}
C {gates/inverter.sym} -400 250 0 0 {name=xwake7 wn=0.15u wp=0.22u l=0.37u}
T {L 0.37: wake delay} -440 295 0 0 0.15 0.15 {}
C {lab_pin.sym} -440 250 0 0 {name=l1624 lab=k6}
C {lab_pin.sym} -360 250 0 1 {name=l1625 lab=k7}
C {lab_pin.sym} -400 210 0 0 {name=l1626 lab=VDD}
C {lab_pin.sym} -400 290 0 0 {name=l1627 lab=VSS}
C {gates/inverter.sym} -250 250 0 0 {name=xwake8 wn=0.3u wp=0.45u l=0.35u}
T {L 0.35, full width: also drives the WEP gate} -290 295 0 0 0.15 0.15 {}
C {lab_pin.sym} -290 250 0 0 {name=l1628 lab=k7}
C {lab_pin.sym} -210 250 0 1 {name=l1629 lab=k8}
C {lab_pin.sym} -250 210 0 0 {name=l1630 lab=VDD}
C {lab_pin.sym} -250 290 0 0 {name=l1631 lab=VSS}
C {gates/inverter.sym} -100 250 0 0 {name=xwake9 wn=0.15u wp=0.22u l=0.37u}
T {L 0.37: wake delay} -140 295 0 0 0.15 0.15 {}
C {lab_pin.sym} -140 250 0 0 {name=l1632 lab=k8}
C {lab_pin.sym} -60 250 0 1 {name=l1633 lab=k9}
C {lab_pin.sym} -100 210 0 0 {name=l1634 lab=VDD}
C {lab_pin.sym} -100 290 0 0 {name=l1635 lab=VSS}
C {gates/inverter.sym} 50 250 0 0 {name=xwake10 wn=0.3u wp=0.45u l=0.35u}
T {L 0.35, full width: drives the replica and WLEN gates} 10 295 0 0 0.15 0.15 {}
C {lab_pin.sym} 10 250 0 0 {name=l1636 lab=k9}
C {lab_pin.sym} 90 250 0 1 {name=l1637 lab=run_d1}
C {lab_pin.sym} 50 210 0 0 {name=l1638 lab=VDD}
C {lab_pin.sym} 50 290 0 0 {name=l1639 lab=VSS}
T {replica stage} -1400 350 0 0 0.3 0.3 {}
T {cell-sized stacks discharge a small load from the end of the wake delay, so this stage of the SAE chain follows the cell current at the skewed corners} -1400 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1300 450 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.5/0.13: refills the replica node between accesses} -1340 495 0 0 0.15 0.15 {}
C {lab_pin.sym} -1280 420 0 1 {name=l122 lab=VDD}
C {lab_pin.sym} -1320 450 0 0 {name=l123 lab=busy}
C {lab_pin.sym} -1280 480 0 1 {name=l124 lab=rbl}
C {lab_pin.sym} -1280 450 0 1 {name=l125 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -1150 450 0 0 {name=M2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {PG of the cell, 0.15/0.13: replica current follows the cell} -1190 495 0 0 0.15 0.15 {}
C {lab_pin.sym} -1130 420 0 1 {name=l126 lab=rbl}
C {lab_pin.sym} -1170 450 0 0 {name=l127 lab=run_d1}
C {lab_pin.sym} -1130 480 0 1 {name=l128 lab=r1}
C {lab_pin.sym} -1130 450 0 1 {name=l129 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -1150 550 0 0 {name=M3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {PD of the cell, 0.6/0.13, gated by busy so the node refills as soon as the cycle ends} -1190 595 0 0 0.15 0.15 {}
C {lab_pin.sym} -1130 520 0 1 {name=l130 lab=r1}
C {lab_pin.sym} -1170 550 0 0 {name=l131 lab=busy}
C {lab_pin.sym} -1130 580 0 1 {name=l132 lab=VSS}
C {lab_pin.sym} -1130 550 0 1 {name=l133 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 450 0 0 {name=M4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {second cell stack: doubles the read current so a small MIM sets the time} -1040 495 0 0 0.15 0.15 {}
C {lab_pin.sym} -980 420 0 1 {name=l134 lab=rbl}
C {lab_pin.sym} -1020 450 0 0 {name=l135 lab=run_d1}
C {lab_pin.sym} -980 480 0 1 {name=l136 lab=r2}
C {lab_pin.sym} -980 450 0 1 {name=l137 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 550 0 0 {name=M5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {PD of the cell, 0.6/0.13, on for reads only} -1040 595 0 0 0.15 0.15 {}
C {lab_pin.sym} -980 520 0 1 {name=l138 lab=r2}
C {lab_pin.sym} -1020 550 0 0 {name=l139 lab=read_en}
C {lab_pin.sym} -980 580 0 1 {name=l140 lab=VSS}
C {lab_pin.sym} -980 550 0 1 {name=l141 lab=VSS}
C {gates/nor2.sym} -250 640 0 0 {name=xread wn=0.3u wp=0.6u}
T {min NOR2: the second stack is off while a write is captured} -290 685 0 0 0.15 0.15 {}
C {lab_pin.sym} -290 630 0 0 {name=l2000 lab=run_b}
C {lab_pin.sym} -290 650 0 0 {name=l2001 lab=we_q}
C {lab_pin.sym} -210 640 0 1 {name=l2002 lab=read_en}
C {lab_pin.sym} -250 600 0 0 {name=l2003 lab=VDD}
C {lab_pin.sym} -250 680 0 0 {name=l2004 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -850 500 0 0 {name=C1 model=cap_cmim w=2u l=3.6u m=1 spiceprefix=X}
T {2 x 3.6 um MIM: about 190 mV on the extracted bitlines at SAE at ss} -890 545 0 0 0.15 0.15 {}
C {lab_pin.sym} -850 470 0 0 {name=l142 lab=rbl}
C {lab_pin.sym} -850 530 0 0 {name=l143 lab=VSS}
T {write replica load} -400 380 0 0 0.2 0.2 {}
T {a write switches a second MIM onto the replica node and turns the second stack off, so the wordline and WEP stay open long enough for the far cell to flip while the write MIM stays small} -400 405 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -350 460 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.5/0.13: refills the write load within a gate delay of busy falling, so back-to-back writes see all of it} -390 505 0 0 0.15 0.15 {}
C {lab_pin.sym} -330 430 0 1 {name=l1300 lab=VDD}
C {lab_pin.sym} -370 460 0 0 {name=l1301 lab=busy}
C {lab_pin.sym} -330 490 0 1 {name=l1302 lab=rc}
C {lab_pin.sym} -330 460 0 1 {name=l1303 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 460 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1/0.13: write load switch, a PMOS passes the full precharge} -240 505 0 0 0.15 0.15 {}
C {lab_pin.sym} -180 430 0 1 {name=l1304 lab=rbl}
C {lab_pin.sym} -220 460 0 0 {name=l1305 lab=we_b}
C {lab_pin.sym} -180 490 0 1 {name=l1306 lab=rc}
C {lab_pin.sym} -180 460 0 1 {name=l1307 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} -50 510 0 0 {name=C2 model=cap_cmim w=2u l=3u m=1 spiceprefix=X}
T {2 x 3 um MIM: with one stack, the write window of the two-stack 2 x 20 um load at tt} -90 555 0 0 0.15 0.15 {}
C {lab_pin.sym} -50 480 0 0 {name=l1308 lab=rc}
C {lab_pin.sym} -50 540 0 0 {name=l1309 lab=VSS}
C {gates/inverter.sym} -700 500 0 0 {name=xrep wn=0.3u wp=0.45u l=0.13u}
T {min: senses the replica node} -740 545 0 0 0.15 0.15 {}
C {lab_pin.sym} -740 500 0 0 {name=l144 lab=rbl}
C {lab_pin.sym} -660 500 0 1 {name=l145 lab=rep}
C {lab_pin.sym} -700 460 0 0 {name=l146 lab=VDD}
C {lab_pin.sym} -700 540 0 0 {name=l147 lab=VSS}
C {gates/inverter.sym} -550 500 0 0 {name=xrep_b wn=0.3u wp=0.45u l=0.13u}
T {min: replica done} -590 545 0 0 0.15 0.15 {}
C {lab_pin.sym} -590 500 0 0 {name=l148 lab=rep}
C {lab_pin.sym} -510 500 0 1 {name=l149 lab=rep_b}
C {lab_pin.sym} -550 460 0 0 {name=l150 lab=VDD}
C {lab_pin.sym} -550 540 0 0 {name=l151 lab=VSS}
T {wordline window} -1400 650 0 0 0.3 0.3 {}
C {gates/nand3.sym} -1300 750 0 0 {name=xwlen wn=0.5u wp=0.45u}
T {NAND3 wn 0.5: window gate} -1340 795 0 0 0.15 0.15 {}
C {lab_pin.sym} -1340 730 0 0 {name=l152 lab=busy}
C {lab_pin.sym} -1340 750 0 0 {name=l153 lab=run_d1}
C {lab_pin.sym} -1340 770 0 0 {name=l154 lab=rep_b}
C {lab_pin.sym} -1260 750 0 1 {name=l155 lab=wlen_b}
C {lab_pin.sym} -1300 710 0 0 {name=l156 lab=VDD}
C {lab_pin.sym} -1300 790 0 0 {name=l157 lab=VSS}
C {gates/inverter.sym} -1150 750 0 0 {name=xwlen1 wn=0.3u wp=0.45u l=0.13u}
T {min: first of the taper} -1190 795 0 0 0.15 0.15 {}
C {lab_pin.sym} -1190 750 0 0 {name=l158 lab=wlen_b}
C {lab_pin.sym} -1110 750 0 1 {name=l159 lab=wl1}
C {lab_pin.sym} -1150 710 0 0 {name=l160 lab=VDD}
C {lab_pin.sym} -1150 790 0 0 {name=l161 lab=VSS}
C {gates/inverter.sym} -1000 750 0 0 {name=xwlen2 wn=0.5u wp=0.75u l=0.13u}
T {0.5/0.75: taper} -1040 795 0 0 0.15 0.15 {}
C {lab_pin.sym} -1040 750 0 0 {name=l162 lab=wl1}
C {lab_pin.sym} -960 750 0 1 {name=l163 lab=wl2}
C {lab_pin.sym} -1000 710 0 0 {name=l164 lab=VDD}
C {lab_pin.sym} -1000 790 0 0 {name=l165 lab=VSS}
T {16 wordline drivers} -890 710 0 0 0.2 0.2 {}
C {gates/inverter.sym} -850 750 0 0 {name=xwlen3 wn=2u wp=3u l=0.13u}
T {2/3: WLEN drives 16 wordline drivers} -890 795 0 0 0.15 0.15 {}
C {lab_pin.sym} -890 750 0 0 {name=l166 lab=wl2}
C {lab_pin.sym} -810 750 0 1 {name=l167 lab=WLEN}
C {lab_pin.sym} -850 710 0 0 {name=l168 lab=VDD}
C {lab_pin.sym} -850 790 0 0 {name=l169 lab=VSS}
T {sense enable} -1400 850 0 0 0.3 0.3 {}
C {gates/inverter.sym} -1300 950 0 0 {name=xend1 wn=0.3u wp=0.45u l=0.4u}
T {L 0.4, full width: keeps the load on the replica output} -1340 995 0 0 0.15 0.15 {}
C {lab_pin.sym} -1340 950 0 0 {name=l170 lab=rep}
C {lab_pin.sym} -1260 950 0 1 {name=l171 lab=e1}
C {lab_pin.sym} -1300 910 0 0 {name=l172 lab=VDD}
C {lab_pin.sym} -1300 990 0 0 {name=l173 lab=VSS}
C {gates/inverter.sym} -1150 950 0 0 {name=xend2 wn=0.15u wp=0.22u l=0.4u}
T {L 0.4: SAE width} -1190 995 0 0 0.15 0.15 {}
C {lab_pin.sym} -1190 950 0 0 {name=l174 lab=e1}
C {lab_pin.sym} -1110 950 0 1 {name=l175 lab=e2}
C {lab_pin.sym} -1150 910 0 0 {name=l176 lab=VDD}
C {lab_pin.sym} -1150 990 0 0 {name=l177 lab=VSS}
C {gates/inverter.sym} -1000 950 0 0 {name=xend3 wn=0.15u wp=0.22u l=0.4u}
T {L 0.4: SAE width} -1040 995 0 0 0.15 0.15 {}
C {lab_pin.sym} -1040 950 0 0 {name=l178 lab=e2}
C {lab_pin.sym} -960 950 0 1 {name=l179 lab=e3}
C {lab_pin.sym} -1000 910 0 0 {name=l180 lab=VDD}
C {lab_pin.sym} -1000 990 0 0 {name=l181 lab=VSS}
C {gates/inverter.sym} -850 950 0 0 {name=xend4 wn=0.15u wp=0.22u l=0.4u}
T {L 0.4: SAE width} -890 995 0 0 0.15 0.15 {}
C {lab_pin.sym} -890 950 0 0 {name=l182 lab=e3}
C {lab_pin.sym} -810 950 0 1 {name=l183 lab=e4}
C {lab_pin.sym} -850 910 0 0 {name=l184 lab=VDD}
C {lab_pin.sym} -850 990 0 0 {name=l185 lab=VSS}
C {gates/inverter.sym} -700 950 0 0 {name=xend5 wn=0.15u wp=0.22u l=0.4u}
T {L 0.4: SAE width} -740 995 0 0 0.15 0.15 {}
C {lab_pin.sym} -740 950 0 0 {name=l186 lab=e4}
C {lab_pin.sym} -660 950 0 1 {name=l187 lab=e5}
C {lab_pin.sym} -700 910 0 0 {name=l188 lab=VDD}
C {lab_pin.sym} -700 990 0 0 {name=l189 lab=VSS}
C {gates/inverter.sym} -550 950 0 0 {name=xend6 wn=0.15u wp=0.22u l=0.4u}
T {L 0.4: SAE held until Q settles} -590 995 0 0 0.15 0.15 {}
C {lab_pin.sym} -590 950 0 0 {name=l1200 lab=e5}
C {lab_pin.sym} -510 950 0 1 {name=l1201 lab=e6}
C {lab_pin.sym} -550 910 0 0 {name=l1202 lab=VDD}
C {lab_pin.sym} -550 990 0 0 {name=l1203 lab=VSS}
C {gates/inverter.sym} -400 950 0 0 {name=xend7 wn=0.15u wp=0.22u l=0.4u}
T {L 0.4: SAE held until Q settles} -440 995 0 0 0.15 0.15 {}
C {lab_pin.sym} -440 950 0 0 {name=l1640 lab=e6}
C {lab_pin.sym} -360 950 0 1 {name=l1641 lab=e7}
C {lab_pin.sym} -400 910 0 0 {name=l1642 lab=VDD}
C {lab_pin.sym} -400 990 0 0 {name=l1643 lab=VSS}
C {gates/inverter.sym} -250 950 0 0 {name=xend8 wn=0.3u wp=0.45u l=0.4u}
T {L 0.4, full width: drives the NAND2} -290 995 0 0 0.15 0.15 {}
C {lab_pin.sym} -290 950 0 0 {name=l1644 lab=e7}
C {lab_pin.sym} -210 950 0 1 {name=l1645 lab=e8}
C {lab_pin.sym} -250 910 0 0 {name=l1646 lab=VDD}
C {lab_pin.sym} -250 990 0 0 {name=l1647 lab=VSS}
C {gates/nand2.sym} -100 950 0 0 {name=xend9 wn=0.4u wp=0.45u}
T {NAND2: SAE width, and end_b returns as soon as rep falls} -140 995 0 0 0.15 0.15 {}
C {lab_pin.sym} -140 940 0 0 {name=l1500 lab=rep}
C {lab_pin.sym} -140 960 0 0 {name=l1501 lab=e8}
C {lab_pin.sym} -60 950 0 1 {name=l1502 lab=end_b}
C {lab_pin.sym} -100 910 0 0 {name=l1503 lab=VDD}
C {lab_pin.sym} -100 990 0 0 {name=l1504 lab=VSS}
C {gates/nand3.sym} -1300 1100 0 0 {name=xsae wn=0.5u wp=0.45u}
T {NAND3 wn 0.5: SAE window gate} -1340 1145 0 0 0.15 0.15 {}
C {lab_pin.sym} -1340 1080 0 0 {name=l190 lab=we_b}
C {lab_pin.sym} -1340 1100 0 0 {name=l191 lab=rep}
C {lab_pin.sym} -1340 1120 0 0 {name=l192 lab=end_b}
C {lab_pin.sym} -1260 1100 0 1 {name=l193 lab=sae_b}
C {lab_pin.sym} -1300 1060 0 0 {name=l194 lab=VDD}
C {lab_pin.sym} -1300 1140 0 0 {name=l195 lab=VSS}
C {gates/inverter.sym} -1150 1100 0 0 {name=xsae1 wn=0.8u wp=1.2u l=0.13u}
T {0.8/1.2: taper} -1190 1145 0 0 0.15 0.15 {}
C {lab_pin.sym} -1190 1100 0 0 {name=l196 lab=sae_b}
C {lab_pin.sym} -1110 1100 0 1 {name=l197 lab=sa1}
C {lab_pin.sym} -1150 1060 0 0 {name=l198 lab=VDD}
C {lab_pin.sym} -1150 1140 0 0 {name=l199 lab=VSS}
C {gates/inverter.sym} -1000 1100 0 0 {name=xsae2 wn=1.8u wp=2.7u l=0.13u}
T {1.8/2.7: taper} -1040 1145 0 0 0.15 0.15 {}
C {lab_pin.sym} -1040 1100 0 0 {name=l200 lab=sa1}
C {lab_pin.sym} -960 1100 0 1 {name=l201 lab=sa2}
C {lab_pin.sym} -1000 1060 0 0 {name=l202 lab=VDD}
C {lab_pin.sym} -1000 1140 0 0 {name=l203 lab=VSS}
T {16 sense amplifiers} -890 1060 0 0 0.2 0.2 {}
C {gates/inverter.sym} -850 1100 0 0 {name=xsae3 wn=6u wp=9u l=0.13u}
T {6/9: SAE drives 16 sense amplifier tails and 5 fF of wire in each column} -890 1145 0 0 0.15 0.15 {}
C {lab_pin.sym} -890 1100 0 0 {name=l204 lab=sa2}
C {lab_pin.sym} -810 1100 0 1 {name=l205 lab=SAE}
C {lab_pin.sym} -850 1060 0 0 {name=l206 lab=VDD}
C {lab_pin.sym} -850 1140 0 0 {name=l207 lab=VSS}
T {write window} -1400 1200 0 0 0.3 0.3 {}
T {WEP starts two wake stages ahead of WLEN, so the bitline is already low as the wordline opens, and it outlasts the wordline} -1400 1230 0 0 0.2 0.2 {}
C {gates/inverter.sym} -1300 1300 0 0 {name=xhold1 wn=0.3u wp=0.45u l=0.13u}
T {min: write hold after the wordline} -1340 1345 0 0 0.15 0.15 {}
C {lab_pin.sym} -1340 1300 0 0 {name=l208 lab=rep}
C {lab_pin.sym} -1260 1300 0 1 {name=l209 lab=w1}
C {lab_pin.sym} -1300 1260 0 0 {name=l210 lab=VDD}
C {lab_pin.sym} -1300 1340 0 0 {name=l211 lab=VSS}
C {gates/inverter.sym} -1150 1300 0 0 {name=xhold2 wn=0.3u wp=0.45u l=0.13u}
T {min: write hold} -1190 1345 0 0 0.15 0.15 {}
C {lab_pin.sym} -1190 1300 0 0 {name=l212 lab=w1}
C {lab_pin.sym} -1110 1300 0 1 {name=l213 lab=w2}
C {lab_pin.sym} -1150 1260 0 0 {name=l214 lab=VDD}
C {lab_pin.sym} -1150 1340 0 0 {name=l215 lab=VSS}
C {gates/inverter.sym} -1000 1300 0 0 {name=xhold3 wn=0.3u wp=0.45u l=0.13u}
T {min: write hold} -1040 1345 0 0 0.15 0.15 {}
C {lab_pin.sym} -1040 1300 0 0 {name=l216 lab=w2}
C {lab_pin.sym} -960 1300 0 1 {name=l217 lab=w3}
C {lab_pin.sym} -1000 1260 0 0 {name=l218 lab=VDD}
C {lab_pin.sym} -1000 1340 0 0 {name=l219 lab=VSS}
C {gates/inverter.sym} -850 1300 0 0 {name=xhold4 wn=0.3u wp=0.45u l=0.13u}
T {min: write hold} -890 1345 0 0 0.15 0.15 {}
C {lab_pin.sym} -890 1300 0 0 {name=l1208 lab=w3}
C {lab_pin.sym} -810 1300 0 1 {name=l1209 lab=w4}
C {lab_pin.sym} -850 1260 0 0 {name=l1210 lab=VDD}
C {lab_pin.sym} -850 1340 0 0 {name=l1211 lab=VSS}
C {gates/inverter.sym} -700 1300 0 0 {name=xhold5 wn=0.3u wp=0.45u l=0.13u}
T {min: write hold} -740 1345 0 0 0.15 0.15 {}
C {lab_pin.sym} -740 1300 0 0 {name=l1212 lab=w4}
C {lab_pin.sym} -660 1300 0 1 {name=l1213 lab=w5}
C {lab_pin.sym} -700 1260 0 0 {name=l1214 lab=VDD}
C {lab_pin.sym} -700 1340 0 0 {name=l1215 lab=VSS}
C {gates/inverter.sym} -550 1300 0 0 {name=xhold6 wn=0.3u wp=0.45u l=0.13u}
T {min: write hold} -590 1345 0 0 0.15 0.15 {}
C {lab_pin.sym} -590 1300 0 0 {name=l1400 lab=w5}
C {lab_pin.sym} -510 1300 0 1 {name=l1401 lab=w6}
C {lab_pin.sym} -550 1260 0 0 {name=l1402 lab=VDD}
C {lab_pin.sym} -550 1340 0 0 {name=l1403 lab=VSS}
C {gates/inverter.sym} -400 1300 0 0 {name=xhold7 wn=0.3u wp=0.45u l=0.13u}
T {min: write hold} -440 1345 0 0 0.15 0.15 {}
C {lab_pin.sym} -440 1300 0 0 {name=l1404 lab=w6}
C {lab_pin.sym} -360 1300 0 1 {name=l1405 lab=rep2_b}
C {lab_pin.sym} -400 1260 0 0 {name=l1406 lab=VDD}
C {lab_pin.sym} -400 1340 0 0 {name=l1407 lab=VSS}
C {gates/nand3.sym} -1300 1450 0 0 {name=xwep wn=0.5u wp=0.45u}
T {NAND3 wn 0.5: write window gate} -1340 1495 0 0 0.15 0.15 {}
C {lab_pin.sym} -1340 1430 0 0 {name=l220 lab=busy}
C {lab_pin.sym} -1340 1450 0 0 {name=l221 lab=k8}
C {lab_pin.sym} -1340 1470 0 0 {name=l222 lab=rep2_b}
C {lab_pin.sym} -1260 1450 0 1 {name=l223 lab=wep_wb}
C {lab_pin.sym} -1300 1410 0 0 {name=l224 lab=VDD}
C {lab_pin.sym} -1300 1490 0 0 {name=l225 lab=VSS}
C {gates/nor2.sym} -1150 1450 0 0 {name=xwep_n wn=0.6u wp=1.2u}
T {NOR2, wp 1.2: stacked PMOS doubled for the 1.5/2.25 stage} -1190 1495 0 0 0.15 0.15 {}
C {lab_pin.sym} -1190 1440 0 0 {name=l226 lab=wep_wb}
C {lab_pin.sym} -1190 1460 0 0 {name=l227 lab=we_b}
C {lab_pin.sym} -1110 1450 0 1 {name=l228 lab=wep_n}
C {lab_pin.sym} -1150 1410 0 0 {name=l229 lab=VDD}
C {lab_pin.sym} -1150 1490 0 0 {name=l230 lab=VSS}
C {gates/inverter.sym} -1000 1450 0 0 {name=xwep1 wn=1.5u wp=2.25u l=0.13u}
T {1.5/2.25: taper} -1040 1495 0 0 0.15 0.15 {}
C {lab_pin.sym} -1040 1450 0 0 {name=l231 lab=wep_n}
C {lab_pin.sym} -960 1450 0 1 {name=l232 lab=we1}
C {lab_pin.sym} -1000 1410 0 0 {name=l233 lab=VDD}
C {lab_pin.sym} -1000 1490 0 0 {name=l234 lab=VSS}
T {16 write drivers} -890 1410 0 0 0.2 0.2 {}
C {gates/inverter.sym} -850 1450 0 0 {name=xwep2 wn=3.5u wp=5.25u l=0.13u}
T {3.5/5.25: WEP drives 16 write driver feet and their wire} -890 1495 0 0 0.15 0.15 {}
C {lab_pin.sym} -890 1450 0 0 {name=l235 lab=we1}
C {lab_pin.sym} -810 1450 0 1 {name=l236 lab=WEP}
C {lab_pin.sym} -850 1410 0 0 {name=l237 lab=VDD}
C {lab_pin.sym} -850 1490 0 0 {name=l238 lab=VSS}
T {precharge} -1400 1550 0 0 0.3 0.3 {}
C {gates/nand2.sym} -1300 1650 0 0 {name=xpch wn=0.8u wp=0.6u}
T {0.8/0.6: drives the PCH_B driver alone, so two taper stages are saved} -1340 1695 0 0 0.15 0.15 {}
C {lab_pin.sym} -1340 1640 0 0 {name=l239 lab=busy}
C {lab_pin.sym} -1340 1660 0 0 {name=l240 lab=end_b}
C {lab_pin.sym} -1260 1650 0 1 {name=l241 lab=pch_n}
C {lab_pin.sym} -1300 1610 0 0 {name=l242 lab=VDD}
C {lab_pin.sym} -1300 1690 0 0 {name=l243 lab=VSS}
T {16 precharges} -890 1610 0 0 0.2 0.2 {}
C {gates/inverter.sym} -850 1650 0 0 {name=xpch3 wn=3u wp=4.5u l=0.13u}
T {3/4.5: PCH_B drives 16 precharge columns} -890 1695 0 0 0.15 0.15 {}
C {lab_pin.sym} -890 1650 0 0 {name=l252 lab=pch_n}
C {lab_pin.sym} -810 1650 0 1 {name=l253 lab=PCH_B}
C {lab_pin.sym} -850 1610 0 0 {name=l254 lab=VDD}
C {lab_pin.sym} -850 1690 0 0 {name=l255 lab=VSS}
T {end of cycle} -1400 1750 0 0 0.3 0.3 {}
T {the bitlines recover during this delay before ACT falls} -1400 1780 0 0 0.2 0.2 {}
C {gates/inverter.sym} -1300 1850 0 0 {name=xdone1 wn=0.3u wp=0.45u l=0.4u}
T {L 0.4: done delay after the window} -1340 1895 0 0 0.15 0.15 {}
C {lab_pin.sym} -1340 1850 0 0 {name=l256 lab=end_b}
C {lab_pin.sym} -1260 1850 0 1 {name=l257 lab=f1}
C {lab_pin.sym} -1300 1810 0 0 {name=l258 lab=VDD}
C {lab_pin.sym} -1300 1890 0 0 {name=l259 lab=VSS}
C {gates/inverter.sym} -1150 1850 0 0 {name=xdone2 wn=0.15u wp=0.22u l=0.4u}
T {L 0.4: done delay} -1190 1895 0 0 0.15 0.15 {}
C {lab_pin.sym} -1190 1850 0 0 {name=l260 lab=f1}
C {lab_pin.sym} -1110 1850 0 1 {name=l261 lab=f2}
C {lab_pin.sym} -1150 1810 0 0 {name=l262 lab=VDD}
C {lab_pin.sym} -1150 1890 0 0 {name=l263 lab=VSS}
C {gates/inverter.sym} -1000 1850 0 0 {name=xdone3 wn=0.15u wp=0.22u l=0.4u}
T {L 0.4: done delay} -1040 1895 0 0 0.15 0.15 {}
C {lab_pin.sym} -1040 1850 0 0 {name=l264 lab=f2}
C {lab_pin.sym} -960 1850 0 1 {name=l265 lab=f3}
C {lab_pin.sym} -1000 1810 0 0 {name=l266 lab=VDD}
C {lab_pin.sym} -1000 1890 0 0 {name=l267 lab=VSS}
C {gates/nand2.sym} -850 1850 0 0 {name=xdone4 wn=0.4u wp=0.45u}
T {NAND2: done delay, and done_b returns one gate after end_b} -890 1895 0 0 0.15 0.15 {}
C {lab_pin.sym} -890 1840 0 0 {name=l1505 lab=f1}
C {lab_pin.sym} -890 1860 0 0 {name=l1506 lab=f3}
C {lab_pin.sym} -810 1850 0 1 {name=l1507 lab=done_b}
C {lab_pin.sym} -850 1810 0 0 {name=l1508 lab=VDD}
C {lab_pin.sym} -850 1890 0 0 {name=l1509 lab=VSS}
