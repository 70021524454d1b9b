#!/usr/bin/env tclsh
# Plain decks run under signoff's models and netlists
#
# A command bench whose figures come from more than one deck runs them here.
# Each deck is copied into $SIGNOFF_DIR behind the corner's header and the
# blocks' netlists, as signoff does with a bench deck, and ngspice runs it.
# As a script, it runs the decks named on its command line at once, one
# ngspice process each, and prints every "name = number" line that they
# print, for the bench's figures.

namespace eval decks {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
source [file join $decks::root scripts measure.tcl]

proc decks::require_env {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        error "$name is not set"
    }
    return $env($name)
}

# Write a deck behind the header and the netlists
proc decks::write {source target header netlist} {
    variable root
    set lines [split [measure::read_text $source] \n]
    set body [string map [list {$ROOT} $root] [join [lrange $lines 1 end] \n]]
    set channel [open $target w]
    puts $channel [lindex $lines 0]
    puts $channel ".include $header"
    puts $channel ".include $netlist"
    puts $channel $body
    close $channel
}

# Refuse a log that reports an error
proc decks::check_log {deck log} {
    foreach line [split [measure::read_text $log] \n] {
        if {[regexp -nocase {^\s*error} $line]} {
            error "ngspice reported an error in $log: $line"
        }
    }
}

# Run ngspice on several decks at once, refusing any error
# Each process's output goes to its own log as it comes, and closing its
# channel at the end raises its exit status.
proc decks::run_all {decks logs} {
    variable running
    variable failures {}
    set running 0
    foreach deck $decks log $logs {
        set channel [open [list | ngspice -b $deck 2>@1] r]
        fconfigure $channel -blocking 0
        set file [open $log w]
        fileevent $channel readable [list decks::copy $channel $file $deck]
        incr running
    }
    while {$running > 0} {
        vwait decks::running
    }
    if {[llength $failures] > 0} {
        error [join $failures \n]
    }
    foreach deck $decks log $logs {
        check_log $deck $log
    }
}

# Copy what a process printed into its log, and close both at its end
proc decks::copy {channel file deck} {
    variable running
    variable failures
    puts -nonewline $file [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        lappend failures "ngspice failed on $deck: $message"
    }
    close $file
    incr running -1
}

# The "name = number" lines of a log, in order
proc decks::figures {log} {
    set figures {}
    foreach line [split [measure::read_text $log] \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)} $line -> name value]
                && [measure::is_number $value]} {
            lappend figures $name $value
        }
    }
    return $figures
}

proc decks::main {arguments} {
    variable root
    if {[llength $arguments] == 0} {
        error "usage: decks.tcl DECK \[DECK ...\]"
    }
    set dir [require_env SIGNOFF_DIR]
    set header [require_env SIGNOFF_HEADER]
    set netlist [require_env SIGNOFF_NETLIST]
    set sources {}
    foreach source $arguments {
        set path [file normalize [file join $root $source]]
        if {![file readable $path]} {
            error "no deck $source"
        }
        lappend sources $path
    }
    cd $dir
    set decks {}
    set logs {}
    foreach source $sources {
        set name [file rootname [file tail $source]]
        write $source $name.sp $header $netlist
        lappend decks $name.sp
        lappend logs $name.log
    }
    run_all $decks $logs
    foreach log $logs {
        foreach {name value} [figures $log] {
            puts "$name = $value"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {decks::main $argv} message]} {
        puts stderr "decks: $message"
        exit 1
    }
}
