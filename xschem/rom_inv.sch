v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {small inverter} -160 -200 0 0 0.4 0.4 {}
T {P/N of 2 balances the edges, since a PMOS gives about half the current per um} -160 -170 0 0 0.25 0.25 {}
C {ipin.sym} -200 -100 0 0 {name=p1 lab=A}
C {opin.sym} 200 -100 0 0 {name=p2 lab=Y}
C {iopin.sym} 200 -160 0 0 {name=p3 lab=VDD}
C {iopin.sym} 200 160 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MP l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -60 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=Y}
C {lab_pin.sym} 20 -60 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MN l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l5 lab=Y}
C {lab_pin.sym} -20 60 0 0 {name=l6 lab=A}
C {lab_pin.sym} 20 90 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 60 0 0 {name=l8 lab=VSS}
