#!/usr/bin/env tclsh
# Gain error from a table of operating points

source [file join [file dirname [file normalize [info script]]] measure.tcl]

proc main {arguments} {
    if {[llength $arguments] != 2} {
        error "usage: gain.tcl FIGURE FILE"
    }
    lassign $arguments figure path
    if {![regexp {^\w+$} $figure]} {
        error "figure name $figure"
    }

    set errors [measure::gain_errors $path]
    set lines {}
    dict for {setting error} $errors {
        if {$figure eq "error_${setting}_pct"} {
            error "figure name $figure is also the name of a setting figure"
        }
        lappend lines [measure::figure error_${setting}_pct $error]
    }
    set worst [measure::largest_magnitude [dict values $errors]]
    lappend lines [measure::figure $figure [expr {abs($worst)}]]
    puts [join $lines \n]
}

if {[catch {main $argv} message]} {
    puts stderr "gain: $message"
    exit 1
}
