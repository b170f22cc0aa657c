serom model reference: worst-case read of the whole core

.include header.spice
.include cells.spice
.include root/spice/serom_datapath.spice
.include root/spice/serom_core.spice

* supplies
VDD VDD 0 {vdd}
VSS VSS 0 0

* clock, rises (50%) at 4.05 ns and 12.05 ns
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

* enable high, mission mode, self-test idle
VHI HI_SRC 0 {vdd}
VLO LO_SRC 0 0
REN HI_SRC EN 1k
RTM LO_SRC TM_MARGIN 1k
RSEL LO_SRC BIST_SEL 1k
RB0 LO_SRC BIST_A0 1k
RB1 LO_SRC BIST_A1 1k
RB2 LO_SRC BIST_A2 1k
RB3 LO_SRC BIST_A3 1k
RB4 LO_SRC BIST_A4 1k
RB5 LO_SRC BIST_A5 1k

* core and DOUT loads
Xcore CLK A0 A1 A2 A3 A4 A5 EN TM_MARGIN BIST_SEL BIST_A0 BIST_A1 BIST_A2 BIST_A3 BIST_A4 BIST_A5
+ DOUT0 DOUT1 DOUT2 DOUT3 VDD VSS serom_core
CD0 DOUT0 0 20f
CD1 DOUT1 0 20f
CD2 DOUT2 0 20f
CD3 DOUT3 0 20f

.control
save v(CLK) v(DOUT0) v(DOUT1) v(DOUT2) v(DOUT3) v(VDD)
+ v(xcore.xpath.wlen) v(xcore.xpath.wl15)
+ v(xcore.xpath.xslice0.sn) v(xcore.xpath.xslice1.sn) v(xcore.xpath.xslice2.sn) v(xcore.xpath.xslice3.sn)
tran 20p 16n

let vsup = v(VDD)[0]
let vhalf = vsup/2

* access of each bit at rise 2, word 63 after word 0
* A measure that finds no edge keeps its preset, which fails the comparison.
let t_clk = 0
let t_wlen = 1
let t_wl = 1
meas tran t_clk WHEN v(CLK)=$&vhalf RISE=1 TD=11.9n
meas tran t_wlen WHEN v(xcore.xpath.wlen)=$&vhalf RISE=1 TD=11.9n
meas tran t_wl WHEN v(xcore.xpath.wl15)=$&vhalf RISE=1 TD=11.9n
let wlen_ns = (t_wlen - t_clk)*1e9
let wordline_ns = (t_wl - t_wlen)*1e9
echo "wlen_ns = $&wlen_ns"
echo "wordline_ns = $&wordline_ns"
foreach bit 0 1 2 3
  let t_dout = 1
  let t_sn = 1
  meas tran t_dout WHEN v(DOUT$bit)=$&vhalf RISE=1 TD=11.9n
  meas tran t_sn WHEN v(xcore.xpath.xslice{$bit}.sn)=$&vhalf FALL=1 TD=11.9n
  let access_ns = (t_dout - t_clk)*1e9
  let sense_node_ns = (t_sn - t_clk)*1e9
  echo "access_ns_bit$bit = $&access_ns"
  echo "sense_node_ns_bit$bit = $&sense_node_ns"
end
.endc

.end
