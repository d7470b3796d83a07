current_design sequencer

# CLOCK
set period 976.5625
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# INPUTS
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports {clk pd decision}]

# The comparator's latch settles within a few ns of the clk fall and holds until the next fall,
# and the sequencer samples it on the rising edge between.
set_input_delay -clock clk -clock_fall -max 20 [get_ports decision]
set_input_delay -clock clk -clock_fall -min 0 [get_ports decision]

# pd is asynchronous and reaches the flops only at their reset pins. Its release is bounded so
# that every flop leaves reset within the same cycle, and it has no hold check.
set_max_delay 10 -ignore_clock_latency -from [get_ports pd]
set_false_path -hold -from [get_ports pd]

# OUTPUTS
# bs and valid are sampled outside on the rising edge after the one that launched them. rst and
# rstb drive the reset switches of both integrators (rstb the wider PMOS halves).
set_output_delay -clock clk -max [expr {$period / 2}] [get_ports {bs valid rst rstb}]
set_output_delay -clock clk -min 0 [get_ports {bs valid rst rstb}]
set_load 0.005 [get_ports {bs valid}]
set_load 0.04 [get_ports rst]
set_load 0.15 [get_ports rstb]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
