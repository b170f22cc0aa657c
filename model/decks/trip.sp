serom model block: sense inverter trip point in both modes

.include header.spice
.include cells.spice

* supplies
VDD VDD 0 {vdd}
VSS VSS 0 0

* sense node sweep, test pin low and high, latch transparent, precharge off
VSN SN_SRC 0 0
RSN_MISSION SN_SRC SN_MISSION 1k
RSN_MARGIN SN_SRC SN_MARGIN 1k
VHI HI 0 {vdd}
VLO LO 0 0

* sense inverter and latch of each mode
XSENSE_MISSION SN_MISSION LO HI SO_MISSION VDD VSS rom_sense
XLATCH_MISSION SO_MISSION HI DOUT_MISSION VDD VSS rom_latch
CDOUT_MISSION DOUT_MISSION 0 20f
XSENSE_MARGIN SN_MARGIN HI HI SO_MARGIN VDD VSS rom_sense
XLATCH_MARGIN SO_MARGIN HI DOUT_MARGIN VDD VSS rom_latch
CDOUT_MARGIN DOUT_MARGIN 0 20f

* Sweep downward, as in a read, because margin mode has hysteresis.
.dc VSN {vdd} 0 -0.5m

.control
save v(SN_MISSION) v(SO_MISSION) v(SN_MARGIN) v(SO_MARGIN)
run
let trip_mission = -1
let trip_margin = -1
meas dc trip_mission when v(SO_MISSION)=v(SN_MISSION)
meas dc trip_margin when v(SO_MARGIN)=v(SN_MARGIN)
echo "trip_mission = $&trip_mission"
echo "trip_margin = $&trip_margin"
.endc

.end
