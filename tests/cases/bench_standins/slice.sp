* Stand-in bit slice for bench tests

* The bench drives SN through 1 kohm, and SO falls smoothly through VDD/2 where SN passes
* slice_trip, less slice_shift in margin mode, with SO shifted by slice_so_offset. The
* test sets the levels and the gain with .param. The other ports of the real slice are
* left unconnected inside.
.subckt rom_slice BL0 BL1 BL2 BL3 S0 S0B S1 S1B PCLK TM_MARGIN LCLK DOUT VDD VSS
RSN SN VSS 1g
Bso SO VSS V = {slice_so_offset} + 0.5*V(VDD,VSS)*(1 - tanh({slice_gain}*(V(SN,VSS) - {slice_trip}
+ + (V(TM_MARGIN,VSS) > 0.5*V(VDD,VSS) ? {slice_shift} : 0))))
Edout DOUT VSS SO VSS 1
.ends rom_slice
