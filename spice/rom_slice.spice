* rom_slice: one output bit below the array

.subckt rom_slice BL0 BL1 BL2 BL3 S0 S0B S1 S1B PCLK TM_MARGIN LCLK DOUT VDD VSS

* column tree, four bitlines to the sense node
Xtree BL0 BL1 BL2 BL3 S0 S0B S1 S1B PCLK SN VDD VSS rom_coltree

* sense inverter with the margin mechanism
Xsense SN TM_MARGIN PCLK SO VDD VSS rom_sense

* output latch
Xlatch SO LCLK DOUT VDD VSS rom_latch

.ends rom_slice
