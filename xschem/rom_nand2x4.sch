v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {two-input driver NAND} -160 -260 0 0 0.4 0.4 {}
T {four times rom_nand2, the series NMOS pull down like rom_inv4} -160 -230 0 0 0.25 0.25 {}
T {B is the input next to the output, for the later signal} -160 -205 0 0 0.25 0.25 {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=A}
C {ipin.sym} -300 -60 0 0 {name=p2 lab=B}
C {opin.sym} 300 -100 0 0 {name=p3 lab=Y}
C {iopin.sym} 300 -160 0 0 {name=p4 lab=VDD}
C {iopin.sym} 300 160 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MPA l=0.13u w=2.40u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=Y}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 -100 0 0 {name=MPB l=0.13u w=2.40u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 -130 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 130 -100 0 0 {name=l6 lab=B}
C {lab_pin.sym} 170 -70 0 0 {name=l7 lab=Y}
C {lab_pin.sym} 170 -100 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=MNB l=0.13u w=2.40u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 10 0 0 {name=l9 lab=Y}
C {lab_pin.sym} -20 40 0 0 {name=l10 lab=B}
C {lab_pin.sym} 20 70 0 0 {name=l11 lab=mid}
C {lab_pin.sym} 20 40 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 130 0 0 {name=MNA l=0.13u w=2.40u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 100 0 0 {name=l13 lab=mid}
C {lab_pin.sym} -20 130 0 0 {name=l14 lab=A}
C {lab_pin.sym} 20 160 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 20 130 0 0 {name=l16 lab=VSS}
