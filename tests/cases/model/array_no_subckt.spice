* netlist without the array
.subckt rom_sense SN VSS
C0 SN VSS 1f
.ends
