* rom_rowdec: predecoders, wordline drivers and tree selects

.subckt rom_rowdec AT0 AT1 AT2 AT3 AT4 AT5 AB0 AB1 AB2 AB3 AB4 AB5 WLEN
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ S0 S0B S1 S1B VDD VSS

* predecode A[3:2]
Xpa0 AB2 AB3 PA0N VDD VSS rom_nand2
Xpa1 AT2 AB3 PA1N VDD VSS rom_nand2
Xpa2 AB2 AT3 PA2N VDD VSS rom_nand2
Xpa3 AT2 AT3 PA3N VDD VSS rom_nand2
Xpai0 PA0N PA0 VDD VSS rom_inv4
Xpai1 PA1N PA1 VDD VSS rom_inv4
Xpai2 PA2N PA2 VDD VSS rom_inv4
Xpai3 PA3N PA3 VDD VSS rom_inv4

* predecode A[5:4]
Xpb0 AB4 AB5 PB0N VDD VSS rom_nand2
Xpb1 AT4 AB5 PB1N VDD VSS rom_nand2
Xpb2 AB4 AT5 PB2N VDD VSS rom_nand2
Xpb3 AT4 AT5 PB3N VDD VSS rom_nand2
Xpbi0 PB0N PB0 VDD VSS rom_inv4
Xpbi1 PB1N PB1 VDD VSS rom_inv4
Xpbi2 PB2N PB2 VDD VSS rom_inv4
Xpbi3 PB3N PB3 VDD VSS rom_inv4

* predecode line wire estimate
Xwpa0 PA0 VSS cparasitic C=5f
Xwpa1 PA1 VSS cparasitic C=5f
Xwpa2 PA2 VSS cparasitic C=5f
Xwpa3 PA3 VSS cparasitic C=5f
Xwpb0 PB0 VSS cparasitic C=5f
Xwpb1 PB1 VSS cparasitic C=5f
Xwpb2 PB2 VSS cparasitic C=5f
Xwpb3 PB3 VSS cparasitic C=5f

* wordline drivers, row r = 4 A[5:4] + A[3:2]
Xwl0 PA0 PB0 WLEN WL0 VDD VSS rom_wldrv
Xwl1 PA1 PB0 WLEN WL1 VDD VSS rom_wldrv
Xwl2 PA2 PB0 WLEN WL2 VDD VSS rom_wldrv
Xwl3 PA3 PB0 WLEN WL3 VDD VSS rom_wldrv
Xwl4 PA0 PB1 WLEN WL4 VDD VSS rom_wldrv
Xwl5 PA1 PB1 WLEN WL5 VDD VSS rom_wldrv
Xwl6 PA2 PB1 WLEN WL6 VDD VSS rom_wldrv
Xwl7 PA3 PB1 WLEN WL7 VDD VSS rom_wldrv
Xwl8 PA0 PB2 WLEN WL8 VDD VSS rom_wldrv
Xwl9 PA1 PB2 WLEN WL9 VDD VSS rom_wldrv
Xwl10 PA2 PB2 WLEN WL10 VDD VSS rom_wldrv
Xwl11 PA3 PB2 WLEN WL11 VDD VSS rom_wldrv
Xwl12 PA0 PB3 WLEN WL12 VDD VSS rom_wldrv
Xwl13 PA1 PB3 WLEN WL13 VDD VSS rom_wldrv
Xwl14 PA2 PB3 WLEN WL14 VDD VSS rom_wldrv
Xwl15 PA3 PB3 WLEN WL15 VDD VSS rom_wldrv

* tree selects, S0 = A[0] and S1 = A[1]
Xs0 AB0 S0 VDD VSS rom_inv
Xs0b AT0 S0B VDD VSS rom_inv
Xs1 AB1 S1 VDD VSS rom_inv
Xs1b AT1 S1B VDD VSS rom_inv
Xws0 S0 VSS cparasitic C=5f
Xws0b S0B VSS cparasitic C=5f
Xws1 S1 VSS cparasitic C=5f
Xws1b S1B VSS cparasitic C=5f

.ends rom_rowdec
