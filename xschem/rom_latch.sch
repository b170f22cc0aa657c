v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {output latch, transparent while LCLK is high} -160 -330 0 0 0.4 0.4 {}
T {DOUT follows D, and the keeper closes at the falling edge of LCLK} -160 -300 0 0 0.25 0.25 {}
C {ipin.sym} -400 -100 0 0 {name=p1 lab=D}
C {ipin.sym} -400 -60 0 0 {name=p2 lab=LCLK}
C {opin.sym} 700 -20 0 0 {name=p3 lab=DOUT}
C {iopin.sym} 700 20 0 0 {name=p4 lab=VDD}
C {iopin.sym} 700 60 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MCP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=LCLK}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=LCLKB}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=VDD}
T {local LCLKB, P/N of 2 for equal edges} 120 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MCN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l5 lab=LCLKB}
C {lab_pin.sym} -20 60 0 0 {name=l6 lab=LCLK}
C {lab_pin.sym} 20 90 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 60 0 0 {name=l8 lab=VSS}
T {small, it loads LCLK with one gate pair per bit} 120 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MTN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l9 lab=D}
C {lab_pin.sym} -20 220 0 0 {name=l10 lab=LCLK}
C {lab_pin.sym} 20 250 0 0 {name=l11 lab=X}
C {lab_pin.sym} 20 220 0 0 {name=l12 lab=VSS}
T {input gate at 0.5u passes SO to X in about 40 ps at ss 125 C} 120 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 380 0 0 {name=MTP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 350 0 0 {name=l13 lab=D}
C {lab_pin.sym} -20 380 0 0 {name=l14 lab=LCLKB}
C {lab_pin.sym} 20 410 0 0 {name=l15 lab=X}
C {lab_pin.sym} 20 380 0 0 {name=l16 lab=VDD}
T {PMOS half carries the rising edge that the NMOS leaves short} 120 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 540 0 0 {name=MIP l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 510 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} -20 540 0 0 {name=l18 lab=X}
C {lab_pin.sym} 20 570 0 0 {name=l19 lab=XB}
C {lab_pin.sym} 20 540 0 0 {name=l20 lab=VDD}
T {drives the DOUT driver gates and the keeper} 120 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=MIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l21 lab=XB}
C {lab_pin.sym} -20 700 0 0 {name=l22 lab=X}
C {lab_pin.sym} 20 730 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 20 700 0 0 {name=l24 lab=VSS}
T {P/N of 2 as in the house inverter} 120 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 860 0 0 {name=MFP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} -20 860 0 0 {name=l26 lab=XB}
C {lab_pin.sym} 20 890 0 0 {name=l27 lab=F}
C {lab_pin.sym} 20 860 0 0 {name=l28 lab=VDD}
T {keeper loop at minimum size} 120 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1020 0 0 {name=MFN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 990 0 0 {name=l29 lab=F}
C {lab_pin.sym} -20 1020 0 0 {name=l30 lab=XB}
C {lab_pin.sym} 20 1050 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 20 1020 0 0 {name=l32 lab=VSS}
T {keeper loop at minimum size} 120 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1180 0 0 {name=MKN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1150 0 0 {name=l33 lab=F}
C {lab_pin.sym} -20 1180 0 0 {name=l34 lab=LCLKB}
C {lab_pin.sym} 20 1210 0 0 {name=l35 lab=X}
C {lab_pin.sym} 20 1180 0 0 {name=l36 lab=VSS}
T {keeper gate, off while transparent so it never fights D} 120 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1340 0 0 {name=MKP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1310 0 0 {name=l37 lab=F}
C {lab_pin.sym} -20 1340 0 0 {name=l38 lab=LCLK}
C {lab_pin.sym} 20 1370 0 0 {name=l39 lab=X}
C {lab_pin.sym} 20 1340 0 0 {name=l40 lab=VDD}
T {keeper gate, off while transparent so it never fights D} 120 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MOP l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} -20 1500 0 0 {name=l42 lab=XB}
C {lab_pin.sym} 20 1530 0 0 {name=l43 lab=DOUT}
C {lab_pin.sym} 20 1500 0 0 {name=l44 lab=VDD}
T {DOUT driver charges 20 fF plus a pin in under 0.1 ns at ss 125 C} 120 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1660 0 0 {name=MON l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1630 0 0 {name=l45 lab=DOUT}
C {lab_pin.sym} -20 1660 0 0 {name=l46 lab=XB}
C {lab_pin.sym} 20 1690 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 20 1660 0 0 {name=l48 lab=VSS}
T {half the PMOS width for equal edges} 120 1640 0 0 0.2 0.2 {}
