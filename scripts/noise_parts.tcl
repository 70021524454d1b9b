#!/usr/bin/env tclsh
# Output noise shares by device group

source [file join [file dirname [file normalize [info script]]] measure.tcl]

set groups {
    sinks_cmctl    {xcore.xota.xm5b xcore.xota.xm6b}
    sinks_nbias    {xcore.xota.xm5a xcore.xota.xm6a}
    input_pair     {xcore.xota.xm1 xcore.xota.xm2}
    loads          {xcore.xota.xm7 xcore.xota.xm8}
    cascodes       {xcore.xota.xm3 xcore.xota.xm4 xcore.xota.xm9 xcore.xota.xm10}
    output_stage   {xcore.xota.xm1? xcore.xota.xrz*}
    cmfb           {xcore.xcmfb.*}
    ladder         {xladder.*}
    bias           {xbias.*}
    source         {rsp rsn}
}

proc main {path} {
    global groups
    set total ""
    set shares {}
    foreach {name patterns} $groups {
        dict set shares $name 0.0
    }
    set rest 0.0

    # sum noise power by group
    foreach line [split [measure::read_text $path] \n] {
        if {![regexp {^(\S+) = (\S+)$} $line -> vector value]} continue
        if {$vector eq "onoise_spectrum"} {
            set total $value
            continue
        }
        if {[regexp {^onoise\.m\.(.*)\.msky130_fd_pr__[a-z0-9_]+$} $vector -> device]} {
        } elseif {[regexp {^onoise_r\.(.*)\.(rbody|rhead)$} $vector -> device]} {
        } elseif {[regexp {^onoise_([a-z0-9]+)$} $vector -> device]} {
        } else {
            continue
        }
        if {![measure::is_number $value]} {
            error "not a number: $line"
        }
        set group ""
        foreach {name patterns} $groups {
            foreach pattern $patterns {
                if {[string match $pattern $device]} {
                    set group $name
                    break
                }
            }
            if {$group ne ""} break
        }
        if {$group eq ""} {
            set rest [expr {$rest + $value * $value}]
        } else {
            dict set shares $group [expr {[dict get $shares $group] + $value * $value}]
        }
    }
    if {$total eq ""} {
        error "no onoise_spectrum in $path"
    }

    # print the shares
    set lines {}
    set power [expr {$total * $total}]
    dict for {name sum} $shares {
        lappend lines [measure::figure share_${name}_pct [expr {100.0 * $sum / $power}]]
    }
    lappend lines [measure::figure share_rest_pct [expr {100.0 * $rest / $power}]]
    puts [join $lines \n]
}

if {[catch {main [lindex $argv 0]} message]} {
    puts stderr "noise_parts: $message"
    exit 1
}
