serom model block: column trees with threshold shifts on the cell and the passes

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

* Select groups as in the tree block. A threshold shift is a source in series with the
* gate of the cell or of a tree's select input. The model types out the groups, the
* trees to measure and the trip level of each tree whose slope it needs.
VLCLK LCLK 0 {vdd}
VHI HI 0 {vdd}
VLO LO 0 0
.include columns.spice
.include names.spice

.control
save v(VDD) v(WL)
foreach column $columns
  save v(SN_$column) v(DOUT_$column) v(xlatch_{$column}.xb)
end
tran 5p $&t_stop

let vsup = v(VDD)[0]
let vhalf = vsup/2
let t_wl = 1
meas tran t_wl WHEN v(WL)=$&vhalf RISE=1

* A read that has not finished by the end prints -1, because a failed measure is an error.
foreach column $columns
  let needed_ns = -1
  let dout_ns = -1
  let lowest = vecmin(v(xlatch_{$column}.xb))
  if lowest < vhalf
    let t_inner = 1
    meas tran t_inner WHEN v(xlatch_{$column}.xb)=$&vhalf FALL=1
    let needed_ns = (t_inner - t_wl)*1e9
  end
  let highest = vecmax(v(DOUT_$column))
  if highest > vhalf
    let t_dout = 1
    meas tran t_dout WHEN v(DOUT_$column)=$&vhalf RISE=1
    let dout_ns = (t_dout - t_wl)*1e9
  end
  echo "needed_ns_$column = $&needed_ns"
  echo "dout_ns_$column = $&dout_ns"
end

* slope of the sense node at its trip level
foreach column $sloped
  let slope_v_per_ns = -1
  let level = level_$column
  let above = level + slope_band
  let below = level - slope_band
  let lowest = vecmin(v(SN_$column))
  if lowest < below
    let t_above = 1
    let t_below = 2
    meas tran t_above WHEN v(SN_$column)=$&above FALL=1
    meas tran t_below WHEN v(SN_$column)=$&below FALL=1
    let slope_v_per_ns = 2*slope_band/((t_below - t_above)*1e9)
  end
  echo "slope_v_per_ns_$column = $&slope_v_per_ns"
end
.endc

.end
