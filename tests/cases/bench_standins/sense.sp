* Stand-in sense inverter and output latch for bench tests

* SO falls smoothly through VDD/2 where SN passes the trip level of the selected mode.
* The test sets the trip levels, the gain and an output offset per mode with .param.
* PCLK is a port of the real cell and is left unconnected inside.
.subckt rom_sense SN TM_MARGIN PCLK SO VDD VSS
Bso SO VSS V = (V(TM_MARGIN,VSS) > 0.5*V(VDD,VSS) ? {sense_margin_offset} : {sense_mission_offset})
+ + 0.5*V(VDD,VSS)*(1 - tanh({sense_gain}*(V(SN,VSS)
+ - (V(TM_MARGIN,VSS) > 0.5*V(VDD,VSS) ? {sense_margin_trip} : {sense_mission_trip})))))
.ends rom_sense

.subckt rom_latch D LCLK DOUT VDD VSS
Edout DOUT VSS D VSS 1
.ends rom_latch
