current_design decimator

# CLOCK
set period 976.5625
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# INPUTS
# bs and valid come from the routed sequencer's output buffers, which settle 0.42 ns (fast) to
# 1.55 ns (slow) after the rising clk edge. Under pd valid falls at any time and clears the outputs
# through gates, a path no clock times.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {bs valid}]
set_input_delay -clock clk -max 3 [get_ports {bs valid}]
set_input_delay -clock clk -min 0.4 [get_ports {bs valid}]

# OUTPUTS
# The monitor registers sample data, drdy and data_valid on the rising edge after the one that
# launched them.
set_output_delay -clock clk -max [expr {$period / 2}] [get_ports {data[*] drdy data_valid}]
set_output_delay -clock clk -min 0 [get_ports {data[*] drdy data_valid}]
set_load 0.01 [get_ports {data[*] drdy data_valid}]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
