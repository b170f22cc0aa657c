v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {inverting 2:1 mux, I1 while S is high} -160 -260 0 0 0.4 0.4 {}
T {transmission gates at 0.30u each side, output inverter at rom_inv size} -160 -230 0 0 0.25 0.25 {}
C {ipin.sym} -400 -100 0 0 {name=p1 lab=I0}
C {ipin.sym} -400 -60 0 0 {name=p2 lab=I1}
C {ipin.sym} -400 -20 0 0 {name=p3 lab=S}
C {ipin.sym} -400 20 0 0 {name=p4 lab=SB}
C {opin.sym} 400 -100 0 0 {name=p5 lab=YB}
C {iopin.sym} 400 -160 0 0 {name=p6 lab=VDD}
C {iopin.sym} 400 160 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 60 0 0 {name=MN0 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 30 0 0 {name=l1 lab=I0}
C {lab_pin.sym} -220 60 0 0 {name=l2 lab=SB}
C {lab_pin.sym} -180 90 0 0 {name=l3 lab=M}
C {lab_pin.sym} -180 60 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -60 0 0 {name=MP0 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -90 0 0 {name=l5 lab=I0}
C {lab_pin.sym} -220 -60 0 0 {name=l6 lab=S}
C {lab_pin.sym} -180 -30 0 0 {name=l7 lab=M}
C {lab_pin.sym} -180 -60 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -50 60 0 0 {name=MN1 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -30 30 0 0 {name=l9 lab=I1}
C {lab_pin.sym} -70 60 0 0 {name=l10 lab=S}
C {lab_pin.sym} -30 90 0 0 {name=l11 lab=M}
C {lab_pin.sym} -30 60 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -50 -60 0 0 {name=MP1 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -30 -90 0 0 {name=l13 lab=I1}
C {lab_pin.sym} -70 -60 0 0 {name=l14 lab=SB}
C {lab_pin.sym} -30 -30 0 0 {name=l15 lab=M}
C {lab_pin.sym} -30 -60 0 0 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 -60 0 0 {name=MPO l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 -90 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 130 -60 0 0 {name=l18 lab=M}
C {lab_pin.sym} 170 -30 0 0 {name=l19 lab=YB}
C {lab_pin.sym} 170 -60 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 60 0 0 {name=MNO l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 30 0 0 {name=l21 lab=YB}
C {lab_pin.sym} 130 60 0 0 {name=l22 lab=M}
C {lab_pin.sym} 170 90 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 170 60 0 0 {name=l24 lab=VSS}
