* extracted slice with known capacitors
.subckt rom_slice BL0 BL1 BL2 BL3 S0 S0B S1 S1B PCLK TM_MARGIN LCLK DOUT VDD VSS
X0 BL0 S0B xtree_m0 VSS sg13_lv_nmos w=0.5u l=0.13u
Cw0 BL0 VSS 0.5f
Cw1 BL0 xtree_m0 0.25f
Cw2 VSS sn 1.0f
Cw3 sn so 2.0f
Cw4 BL1 sn 0.25f
Cw5 VDD so 3.0f
.ends rom_slice
