serom wordline column: WLEN driver and wordline rise into the extracted array

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../build/xschem/rom_wldrv.spice
.include ../build/xschem/rom_nand2x4.spice
.include ../spice/rom_wlcolumn.spice
.include ../rom/rom_array.spice

.param vdd=1.2

* supplies
VDD VDD 0 {vdd}
VSS VSS 0 0

* Row r fires in its own 4 ns window from 1 ns + 4 ns r. The address changes at the
* window's start, PCLK rises (precharge off) 1.0 ns into it, WLEN rises at 1.2 ns and
* falls at 2.8 ns, and PCLK falls at 3.0 ns.
VPA0 PA0_SRC 0 PULSE(0 {vdd} 0.95n 100p 100p 3.9n 16n)
VPA1 PA1_SRC 0 PULSE(0 {vdd} 4.95n 100p 100p 3.9n 16n)
VPA2 PA2_SRC 0 PULSE(0 {vdd} 8.95n 100p 100p 3.9n 16n)
VPA3 PA3_SRC 0 PULSE(0 {vdd} 12.95n 100p 100p 3.9n 16n)
VPB0 PB0_SRC 0 PULSE(0 {vdd} 0.95n 100p 100p 15.9n 100n)
VPB1 PB1_SRC 0 PULSE(0 {vdd} 16.95n 100p 100p 15.9n 100n)
VPB2 PB2_SRC 0 PULSE(0 {vdd} 32.95n 100p 100p 15.9n 100n)
VPB3 PB3_SRC 0 PULSE(0 {vdd} 48.95n 100p 100p 15.9n 100n)
VGN GN 0 PULSE({vdd} 0 2.15n 100p 100p 1.2n 4n)
VGD GD 0 PULSE({vdd} 0 2.45n 100p 100p 1.2n 4n)
VPCLK PCLK_SRC 0 PULSE(0 {vdd} 1.95n 100p 100p 1.9n 4n)
RPA0 PA0_SRC PA0 1k
RPA1 PA1_SRC PA1 1k
RPA2 PA2_SRC PA2 1k
RPA3 PA3_SRC PA3 1k
RPB0 PB0_SRC PB0 1k
RPB1 PB1_SRC PB1 1k
RPB2 PB2_SRC PB2 1k
RPB3 PB3_SRC PB3 1k
RPCLK PCLK_SRC PCLK 200

* the control block's WLEN driver, three NANDs of the gated clock GN and its late copy GD
* GN falls 1.2 ns into each window and GD follows it 0.3 ns later, as in rom_control.
XWE0 GN GD WLEN VDD VSS rom_nand2x4
XWE1 GN GD WLEN VDD VSS rom_nand2x4
XWE2 GN GD WLEN VDD VSS rom_nand2x4

XCOL PA0 PA1 PA2 PA3 PB0 PB1 PB2 PB3 WLEN
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS rom_wlcolumn

XARRAY WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 PCLK VDD VSS rom_array

.options method=gear reltol=1e-4 rshunt=1e12

.control
save v(WLEN) v(VDD) v(WL0) v(WL1) v(WL2) v(WL3) v(WL4) v(WL5) v(WL6) v(WL7)
+ v(WL8) v(WL9) v(WL10) v(WL11) v(WL12) v(WL13) v(WL14) v(WL15)
tran 5p 65n

let vsup = v(VDD)[0]
let v10 = 0.1*vsup
let vhalf = 0.5*vsup
let v90 = 0.9*vsup
let t_stop = 65e-9

* Each wordline must stay low until WLEN rises in its own window, rise once and be
* low again 0.8 ns after WLEN falls. A failed measure keeps its preset, which
* counts as an error, and any error fails the row.
let rise_ns = 0
let delay_ns = 0
let slowest_row = -1
let errors = 0
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let t_start = 1e-9 + 4e-9*$row
  let t_off = t_start + 2.8e-9
  let t_after = t_start + 3.6e-9
  let t_wlen = -1
  let t10 = -1
  let t50 = -1
  let t90 = -1
  let before = vsup
  let after = vsup
  meas tran t_wlen WHEN v(WLEN)=$&vhalf RISE=1 TD=$&t_start
  meas tran t10 WHEN v(WL$row)=$&v10 RISE=1 TD=$&t_start
  meas tran t50 WHEN v(WL$row)=$&vhalf RISE=1 TD=$&t_start
  meas tran t90 WHEN v(WL$row)=$&v90 RISE=1 TD=$&t_start
  meas tran before MAX v(WL$row) FROM=0 TO=$&t_wlen
  meas tran after MAX v(WL$row) FROM=$&t_after TO=$&t_stop
  foreach edge t_wlen t10 t50 t90
    if $edge < t_start
      let errors = errors + 1
    end
  end
  if t90 > t_off
    let errors = errors + 1
  end
  if before > v10
    let errors = errors + 1
  end
  if after > v10
    let errors = errors + 1
  end
  let rise = (t90 - t10)*1e9
  let delay = (t50 - t_wlen)*1e9
  if rise > rise_ns
    let rise_ns = rise
    let slowest_row = $row
  end
  if delay > delay_ns
    let delay_ns = delay
  end
end
if errors > 0
  let rise_ns = 1e3
  let delay_ns = 1e3
end

echo "rise_ns = $&rise_ns"
echo "delay_ns = $&delay_ns"
echo "slowest_row = $&slowest_row"
echo "errors = $&errors"
.endc

.end
