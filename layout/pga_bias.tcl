# pga_bias top cell

source [file join [file dirname [info script]] bias.tcl]

set bias [draw_bias]
puts "pga_bias: [format {%.2f by %.2f um} {*}[dict get $bias size]]"
dict for {net point} [dict get $bias pins] {
    puts "pga_bias: $net at [format {%.2f %.2f} {*}$point]"
}

# Write the GDS before any check, which would drop the resistor marker.
load pga_bias
select top cell
gds write build/layout/pga_bias.gds
quit -noprompt
