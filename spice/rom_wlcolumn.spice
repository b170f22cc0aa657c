* rom_wlcolumn: sixteen wordline drivers

.subckt rom_wlcolumn PA0 PA1 PA2 PA3 PB0 PB1 PB2 PB3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS

* row r = 4 A[5:4] + A[3:2]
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

.ends rom_wlcolumn
