* extracted array with known capacitances, for the model's tests
.subckt rom_array WL3 BL0 BL1 BL2 PCLK VDD VSS
X0 BL0 WL3 VSS VSS sg13_lv_nmos ad=0.1p pd=1.2u as=1.4p ps=9u w=0.3u l=0.13u
X1 VSS WL3 BL1 VSS sg13_lv_nmos ad=1.4p pd=9u as=0.06p ps=0.8u w=0.3u l=0.13u
X2 VDD PCLK BL2 VDD sg13_lv_pmos ad=2p pd=13u as=0.185p ps=1.74u w=0.5u l=0.13u
C0 BL0 BL1 1.0f
C1 BL1 VSS 0.5f
C2 VSS BL1 0.25f
C3 BL1 BL2 2.0f
C4 BL1 WL3 0.1f
C5 BL2 VSS 1e-15
.ends
.subckt other A VSS
C9 BL9 VSS 1f
.ends
