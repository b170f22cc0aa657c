serom access time, setup and falling-edge order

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
* datasheet address and EN setup to the CLK rise, and its minimum CLK low time before rise 3
.param setup=0.6n
.param en_setup=0.6n
.param low=1.8n
.param stretch={max(4n-low, 0.2n)}
.param hold={low < 3.99n ? vdd : 0}

* supplies
VDD VDD 0 {vdd}
VSS VSS 0 0

* clock, 125 MHz, rises (50%) at 4.05 ns + 8 ns k
* A source in series holds CLK high after rise 2 until low before rise 3, ramping as
* the pulse does, so that cycle tests the minimum low time. At low=4n it stays at 0.
VCLK CLK_PULSE 0 PULSE(0 {vdd} 4n 100p 100p 3.9n 8n)
VLOW CLK_SRC CLK_PULSE PWL(0 0 24.0n 0 24.1n {hold} {24.0n+stretch} {hold} {24.1n+stretch} 0)
RCLK CLK_SRC CLK 200

* Address read at rise k: 0, 63, 40, 20, 40, 20, 21, 20, 21, 22, -, 63, -, 20, 63, 0.
* Words 40 and 20 sit on complementary rows 10 and 5 and are applied exactly at the
* setup time before rises 3 and 4, and A[1:0] moves inside row 5 exactly at the setup
* time before rises 8 (A0) and 9 (A1 and A0). Every other change comes 0.1 ns after a
* rise, and the changes at rises 5 and 6 flip A0 inside row 5 while 0 or F is still held.
VA0 A0_SRC 0 PWL(0 0 4.10n 0 4.20n {vdd} 12.10n {vdd} 12.20n 0 44.10n 0 44.20n {vdd} 52.10n
+ {vdd} 52.20n 0 {68.00n-setup} 0 {68.10n-setup} {vdd} {76.00n-setup} {vdd} {76.10n-setup} 0
+ 76.10n 0 76.20n {vdd} 92.10n {vdd} 92.20n 0 108.10n 0 108.20n {vdd} 116.10n {vdd} 116.20n 0)
VA1 A1_SRC 0 PWL(0 0 4.10n 0 4.20n {vdd} 12.10n {vdd} 12.20n 0 {76.00n-setup} 0 {76.10n-setup}
+ {vdd} 92.10n {vdd} 92.20n 0 108.10n 0 108.20n {vdd} 116.10n {vdd} 116.20n 0)
VA2 A2_SRC 0 PWL(0 0 4.10n 0 4.20n {vdd} 12.10n {vdd} 12.20n 0 {28.00n-setup} 0 {28.10n-setup}
+ {vdd} {36.00n-setup} {vdd} {36.10n-setup} 0 36.10n 0 36.20n {vdd} 116.10n {vdd} 116.20n 0)
VA3 A3_SRC 0 PWL(0 0 4.10n 0 4.20n {vdd} {28.00n-setup} {vdd} {28.10n-setup} 0 {36.00n-setup} 0
+ {36.10n-setup} {vdd} 36.10n {vdd} 36.20n 0 76.10n 0 76.20n {vdd} 92.10n {vdd} 92.20n 0 108.10n
+ 0 108.20n {vdd} 116.10n {vdd} 116.20n 0)
VA4 A4_SRC 0 PWL(0 0 4.10n 0 4.20n {vdd} 12.10n {vdd} 12.20n 0 {28.00n-setup} 0 {28.10n-setup}
+ {vdd} {36.00n-setup} {vdd} {36.10n-setup} 0 36.10n 0 36.20n {vdd} 116.10n {vdd} 116.20n 0)
VA5 A5_SRC 0 PWL(0 0 4.10n 0 4.20n {vdd} {28.00n-setup} {vdd} {28.10n-setup} 0 {36.00n-setup} 0
+ {36.10n-setup} {vdd} 36.10n {vdd} 36.20n 0 76.10n 0 76.20n {vdd} 92.10n {vdd} 92.20n 0 108.10n
+ 0 108.20n {vdd} 116.10n {vdd} 116.20n 0)
RA0 A0_SRC A0 1k
RA1 A1_SRC A1 1k
RA2 A2_SRC A2 1k
RA3 A3_SRC A3 1k
RA4 A4_SRC A4 1k
RA5 A5_SRC A5 1k

