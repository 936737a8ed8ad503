# Control logic constraints

set clock_period 125.0
set io_delay [expr {0.2 * $clock_period}]

# Clock from the chip's 8 MHz reference
create_clock -name clk -period $clock_period [get_ports clk]
# Setup allows for the reference's jitter, which a same-edge hold check does not see
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Inputs and outputs
# EN, RST_N, TEST, the codes and CMP are not launched from CLK. Each is held
# to a fifth of the period for setup, and carries no hold check: EN, RST_N
# and CMP pass through synchronisers, TEST is static when it is captured, and
# the codes reach only outputs.
set async_inputs [get_ports {rst_n en test n[*] q[*] cmp}]
set_input_delay -clock clk -max $io_delay $async_inputs
set_input_delay -clock clk -min 0 $async_inputs
set_false_path -hold -from $async_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

set_output_delay -clock clk -max $io_delay [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
set_load 0.01 [all_outputs]

# Derate every delay by 5 % for on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
