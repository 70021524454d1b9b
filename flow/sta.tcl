# Routed pga_ctrl timing at one corner

foreach name {PGA_STA_LIBERTY PGA_STA_RESULTS PGA_STA_SDC} {
    if {![info exists ::env($name)]} {
        puts "sta: $name is not set"
        exit 1
    }
}
set results $::env(PGA_STA_RESULTS)

# Load the routed netlist with its extracted parasitics
read_liberty $::env(PGA_STA_LIBERTY)
read_verilog [file join $results 6_final.v]
link_design pga_ctrl
read_sdc $::env(PGA_STA_SDC)
set_propagated_clock [all_clocks]
read_spef [file join $results 6_final.spef]

# Report the constraints and the worst paths
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_checks -path_group asynchronous -path_delay min_max -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Print the figures for the flow script
puts "sta: setup_slack [format %.4f [worst_slack -max]]"
puts "sta: hold_slack [format %.4f [worst_slack -min]]"
