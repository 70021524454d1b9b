# pga_ctrl power grid

# Connect every cell to vdd and vss
add_global_connection -net {vdd} -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net {vdd} -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net {vss} -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net {vss} -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect
set_voltage_domain -name {CORE} -power {vdd} -ground {vss}

# Run met1 rails along the rows and met4 straps across the die
# The straps reach the top and bottom edges and are the block's supply pins,
# so that the macro can wire to them on met4. Nothing is drawn on met5.
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {met4}
add_pdn_stripe -grid {grid} -layer {met1} -width {0.48} -pitch {5.44} -offset {0} -followpins
add_pdn_stripe -grid {grid} -layer {met4} -width {1.6} -pitch {24.0} -offset {6.0} -extend_to_boundary
add_pdn_connect -grid {grid} -layers {met1 met4}
