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

* wordline drivers, drawn with the predecode lines that they tap
Xwlcol PA0 PA1 PA2 PA3 PB0 PB1 PB2 PB3 WLEN
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS rom_wlcolumn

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
