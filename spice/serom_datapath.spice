* serom_datapath: read path without the bitline keepers

.subckt serom_datapath CLK A0 A1 A2 A3 A4 A5 EN TM_MARGIN BIST_SEL BIST_A0 BIST_A1 BIST_A2 BIST_A3 BIST_A4 BIST_A5 DOUT0 DOUT1 DOUT2 DOUT3 VDD VSS
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15

* clocks, input latches, predecoders and tree selects
Xcontrol CLK A0 A1 A2 A3 A4 A5 EN BIST_SEL BIST_A0 BIST_A1 BIST_A2 BIST_A3 BIST_A4 BIST_A5
+ PCLK WLEN LCLK PA0 PA1 PA2 PA3 PB0 PB1 PB2 PB3 S0 S0B S1 S1B VDD VSS rom_control

* wordline drivers
Xwlcol PA0 PA1 PA2 PA3 PB0 PB1 PB2 PB3 WLEN
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS rom_wlcolumn

* precharge clock route
* PCLK leaves the control block at the slices' corner and climbs past the wordline
* column to the array's pin, about 13 um of Metal2.
Xwpclk PCLK VSS cparasitic C=3f

* cell array with precharge
Xarray WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ PCLK VDD VSS rom_array

* bit slices, bit b on bitlines 4b to 4b+3
* The slices abut the keeper row under the array, so the bitline wires between them
* are in the drawn blocks and carry no estimate here.
Xslice0 BL0 BL1 BL2 BL3 S0 S0B S1 S1B PCLK TM_MARGIN LCLK DOUT0 VDD VSS rom_slice
Xslice1 BL4 BL5 BL6 BL7 S0 S0B S1 S1B PCLK TM_MARGIN LCLK DOUT1 VDD VSS rom_slice
Xslice2 BL8 BL9 BL10 BL11 S0 S0B S1 S1B PCLK TM_MARGIN LCLK DOUT2 VDD VSS rom_slice
Xslice3 BL12 BL13 BL14 BL15 S0 S0B S1 S1B PCLK TM_MARGIN LCLK DOUT3 VDD VSS rom_slice

.ends serom_datapath
