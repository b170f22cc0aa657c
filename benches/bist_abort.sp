serom self-test aborted in mid-run, then mission reads

.param vdd=1.2

.include ../spice/rom_wlcolumn.spice
.include ../spice/rom_slice.spice
.include ../spice/rom_control.spice
.include ../rom/rom_array.spice
.include ../spice/serom_datapath.spice
.include ../spice/serom_core.spice

* feed the supplies
Vvdd VDD 0 {vdd}
Vvss VSS 0 0

* drive the clock at 125 MHz through 200 ohm, rises (50%) at 1.05 ns + 8 ns k
Vclk clk_source 0 PULSE(0 {vdd} 1n 100p 100p 3.9n 8n)
Rclk clk_source CLK 200

* Mission address read at rise k: 15 at 5, 48 at 6, 23 at 7, 40 at 8, 22 at 9.
* Each change comes 0.1 ns after a rise. The first one lands at rise 4, while the
* aborted self-test still reads word 2 on its own address.
Va0 a0_source 0 PWL(0 0 33.10n 0 33.20n {vdd} 41.10n {vdd} 41.20n 0 49.10n 0 49.20n {vdd}
+ 57.10n {vdd} 57.20n 0)
Va1 a1_source 0 PWL(0 0 33.10n 0 33.20n {vdd} 41.10n {vdd} 41.20n 0 49.10n 0 49.20n {vdd}
+ 57.10n {vdd} 57.20n 0 65.10n 0 65.20n {vdd})
Va2 a2_source 0 PWL(0 0 33.10n 0 33.20n {vdd} 41.10n {vdd} 41.20n 0 49.10n 0 49.20n {vdd}
+ 57.10n {vdd} 57.20n 0 65.10n 0 65.20n {vdd})
Va3 a3_source 0 PWL(0 0 33.10n 0 33.20n {vdd} 41.10n {vdd} 41.20n 0 57.10n 0 57.20n {vdd}
+ 65.10n {vdd} 65.20n 0)
Va4 a4_source 0 PWL(0 0 41.10n 0 41.20n {vdd} 57.10n {vdd} 57.20n 0 65.10n 0 65.20n {vdd})
Va5 a5_source 0 PWL(0 0 41.10n 0 41.20n {vdd} 49.10n {vdd} 49.20n 0 57.10n 0 57.20n {vdd}
+ 65.10n {vdd} 65.20n 0)
Ra0 a0_source A0 1k
Ra1 a1_source A1 1k
Ra2 a2_source A2 1k
Ra3 a3_source A3 1k
Ra4 a4_source A4 1k
Ra5 a5_source A5 1k

* raise the enable with the first mission address
Ven en_source 0 PWL(0 0 33.10n 0 33.20n {vdd})
Ren en_source EN 1k

* park the margin pin low
Vpark park 0 0
Rtm park TM_MARGIN 1k

* raise the start pin while CLK is high, after one clearing falling edge
* It falls while CLK is high in rise 4, during the read of word 2, and the
* logic clears at the falling edge that follows.
Vstart start_source 0 PWL(0 0 10n 0 10.1n {vdd} 34.0n {vdd} 34.1n 0)
Rstart start_source BIST_START 1k

* place the read path
Xcore CLK A0 A1 A2 A3 A4 A5 EN TM_MARGIN BIST_SEL BIST_A0 BIST_A1 BIST_A2 BIST_A3 BIST_A4 BIST_A5
+ DOUT0 DOUT1 DOUT2 DOUT3 VDD VSS serom_core

* load the outputs
Cdout0 DOUT0 0 20f
Cdout1 DOUT1 0 20f
Cdout2 DOUT2 0 20f
Cdout3 DOUT3 0 20f

* bridge into the logic
* CLK and BIST_START take one threshold at VDD/2, so a falling edge is one negedge.
Aclock_bridge [CLK BIST_START] [clk_logic start_logic] edge_bridge
.model edge_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
Adout_bridge [DOUT3 DOUT2 DOUT1 DOUT0] [dout3_logic dout2_logic dout1_logic dout0_logic] level_bridge
.model level_bridge adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=1p fall_delay=1p

* run the self-test logic in Icarus
* The 200 ps output delay stands for the clock-to-output delay of the flops.
Alogic [clk_logic start_logic dout3_logic dout2_logic dout1_logic dout0_logic]
+ [address5_logic address4_logic address3_logic address2_logic address1_logic address0_logic select_logic
+ sig15_logic sig14_logic sig13_logic sig12_logic sig11_logic sig10_logic sig9_logic sig8_logic
+ sig7_logic sig6_logic sig5_logic sig4_logic sig3_logic sig2_logic sig1_logic sig0_logic
+ pass_logic done_logic] bist_logic
.model bist_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/serom_bist.vvp"] delay=200p

