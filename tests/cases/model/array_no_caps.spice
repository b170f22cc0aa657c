* array netlist from the schematic, with no capacitor
.subckt rom_array WL0 BL0 PCLK VDD VSS
X0 BL0 WL0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends
