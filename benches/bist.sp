serom self-test run on the read path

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

* drive the clock at 125 MHz through 200 ohm
Vclk clk_source 0 PULSE(0 {vdd} 1n 100p 100p 3.9n 8n)
Rclk clk_source CLK 200

* park the mission pins low through 1 kohm
Vpark park 0 0
Ra0 park A0 1k
Ra1 park A1 1k
Ra2 park A2 1k
Ra3 park A3 1k
Ra4 park A4 1k
Ra5 park A5 1k
Ren park EN 1k
Rtm park TM_MARGIN 1k

* raise the start pin while CLK is high, after one clearing falling edge
Vstart start_source 0 PWL(0 0 10n 0 10.1n {vdd})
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
* CLK and BIST_START take one threshold at VDD/2. Between two thresholds a falling
* edge would go 1, X, 0, and Icarus counts both steps as a negedge.
Aclock_bridge [CLK BIST_START] [clk_logic start_logic] edge_bridge
.model edge_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
* DOUT keeps a band from 30 to 70% of VDD, so a level that is not clean at the
* falling edge reaches the MISR as X and fails the run.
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

* The figure is the signature, not an edge time, so the relative tolerance is 1e-3,
* which runs this long deck faster.
.options method=gear reltol=1e-3 rshunt=1e12

.control
set num_threads=1
save v(VDD) v(bist_done) v(bist_pass) v(sig15) v(sig14) v(sig13) v(sig12) v(sig11) v(sig10) v(sig9) v(sig8)
+ v(sig7) v(sig6) v(sig5) v(sig4) v(sig3) v(sig2) v(sig1) v(sig0)

* run one clearing cycle, one start cycle, 64 words and 2 spare cycles
tran 100p 545n

* judge the flags at the last point, which must lie at the end of the run
let last = length(time) - 1
let finished = time[last] gt 544n
let high = 0.8 * v(VDD)[last]
let low = 0.2 * v(VDD)[last]
let signature_ok = finished * (v(bist_done)[last] gt high) * (v(bist_pass)[last] gt high)

* decode the signature, or -1 for an X bit or a short run
let bist_sig = 0
let clean = finished
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level = v(sig$bit)[last]
  let clean = clean * ((level gt high) + (level lt low))
  let bist_sig = bist_sig + (level gt high) * 2^$bit
end
let bist_sig = clean * bist_sig + clean - 1

echo "signature_ok = $&signature_ok"
echo "bist_sig = $&bist_sig"
.endc

.end