* bridge out of the logic
Adrive_bridge [address5_logic address4_logic address3_logic address2_logic address1_logic address0_logic select_logic]
+ [address5 address4 address3 address2 address1 address0 select] out_bridge
Astatus_bridge [sig15_logic sig14_logic sig13_logic sig12_logic sig11_logic sig10_logic sig9_logic sig8_logic
+ sig7_logic sig6_logic sig5_logic sig4_logic sig3_logic sig2_logic sig1_logic sig0_logic pass_logic done_logic]
+ [sig15 sig14 sig13 sig12 sig11 sig10 sig9 sig8 sig7 sig6 sig5 sig4 sig3 sig2 sig1 sig0 bist_pass bist_done] out_bridge
.model out_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p

* buffer the logic outputs with kit cells
Xbuffer_a0 BIST_A0 address0 VDD VSS sg13g2_buf_1
Xbuffer_a1 BIST_A1 address1 VDD VSS sg13g2_buf_1
Xbuffer_a2 BIST_A2 address2 VDD VSS sg13g2_buf_1
Xbuffer_a3 BIST_A3 address3 VDD VSS sg13g2_buf_1
Xbuffer_a4 BIST_A4 address4 VDD VSS sg13g2_buf_1
Xbuffer_a5 BIST_A5 address5 VDD VSS sg13g2_buf_1
Xbuffer_sel BIST_SEL select VDD VSS sg13g2_buf_1

.options method=gear reltol=1e-3 rshunt=1e12

.control
set num_threads=1
save v(VDD) v(CLK) v(DOUT0) v(DOUT1) v(DOUT2) v(DOUT3) v(BIST_SEL) v(bist_done) v(bist_pass)
+ v(BIST_A0) v(BIST_A1) v(BIST_A2) v(BIST_A3) v(BIST_A4) v(BIST_A5)

* run the clearing and start cycles, three self-test reads and five mission reads
tran 20p 81n

let vsup = v(VDD)[0]
let vhalf = vsup/2
let vhigh = 0.7*vsup
let vlow = 0.3*vsup

* DOUT at each falling edge and 0.2 ns before the next rise, rises 2 to 9
* Rises 2 to 4 read addresses 0, 1 and 2 for the self-test, the last one aborted.
* Rises 5 to 8 read F from the A pins, which differs in every bit from the 0 held at
* the aborted address 2 and at the cleared address 0. Rise 9 reads 0 from address 22.
compose expected0 values 0 0 0 1 1 1 1 0
compose expected1 values 0 0 0 1 1 1 1 0
compose expected2 values 0 1 0 1 1 1 1 0
compose expected3 values 0 0 0 1 1 1 1 0
let errors = 0
let cycle = 0
while cycle < 8
  let t_fall = 21.05e-9 + 8e-9*cycle
  let t_late = 24.85e-9 + 8e-9*cycle
  foreach bit 0 1 2 3
    let column = expected$bit
    let want = column[cycle]
    foreach late 0 1
      let t_check = t_fall + $late*(t_late - t_fall)
      let level = vhalf
      meas tran level FIND v(DOUT$bit) AT=$&t_check
      if want > 0.5
        if level < vhigh
          let errors = errors + 1
        end
      else
        if level > vlow
          let errors = errors + 1
        end
      end
    end
  end
  let cycle = cycle + 1
end

* self-test outputs low after the abort
* BIST_SEL is checked 0.2 ns before the falling edge of the aborted cycle, so the
* address mux has left the self-test before the input latches open, then every
* output 0.2 ns before rises 5 to 10.
let clear_errors = 0
let level = vhalf
meas tran level FIND v(BIST_SEL) AT=36.85n
if level > vlow
  let clear_errors = clear_errors + 1
end
let cycle = 0
while cycle < 6
  let t_check = 40.85e-9 + 8e-9*cycle
  foreach node BIST_SEL bist_done bist_pass BIST_A0 BIST_A1 BIST_A2 BIST_A3 BIST_A4 BIST_A5
    let level = vhalf
    meas tran level FIND v($node) AT=$&t_check
    if level > vlow
      let clear_errors = clear_errors + 1
    end
  end
  let cycle = cycle + 1
end

* access of the first mission read, F after 0, with bit 1 on column 7
let abort_access_ns = 0
foreach bit 0 1 2 3
  let delay = 1e3
  meas tran delay TRIG v(CLK) VAL=$&vhalf RISE=1 TD=40.9n TARG v(DOUT$bit) VAL=$&vhalf RISE=1 TD=40.9n
  if delay*1e9 > abort_access_ns
    let abort_access_ns = delay*1e9
  end
end

echo "errors = $&errors"
echo "clear_errors = $&clear_errors"
echo "abort_access_ns = $&abort_access_ns"
.endc

.end
