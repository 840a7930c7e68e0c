v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=SO}
C {ipin.sym} -400 -250 0 0 {name=p2 lab=SOB}
C {opin.sym} -400 -200 0 0 {name=p3 lab=Q}
C {iopin.sym} -400 -150 0 1 {name=p4 lab=VDD}
C {iopin.sym} -400 -100 0 1 {name=p5 lab=VSS}

T {input inverters} -20 -650 0 0 0.3 0.3 {}
T {SO and SOB see only these two equal inverters, whose outputs are both low while SAE is low. A latch gate on the SA outputs would load them by the state of Q and shift the offset by about 1 mV} -20 -420 0 0 0.2 0.2 {}
T {N 0.3u against P 0.45u keeps the threshold under the dip of the losing output. With P at twice N, Q moved by 111 mV at ff on a repeated read} -20 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -550 0 0 {name=MSETP l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -580 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -550 0 0 {name=l2 lab=SOB}
C {lab_pin.sym} 20 -520 0 1 {name=l3 lab=SET}
C {lab_pin.sym} 20 -550 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -450 0 0 {name=MSETN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -480 0 1 {name=l5 lab=SET}
C {lab_pin.sym} -20 -450 0 0 {name=l6 lab=SOB}
C {lab_pin.sym} 20 -420 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -450 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -550 0 0 {name=MRESETP l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -580 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 280 -550 0 0 {name=l10 lab=SO}
C {lab_pin.sym} 320 -520 0 1 {name=l11 lab=RESET}
C {lab_pin.sym} 320 -550 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -450 0 0 {name=MRESETN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -480 0 1 {name=l13 lab=RESET}
C {lab_pin.sym} 280 -450 0 0 {name=l14 lab=SO}
C {lab_pin.sym} 320 -420 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 320 -450 0 1 {name=l16 lab=VSS}

T {set inversion} 580 -650 0 0 0.3 0.3 {}
T {skewed to pull the 0.9u gate of MQP down fast} 580 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -550 0 0 {name=MSETBP l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -580 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 580 -550 0 0 {name=l18 lab=SET}
C {lab_pin.sym} 620 -520 0 1 {name=l19 lab=SET_B}
C {lab_pin.sym} 620 -550 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -450 0 0 {name=MSETBN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -480 0 1 {name=l21 lab=SET_B}
C {lab_pin.sym} 580 -450 0 0 {name=l22 lab=SET}
C {lab_pin.sym} 620 -420 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 620 -450 0 1 {name=l24 lab=VSS}

T {output stage} -20 -280 0 0 0.3 0.3 {}
T {drives the 10 fF of Q straight from SET_B and RESET. Both are off while SAE is low. 0.9/0.45 settle Q well inside the SAE window, and a wider pair only adds its own drain and gate charge} -20 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MQP l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} -20 -200 0 0 {name=l26 lab=SET_B}
C {lab_pin.sym} 20 -170 0 1 {name=l27 lab=Q}
C {lab_pin.sym} 20 -200 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -120 0 0 {name=MQN l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -150 0 1 {name=l29 lab=Q}
C {lab_pin.sym} -20 -120 0 0 {name=l30 lab=RESET}
C {lab_pin.sym} 20 -90 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 20 -120 0 1 {name=l32 lab=VSS}

T {keeper} 280 -280 0 0 0.3 0.3 {}
T {holds Q between reads. The feedback side is 0.15/0.3, weak enough for MQP and MQN to overdrive} 280 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=MKQP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 280 -200 0 0 {name=l34 lab=Q}
C {lab_pin.sym} 320 -170 0 1 {name=l35 lab=QB}
C {lab_pin.sym} 320 -200 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -120 0 0 {name=MKQN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -150 0 1 {name=l37 lab=QB}
C {lab_pin.sym} 280 -120 0 0 {name=l38 lab=Q}
C {lab_pin.sym} 320 -90 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 320 -120 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=MKFP l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 580 -200 0 0 {name=l42 lab=QB}
C {lab_pin.sym} 620 -170 0 1 {name=l43 lab=Q}
C {lab_pin.sym} 620 -200 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -120 0 0 {name=MKFN l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -150 0 1 {name=l45 lab=Q}
C {lab_pin.sym} 580 -120 0 0 {name=l46 lab=QB}
C {lab_pin.sym} 620 -90 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 620 -120 0 1 {name=l48 lab=VSS}
