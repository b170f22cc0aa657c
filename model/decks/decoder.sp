serom model block: control block, wordline column and wordline

.include header.spice
.include cells.spice

* supplies
VDD VDD 0 {vdd}
VSS VSS 0 0

* clock, rises (50%) at 4.05 ns and 12.05 ns, falls at 8.05 ns and 16.05 ns
VCLK CLK_SRC 0 PULSE(0 {vdd} 4n 100p 100p 3.9n 8n)
RCLK CLK_SRC CLK 200

* word 0 at rise 1, then word 63 from 0.1 ns after it
VADDR ADDR_SRC 0 PWL(0 0 4.10n 0 4.20n {vdd})
RA0 ADDR_SRC A0 1k
RA1 ADDR_SRC A1 1k
RA2 ADDR_SRC A2 1k
RA3 ADDR_SRC A3 1k
RA4 ADDR_SRC A4 1k
RA5 ADDR_SRC A5 1k

* enable high, self-test idle
VHI HI_SRC 0 {vdd}
VLO LO_SRC 0 0
REN HI_SRC EN 1k
RSEL LO_SRC BIST_SEL 1k
RB0 LO_SRC BIST_A0 1k
RB1 LO_SRC BIST_A1 1k
RB2 LO_SRC BIST_A2 1k
RB3 LO_SRC BIST_A3 1k
RB4 LO_SRC BIST_A4 1k
RB5 LO_SRC BIST_A5 1k

* control block and wordline column, with the drawn array as the wordline load
Xcontrol CLK A0 A1 A2 A3 A4 A5 EN BIST_SEL BIST_A0 BIST_A1 BIST_A2 BIST_A3 BIST_A4 BIST_A5
+ PCLK WLEN LCLK PA0 PA1 PA2 PA3 PB0 PB1 PB2 PB3 S0 S0B S1 S1B VDD VSS rom_control
Xwlcol PA0 PA1 PA2 PA3 PB0 PB1 PB2 PB3 WLEN
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS rom_wlcolumn
Xarray WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ PCLK VDD VSS rom_array

* clock loads of the next stages: column trees, sense inverters and output latches
Xtree0 BL0 BL1 BL2 BL3 S0 S0B S1 S1B PCLK SN0 VDD VSS rom_coltree
Xtree1 BL4 BL5 BL6 BL7 S0 S0B S1 S1B PCLK SN1 VDD VSS rom_coltree
Xtree2 BL8 BL9 BL10 BL11 S0 S0B S1 S1B PCLK SN2 VDD VSS rom_coltree
Xtree3 BL12 BL13 BL14 BL15 S0 S0B S1 S1B PCLK SN3 VDD VSS rom_coltree
Xsense0 SN0 LO_SRC PCLK SO0 VDD VSS rom_sense
Xsense1 SN1 LO_SRC PCLK SO1 VDD VSS rom_sense
Xsense2 SN2 LO_SRC PCLK SO2 VDD VSS rom_sense
Xsense3 SN3 LO_SRC PCLK SO3 VDD VSS rom_sense
Xlatch0 SO0 LCLK DOUT0 VDD VSS rom_latch
Xlatch1 SO1 LCLK DOUT1 VDD VSS rom_latch
Xlatch2 SO2 LCLK DOUT2 VDD VSS rom_latch
Xlatch3 SO3 LCLK DOUT3 VDD VSS rom_latch
CD0 DOUT0 0 20f
CD1 DOUT1 0 20f
CD2 DOUT2 0 20f
CD3 DOUT3 0 20f

.control
save v(CLK) v(VDD) v(WLEN) v(WL15) v(LCLK) v(PCLK)
tran 20p 20n

let vsup = v(VDD)[0]
let vhalf = vsup/2
let vlow = 0.1*vsup
let vhigh = 0.9*vsup

* rising edge of rise 2
let t_clk = 0
let t_wlen = 1
let t_wl = 1
let t_wl_low = 1
let t_wl_high = 2
let t_pclk_rise = 1
meas tran t_clk WHEN v(CLK)=$&vhalf RISE=1 TD=11.9n
meas tran t_wlen WHEN v(WLEN)=$&vhalf RISE=1 TD=11.9n
meas tran t_wl WHEN v(WL15)=$&vhalf RISE=1 TD=11.9n
meas tran t_wl_low WHEN v(WL15)=$&vlow RISE=1 TD=11.9n
meas tran t_wl_high WHEN v(WL15)=$&vhigh RISE=1 TD=11.9n
meas tran t_pclk_rise WHEN v(PCLK)=$&vhalf RISE=1 TD=11.9n

* falling edge after it
let t_clk_fall = 0
let t_lclk_fall = 1
let t_pclk_fall = 1
meas tran t_clk_fall WHEN v(CLK)=$&vhalf FALL=1 TD=15.9n
meas tran t_lclk_fall WHEN v(LCLK)=$&vhalf FALL=1 TD=15.9n
meas tran t_pclk_fall WHEN v(PCLK)=$&vhalf FALL=1 TD=15.9n

let wlen_ns = (t_wlen - t_clk)*1e9
let wordline_ns = (t_wl - t_wlen)*1e9
let wordline_rise_ns = (t_wl_high - t_wl_low)*1e9
let precharge_off_ns = (t_pclk_rise - t_clk)*1e9
let latch_close_ns = (t_lclk_fall - t_clk_fall)*1e9
let precharge_on_ns = (t_pclk_fall - t_clk_fall)*1e9
echo "wlen_ns = $&wlen_ns"
echo "wordline_ns = $&wordline_ns"
echo "wordline_rise_ns = $&wordline_rise_ns"
echo "precharge_off_ns = $&precharge_off_ns"
echo "latch_close_ns = $&latch_close_ns"
echo "precharge_on_ns = $&precharge_on_ns"
.endc

.end