* Enable falls exactly at the EN setup time before rise 10 and rises 0.1 ns after it,
* so cycle 10 stays idle. It falls again 0.1 ns after rise 11, which still reads, and
* rises exactly at the EN setup time before rise 13. DOUT must hold its word through
* the idle cycles 10 and 12.
VEN EN_SRC 0 PWL(0 {vdd} {84.00n-en_setup} {vdd} {84.10n-en_setup} 0 84.10n 0 84.20n {vdd}
+ 92.10n {vdd} 92.20n 0 {108.00n-en_setup} 0 {108.10n-en_setup} {vdd})
REN EN_SRC EN 1k

* margin mode from rise 14
VTM TM_SRC 0 PWL(0 0 108.10n 0 108.20n {vdd})
RTM TM_SRC TM_MARGIN 1k

* self-test inputs idle
VBIST BIST_SRC 0 0
RSEL BIST_SRC BIST_SEL 1k
RB0 BIST_SRC BIST_A0 1k
RB1 BIST_SRC BIST_A1 1k
RB2 BIST_SRC BIST_A2 1k
RB3 BIST_SRC BIST_A3 1k
RB4 BIST_SRC BIST_A4 1k
RB5 BIST_SRC BIST_A5 1k

* core and DOUT loads
Xcore CLK A0 A1 A2 A3 A4 A5 EN TM_MARGIN BIST_SEL BIST_A0 BIST_A1 BIST_A2 BIST_A3 BIST_A4 BIST_A5
+ DOUT0 DOUT1 DOUT2 DOUT3 VDD VSS serom_core
CD0 DOUT0 0 20f
CD1 DOUT1 0 20f
CD2 DOUT2 0 20f
CD3 DOUT3 0 20f

.options method=gear reltol=1e-4 rshunt=1e12

.control
save v(CLK) v(DOUT0) v(DOUT1) v(DOUT2) v(DOUT3) v(VDD)
+ v(xcore.xpath.lclk) v(xcore.xpath.wlen) v(xcore.xpath.pclk) v(xcore.xpath.xcontrol.latn)
+ v(xcore.xpath.wl15) v(xcore.xpath.xslice1.sn) v(xcore.xpath.xslice1.so)
tran 20p 132.2n

let vsup = v(VDD)[0]
let vhalf = vsup/2
let vhigh = 0.7*vsup
let vlow = 0.3*vsup

* access of each bit, 0 to F, at rises 1 (after word 0), 4 (setup case), 6, 8 (A0 at
* the setup time) and 11 (after an idle cycle)
let access_ns = 0
foreach start 11.9n 35.9n 51.9n 67.9n 91.9n
  foreach bit 0 1 2 3
    let delay = 1e3
    meas tran delay TRIG v(CLK) VAL=$&vhalf RISE=1 TD=$start TARG v(DOUT$bit) VAL=$&vhalf RISE=1 TD=$start
    if delay*1e9 > access_ns
      let access_ns = delay*1e9
    end
  end
end

* access in margin mode, 0 to F at rise 14
let access_margin_ns = 0
foreach bit 0 1 2 3
  let delay = 1e3
  meas tran delay TRIG v(CLK) VAL=$&vhalf RISE=1 TD=115.9n TARG v(DOUT$bit) VAL=$&vhalf RISE=1 TD=115.9n
  if delay*1e9 > access_margin_ns
    let access_margin_ns = delay*1e9
  end
end

