# Calibration logic constraints

# 50 MHz reference clock
create_clock -name clk -period 20.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]

# Derate every cell and net delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Electrical limits
set_max_fanout 16 [current_design]

# Inputs from the analog top
set inputs [get_ports {cmp rst_n pd}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_input_delay -clock clk -max 2.0 $inputs
set_input_delay -clock clk -min 0.1 $inputs

# Outputs into the analog top's buffers
set outputs [all_outputs]
set_load 0.005 $outputs
set_output_delay -clock clk -max 0.5 $outputs
set_output_delay -clock clk -min 0.0 $outputs

# The reset request is asynchronous and reaches only the synchroniser's two flops, whose
# second stage resolves its release. Its paths keep a bound but no hold or removal check.
# The synchronised reset that leaves the second flop is timed like any other path.
set_max_delay 5.0 -ignore_clock_latency -from [get_ports {rst_n pd}]
set_false_path -hold -from [get_ports {rst_n pd}]
