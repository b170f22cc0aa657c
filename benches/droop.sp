serom bitline droop over a long evaluation, with and without keepers

.lib cornerMOSlv.lib mos_ff
.lib cornerCAP.lib cap_bcs
.include ../build/xschem/rom_inv.spice
.include ../build/xschem/rom_inv4.spice
.include ../build/xschem/rom_nand2.spice
.include ../build/xschem/rom_nand2x4.spice
.include ../build/xschem/rom_nor2.spice
.include ../build/xschem/rom_tglatch.spice
.include ../build/xschem/rom_mux2.spice
.include ../build/xschem/rom_wldrv.spice
.include ../build/xschem/rom_coltree.spice
.include ../build/xschem/rom_keeper.spice
.include ../build/xschem/rom_sense.spice
.include ../build/xschem/rom_latch.spice
.include ../rom/rom_array.spice
.include ../spice/rom_wlcolumn.spice
.include ../spice/rom_slice.spice
.include ../spice/rom_control.spice
.include ../spice/serom_datapath.spice
.include ../spice/serom_core.spice

.param vdd=1.32

* supplies
VDD VDD 0 {vdd}
VSS VSS 0 0

* clock high for 10 ns from 4.05 ns (50%)
VCLK CLK_SRC 0 PWL(0 0 4n 0 4.1n {vdd} 14.5n {vdd} 14.6n 0)

* Word 41 reads bit 2 from column 9, the 0 that sits beside fifteen stored ones.
VHI HI_SRC 0 {vdd}
VLO LO_SRC 0 0

* core with keepers
RCLK CLK_SRC CLK 200
RA0 HI_SRC A0 1k
RA1 LO_SRC A1 1k
RA2 LO_SRC A2 1k
RA3 HI_SRC A3 1k
RA4 LO_SRC A4 1k
RA5 HI_SRC A5 1k
REN HI_SRC EN 1k
RTM LO_SRC TM_MARGIN 1k
RSEL LO_SRC BIST_SEL 1k
RB0 LO_SRC BIST_A0 1k
RB1 LO_SRC BIST_A1 1k
RB2 LO_SRC BIST_A2 1k
RB3 LO_SRC BIST_A3 1k
RB4 LO_SRC BIST_A4 1k
RB5 LO_SRC BIST_A5 1k
Xcore CLK A0 A1 A2 A3 A4 A5 EN TM_MARGIN BIST_SEL BIST_A0 BIST_A1 BIST_A2 BIST_A3 BIST_A4 BIST_A5
+ DOUT0 DOUT1 DOUT2 DOUT3 VDD VSS serom_core
CD0 DOUT0 0 20f
CD1 DOUT1 0 20f
CD2 DOUT2 0 20f
CD3 DOUT3 0 20f

* the same read path with the keepers removed
RCLKN CLK_SRC CLKN 200
RA0N HI_SRC A0N 1k
RA1N LO_SRC A1N 1k
RA2N LO_SRC A2N 1k
RA3N HI_SRC A3N 1k
RA4N LO_SRC A4N 1k
RA5N HI_SRC A5N 1k
RENN HI_SRC ENN 1k
RTMN LO_SRC TMN 1k
RSELN LO_SRC SELN 1k
RB0N LO_SRC BA0N 1k
RB1N LO_SRC BA1N 1k
RB2N LO_SRC BA2N 1k
RB3N LO_SRC BA3N 1k
RB4N LO_SRC BA4N 1k
RB5N LO_SRC BA5N 1k
Xbare CLKN A0N A1N A2N A3N A4N A5N ENN TMN SELN BA0N BA1N BA2N BA3N BA4N BA5N
+ DN0 DN1 DN2 DN3 VDD VSS
+ NBL0 NBL1 NBL2 NBL3 NBL4 NBL5 NBL6 NBL7 NBL8 NBL9 NBL10 NBL11 NBL12 NBL13 NBL14 NBL15 serom_datapath
CDN0 DN0 0 20f
CDN1 DN1 0 20f
CDN2 DN2 0 20f
CDN3 DN3 0 20f

.options method=gear reltol=1e-4 rshunt=1e12

.control
save v(CLK) v(xcore.bl9) v(NBL9) v(DOUT2) v(DN2) v(VDD)
tran 20p 15n

let vsup = v(VDD)[0]
let vhalf = vsup/2

* bitline fall from its precharged level just before the rise to its level 10 ns later
* The precharge clock couples the bitline above VDD at the rise, and that step is
* printed as its own figure, so it can neither hide a missing keeper nor count as droop.
let t_rise = 1
meas tran t_rise WHEN v(CLK)=$&vhalf RISE=1
let t_before = t_rise - 0.1e-9
let t_end = t_rise + 10e-9
let start = 1e3
let finish = -1
let peak = -1
let start_bare = 1e3
let finish_bare = -1
let peak_bare = -1
meas tran start FIND v(xcore.bl9) AT=$&t_before
meas tran finish FIND v(xcore.bl9) AT=$&t_end
meas tran peak MAX v(xcore.bl9) FROM=$&t_rise TO=$&t_end
meas tran start_bare FIND v(NBL9) AT=$&t_before
meas tran finish_bare FIND v(NBL9) AT=$&t_end
meas tran peak_bare MAX v(NBL9) FROM=$&t_rise TO=$&t_end
let droop_mv = (start - finish)*1e3
let droop_nokeeper_mv = (start_bare - finish_bare)*1e3
let overshoot_mv = (peak - start)*1e3
let overshoot_nokeeper_mv = (peak_bare - start_bare)*1e3

* read bit still 0 after 10 ns
let dout_end = vsup
let dout_bare_end = vsup
meas tran dout_end FIND v(DOUT2) AT=$&t_end
meas tran dout_bare_end FIND v(DN2) AT=$&t_end

echo "droop_mv = $&droop_mv"
echo "droop_nokeeper_mv = $&droop_nokeeper_mv"
echo "overshoot_mv = $&overshoot_mv"
echo "overshoot_nokeeper_mv = $&overshoot_nokeeper_mv"
echo "dout_end_v = $&dout_end"
echo "dout_nokeeper_end_v = $&dout_bare_end"
.endc

.end
