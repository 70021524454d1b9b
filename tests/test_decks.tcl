# Deck runner tests

# Write the header and an empty netlist, and point the runner at them
proc deck_env {name} {
    set dir [file join $::scratch $name]
    file mkdir $dir
    set header [file join $dir header.spice]
    set channel [open $header w]
    puts $channel ".param vdd = 1.5"
    close $channel
    set netlist [file join $dir netlist.spice]
    close [open $netlist w]
    set ::env(SIGNOFF_DIR) $dir
    set ::env(SIGNOFF_HEADER) $header
    set ::env(SIGNOFF_NETLIST) $netlist
    return $dir
}

proc case_deck {name} {
    return [file join $::project_root tests cases $name]
}

case decks_two_decks_at_once {
    set dir [deck_env two]
    # the same deck twice under two names runs as two processes
    file copy -force [case_deck decks_divider.sp] [file join $dir other.sp]
    set figures [figures_of decks.tcl [case_deck decks_divider.sp] [file join $dir other.sp]]
    check_figure $figures half_v 0.75 1e-9
    check_figure $figures third_v 1.0 1e-9
    foreach log {decks_divider.log other.log} {
        if {![file exists [file join $dir $log]]} {
            error "no log $log"
        }
    }
}

case decks_header_first {
    set dir [deck_env header]
    figures_of decks.tcl [case_deck decks_divider.sp]
    set channel [open [file join $dir decks_divider.sp] r]
    set lines [split [read $channel] \n]
    close $channel
    if {[lindex $lines 0] ne "Divider of known ratios for the deck runner"} {
        error "the title line moved: [lindex $lines 0]"
    }
    if {![string match ".include *header.spice" [lindex $lines 1]]
            || ![string match ".include *netlist.spice" [lindex $lines 2]]} {
        error "the header and netlist do not follow the title: [lrange $lines 1 2]"
    }
}

case decks_ngspice_error {
    deck_env error
    expect_failure {*decks_error.sp*} decks.tcl [case_deck decks_error.sp]
}

case decks_missing_deck {
    deck_env missing
    expect_failure {*no deck*} decks.tcl tests/cases/no_such_deck.sp
}

case decks_needs_signoff_env {
    deck_env unset
    unset ::env(SIGNOFF_HEADER)
    expect_failure {*SIGNOFF_HEADER is not set*} decks.tcl [case_deck decks_divider.sp]
}
