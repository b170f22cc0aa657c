serom drawn array: bitline droop over 10 ns of evaluation

.lib cornerMOSlv.lib mos_ff
.lib cornerCAP.lib cap_bcs
.include ../build/xschem/rom_keeper.spice
.include ../rom/rom_array.spice

.param vdd=1.32

* supplies
VDD VDD 0 {vdd}
VSS VSS 0 0

* precharge off from 2.05 ns (50%), evaluation for 12 ns
VPCLK PCLK_SRC 0 PWL(0 0 2n 0 2.1n {vdd} 14n {vdd} 14.1n 0)
RPCLK PCLK_SRC PCLK 200

* WL10 rises after precharge is off, and the other wordlines stay low.
* Column 9 has no cell in row 10, so BL9 holds against fifteen off cells
* while BL8 and BL10 on either side fall.
VWL WL_SRC 0 PWL(0 0 2.2n 0 2.3n {vdd} 14n {vdd} 14.1n 0)
VLO LO_SRC 0 0
RWL0 LO_SRC WL0 1k
RWL1 LO_SRC WL1 1k
RWL2 LO_SRC WL2 1k
RWL3 LO_SRC WL3 1k
RWL4 LO_SRC WL4 1k
RWL5 LO_SRC WL5 1k
RWL6 LO_SRC WL6 1k
RWL7 LO_SRC WL7 1k
RWL8 LO_SRC WL8 1k
RWL9 LO_SRC WL9 1k
RWL10 WL_SRC WL10 1k
RWL11 LO_SRC WL11 1k
RWL12 LO_SRC WL12 1k
RWL13 LO_SRC WL13 1k
RWL14 LO_SRC WL14 1k
RWL15 LO_SRC WL15 1k

XARRAY WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 PCLK VDD VSS rom_array

* one keeper on every bitline, as in the read path
XK0 BL0 VDD VSS rom_keeper
XK1 BL1 VDD VSS rom_keeper
XK2 BL2 VDD VSS rom_keeper
XK3 BL3 VDD VSS rom_keeper
XK4 BL4 VDD VSS rom_keeper
XK5 BL5 VDD VSS rom_keeper
XK6 BL6 VDD VSS rom_keeper
XK7 BL7 VDD VSS rom_keeper
XK8 BL8 VDD VSS rom_keeper
XK9 BL9 VDD VSS rom_keeper
XK10 BL10 VDD VSS rom_keeper
XK11 BL11 VDD VSS rom_keeper
XK12 BL12 VDD VSS rom_keeper
XK13 BL13 VDD VSS rom_keeper
XK14 BL14 VDD VSS rom_keeper
XK15 BL15 VDD VSS rom_keeper

.options method=gear reltol=1e-4 rshunt=1e12

.control
save v(PCLK) v(BL8) v(BL9) v(BL10) v(VDD)
tran 10p 13n

let vsup = v(VDD)[0]
let vhalf = vsup/2

* Preset every measure to a failing value, because a failed meas keeps its old value
let t_rise = 1
let start = 1e3
let finish = -1
let peak = -1
let lowest = -1
let low_left = vsup
let low_right = vsup

* precharged level just before the PCLK edge, level 10 ns after its 50% point
meas tran t_rise WHEN v(PCLK)=$&vhalf RISE=1
let t_before = t_rise - 100p
let t_couple = t_rise + 1n
let t_end = t_rise + 10n
meas tran start FIND v(BL9) AT=$&t_before
meas tran finish FIND v(BL9) AT=$&t_end
meas tran peak MAX v(BL9) FROM=$&t_before TO=$&t_couple

* lowest level while BL8 and BL10 fall, and their level at the end
meas tran lowest MIN v(BL9) FROM=$&t_before TO=$&t_end
meas tran low_left FIND v(BL8) AT=$&t_end
meas tran low_right FIND v(BL10) AT=$&t_end
let droop_mv = (start - finish)*1e3
let overshoot_mv = (peak - start)*1e3
let dip_mv = (start - lowest)*1e3

* A bitline that never precharged, or a read that never pulled the neighbours
* down, says nothing about the droop
if start < 0.9*vsup
  let droop_mv = 1e3
end
if low_left > vhalf
  let droop_mv = 1e3
end
if low_right > vhalf
  let droop_mv = 1e3
end

echo "droop_mv = $&droop_mv"
echo "overshoot_mv = $&overshoot_mv"
echo "dip_mv = $&dip_mv"
echo "neighbour_left_v = $&low_left"
echo "neighbour_right_v = $&low_right"
.endc

.end
