* array netlist with a capacitor line cut short
.subckt rom_array WL0 BL0 PCLK VDD VSS
C0 BL0 VSS 1f
C1 BL0
.ends
