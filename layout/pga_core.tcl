# pga_core top cell

source [file join [file dirname [info script]] core.tcl]

set core [draw_core]
lassign [dict get $core size] width height
puts "core: [format %.2f $width] x [format %.2f $height] um"

# Write the GDS before any check, which would drop the resistor marker.
load pga_core
select top cell
gds write build/layout/pga_core.gds

# Write a flat copy for extraction
# Keep only the top cell's labels, so that the nets take the port names.
flatten -nolabels pga_core_flat
load pga_core_flat
foreach item $labels {
    lassign $item net x y port
    top_label $net $x $y $port
}
gds write build/layout/pga_core_flat.gds
quit -noprompt
