#!/usr/bin/env tclsh
# Function bench at two maximum steps

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set corner [expr {[llength $argv] ? [lindex $argv 0] : "ff_hot"}]
set figures {sel1_delay_ns sel2_delay_ns sel3_delay_ns gain_error_pct}

# write the 1 ns deck
set channel [open benches/function.sp]
set deck [read $channel]
close $channel
set fine "tran 0.05n 5u 0 0.25n"
if {[string first $fine $deck] < 0} {
    puts stderr "steps: benches/function.sp has no line '$fine'"
    exit 1
}
file mkdir build/review
set channel [open build/review/function_1n.sp w]
puts -nonewline $channel [string map [list $fine "tran 0.2n 5u 0 1n"] $deck]
close $channel

# run both decks
set table {}
foreach {bench step} {function 0.25 function_1n 1} {
    puts "steps: $bench at $corner, maximum step $step ns"
    set out build/review/$bench
    if {[catch {exec signoff sim review/review.toml $bench --corner $corner --out $out -j 1} log]} {
        puts stderr "steps: $bench failed:\n$log"
        exit 1
    }
    set values {}
    foreach figure $figures {
        if {![regexp "\[ ,:\]$figure=(\[-+0-9.eE\]+)" $log -> value]} {
            puts stderr "steps: $bench printed no $figure"
            exit 1
        }
        lappend values $value
    }
    lappend table [list $step {*}$values]
}

# print the table
puts [format "%-10s %14s %14s %14s %14s" "step (ns)" {*}$figures]
foreach row $table {
    puts [format "%-10s %14s %14s %14s %14s" {*}$row]
}
