current_design sar_fsm

# CLOCK
set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVE AND LOAD
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# INPUTS
# The comparator is strobed by the gated clk of the cycle before the one that reads
# its decision. Its latch holds the last decision until the strobe rises again, and
# it resolves within the 5 ns high phase, plus the clock gate and the wiring.
set_input_delay -clock clk -max 5.5 [get_ports decision]
set_input_delay -clock clk -min 0.3 [get_ports decision]

# rst_n is asynchronous. It reaches only the synchroniser's two flops, whose own
# release is timed as recovery and removal against clk at the state flops.
set_false_path -from [get_ports rst_n]

# pd comes from the chip's power manager, untimed to clk, into its own two-flop
# synchroniser.
set_false_path -from [get_ports pd]

# OUTPUTS
# The code, half and sense drive buffers into the DAC switches and the sense gates.
# The outputs and the 0.5 pF behind the gates need about 4 ns to settle before the
# strobe of the next edge, so 5 ns of the cycle is left to the buffers and wiring.
set_output_delay -clock clk -max 5.0 [get_ports {code[*] half sense}]
set_output_delay -clock clk -min 0.0 [get_ports {code[*] half sense}]

# strobe_en feeds the latch of the clock gate beside the FSM, which closes at the
# rising edge of clk. The slow Liberty gives that latch up to 0.5 ns of setup and
# 0.3 ns of hold.
set_output_delay -clock clk -max 0.6 [get_ports strobe_en]
set_output_delay -clock clk -min -0.3 [get_ports strobe_en]

# done leaves the receiver through one buffer, and fast drives the loop's corner
# switch in the front end.
set_output_delay -clock clk -max 2.0 [get_ports {done fast}]
set_output_delay -clock clk -min 0.0 [get_ports {done fast}]
