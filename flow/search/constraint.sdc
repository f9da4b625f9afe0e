current_design search

# CLOCK
set period 50000
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATES
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# PORTS
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.02 [all_outputs]

set async_inputs [get_ports {hi lo_ok mode rstn}]
set_input_delay 0 -clock clk $async_inputs

# HI and LO_OK are launched by the comparators at a rising edge of STB and
# sampled only at the clock edge after it, so they never change near a
# sampling edge. Mode goes into a two-stage synchroniser, and the reset is
# released by the host away from the clock edge. Each keeps a bound of a tenth
# of the period on its path into the logic, with no hold or removal check.
set_max_delay -ignore_clock_latency [expr {0.1 * $period}] -from $async_inputs
set_false_path -hold -from $async_inputs

# The analog blocks take every output through transistor inverters and sample
# none of them on a clock edge.
set_output_delay [expr {0.1 * $period}] -clock clk -max [all_outputs]
set_output_delay 0 -clock clk -min [all_outputs]