* stages of the rise-1 read on bit 1, the 16-cell column
let t_clk = 1e3
let t_wlen = 2e3
let t_wl = 2e3
let t_sn = 2e3
let t_so = 2e3
let t_dout = 2e3
meas tran t_clk WHEN v(CLK)=$&vhalf RISE=1 TD=11.9n
meas tran t_wlen WHEN v(xcore.xpath.wlen)=$&vhalf RISE=1 TD=11.9n
meas tran t_wl WHEN v(xcore.xpath.wl15)=$&vhalf RISE=1 TD=11.9n
meas tran t_sn WHEN v(xcore.xpath.xslice1.sn)=$&vhalf FALL=1 TD=11.9n
meas tran t_so WHEN v(xcore.xpath.xslice1.so)=$&vhalf RISE=1 TD=11.9n
meas tran t_dout WHEN v(DOUT1)=$&vhalf RISE=1 TD=11.9n
let stage_wlen_ns = (t_wlen - t_clk)*1e9
let stage_wordline_ns = (t_wl - t_wlen)*1e9
let stage_bitline_ns = (t_sn - t_wl)*1e9
let stage_sense_ns = (t_so - t_sn)*1e9
let stage_dout_ns = (t_dout - t_so)*1e9

* falling-edge order after the rise-1 read
* An edge that never comes stays at -1, so the skew into it is negative.
let f_clk = 1e3
let f_lclk = -1
let f_wlen = -1
let f_pclk = -1
let f_latch = -1
meas tran f_clk WHEN v(CLK)=$&vhalf FALL=1 TD=15.9n
meas tran f_lclk WHEN v(xcore.xpath.lclk)=$&vhalf FALL=1 TD=15.9n
meas tran f_wlen WHEN v(xcore.xpath.wlen)=$&vhalf FALL=1 TD=15.9n
meas tran f_pclk WHEN v(xcore.xpath.pclk)=$&vhalf FALL=1 TD=15.9n
meas tran f_latch WHEN v(xcore.xpath.xcontrol.latn)=$&vhalf RISE=1 TD=15.9n
let skew_lclk_ns = (f_lclk - f_clk)*1e9
let skew_wlen_ns = (f_wlen - f_lclk)*1e9
let skew_precharge_ns = (f_pclk - f_wlen)*1e9
let skew_latch_open_ns = (f_latch - f_wlen)*1e9

* DOUT at each falling edge and 0.2 ns before the next rise, rises 1 to 15
* Cycles 10 and 12 are idle, so DOUT holds the word of rises 9 and 11 through them.
compose expected values 1 1 0 1 0 1 0 1 0 0 1 1 0 1 0
let check_errors = 0
let cycle = 0
while cycle < 15
  let t_fall = 16.05e-9 + 8e-9*cycle
  let t_late = 19.85e-9 + 8e-9*cycle
  let want = expected[cycle]
  foreach bit 0 1 2 3
    foreach late 0 1
      let t_check = t_fall + $late*(t_late - t_fall)
      let level = vhalf
      meas tran level FIND v(DOUT$bit) AT=$&t_check
      if want > 0.5
        if level < vhigh
          let check_errors = check_errors + 1
        end
      else
        if level > vlow
          let check_errors = check_errors + 1
        end
      end
    end
  end
  let cycle = cycle + 1
end

echo "access_ns = $&access_ns"
echo "access_margin_ns = $&access_margin_ns"
echo "check_errors = $&check_errors"
echo "stage_wlen_ns = $&stage_wlen_ns"
echo "stage_wordline_ns = $&stage_wordline_ns"
echo "stage_bitline_ns = $&stage_bitline_ns"
echo "stage_sense_ns = $&stage_sense_ns"
echo "stage_dout_ns = $&stage_dout_ns"
echo "skew_lclk_ns = $&skew_lclk_ns"
echo "skew_wlen_ns = $&skew_wlen_ns"
echo "skew_precharge_ns = $&skew_precharge_ns"
echo "skew_latch_open_ns = $&skew_latch_open_ns"
.endc

.end
