* Stand-in wordline column and array for the wordline bench tests

* Every wordline copies its own global stimulus node, which the test drives with a
* PWL source, idle ones at 0 V. The predecode and WLEN ports are left open inside.
.global stim_wl0 stim_wl1 stim_wl2 stim_wl3 stim_wl4 stim_wl5 stim_wl6 stim_wl7 stim_wl8 stim_wl9 stim_wl10 stim_wl11 stim_wl12 stim_wl13 stim_wl14 stim_wl15

.subckt rom_wlcolumn PA0 PA1 PA2 PA3 PB0 PB1 PB2 PB3 WLEN
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS

Ewl0 WL0 VSS stim_wl0 0 1
Ewl1 WL1 VSS stim_wl1 0 1
Ewl2 WL2 VSS stim_wl2 0 1
Ewl3 WL3 VSS stim_wl3 0 1
Ewl4 WL4 VSS stim_wl4 0 1
Ewl5 WL5 VSS stim_wl5 0 1
Ewl6 WL6 VSS stim_wl6 0 1
Ewl7 WL7 VSS stim_wl7 0 1
Ewl8 WL8 VSS stim_wl8 0 1
Ewl9 WL9 VSS stim_wl9 0 1
Ewl10 WL10 VSS stim_wl10 0 1
Ewl11 WL11 VSS stim_wl11 0 1
Ewl12 WL12 VSS stim_wl12 0 1
Ewl13 WL13 VSS stim_wl13 0 1
Ewl14 WL14 VSS stim_wl14 0 1
Ewl15 WL15 VSS stim_wl15 0 1

.ends rom_wlcolumn

* The array holds each bitline at VSS through 1 Mohm and puts no load on a wordline.
.subckt rom_array WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 PCLK VDD VSS

Rbl0 BL0 VSS 1meg
Rbl1 BL1 VSS 1meg
Rbl2 BL2 VSS 1meg
Rbl3 BL3 VSS 1meg
Rbl4 BL4 VSS 1meg
Rbl5 BL5 VSS 1meg
Rbl6 BL6 VSS 1meg
Rbl7 BL7 VSS 1meg
Rbl8 BL8 VSS 1meg
Rbl9 BL9 VSS 1meg
Rbl10 BL10 VSS 1meg
Rbl11 BL11 VSS 1meg
Rbl12 BL12 VSS 1meg
Rbl13 BL13 VSS 1meg
Rbl14 BL14 VSS 1meg
Rbl15 BL15 VSS 1meg

.ends rom_array

* The WLEN driver is an ideal NAND of its two inputs behind 1 ohm, so the three drivers
* in parallel agree and WLEN crosses 50% when GN falls through 50% and when GD rises
* through it.
.subckt rom_nand2x4 A B Y VDD VSS
Bnand DRIVE VSS V = 1.2 - V(A)*V(B)/1.2
Rnand DRIVE Y 1
.ends rom_nand2x4
