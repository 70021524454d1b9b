# pga_ctrl constraints

set period 20.0
set input_max [expr {0.2 * $period}]
set output_max [expr {0.2 * $period}]

# Clock at 50 MHz
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# Derate every cell and net delay by 5%
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -late 1.05 -net_delay

# Drive and load the ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Time the reset release, the selects and crossed against the clock
set_input_delay -max $input_max -clock clk [get_ports rst_n]
set_input_delay -min 0.5 -clock clk [get_ports rst_n]
set_output_delay -max $output_max -clock clk [get_ports {sel3 sel2 sel1 sel0 crossed}]
set_output_delay -min 0.0 -clock clk [get_ports {sel3 sel2 sel1 sel0 crossed}]

# Bound the asynchronous gain pins to the first stage
# The pins change at any time against clk and the synchroniser absorbs the
# phase. Their delay is held to half a period, with no hold check.
set_input_delay 0.0 -clock clk [get_ports {gain1 gain0}]
set_max_delay -ignore_clock_latency [expr {0.5 * $period}] -from [get_ports {gain1 gain0}]
set_false_path -hold -from [get_ports {gain1 gain0}]
