current_design sequencer

# CLOCK
set period 976.5625
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# INPUTS
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports {clk pd order3 decision word}]

# The comparator's latch settles within a few ns of the clk fall and holds until the next fall,
# and the sequencer samples it on the rising edge between.
set_input_delay -clock clk -clock_fall -max 20 [get_ports decision]
set_input_delay -clock clk -clock_fall -min 0 [get_ports decision]

# word is the decimator's data_valid, a flop output launched on the rising edge like bs.
set_input_delay -clock clk -max [expr {$period / 2}] [get_ports word]
set_input_delay -clock clk -min 0 [get_ports word]

# pd is asynchronous and reaches the flops only at their reset pins. Its release is bounded so
# that every flop leaves reset within the same cycle, and it has no hold check. order3 is
# asynchronous too and takes the same bound and no hold check. Its synchroniser's first flop
# is a data endpoint, which needs an input delay to be timed at all, so order3 is given one of
# zero from the rising edge.
set_input_delay -clock clk 0 [get_ports order3]
set_max_delay 10 -ignore_clock_latency -from [get_ports {pd order3}]
set_false_path -hold -from [get_ports {pd order3}]

# OUTPUTS
# bs, valid and overload are sampled outside on the rising edge after the one that launched them.
set_output_delay -clock clk -max [expr {$period / 2}] [get_ports {bs valid overload rst rstb mode3}]
set_output_delay -clock clk -min 0 [get_ports {bs valid overload rst rstb mode3}]
set_load 0.005 [get_ports {bs valid overload}]

# rst and rstb drive the eight reset switches of the three integrators, with the wires of the top
# cell and integrators 2 and 3 and the extracted wiring of integrator 1. mode3 drives its level
# shifter and one input of integrator 3's phi1 gate, with a wire estimated as rst's. Each load
# is the charge over a full swing that the reset_load bench measured, rst and rstb switching
# together, the largest of the three corners rounded up (ff_hot: 179.9, 230.7 and 50.6 fF).
set_load 0.180 [get_ports rst]
set_load 0.235 [get_ports rstb]
set_load 0.055 [get_ports mode3]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
