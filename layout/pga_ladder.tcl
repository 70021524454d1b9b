# pga_ladder top cell

source [file join [file dirname [info script]] ladder.tcl]

set ladder [draw_ladder]
puts "ladder: [dict get $ladder size] um"

# Write the GDS before any check, which would drop the resistor marker.
load pga_ladder
select top cell
gds write build/layout/pga_ladder.gds
quit -noprompt
