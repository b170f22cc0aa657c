serom sense inverter trip point, mission and margin

.lib cornerMOSlv.lib mos_tt
.include ../build/xschem/rom_sense.spice
.include ../build/xschem/rom_latch.spice

.param vdd=1.2

* supplies
VDD VDD 0 {vdd}
VSS VSS 0 0

* sense node sweep, one source for both modes
VSN SN_SRC 0 0
RSN_MISSION SN_SRC SN_MISSION 1k
RSN_MARGIN SN_SRC SN_MARGIN 1k

* test pin low and high
VTM_LOW TM_LOW_SRC 0 0
VTM_HIGH TM_HIGH_SRC 0 {vdd}
RTM_LOW TM_LOW_SRC TM_LOW 1k
RTM_HIGH TM_HIGH_SRC TM_HIGH 1k

* latch clock held high, so each latch is transparent
VLCLK LCLK_SRC 0 {vdd}
RLCLK LCLK_SRC LCLK 200

* precharge clock held high, as in evaluation
VPCLK PCLK_SRC 0 {vdd}
RPCLK PCLK_SRC PCLK 200

* mission and margin paths
XSENSE_MISSION SN_MISSION TM_LOW PCLK SO_MISSION VDD VSS rom_sense
XLATCH_MISSION SO_MISSION LCLK DOUT_MISSION VDD VSS rom_latch
CDOUT_MISSION DOUT_MISSION 0 20f
XSENSE_MARGIN SN_MARGIN TM_HIGH PCLK SO_MARGIN VDD VSS rom_sense
XLATCH_MARGIN SO_MARGIN LCLK DOUT_MARGIN VDD VSS rom_latch
CDOUT_MARGIN DOUT_MARGIN 0 20f

* Sweep SN downward, as in a read. Margin mode has hysteresis, so a rising sweep would
* show the mission trip there.
.dc VSN {vdd} 0 -0.5m

.control
echo sweeping SN in mission and margin mode
save v(SN_MISSION) v(SO_MISSION) v(SN_MARGIN) v(SO_MARGIN) v(VDD)
run

* The trip point is taken where SO crosses SN (the switching threshold, Vout = Vin) in both modes.
* Each measure is preset to a value that fails its row, because a failed meas keeps the old value.
let supply = v(VDD)[0]
let mission_v = -1
let margin_v = 10
meas dc mission_v when v(SO_MISSION)=v(SN_MISSION)
meas dc margin_v when v(SO_MARGIN)=v(SN_MARGIN)

* report
let trip_ratio = mission_v / supply
let trip_mv = mission_v * 1000
let trip_margin_mv = margin_v * 1000
let margin_gap_mv = (mission_v - margin_v) * 1000
print trip_ratio trip_mv trip_margin_mv margin_gap_mv
.endc

.end
