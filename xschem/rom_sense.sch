v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sense inverter with feedback and margin switch} -160 -330 0 0 0.4 0.4 {}
T {TM_MARGIN high turns MS off, so PU is fed through the follower MD and the trip point falls} -160 -300 0 0 0.25 0.25 {}
T {MR closes once SO is high, so margin mode has hysteresis and its trip is taken with SN falling} -160 -280 0 0 0.25 0.25 {}
T {SN sees the same load in both modes} -160 -260 0 0 0.25 0.25 {}
T {MPC returns PU to VDD in every precharge phase, so a margin read starts from the same state after a 0 or a 1} -160 -240 0 0 0.25 0.25 {}
C {iopin.sym} 700 -100 0 0 {name=p1 lab=SN}
C {ipin.sym} -400 -60 0 0 {name=p2 lab=TM_MARGIN}
C {ipin.sym} -400 -20 0 0 {name=p6 lab=PCLK}
C {opin.sym} 700 -20 0 0 {name=p3 lab=SO}
C {iopin.sym} 700 20 0 0 {name=p4 lab=VDD}
C {iopin.sym} 700 60 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MS l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=TM_MARGIN}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=PU}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=VDD}
T {wide switch holds PU within a few mV of VDD in mission mode} 120 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MD l=10u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} -20 60 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 20 90 0 0 {name=l7 lab=PU}
C {lab_pin.sym} 20 60 0 0 {name=l8 lab=VSS}
T {10u channel for a low threshold, so PU sits about 0.3 V below VDD at the margin trip at slow and still passes microamps} 120 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=MR l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} -20 220 0 0 {name=l10 lab=SOB}
C {lab_pin.sym} 20 250 0 0 {name=l11 lab=PU}
C {lab_pin.sym} 20 220 0 0 {name=l12 lab=VDD}
T {restores PU once SO is high, so margin reads end at full swing} 120 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 380 0 0 {name=MBP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 350 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} -20 380 0 0 {name=l14 lab=SO}
C {lab_pin.sym} 20 410 0 0 {name=l15 lab=SOB}
C {lab_pin.sym} 20 380 0 0 {name=l16 lab=VDD}
T {weak PMOS puts the SOB threshold low, so MR engages early} 120 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 540 0 0 {name=MBN l=0.13u w=0.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.55u pulls SOB and its drawn wire down fast, so MR ends a cold margin read in time} 120 520 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 510 0 0 {name=l17 lab=SOB}
C {lab_pin.sym} -20 540 0 0 {name=l18 lab=SO}
C {lab_pin.sym} 20 570 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 20 540 0 0 {name=l20 lab=VSS}
T {small, it adds little load on SO} 120 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=MP l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l21 lab=PU}
C {lab_pin.sym} -20 700 0 0 {name=l22 lab=SN}
C {lab_pin.sym} 20 730 0 0 {name=l23 lab=SO}
C {lab_pin.sym} 20 700 0 0 {name=l24 lab=VDD}
T {1.4u against the NMOS stack puts the trip near 0.55 VDD at tt} 120 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 860 0 0 {name=MN1 l=0.13u w=0.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l25 lab=SO}
C {lab_pin.sym} -20 860 0 0 {name=l26 lab=SN}
C {lab_pin.sym} 20 890 0 0 {name=l27 lab=N1}
C {lab_pin.sym} 20 860 0 0 {name=l28 lab=VSS}
T {two minimum-length devices in series keep the high short-channel threshold} 120 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1020 0 0 {name=MN2 l=0.13u w=0.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 990 0 0 {name=l29 lab=N1}
C {lab_pin.sym} -20 1020 0 0 {name=l30 lab=SN}
C {lab_pin.sym} 20 1050 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 20 1020 0 0 {name=l32 lab=VSS}
T {and give 0.14 um2 of gate for a trip sigma near 6 mV} 120 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1180 0 0 {name=ML l=3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1150 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} -20 1180 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 20 1210 0 0 {name=l35 lab=FB}
C {lab_pin.sym} 20 1180 0 0 {name=l36 lab=VDD}
T {always on, its length limits the feedback to about 1 uA at sf (3% of the cell current)} 120 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1340 0 0 {name=MF l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1310 0 0 {name=l37 lab=FB}
C {lab_pin.sym} -20 1340 0 0 {name=l38 lab=SO}
C {lab_pin.sym} 20 1370 0 0 {name=l39 lab=SN}
C {lab_pin.sym} 20 1340 0 0 {name=l40 lab=VDD}
T {minimum size keeps the extra load on SO small} 120 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MPC l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} -20 1500 0 0 {name=l42 lab=PCLK}
C {lab_pin.sym} 20 1530 0 0 {name=l43 lab=PU}
C {lab_pin.sym} 20 1500 0 0 {name=l44 lab=VDD}
T {without it PU floats above VDD after a read of 1, because SN bootstraps it through MP at precharge} 120 1480 0 0 0.2 0.2 {}
