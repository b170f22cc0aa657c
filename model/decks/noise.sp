serom model block: sense inverter noise at its trip point, an estimate

.include header.spice
.include cells.spice
.include params.spice

* supplies
VDD VDD 0 {vdd}
VSS VSS 0 0

* sense node held at each mode's trip point, precharge off, latch transparent
* Margin mode has hysteresis, so its sense node sits just above the falling trip point
* with SO started low, on the branch that a read passes through.
VSN_MISSION SN_MISSION 0 DC {trip_mission} AC 1
VSN_MARGIN SN_MARGIN 0 DC {trip_margin + margin_offset} AC 1
.nodeset v(SO_MARGIN)=0
VHI HI 0 {vdd}
VLO LO 0 0

XSENSE_MISSION SN_MISSION LO HI SO_MISSION VDD VSS rom_sense
XLATCH_MISSION SO_MISSION HI DOUT_MISSION VDD VSS rom_latch
CDOUT_MISSION DOUT_MISSION 0 20f
XSENSE_MARGIN SN_MARGIN HI HI SO_MARGIN VDD VSS rom_sense
XLATCH_MARGIN SO_MARGIN HI DOUT_MARGIN VDD VSS rom_latch
CDOUT_MARGIN DOUT_MARGIN 0 20f

.control
* Input-referred noise over the band that the sense inverter passes in one read:
* from 1 kHz to the inverse of twice its delay.
noise v(SO_MISSION) VSN_MISSION dec 20 1e3 $&band_mission
setplot noise2
let noise_uv_mission = inoise_total*1e6
echo "noise_uv_mission = $&noise_uv_mission"
noise v(SO_MARGIN) VSN_MARGIN dec 20 1e3 $&band_margin
setplot noise4
let noise_uv_margin = inoise_total*1e6
echo "noise_uv_margin = $&noise_uv_margin"
.endc

.end
