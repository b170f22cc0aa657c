serom control block: clock to WLEN into the drawn read path

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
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

.param vdd=1.2

* supplies
VDD VDD 0 {vdd}
VSS VSS 0 0

* clock, 125 MHz, rises (50%) at 4.05 ns + 8 ns k
VCLK CLK_SRC 0 PULSE(0 {vdd} 4n 100p 100p 3.9n 8n)
RCLK CLK_SRC CLK 200

* Words 0, 63, 0 and 63 at rises 0 to 3, each address changed 0.1 ns after a rise,
* so WLEN fires on every rise with the predecode lines already settled.
VADDR ADDR_SRC 0 PWL(0 0 4.10n 0 4.20n {vdd} 12.10n {vdd} 12.20n 0 20.10n 0 20.20n {vdd})
RA0 ADDR_SRC A0 1k
RA1 ADDR_SRC A1 1k
RA2 ADDR_SRC A2 1k
RA3 ADDR_SRC A3 1k
RA4 ADDR_SRC A4 1k
RA5 ADDR_SRC A5 1k

* enabled mission reads, self-test idle
VEN EN_SRC 0 {vdd}
REN EN_SRC EN 1k
VIDLE IDLE_SRC 0 0
RTM IDLE_SRC TM_MARGIN 1k
RSEL IDLE_SRC BIST_SEL 1k
RB0 IDLE_SRC BIST_A0 1k
RB1 IDLE_SRC BIST_A1 1k
RB2 IDLE_SRC BIST_A2 1k
RB3 IDLE_SRC BIST_A3 1k
RB4 IDLE_SRC BIST_A4 1k
RB5 IDLE_SRC BIST_A5 1k

* core and DOUT loads
Xcore CLK A0 A1 A2 A3 A4 A5 EN TM_MARGIN BIST_SEL BIST_A0 BIST_A1 BIST_A2 BIST_A3 BIST_A4 BIST_A5
+ DOUT0 DOUT1 DOUT2 DOUT3 VDD VSS serom_core
CD0 DOUT0 0 20f
CD1 DOUT1 0 20f
CD2 DOUT2 0 20f
CD3 DOUT3 0 20f

.options method=gear reltol=1e-4 rshunt=1e12

.control
save v(CLK) v(VDD) v(xcore.xpath.wlen) v(xcore.xpath.lclk) v(xcore.xpath.pclk)
tran 10p 30n

let vsup = v(VDD)[0]
let vhalf = vsup/2

* slowest CLK rise to WLEN rise of rises 1 to 3
* A WLEN edge that never comes keeps its preset and shows as 1000 ns.
let clk_wlen_ns = 0
foreach start 11.9n 19.9n 27.9n
  let delay = 1e-6
  meas tran delay TRIG v(CLK) VAL=$&vhalf RISE=1 TD=$start TARG v(xcore.xpath.wlen) VAL=$&vhalf RISE=1 TD=$start
  if delay*1e9 > clk_wlen_ns
    let clk_wlen_ns = delay*1e9
  end
end

* CLK rise to LCLK and PCLK at rise 1, for the record
let clk_lclk = 1e-6
let clk_pclk = 1e-6
meas tran clk_lclk TRIG v(CLK) VAL=$&vhalf RISE=1 TD=11.9n TARG v(xcore.xpath.lclk) VAL=$&vhalf RISE=1 TD=11.9n
meas tran clk_pclk TRIG v(CLK) VAL=$&vhalf RISE=1 TD=11.9n TARG v(xcore.xpath.pclk) VAL=$&vhalf RISE=1 TD=11.9n
let clk_lclk_ns = clk_lclk*1e9
let clk_pclk_ns = clk_pclk*1e9

echo "clk_wlen_ns = $&clk_wlen_ns"
echo "clk_lclk_ns = $&clk_lclk_ns"
echo "clk_pclk_ns = $&clk_pclk_ns"
.endc

.end
