v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wordline driver, NAND3 and inverter} -160 -330 0 0 0.4 0.4 {}
T {WLEN sits next to the output node, since it arrives last} -160 -300 0 0 0.25 0.25 {}
T {three series NMOS at 0.90u pull down like one 0.30u device} -160 -280 0 0 0.25 0.25 {}
T {output 0.60u/1.20u drives 16 cell gates and the poly line, about 15 fF, in under 50 ps at tt} -160 -260 0 0 0.25 0.25 {}
C {ipin.sym} -400 -100 0 0 {name=p1 lab=P0}
C {ipin.sym} -400 -60 0 0 {name=p2 lab=P1}
C {ipin.sym} -400 -20 0 0 {name=p3 lab=WLEN}
C {opin.sym} 600 -100 0 0 {name=p4 lab=WL}
C {iopin.sym} 600 -160 0 0 {name=p5 lab=VDD}
C {iopin.sym} 600 160 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -100 0 0 {name=MP0 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -130 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -220 -100 0 0 {name=l2 lab=P0}
C {lab_pin.sym} -180 -70 0 0 {name=l3 lab=WLB}
C {lab_pin.sym} -180 -100 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -50 -100 0 0 {name=MP1 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -30 -130 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} -70 -100 0 0 {name=l6 lab=P1}
C {lab_pin.sym} -30 -70 0 0 {name=l7 lab=WLB}
C {lab_pin.sym} -30 -100 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 0 {name=MP2 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -130 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 80 -100 0 0 {name=l10 lab=WLEN}
C {lab_pin.sym} 120 -70 0 0 {name=l11 lab=WLB}
C {lab_pin.sym} 120 -100 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -50 20 0 0 {name=MN2 l=0.13u w=0.90u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -30 -10 0 0 {name=l13 lab=WLB}
C {lab_pin.sym} -70 20 0 0 {name=l14 lab=WLEN}
C {lab_pin.sym} -30 50 0 0 {name=l15 lab=n2}
C {lab_pin.sym} -30 20 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -50 110 0 0 {name=MN1 l=0.13u w=0.90u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -30 80 0 0 {name=l17 lab=n2}
C {lab_pin.sym} -70 110 0 0 {name=l18 lab=P1}
C {lab_pin.sym} -30 140 0 0 {name=l19 lab=n1}
C {lab_pin.sym} -30 110 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -50 200 0 0 {name=MN0 l=0.13u w=0.90u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -30 170 0 0 {name=l21 lab=n1}
C {lab_pin.sym} -70 200 0 0 {name=l22 lab=P0}
C {lab_pin.sym} -30 230 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} -30 200 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -60 0 0 {name=MPW l=0.13u w=1.20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -90 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 280 -60 0 0 {name=l26 lab=WLB}
C {lab_pin.sym} 320 -30 0 0 {name=l27 lab=WL}
C {lab_pin.sym} 320 -60 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 60 0 0 {name=MNW l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l29 lab=WL}
C {lab_pin.sym} 280 60 0 0 {name=l30 lab=WLB}
C {lab_pin.sym} 320 90 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 320 60 0 0 {name=l32 lab=VSS}
