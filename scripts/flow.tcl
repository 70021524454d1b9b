#!/usr/bin/env tclsh
# Logic flow

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts measure.tcl]
set work [file join $root build flow]
set config [file join $root flow config.mk]
set sdc [file join $root flow pga_ctrl.sdc]
set sta_script [file join $root flow sta.tcl]
set hooks [list [file join $root flow pins.tcl] [file join $root flow pdn.tcl] [file join $root flow netlist.tcl]]
set cores 2

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

# Run the stock flow's make on the design, printing only its stage lines
# The flow's own output holds "name = number" lines, which must not reach the
# figures, so it goes to a log.
proc flow_make {label arguments} {
    global env work config cores
    set log [file join $work $label.log]
    set command [list make -f [file join $env(FLOW_HOME) Makefile] DESIGN_CONFIG=$config \
        WORK_HOME=$work NUM_CORES=$cores {*}$arguments]
    puts "flow: make [join $arguments]"
    set output [open $log w]
    set channel [open "|$command 2>@1" r]
    set lines {}
    while {[gets $channel line] >= 0} {
        puts $output $line
        lappend lines $line
        if {[regexp {^Running (\S+), stage (\S+)} $line -> script stage]} {
            puts "flow: $stage ($script)"
        }
    }
    close $output
    if {[catch {close $channel} message]} {
        fail "make [join $arguments] failed, see $log"
    }
    return $lines
}

# Check the environment
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || ![file isdirectory $env($name)]} {
        fail "$name does not name a folder"
    }
}
foreach tool {make sta klayout} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on PATH"
    }
}
foreach path [list $config $sdc $sta_script {*}$hooks] {
    if {[catch {measure::read_text $path} message]} {
        fail $message
    }
}

# Clear the results of earlier runs
file mkdir $work
foreach folder {logs objects reports results deck} {
    file delete -force [file join $work $folder]
}
foreach extension {v def gds} {
    file delete -force [file join $work pga_ctrl.$extension]
}
cd $work

# Ask the flow for its folders and Liberty views
set values [dict create]
foreach line [flow_make variables {print-RESULTS_DIR print-REPORTS_DIR print-LOG_DIR
        print-SLOW_LIB_FILES print-FAST_LIB_FILES}] {
    if {[regexp {^(\w+): (.*)$} $line -> name value]} {
        dict set values $name [string trim $value]
    }
}
foreach name {RESULTS_DIR REPORTS_DIR LOG_DIR SLOW_LIB_FILES FAST_LIB_FILES} {
    if {![dict exists $values $name] || [dict get $values $name] eq ""} {
        fail "the flow did not report $name"
    }
}
set results [dict get $values RESULTS_DIR]
set reports [dict get $values REPORTS_DIR]
set logs [dict get $values LOG_DIR]

# Copy the platform's DRC deck to run on one thread
file mkdir [file join $work deck]
set deck [file join $work deck sky130hd.lydrc]
if {[catch {measure::read_text [file join $env(FLOW_HOME) platforms sky130hd drc sky130hd.lydrc]} text]} {
    fail $text
}
if {[regsub -line {^threads\(\d+\)$} $text {threads(1)} text] != 1} {
    fail "the platform's DRC deck does not set its threads in one line"
}
set channel [open $deck w]
puts -nonewline $channel $text
close $channel

# Take the design to a routed, filled layout, then run the DRC deck
flow_make route finish
flow_make drc [list KLAYOUT_DRC_FILE=$deck drc]

# Copy the routed netlist, DEF and GDS under fixed names
foreach {source extension} {6_final_power.v v 6_final.def def 6_final.gds gds} {
    set path [file join $results $source]
    if {![file exists $path] || [file size $path] == 0} {
        fail "the flow wrote no $source"
    }
    file copy -force $path [file join $work pga_ctrl.$extension]
}

# Time the routed netlist at each corner, with that corner's Liberty alone
foreach corner {slow fast} {
    set libraries [dict get $values [string toupper $corner]_LIB_FILES]
    if {[llength $libraries] != 1} {
        fail "the $corner corner has [llength $libraries] Liberty files, one expected"
    }
    puts "flow: timing the $corner corner"
    set env(PGA_STA_LIBERTY) [lindex $libraries 0]
    set env(PGA_STA_RESULTS) $results
    set env(PGA_STA_SDC) $sdc
    set log [file join $work sta_$corner.log]
    if {[catch {exec sta -no_init -exit $sta_script > $log 2>@1} message]} {
        fail "timing the $corner corner failed, see $log"
    }
}

# Read the figures from the reports
set command [list [info nameofexecutable] [file join $root scripts flow_figures.tcl] \
    [file join $logs 5_2_route.log] [file join $reports 6_drc.lyrdb] \
    [file join $work sta_slow.log] [file join $work sta_fast.log]]
if {[catch {exec {*}$command 2>@1} output]} {
    fail "reading the reports failed: $output"
}
puts $output
