* Stand-in bitline array and keeper for bench tests

* Every waveform comes from a global stimulus node, which the test drives with its own
* source, idle ones at 0 V.
.global stim_bl8 stim_bl9 stim_bl10 stim_bitline stim_keeper

* BL8, BL9 and BL10 follow their own stimulus through 1 kohm, and every other bitline
* follows stim_bitline. The wordlines and PCLK are ports of the real array and are left
* unconnected inside.
.subckt rom_array WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 PCLK VDD VSS

* probed bitlines
Ebl8 DRIVE8 VSS stim_bl8 0 1
Ebl9 DRIVE9 VSS stim_bl9 0 1
Ebl10 DRIVE10 VSS stim_bl10 0 1
Rbl8 DRIVE8 BL8 1k
Rbl9 DRIVE9 BL9 1k
Rbl10 DRIVE10 BL10 1k

* other bitlines
Ebitline BITLINE VSS stim_bitline 0 1
Rbl0 BITLINE BL0 1k
Rbl1 BITLINE BL1 1k
Rbl2 BITLINE BL2 1k
Rbl3 BITLINE BL3 1k
Rbl4 BITLINE BL4 1k
Rbl5 BITLINE BL5 1k
Rbl6 BITLINE BL6 1k
Rbl7 BITLINE BL7 1k
Rbl11 BITLINE BL11 1k
Rbl12 BITLINE BL12 1k
Rbl13 BITLINE BL13 1k
Rbl14 BITLINE BL14 1k
Rbl15 BITLINE BL15 1k

.ends rom_array

* The keeper feeds 1 mA per volt of stim_keeper into its bitline, so against the 1 kohm
* of the array it lifts that bitline by exactly the stim_keeper level.
.subckt rom_keeper BL VDD VSS
Gkeep VSS BL stim_keeper 0 1m
.ends rom_keeper
