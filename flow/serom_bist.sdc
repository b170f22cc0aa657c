# serom_bist constraints

current_design serom_bist

# 125 MHz clock, high for half the period. Keep the period a literal number on
# this line, because the flow reads it from here as the synthesis target.
create_clock -name clk -period 8.0 -waveform {0 4.0} [get_ports clk]

# Propagate the tree once it is built. The flow sources this file again after
# clock tree synthesis, and create_clock above drops the propagated mode.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Pin drive and load
set_input_transition 0.1 [all_inputs]
set_load 0.01 [all_outputs]

# 5% on cells and nets, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Every delay below counts from the CLK rise at the pin, where the read path
# takes its own timing.

# DOUT is valid from the 3.0 ns access time until the next rise. It may pulse
# low right after the rise, so the earliest change is taken at the rise itself.
set_input_delay -clock clk -max 3.0 [get_ports {dout[*]}]
set_input_delay -clock clk -min 0.0 [get_ports {dout[*]}]

# The tester moves BIST_START only while CLK is high, between 0.5 and 3.0 ns
# after the rise, so BIST_SEL follows it clear of the address hold.
set_input_delay -clock clk -max 3.0 [get_ports bist_start]
set_input_delay -clock clk -min 0.5 [get_ports bist_start]

# Address setup of 0.5 ns before the next rise and hold of 0.1 ns after it
set address_ports [get_ports {bist_a[*] bist_sel}]
set_output_delay -clock clk -max 0.5 $address_ports
set_output_delay -clock clk -min -0.1 $address_ports

# The result pins hold for many cycles and the tester reads them after
# BIST_DONE, so they need only be settled by the next rise.
set result_ports [get_ports {bist_sig[*] bist_pass bist_done}]
set_output_delay -clock clk -max 0.0 $result_ports
set_output_delay -clock clk -min 0.0 $result_ports
