# Routed netlist with supplies

# Write every placed cell with its supply pins, taps and fill included
write_verilog -include_pwr_gnd $::env(RESULTS_DIR)/6_final_power.v
