v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {transmission-gate latch, transparent while C is high} -160 -330 0 0 0.4 0.4 {}
T {input gate at 0.30u each side keeps the data path to two gate delays} -160 -300 0 0 0.25 0.25 {}
T {keeper loop at minimum size, switched off while transparent so it never fights D} -160 -280 0 0 0.25 0.25 {}
T {output inverter at 0.50u/1.00u drives two predecode gates or a select driver} -160 -260 0 0 0.25 0.25 {}
C {ipin.sym} -400 -100 0 0 {name=p1 lab=D}
C {ipin.sym} -400 -60 0 0 {name=p2 lab=C}
C {ipin.sym} -400 -20 0 0 {name=p3 lab=CB}
C {opin.sym} 700 -100 0 0 {name=p4 lab=Q}
C {opin.sym} 700 -60 0 0 {name=p5 lab=QB}
C {iopin.sym} 700 -160 0 0 {name=p6 lab=VDD}
C {iopin.sym} 700 160 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 60 0 0 {name=MNI l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 30 0 0 {name=l1 lab=D}
C {lab_pin.sym} -220 60 0 0 {name=l2 lab=C}
C {lab_pin.sym} -180 90 0 0 {name=l3 lab=X}
C {lab_pin.sym} -180 60 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -60 0 0 {name=MPI l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -90 0 0 {name=l5 lab=D}
C {lab_pin.sym} -220 -60 0 0 {name=l6 lab=CB}
C {lab_pin.sym} -180 -30 0 0 {name=l7 lab=X}
C {lab_pin.sym} -180 -60 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MPS l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} -20 -60 0 0 {name=l10 lab=X}
C {lab_pin.sym} 20 -30 0 0 {name=l11 lab=QB}
C {lab_pin.sym} 20 -60 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MNS l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l13 lab=QB}
C {lab_pin.sym} -20 60 0 0 {name=l14 lab=X}
C {lab_pin.sym} 20 90 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 20 60 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 -60 0 0 {name=MPF l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 -90 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 130 -60 0 0 {name=l18 lab=QB}
C {lab_pin.sym} 170 -30 0 0 {name=l19 lab=F}
C {lab_pin.sym} 170 -60 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 60 0 0 {name=MNF l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 30 0 0 {name=l21 lab=F}
C {lab_pin.sym} 130 60 0 0 {name=l22 lab=QB}
C {lab_pin.sym} 170 90 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 170 60 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 60 0 0 {name=MNK l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l25 lab=F}
C {lab_pin.sym} 280 60 0 0 {name=l26 lab=CB}
C {lab_pin.sym} 320 90 0 0 {name=l27 lab=X}
C {lab_pin.sym} 320 60 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -60 0 0 {name=MPK l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -90 0 0 {name=l29 lab=F}
C {lab_pin.sym} 280 -60 0 0 {name=l30 lab=C}
C {lab_pin.sym} 320 -30 0 0 {name=l31 lab=X}
C {lab_pin.sym} 320 -60 0 0 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 -60 0 0 {name=MPO l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 -90 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 430 -60 0 0 {name=l34 lab=QB}
C {lab_pin.sym} 470 -30 0 0 {name=l35 lab=Q}
C {lab_pin.sym} 470 -60 0 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 60 0 0 {name=MNO l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 30 0 0 {name=l37 lab=Q}
C {lab_pin.sym} 430 60 0 0 {name=l38 lab=QB}
C {lab_pin.sym} 470 90 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 470 60 0 0 {name=l40 lab=VSS}
