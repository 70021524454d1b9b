# Symbol tests

set symbol_folder [file join $project_root cells]
set subcircuit [file join $project_root cells pga_top.spice]

# Copy the symbol with two pin boxes in the other order
proc swapped_symbol {folder first second} {
    set channel [open [file join $::symbol_folder pga_top.sym]]
    set lines [split [read $channel] \n]
    close $channel
    set a [lsearch -glob $lines "B 5 * \{name=$first *"]
    set b [lsearch -glob $lines "B 5 * \{name=$second *"]
    if {$a < 0 || $b < 0} {
        error "no pin box for $first or $second"
    }
    set line_a [lindex $lines $a]
    lset lines $a [lindex $lines $b]
    lset lines $b $line_a
    file mkdir $folder
    return [write_text [file join $folder pga_top.sym] [join $lines \n]]
}

case symbol_matches_subcircuit {
    lassign [run_script symbol.tcl $symbol_folder $subcircuit [file join $scratch good]] status output
    if {$status != 0 || ![string match "*12 pins in the subcircuit's order*" $output]} {
        error "status $status: $output"
    }
}

case symbol_with_swapped_pins_fails {
    set folder [file join $scratch swapped]
    swapped_symbol $folder inp inn
    expect_failure "*the symbol gives*" symbol.tcl $folder $subcircuit [file join $scratch swapped_run]
}

case symbol_missing_fails {
    expect_failure "*cannot read*" symbol.tcl [file join $scratch none] $subcircuit [file join $scratch none_run]
}

case symbol_garbled_subcircuit_fails {
    set garbled [write_text [file join $scratch garbled.spice] "* not a netlist\n"]
    expect_failure "*no .subckt pga_top*" symbol.tcl $symbol_folder $garbled [file join $scratch garbled_run]
}
