* Stand-in read path for bench tests

* Every waveform comes from a global stimulus node, which the test drives with its own
* source, idle ones at 0 V.
.global stim_dout0 stim_dout1 stim_dout2 stim_dout3 stim_supply
+ stim_lclk stim_wlen stim_pclk stim_latn stim_wl15 stim_sn1 stim_so1
+ stim_bitline stim_keeper

.subckt serom_core CLK A0 A1 A2 A3 A4 A5 EN TM_MARGIN BIST_SEL BIST_A0 BIST_A1 BIST_A2 BIST_A3 BIST_A4 BIST_A5
+ DOUT0 DOUT1 DOUT2 DOUT3 VDD VSS

* read path
Xpath CLK A0 A1 A2 A3 A4 A5 EN TM_MARGIN BIST_SEL BIST_A0 BIST_A1 BIST_A2 BIST_A3 BIST_A4 BIST_A5
+ DOUT0 DOUT1 DOUT2 DOUT3 VDD VSS
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 serom_datapath

* bitline keepers
Xkeep0 BL0 VDD VSS rom_keeper
Xkeep1 BL1 VDD VSS rom_keeper
Xkeep2 BL2 VDD VSS rom_keeper
Xkeep3 BL3 VDD VSS rom_keeper
Xkeep4 BL4 VDD VSS rom_keeper
Xkeep5 BL5 VDD VSS rom_keeper
Xkeep6 BL6 VDD VSS rom_keeper
Xkeep7 BL7 VDD VSS rom_keeper
Xkeep8 BL8 VDD VSS rom_keeper
Xkeep9 BL9 VDD VSS rom_keeper
Xkeep10 BL10 VDD VSS rom_keeper
Xkeep11 BL11 VDD VSS rom_keeper
Xkeep12 BL12 VDD VSS rom_keeper
Xkeep13 BL13 VDD VSS rom_keeper
Xkeep14 BL14 VDD VSS rom_keeper
Xkeep15 BL15 VDD VSS rom_keeper

.ends serom_core

.subckt serom_datapath CLK A0 A1 A2 A3 A4 A5 EN TM_MARGIN BIST_SEL BIST_A0 BIST_A1 BIST_A2 BIST_A3 BIST_A4 BIST_A5
+ DOUT0 DOUT1 DOUT2 DOUT3 VDD VSS
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15

* clocks and latch enable
Xcontrol CLK A0 A1 A2 A3 A4 A5 EN BIST_SEL BIST_A0 BIST_A1 BIST_A2 BIST_A3 BIST_A4 BIST_A5
+ PCLK WLEN LCLK PA0 PA1 PA2 PA3 PB0 PB1 PB2 PB3 S0 S0B S1 S1B VDD VSS rom_control

* inner nets of bit 1, SN and SO inside its slice
Ewl15 WL15 VSS stim_wl15 0 1
Xslice1 VSS standin_slice

* outputs
Edout0 DOUT0 VSS stim_dout0 0 1
Edout1 DOUT1 VSS stim_dout1 0 1
Edout2 DOUT2 VSS stim_dout2 0 1
Edout3 DOUT3 VSS stim_dout3 0 1

* bitlines, each through 1 kohm
Ebitline BITLINE VSS stim_bitline 0 1
Rbl0 BITLINE BL0 1k
Rbl1 BITLINE BL1 1k
Rbl2 BITLINE BL2 1k
Rbl3 BITLINE BL3 1k
Rbl4 BITLINE BL4 1k
Rbl5 BITLINE BL5 1k
Rbl6 BITLINE BL6 1k
Rbl7 BITLINE BL7 1k
Rbl8 BITLINE BL8 1k
Rbl9 BITLINE BL9 1k
Rbl10 BITLINE BL10 1k
Rbl11 BITLINE BL11 1k
Rbl12 BITLINE BL12 1k
Rbl13 BITLINE BL13 1k
Rbl14 BITLINE BL14 1k
Rbl15 BITLINE BL15 1k

* supply current, 1 A per volt on stim_supply
Gsupply VDD VSS stim_supply 0 1

.ends serom_datapath

.subckt rom_control CLK A0 A1 A2 A3 A4 A5 EN BIST_SEL BIST_A0 BIST_A1 BIST_A2 BIST_A3 BIST_A4 BIST_A5
+ PCLK WLEN LCLK PA0 PA1 PA2 PA3 PB0 PB1 PB2 PB3 S0 S0B S1 S1B VDD VSS

* clocks
Elclk LCLK VSS stim_lclk 0 1
Ewlen WLEN VSS stim_wlen 0 1
Epclk PCLK VSS stim_pclk 0 1
Elatn LATN VSS stim_latn 0 1

* predecode lines and selects, unused
Rpa0 PA0 VSS 1meg
Rpa1 PA1 VSS 1meg
Rpa2 PA2 VSS 1meg
Rpa3 PA3 VSS 1meg
Rpb0 PB0 VSS 1meg
Rpb1 PB1 VSS 1meg
Rpb2 PB2 VSS 1meg
Rpb3 PB3 VSS 1meg
Rs0 S0 VSS 1meg
Rs0b S0B VSS 1meg
Rs1 S1 VSS 1meg
Rs1b S1B VSS 1meg

.ends rom_control

* The keeper is a 1 kohm Thevenin source, so a bitline of serom_core sits halfway
* between stim_bitline and stim_keeper while a bare serom_datapath bitline follows
* stim_bitline alone.
.subckt rom_keeper BL VDD VSS
Ekeep KEEP VSS stim_keeper 0 1
Rkeep KEEP BL 1k
.ends rom_keeper
.subckt standin_slice VSS
Esn SN VSS stim_sn1 0 1
Eso SO VSS stim_so1 0 1
.ends standin_slice
