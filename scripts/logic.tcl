#!/usr/bin/env tclsh
# Logic bench

set root [file normalize [file join [file dirname [info script]] ..]]
if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $::env(SIGNOFF_DIR)]
} else {
    set work [file join $root build logic]
}

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

# Compile one testbench with the sources it needs
proc compile {name sources} {
    global root work
    set command [list iverilog -g2012 -Wall -Wno-timescale -o [file join $work $name.vvp]]
    foreach source $sources {
        set path [file join $root $source]
        if {![file readable $path]} {
            fail "cannot read $source"
        }
        lappend command $path
    }
    puts "logic: compiling $name"
    if {[catch {exec {*}$command 2>@1} output]} {
        puts $output
        fail "compiling $name failed"
    }
    if {$output ne ""} {
        puts $output
    }

    # Refuse constructs that Icarus skips, since a skipped check would pass
    if {[regexp -nocase {sorry} $output]} {
        fail "Icarus does not support part of $name"
    }
}

# Run one testbench, echo its lines as they come, and return them
proc simulate {name arguments} {
    global work
    puts "logic: running $name"
    set log [open [file join $work $name.log] w]
    set channel [open "|[list vvp -n [file join $work $name.vvp] {*}$arguments] 2>@1" r]
    set lines {}
    while {[gets $channel line] >= 0} {
        puts $line
        puts $log $line
        lappend lines $line
    }
    close $log
    if {[catch {close $channel} message]} {
        fail "$name did not complete: $message"
    }
    return $lines
}

# Find exactly one line that matches a pattern and return its fields
proc summary {name lines pattern} {
    set found {}
    foreach line $lines {
        set fields [regexp -inline -- $pattern $line]
        if {[llength $fields] > 0} {
            if {[llength $found] > 0} {
                fail "$name printed its summary twice"
            }
            set found [lrange $fields 1 end]
        }
    }
    if {[llength $found] == 0} {
        fail "$name printed no summary, so it did not complete"
    }
    return $found
}

foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on PATH"
    }
}
file mkdir $work
cd $work

# Reset test on the RTL alone
compile logic_reset {benches/logic_reset_tb.sv rtl/pga_ctrl.sv}
set lines [simulate logic_reset {}]
lassign [summary logic_reset $lines {^reset: summary checks (\d+) unknown (\d+) wrong (\d+)$}] \
    checks unknown wrong
if {$checks == 0} {
    fail "the reset test made no check"
}
set reset_failed [expr {$unknown + $wrong > 0}]
puts "logic: reset test [expr {$reset_failed ? {failed} : {passed}}]"

# Run a self-checking testbench and count its failed cases
proc run_cases {name sources arguments} {
    global results
    compile $name $sources
    set lines [simulate $name $arguments]
    lassign [summary $name $lines {^summary: cases (\d+) failed (\d+)$}] cases failed
    set names {}
    set failures 0
    foreach line $lines {
        if {[regexp {^case (\S+): (pass|fail)} $line -> case result]} {
            if {[dict exists $results $case]} {
                fail "case $case ran twice"
            }
            dict set results $case $result
            lappend names $case
            if {$result eq "fail"} {
                incr failures
            }
        }
    }
    if {$cases == 0 || [llength $names] != $cases || $failures != $failed} {
        fail "$name printed [llength $names] results with $failures failures\
            for a summary of $cases cases with $failed failures"
    }
    puts "logic: $name ran $cases cases, $failed failed"
    return $failed
}

# Self-checking benches around the model
set parameters [file join $root tests cases model_nominal.params]
if {![file readable $parameters]} {
    fail "cannot read the model parameters [file tail $parameters]"
}
set results [dict create]
set failed $reset_failed
incr failed [run_cases logic_power {benches/logic_power_tb.sv rtl/pga_ctrl.sv model/pga_model.sv} \
    [list +model_params=$parameters]]
incr failed [run_cases logic_bench {benches/logic_tb.sv rtl/pga_ctrl.sv model/pga_model.sv} \
    [list +model_params=$parameters]]

# Print the figures
puts "failures = $failed"
puts "reset_unknown = $unknown"
