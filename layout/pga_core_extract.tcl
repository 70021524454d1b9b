# pga_core extraction with merged fingers

set gds build/layout/pga_core_flat.gds
set netlist build/layout/pga_core.spice

# Extract the flat copy in a session of its own, since extracting the cell
# just flattened from the hierarchical GDS counted the gate capacitance of
# every device as wiring.
drc off
gds read $gds
load pga_core_flat
select top cell
expand
cd build/layout
extract do local
extract no resistance
extract do aliases
extract all

# Merge parallel fingers, since the 566 devices of the unmerged netlist made
# the settle bench near four times slower than these 47.
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge aggressive
ext2spice format ngspice
ext2spice -o pga_core_merged.spice
cd ../..

# Give each merged device its mismatch scaling, which the kit's models take
# from mult and not from the instance multiplier.
set channel [open build/layout/pga_core_merged.spice]
set text [read $channel]
close $channel
set count [regsub -all {(?n) M=(\d+)$} $text { m=\1 mult=\1} text]
regsub {\.subckt pga_core_flat } $text {.subckt pga_core } text
set channel [open $netlist w]
puts -nonewline $channel $text
close $channel
set devices [regexp -all -line {^X\S+ } $text]
puts "extract: $devices devices, $count of them with merged fingers, netlist in $netlist"
quit -noprompt
