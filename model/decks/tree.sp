serom model block: column tree between a full bitline and the sense inverter

.include header.spice
.include cells.spice
.include params.spice

* supplies
VDD VDD 0 {vdd}
VSS VSS 0 0

* precharge off, then the wordline, each with the edge of the decoder block, and back
VPCLK PCLK_SRC 0 PWL(0 0 {t_pclk} 0 {t_pclk + 0.1n} {vdd} {t_precharge} {vdd} {t_precharge + 0.1n} 0)
RPCLK PCLK_SRC PCLK 200
VWL WL 0 PWL(0 0 {t_wordline - wordline_rise/2} 0 {t_wordline + wordline_rise/2} {vdd}
+ {t_wordline_off - wordline_rise/2} {vdd} {t_wordline_off + wordline_rise/2} 0)

* Each mode has a whole select group, as in a read of an all-ones row: four trees on
* select lines driven by the row decoder's inverters, every tree input a bitline of the
* largest cell count with its cell on. The selected input of tree 1 holds a healthy
* cell and that of tree 0 a weak one. The model types the group out.
VLCLK LCLK 0 {vdd}
VHI HI 0 {vdd}
VLO LO 0 0
.include columns.spice

.control
save v(VDD) v(WL) v(PCLK) v(BL_MISSION) v(BL_MARGIN) v(BL_WEAK_MISSION) v(BL_WEAK_MARGIN)
+ v(SO_MISSION) v(SO_MARGIN) v(SO_WEAK_MISSION) v(SO_WEAK_MARGIN)
+ v(DOUT_MISSION) v(DOUT_MARGIN) v(DOUT_WEAK_MISSION) v(DOUT_WEAK_MARGIN)
+ v(xlatch_mission.xb) v(xlatch_margin.xb) v(xlatch_weak_mission.xb) v(xlatch_weak_margin.xb)
+ v(SN_MISSION) v(SN_MARGIN) v(SN_WEAK_MISSION) v(SN_WEAK_MARGIN)
+ i(VCELL_MISSION) i(VCELL_MARGIN) i(VCELL_WEAK_MISSION) i(VCELL_WEAK_MARGIN)
tran 5p $&t_stop

let vsup = v(VDD)[0]
let vhalf = vsup/2
let level_start = 0.9*vsup
let t_wl = 1
meas tran t_wl WHEN v(WL)=$&vhalf RISE=1

* the latches' inner nodes, named so that the loop can reach them
let inner_mission = v(xlatch_mission.xb)
let inner_margin = v(xlatch_margin.xb)
let inner_weak_mission = v(xlatch_weak_mission.xb)
let inner_weak_margin = v(xlatch_weak_margin.xb)

* the weak cells read against the trip point of their mode
let trip_weak_mission = trip_mission
let trip_weak_margin = trip_margin

* bitline, sense node, sense output, latch and DOUT of each column
foreach column mission margin weak_mission weak_margin
  let trip = trip_$column
  let above = trip + slope_band
  let below = trip - slope_band
  let t_bl = 1
  let t_sn = 2
  let t_above = 1
  let t_below = 2
  let current = 0
  meas tran t_bl WHEN v(BL_$column)=$&trip FALL=1
  meas tran t_sn WHEN v(SN_$column)=$&trip FALL=1
  meas tran t_above WHEN v(SN_$column)=$&above FALL=1
  meas tran t_below WHEN v(SN_$column)=$&below FALL=1
  let t_bl_start = 1
  let t_so = 3
  let t_inner = 3
  let t_dout = 3
  meas tran t_bl_start WHEN v(BL_$column)=$&level_start FALL=1
  meas tran t_so WHEN v(SO_$column)=$&vhalf RISE=1
  meas tran t_inner WHEN inner_$column=$&vhalf FALL=1
  meas tran t_dout WHEN v(DOUT_$column)=$&vhalf RISE=1
  meas tran current AVG i(VCELL_$column) FROM=$&t_bl_start TO=$&t_bl
  let bitline_ns = (t_bl - t_wl)*1e9
  let sense_node_ns = (t_sn - t_wl)*1e9
  let current_ua = current*1e6
  let bitline_start_ns = (t_bl_start - t_wl)*1e9
  let sense_ns = (t_so - t_sn)*1e9
  let latch_ns = (t_inner - t_so)*1e9
  let dout_ns = (t_dout - t_so)*1e9
  let slope_v_per_ns = 2*slope_band/((t_below - t_above)*1e9)
  echo "bitline_ns_$column = $&bitline_ns"
  echo "sense_node_ns_$column = $&sense_node_ns"
  echo "current_ua_$column = $&current_ua"
  echo "bitline_start_ns_$column = $&bitline_start_ns"
  echo "sense_ns_$column = $&sense_ns"
  echo "latch_ns_$column = $&latch_ns"
  echo "dout_ns_$column = $&dout_ns"
  echo "slope_v_per_ns_$column = $&slope_v_per_ns"
end

* precharge of the discharged bitline and sense node from the PCLK fall
let t_pclk_fall = 1
meas tran t_pclk_fall WHEN v(PCLK)=$&vhalf FALL=1
let level_high = 0.9*vsup
let t_bl_high = 2
let t_sn_high = 2
meas tran t_bl_high WHEN v(BL_MISSION)=$&level_high RISE=1 TD=$&t_pclk_fall
meas tran t_sn_high WHEN v(SN_MISSION)=$&level_high RISE=1 TD=$&t_pclk_fall
let precharge_bitline_ns = (t_bl_high - t_pclk_fall)*1e9
let precharge_sense_ns = (t_sn_high - t_pclk_fall)*1e9
echo "precharge_bitline_ns = $&precharge_bitline_ns"
echo "precharge_sense_ns = $&precharge_sense_ns"
.endc

.end
