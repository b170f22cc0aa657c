* serom_core: read path with bitline keepers

.subckt serom_core CLK A0 A1 A2 A3 A4 A5 EN TM_MARGIN BIST_SEL BIST_A0 BIST_A1 BIST_A2 BIST_A3 BIST_A4 BIST_A5 DOUT0 DOUT1 DOUT2 DOUT3 VDD VSS

* read path
Xpath CLK A0 A1 A2 A3 A4 A5 EN TM_MARGIN BIST_SEL BIST_A0 BIST_A1 BIST_A2 BIST_A3 BIST_A4 BIST_A5 DOUT0 DOUT1 DOUT2 DOUT3 VDD VSS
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
