* serom_datapath: read path without the bitline keepers

.subckt serom_datapath CLK A0 A1 A2 A3 A4 A5 EN TM_MARGIN BIST_SEL BIST_A0 BIST_A1 BIST_A2 BIST_A3 BIST_A4 BIST_A5 DOUT0 DOUT1 DOUT2 DOUT3 VDD VSS
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15

* clocks, address latches and enable
Xinput CLK A0 A1 A2 A3 A4 A5 EN BIST_SEL BIST_A0 BIST_A1 BIST_A2 BIST_A3 BIST_A4 BIST_A5
+ PCLK WLEN LCLK AT0 AT1 AT2 AT3 AT4 AT5 AB0 AB1 AB2 AB3 AB4 AB5 VDD VSS rom_input

* row decoder and tree selects
Xrowdec AT0 AT1 AT2 AT3 AT4 AT5 AB0 AB1 AB2 AB3 AB4 AB5 WLEN
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ S0 S0B S1 S1B VDD VSS rom_rowdec

* cell array with precharge
Xarray WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ PCLK VDD VSS rom_array

* column trees, bit b on bitlines 4b to 4b+3
Xtree0 BL0 BL1 BL2 BL3 S0 S0B S1 S1B PCLK SN0 VDD VSS rom_coltree
Xtree1 BL4 BL5 BL6 BL7 S0 S0B S1 S1B PCLK SN1 VDD VSS rom_coltree
Xtree2 BL8 BL9 BL10 BL11 S0 S0B S1 S1B PCLK SN2 VDD VSS rom_coltree
Xtree3 BL12 BL13 BL14 BL15 S0 S0B S1 S1B PCLK SN3 VDD VSS rom_coltree

* sense inverters
Xsense0 SN0 TM_MARGIN PCLK SO0 VDD VSS rom_sense
Xsense1 SN1 TM_MARGIN PCLK SO1 VDD VSS rom_sense
Xsense2 SN2 TM_MARGIN PCLK SO2 VDD VSS rom_sense
Xsense3 SN3 TM_MARGIN PCLK SO3 VDD VSS rom_sense

* output latches
Xlatch0 SO0 LCLK DOUT0 VDD VSS rom_latch
Xlatch1 SO1 LCLK DOUT1 VDD VSS rom_latch
Xlatch2 SO2 LCLK DOUT2 VDD VSS rom_latch
Xlatch3 SO3 LCLK DOUT3 VDD VSS rom_latch

* wire estimates outside the drawn array
* The bitlines and wordlines carry the extracted wiring of the array. The Metal2 stub
* from the array edge to its column tree (1 fF) and the tree to sense wire (3 fF) lie
* outside it and keep estimates.
Xwbl0 BL0 VSS cparasitic C=1f
Xwbl1 BL1 VSS cparasitic C=1f
Xwbl2 BL2 VSS cparasitic C=1f
Xwbl3 BL3 VSS cparasitic C=1f
Xwbl4 BL4 VSS cparasitic C=1f
Xwbl5 BL5 VSS cparasitic C=1f
Xwbl6 BL6 VSS cparasitic C=1f
Xwbl7 BL7 VSS cparasitic C=1f
Xwbl8 BL8 VSS cparasitic C=1f
Xwbl9 BL9 VSS cparasitic C=1f
Xwbl10 BL10 VSS cparasitic C=1f
Xwbl11 BL11 VSS cparasitic C=1f
Xwbl12 BL12 VSS cparasitic C=1f
Xwbl13 BL13 VSS cparasitic C=1f
Xwbl14 BL14 VSS cparasitic C=1f
Xwbl15 BL15 VSS cparasitic C=1f
Xwsn0 SN0 VSS cparasitic C=3f
Xwsn1 SN1 VSS cparasitic C=3f
Xwsn2 SN2 VSS cparasitic C=3f
Xwsn3 SN3 VSS cparasitic C=3f

.ends serom_datapath
