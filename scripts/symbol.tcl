#!/usr/bin/env tclsh
# Symbol check

# Netlist a one-instance schematic of the symbol in xschem, and compare the
# instance's pin order with the subcircuit's port order.

if {[llength $argv] != 3} {
    puts stderr "usage: symbol.tcl SYMBOL_FOLDER SUBCIRCUIT_FILE WORK_FOLDER"
    exit 2
}
lassign $argv folder subcircuit work
set root [file dirname [file dirname [file normalize [info script]]]]
set schematic [file join $root tests cases pga_top_symbol.sch]

proc fail {message} {
    puts stderr "symbol: $message"
    exit 1
}

# Read the subcircuit's ports
if {[auto_execok xschem] eq ""} {
    fail "xschem is not on PATH"
}
foreach path [list [file join $folder pga_top.sym] $subcircuit $schematic] {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
}
set channel [open $subcircuit]
set text [read $channel]
close $channel
if {![regexp -line {^\.subckt pga_top (.*)$} $text -> ports]} {
    fail "no .subckt pga_top in $subcircuit"
}
set ports [string trim $ports]

# Netlist the schematic
# xschem wants a folder of its own under HOME, and returns the number of
# electrical errors it found.
file mkdir $work
set home [file join $work home]
file mkdir [file join $home .xschem]
set log [file join $work xschem.log]
puts "symbol: netlisting [file tail $schematic] with [file join $folder pga_top.sym]"
set command [list env HOME=$home xschem --no_x -n -s -q -x -o $work -l $log \
    --tcl "append XSCHEM_LIBRARY_PATH :[file normalize $folder]" $schematic]
if {[catch {exec {*}$command 2>@1} output]} {
    fail "xschem failed: $output (see $log)"
}
set netlist [file join $work pga_top_symbol.spice]
if {![file readable $netlist]} {
    fail "xschem wrote no netlist"
}
set channel [open $netlist]
set text [read $channel]
close $channel
if {![regexp -line {^xpga (.*) pga_top$} $text -> nets]} {
    fail "the netlist has no pga_top instance"
}

# Compare the orders
set pins {}
foreach net $nets {
    if {![regsub {^net_} $net {} pin]} {
        fail "unexpected net $net on the instance"
    }
    lappend pins $pin
}
if {$pins ne $ports} {
    fail "the symbol gives \"$pins\", the subcircuit \"$ports\""
}
puts "symbol: [llength $pins] pins in the subcircuit's order"
