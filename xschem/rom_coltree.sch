v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {column tree of one output bit} -160 -330 0 0 0.4 0.4 {}
T {S0 picks the odd bitline of each pair, S1 the upper pair, so A[1:0] = w selects BL w} -160 -300 0 0 0.25 0.25 {}
T {passes at 0.50u carry a cell current of 80 uA with little drop, two in series} -160 -280 0 0 0.25 0.25 {}
T {SN precharge at 0.30u restores the sense node within 0.3 ns at slow} -160 -260 0 0 0.25 0.25 {}
C {iopin.sym} -500 -100 0 0 {name=p1 lab=BL0}
C {iopin.sym} -500 -60 0 0 {name=p2 lab=BL1}
C {iopin.sym} -500 -20 0 0 {name=p3 lab=BL2}
C {iopin.sym} -500 20 0 0 {name=p4 lab=BL3}
C {ipin.sym} -500 60 0 0 {name=p5 lab=S0}
C {ipin.sym} -500 100 0 0 {name=p6 lab=S0B}
C {ipin.sym} -500 140 0 0 {name=p7 lab=S1}
C {ipin.sym} -500 180 0 0 {name=p8 lab=S1B}
C {ipin.sym} -500 220 0 0 {name=p9 lab=PCLK}
C {iopin.sym} 600 -100 0 0 {name=p10 lab=SN}
C {iopin.sym} 600 -160 0 0 {name=p11 lab=VDD}
C {iopin.sym} 600 160 0 0 {name=p12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 60 0 0 {name=MA0 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 30 0 0 {name=l1 lab=BL0}
C {lab_pin.sym} -320 60 0 0 {name=l2 lab=S0B}
C {lab_pin.sym} -280 90 0 0 {name=l3 lab=M0}
C {lab_pin.sym} -280 60 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -150 60 0 0 {name=MA1 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -130 30 0 0 {name=l5 lab=BL1}
C {lab_pin.sym} -170 60 0 0 {name=l6 lab=S0}
C {lab_pin.sym} -130 90 0 0 {name=l7 lab=M0}
C {lab_pin.sym} -130 60 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MA2 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l9 lab=BL2}
C {lab_pin.sym} -20 60 0 0 {name=l10 lab=S0B}
C {lab_pin.sym} 20 90 0 0 {name=l11 lab=M1}
C {lab_pin.sym} 20 60 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 60 0 0 {name=MA3 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 30 0 0 {name=l13 lab=BL3}
C {lab_pin.sym} 130 60 0 0 {name=l14 lab=S0}
C {lab_pin.sym} 170 90 0 0 {name=l15 lab=M1}
C {lab_pin.sym} 170 60 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 200 0 0 {name=MB0 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 170 0 0 {name=l17 lab=M0}
C {lab_pin.sym} -220 200 0 0 {name=l18 lab=S1B}
C {lab_pin.sym} -180 230 0 0 {name=l19 lab=SN}
C {lab_pin.sym} -180 200 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=MB1 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 170 0 0 {name=l21 lab=M1}
C {lab_pin.sym} 80 200 0 0 {name=l22 lab=S1}
C {lab_pin.sym} 120 230 0 0 {name=l23 lab=SN}
C {lab_pin.sym} 120 200 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -60 0 0 {name=MPC l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -90 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 380 -60 0 0 {name=l26 lab=PCLK}
C {lab_pin.sym} 420 -30 0 0 {name=l27 lab=SN}
C {lab_pin.sym} 420 -60 0 0 {name=l28 lab=VDD}
