serom model block: bitline discharge against the number of cells

.include header.spice
.include cells.spice
.include params.spice

* supplies
VDD VDD 0 {vdd}
VSS VSS 0 0

* precharge off, then the wordline, each with the edge of the decoder block
VPCLK PCLK_SRC 0 PWL(0 0 {t_pclk} 0 {t_pclk + 0.1n} {vdd})
RPCLK PCLK_SRC PCLK 200
VWL WL 0 PWL(0 0 {t_wordline - wordline_rise/2} 0 {t_wordline + wordline_rise/2} {vdd})

* One column for each cell count: the cell of the selected row is on, the others off.
* Each column carries the drawn bitline's wire capacitance, its precharge device and
* its keeper. The column lines are typed out by the model for each count.
.include columns.spice

.control
save v(VDD) v(WL) v(BL_1) v(BL_8) v(BL_16) i(VCELL_1) i(VCELL_8) i(VCELL_16)
tran 5p $&t_stop

let vsup = v(VDD)[0]
let v_start = 0.9*vsup
let v_end = level_end
let vhalf = vsup/2
let t_wl = 1
meas tran t_wl WHEN v(WL)=$&vhalf RISE=1
foreach cells 1 8 16
  let t_start = 1
  let t_end = 2
  let current = 0
  meas tran t_start WHEN v(BL_$cells)=$&v_start FALL=1
  meas tran t_end WHEN v(BL_$cells)=$&v_end FALL=1
  meas tran current AVG i(VCELL_$cells) FROM=$&t_start TO=$&t_end
  let start_ns = (t_start - t_wl)*1e9
  let end_ns = (t_end - t_wl)*1e9
  let current_ua = current*1e6
  echo "start_ns_$cells = $&start_ns"
  echo "end_ns_$cells = $&end_ns"
  echo "current_ua_$cells = $&current_ua"
end
.endc

.end
