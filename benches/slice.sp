serom bit slice trip point with its own tree and latch

.lib cornerMOSlv.lib mos_tt
.include ../build/xschem/rom_coltree.spice
.include ../build/xschem/rom_sense.spice
.include ../build/xschem/rom_latch.spice
.include ../spice/rom_slice.spice

.param vdd=1.2

* supplies
VDD VDD 0 {vdd}
VSS VSS 0 0

* bitlines at their precharged level, selects low
VHIGH HIGH_SRC 0 {vdd}
VLOW LOW_SRC 0 0
RBL0 HIGH_SRC BL0 1k
RBL1 HIGH_SRC BL1 1k
RBL2 HIGH_SRC BL2 1k
RBL3 HIGH_SRC BL3 1k
RS0 LOW_SRC S0 1k
RS0B LOW_SRC S0B 1k
RS1 LOW_SRC S1 1k
RS1B LOW_SRC S1B 1k

* test pin low and high
RTM_LOW LOW_SRC TM_LOW 1k
RTM_HIGH HIGH_SRC TM_HIGH 1k

* precharge and latch clocks held high, as in evaluation
VCLK CLK_SRC 0 {vdd}
RPCLK CLK_SRC PCLK 200
RLCLK CLK_SRC LCLK 200

* one slice in each mode
XMISSION BL0 BL1 BL2 BL3 S0 S0B S1 S1B PCLK TM_LOW LCLK DOUT_MISSION VDD VSS rom_slice
XMARGIN BL0 BL1 BL2 BL3 S0 S0B S1 S1B PCLK TM_HIGH LCLK DOUT_MARGIN VDD VSS rom_slice
CDOUT_MISSION DOUT_MISSION 0 20f
CDOUT_MARGIN DOUT_MARGIN 0 20f

* Drive each sense node through 1 kohm at the slice's inner net. Swept through the tree
* the node snaps across the trip point once the feedback PMOS lets go, and margin mode
* can settle on the middle branch of its hysteresis.
VSN SN_SRC 0 0
RSN_MISSION SN_SRC xmission.sn 1k
RSN_MARGIN SN_SRC xmargin.sn 1k

* Sweep downward, as in a read
.dc VSN {vdd} 0 -0.5m

.control
echo sweeping the sense node of the slice in mission and margin mode
save v(xmission.sn) v(xmission.so) v(xmargin.sn) v(xmargin.so) v(VDD)
run

* The trip point is the level of SN where SO crosses it (Vout = Vin), read on the inner
* nodes. Each measure is preset to a value that fails the row, because a failed meas
* keeps the old value.
let supply = v(VDD)[0]
let last = length(v(VDD)) - 1
let mission_v = -1
let margin_v = 10
meas dc mission_v find v(xmission.sn) when v(xmission.so)=v(xmission.sn)
meas dc margin_v find v(xmargin.sn) when v(xmargin.so)=v(xmargin.sn)

* Refuse a sweep in which SN does not fall from VDD to 0 while SO rises, as with a
* missing or exchanged probe
let swing = v(xmission.sn)[0] - v(xmission.sn)[last] + v(xmission.so)[last] - v(xmission.so)[0]
if swing < 1.8 * supply
  echo SN and SO do not swing across the sweep
  let mission_v = -1
end

* report
let trip_ratio = mission_v / supply
let trip_mv = mission_v * 1000
let trip_margin_mv = margin_v * 1000
let margin_gap_mv = (mission_v - margin_v) * 1000
print trip_ratio trip_mv trip_margin_mv margin_gap_mv
.endc

.end
