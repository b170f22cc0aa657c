v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bitline keeper, always on} -160 -200 0 0 0.4 0.4 {}
T {0.15u/2u gives about 0.6 uA at fast, 125 C, twenty times the leakage of 15 off cells,} -160 -170 0 0 0.25 0.25 {}
T {and about 1.8 uA at sf against 49 uA of cell current on a bitline pulled to 0.3 V} -160 -150 0 0 0.25 0.25 {}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=BL}
C {iopin.sym} 200 -160 0 0 {name=p2 lab=VDD}
C {iopin.sym} 200 160 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MK l=2.00u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -60 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=BL}
C {lab_pin.sym} 20 -60 0 0 {name=l4 lab=VDD}
