#!/usr/bin/env tclsh
# Logic flow figures

source [file join [file dirname [file normalize [info script]]] measure.tcl]

# Return the last count that a pattern captures in a text
proc last_count {text pattern what} {
    set matches [regexp -all -inline -line -- $pattern $text]
    if {[llength $matches] == 0} {
        error "found no $what"
    }
    set value [lindex $matches end]
    if {![string is integer -strict $value] || $value < 0} {
        error "$what is not a count: $value"
    }
    return $value
}

# Read one corner's setup and hold slack from its timing log
proc slacks {path corner} {
    set text [measure::read_text $path]
    if {[regexp -line {^(Warning|Error).*$} $text problem]} {
        error "timing at the $corner corner: $problem"
    }
    set result {}
    foreach check {setup hold} {
        set values [regexp -all -inline -line "^sta: ${check}_slack (\\S+)$" $text]
        if {[llength $values] != 2} {
            error "no single $check slack at the $corner corner"
        }
        set slack [lindex $values 1]
        if {![string is double -strict $slack] || abs($slack) > 1e6} {
            error "$check slack at the $corner corner is not a time: $slack"
        }
        dict set result $check $slack
    }
    return $result
}

proc main {arguments} {
    if {[llength $arguments] != 4} {
        error "usage: flow_figures.tcl ROUTE_LOG DRC_DATABASE SLOW_TIMING_LOG FAST_TIMING_LOG"
    }
    lassign $arguments route_path database_path slow_path fast_path

    # Count the router's and the antenna checker's violations
    set route_log [measure::read_text $route_path]
    if {![regexp {DRT-0198\]\s+Complete detail routing} $route_log]} {
        error "detailed routing did not complete"
    }
    set route [last_count $route_log {DRT-0199\]\s+Number of violations = (\S+)\.} \
        "router violation count"]
    set antenna [last_count $route_log {ANT-0002\]\s+Found (\S+) net violations} \
        "antenna violation count"]

    # Count the markers of the DRC deck
    set database [measure::read_text $database_path]
    if {![regexp {<top-cell>pga_ctrl</top-cell>} $database]
            || ![regexp {<items>.*</items>} $database]} {
        error "the DRC report of pga_ctrl is incomplete"
    }
    set drc [regexp -all {<item>} $database]

    foreach corner {slow fast} path [list $slow_path $fast_path] {
        set slack [slacks $path $corner]
        puts "setup_slack_${corner}_ns = [dict get $slack setup]"
        puts "hold_slack_${corner}_ns = [dict get $slack hold]"
        puts "slack_${corner}_ns = [expr {min([dict get $slack setup], [dict get $slack hold])}]"
    }
    puts "route_violations = $route"
    puts "antenna_violations = $antenna"
    puts "drc_violations = $drc"
    puts "violations = [expr {$route + $antenna + $drc}]"
}

if {[catch {main $argv} message]} {
    puts stderr "flow figures: $message"
    exit 1
}
