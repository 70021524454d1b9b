#!/usr/bin/env tclsh
# Headroom table on the schematic

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set corners {tt ss_cold ss_hot ff_cold ff_hot}
set output [expr {[llength $argv] ? [lindex $argv 0] : "doc/headroom.rst"}]
file mkdir build/headroom

# Run the headroom bench
array set margin {}
set devices {}
foreach corner $corners {
    puts "headroom: $corner"
    set command [list signoff sim review/review.toml headroom --schematic --corner $corner \
        --out build/headroom/$corner -j 1]
    if {[catch {exec {*}$command 2>@1} log]} {
        puts stderr "headroom: $corner failed:\n$log"
        exit 1
    }
    set channel [open build/headroom/$corner/spec/headroom/$corner/run.log]
    set lines [split "$log\n[read $channel]" \n]
    close $channel
    set found 0
    foreach line $lines {
        if {[regexp {device g(\d) (x\w+)\.(x\w+)\.\S+ id_ua (\S+) vds \S+ vdsat \S+ margin_mv (\S+)} \
                $line -> setting block device current value]} {
            set name $block.$device
            if {$name ni $devices} {
                lappend devices $name
            }
            set key $name,$corner
            if {![info exists margin($key)] || $value < [lindex $margin($key) 0]} {
                set margin($key) [list $value $current $setting]
            }
            incr found
        }
        if {[regexp {supply_g0_ua[ =]+([-+0-9.eE]+)} $line -> value]} {
            set supply($corner) $value
        }
    }
    if {$found != 48} {
        puts stderr "headroom: $corner printed $found device lines, not 48"
        exit 1
    }
}

# Write the table
set rule "[string repeat = 18] [join [lrepeat [llength $corners] [string repeat = 12]] { }]"
set channel [open $output w]
puts $channel "Headroom on the schematic\n=========================\n"
puts $channel "Written by \`\`make headroom\`\` (scripts/headroom.tcl) from the headroom bench"
puts $channel "of review/review.toml, run with \`\`--schematic\`\` at each corner. Each cell"
puts $channel "gives the device's V_DS above its V_DS,sat in mV, the lower of the 0 dB and"
puts $channel "18 dB settings, and the setting where it falls. The supply current is at"
puts $channel "0 dB.\n"
puts $channel $rule
puts $channel [format "%-18s %s" Device [join [lmap corner $corners {format %-12s $corner}] { }]]
puts $channel $rule
set worst {}
foreach name $devices {
    set cells {}
    foreach corner $corners {
        lassign $margin($name,$corner) value current setting
        set gain [expr {$setting == 0 ? 0 : 18}]
        lappend cells [format %-12s [format "%.0f (%d dB)" $value $gain]]
        if {![dict exists $worst $corner] || $value < [dict get $worst $corner]} {
            dict set worst $corner $value
        }
    }
    puts $channel [format "%-18s %s" $name [join $cells { }]]
}
puts $channel [format "%-18s %s" "worst" [join [lmap corner $corners {format %-12s [format %.1f [dict get $worst $corner]]}] { }]]
puts $channel [format "%-18s %s" "supply (uA)" [join [lmap corner $corners {format %-12s [format %.0f $supply($corner)]}] { }]]
puts $channel $rule
close $channel
puts "headroom: table in $output"
