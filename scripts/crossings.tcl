#!/usr/bin/env tclsh
# Crossings of the specification's ranges

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set config review/crossings.toml
set benches {loop stab gain noise settle}
set corners {ss_rclow_cold ss_rclow_hot ff_rchigh_hot ff_rchigh_cold ff_rchigh_hot_high ss_cold_high ff_hot_high sf_hot fs_cold}
set jobs [expr {[info exists env(JOBS)] ? $env(JOBS) : 8}]
set output [expr {[llength $argv] ? [lindex $argv 0] : "doc/crossings.rst"}]
file mkdir build/crossings

# queue the runs
set queue {}
foreach bench $benches {
    foreach corner $corners {
        lappend queue [list $bench $corner]
    }
}
set total [llength $queue]
set running 0
set done 0
array set logs {}

proc start_next {} {
    global queue running jobs config logs
    while {$running < $jobs && [llength $queue]} {
        set queue [lassign $queue item]
        lassign $item bench corner
        set command [list signoff sim $config $bench --corner $corner --out build/crossings/${bench}_$corner -j 1 --samples 0]
        set channel [open "|$command 2>@1" r]
        fconfigure $channel -blocking 0
        set logs($item) ""
        fileevent $channel readable [list collect $channel $item]
        incr running
    }
}

proc collect {channel item} {
    global logs running done total finished
    append logs($item) [read $channel]
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        append logs($item) "\nexit: $message"
    }
    set channel [open build/crossings/[join $item _].log w]
    puts -nonewline $channel $logs($item)
    close $channel
    incr running -1
    incr done
    puts "crossings: $done of $total done ([join $item { at }])"
    start_next
    if {$running == 0} {
        set finished 1
    }
}

start_next
vwait finished

# gather the row lines
set rows {}
set failures 0
foreach item [lsort [array names logs]] {
    lassign $item bench corner
    set found 0
    foreach line [split $logs($item) \n] {
        if {[regexp {^row ([^,]+), ([^:]+): (.*) at (\S+)( sample.*)?$} $line -> name status value at]} {
            lappend rows [list $corner $bench $name $status $value]
            incr found
            if {![string match "met*" $status]} {
                incr failures
            }
        }
    }
    if {$found == 0} {
        lappend rows [list $corner $bench "(none)" "no result" [lindex [split [string trim $logs($item)] \n] end]]
        incr failures
    }
}

# write the table
set widths {20 8 22 26 60}
set rule ""
foreach width $widths {
    append rule "[string repeat = $width] "
}
set rule [string trimright $rule]
set channel [open $output w]
puts $channel "Crossings of the ranges\n=======================\n"
puts $channel "Written by \`\`make crossings\`\` (scripts/crossings.tcl), which runs the loop,"
puts $channel "stab, gain, noise and settle benches of review/crossings.toml at the corners"
puts $channel "that it adds, on the same netlists as signoff/nisa-pga.toml. The gain bench's"
puts $channel "mismatch row is not run here (\`\`--samples 0\`\`). pga_core is its extracted"
puts $channel "layout, and the other blocks are their schematics, which is why signoff"
puts $channel "words each verdict \"on the schematic\". A run that printed no row is"
puts $channel "listed as such.\n"
puts $channel $rule
puts $channel [format "%-20s %-8s %-22s %-26s %s" Corner Bench Row Verdict Figure]
puts $channel $rule
foreach row [lsort -index 0 $rows] {
    puts $channel [format "%-20s %-8s %-22s %-26s %s" {*}$row]
}
puts $channel $rule
close $channel
puts "crossings: [llength $rows] rows, $failures not met, table in $output"
