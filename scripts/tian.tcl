#!/usr/bin/env tclsh
# Phase margin by Tian's method

source [file join [file dirname [file normalize [info script]]] measure.tcl]

proc main {arguments} {
    set paths [lassign $arguments figure]
    if {[llength $paths] == 0} {
        error "usage: tian.tcl FIGURE FILE \[FILE ...\]"
    }
    if {![regexp {^\w+$} $figure]} {
        error "figure name $figure"
    }

    # measure each loop
    set lines {}
    set margins {}
    foreach path $paths {
        set root [file rootname [file tail $path]]
        if {![regexp {^\w+$} $root]} {
            error "file name $path does not make a figure name"
        }
        if {[catch {measure::tian_file $path} result]} {
            error "$path: $result"
        }
        lassign $result margin crossover
        if {$figure in [list pm_${root}_deg fc_${root}_mhz]} {
            error "figure name $figure is also the name of a loop figure"
        }
        lappend margins $margin
        lappend lines [measure::figure pm_${root}_deg $margin]
        lappend lines [measure::figure fc_${root}_mhz [expr {$crossover / 1e6}]]
    }
    lappend lines [measure::figure $figure [measure::smallest $margins]]
    puts [join $lines \n]
}

if {[catch {main $argv} message]} {
    puts stderr "tian: $message"
    exit 1
}
