# Gain register synthesis

package require json

set root [file normalize [file join [file dirname [info script]] ..]]
set rtl [file join $root rtl pga_ctrl.sv]
set build [file join $root build]
set netlist [file join $root cells pga_ctrl.spice]
set log [file join $build synth.log]
set top pga_ctrl
set pins {clk rst_n gain1 gain0 sel3 sel2 sel1 sel0 crossed}

# Locate the kit
if {![info exists ::env(PDK_ROOT)]} {
    error "PDK_ROOT is not set"
}
set kit [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd]
set liberty [file join $kit lib sky130_fd_sc_hd__tt_025C_1v80.lib]
set kit_spice [file join $kit spice sky130_fd_sc_hd.spice]
foreach path [list $rtl $liberty $kit_spice] {
    if {![file readable $path]} {
        error "cannot read $path"
    }
}
file mkdir $build
file delete -force $log

# Avoid isolation and probe cells
set avoid {}
foreach pattern {sky130_fd_sc_hd__lpflow_* sky130_fd_sc_hd__probe*} {
    lappend avoid -dont_use $pattern
}

proc step {label args} {
    global log
    puts "synth: $label"
    if {[catch {yosys tee -q -a $log {*}$args} message]} {
        error "synth: $label failed, see $log"
    }
}

# Synthesise to the kit cells
step "reading [file tail $rtl]" read_verilog -sv $rtl
step "reading cell interfaces" read_liberty -lib $liberty
step "elaborating $top" hierarchy -check -top $top
step "generic synthesis" synth -top $top -flatten
step "mapping flip-flops" dfflibmap -liberty $liberty {*}$avoid
step "mapping logic" abc -liberty $liberty {*}$avoid
step "cleaning" opt_clean -purge
step "tying constants" hilomap -singleton \
    -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
step "checking" check -assert
step "checking for unmapped cells" select -assert-none {t:$*}
step "writing statistics" tee -q -o [file join $build stat.txt] stat -liberty $liberty
step "writing JSON" write_json [file join $build $top.json]

# Read the kit's pin orders
proc kit_pins {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set order [dict create]
    foreach line [split [regsub -all {\n\+} $text " "] "\n"] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> name ports]} {
            dict set order $name [regexp -all -inline {\S+} $ports]
        }
    }
    return $order
}
set order [kit_pins $kit_spice]

set handle [open [file join $build $top.json]]
set design [json::json2dict [read $handle]]
close $handle
set module [dict get $design modules $top]

# Name the nets
set names [dict create]
set taken [dict create]
dict for {port info} [dict get $module ports] {
    if {$port ni $pins} {
        error "unexpected port $port"
    }
    set bits [dict get $info bits]
    if {[llength $bits] != 1 || ![string is integer [lindex $bits 0]]} {
        error "port $port is not a single driven bit"
    }
    if {[dict exists $names [lindex $bits 0]]} {
        error "port $port shares its net with [dict get $names [lindex $bits 0]]"
    }
    dict set names [lindex $bits 0] $port
    dict set taken $port 1
}
if {[dict size [dict get $module ports]] != [llength $pins]} {
    error "module $top lacks some of the ports $pins"
}
foreach wire [lsort [dict keys [dict get $module netnames]]] {
    set info [dict get $module netnames $wire]
    if {[dict get $info hide_name]} {
        continue
    }
    set bits [dict get $info bits]
    set index 0
    foreach bit $bits {
        set name [expr {[llength $bits] > 1 ? "${wire}_$index" : $wire}]
        incr index
        if {[string is integer $bit] && ![dict exists $names $bit]
                && ![dict exists $taken $name]} {
            dict set names $bit $name
            dict set taken $name 1
        }
    }
}

# Sort instances stably by type
set cells {}
dict for {cell info} [dict get $module cells] {
    lappend cells [list [dict get $info type] $info]
}
set cells [lsort -index 0 $cells]

# Build the instance lines
set counter 0
set lines {}
set used [dict create]
foreach entry $cells {
    lassign $entry type info
    if {![dict exists $order $type]} {
        error "cell $type has no subcircuit in $kit_spice"
    }
    dict incr used $type
    set connections [dict get $info connections]
    set nodes {}
    set output {}
    foreach pin [dict get $order $type] {
        switch -- $pin {
            VGND - VNB {lappend nodes vss; continue}
            VPWR - VPB {lappend nodes vdd; continue}
        }
        if {![dict exists $design modules $type ports $pin direction]} {
            error "pin $pin of $type is missing from the Liberty interface"
        }
        set direction [dict get $design modules $type ports $pin direction]
        if {[dict exists $connections $pin]} {
            set bit [lindex [dict get $connections $pin] 0]
            if {![string is integer $bit]} {
                error "pin $pin of $type is tied to constant $bit"
            }
        } elseif {$direction eq "output"} {
            set bit open$pin[incr counter]
        } else {
            error "input $pin of $type is not connected"
        }
        if {![dict exists $names $bit]} {
            dict set names $bit n[incr counter]
        }
        lappend nodes [dict get $names $bit]
        if {$output eq "" && $direction eq "output"
                && [dict exists $connections $pin]} {
            set output [dict get $names $bit]
        }
    }
    if {$output eq ""} {
        error "a $type cell drives no net"
    }
    lappend lines [list $output $nodes $type]
}

# Name instances by driven net
set body {}
foreach line $lines {
    lassign $line output nodes type
    lappend body "x$output [join $nodes] $type"
}

# Write the netlist
set handle [open $netlist w]
fconfigure $handle -translation lf
puts $handle "* pga_ctrl gain register"
puts $handle "* Generated by scripts/synth.tcl from rtl/pga_ctrl.sv, do not edit by hand."
puts $handle "* Regenerate with: yosys -c scripts/synth.tcl"
puts $handle "* The including deck must also include the kit's sky130_fd_sc_hd cell SPICE."
puts $handle ""
puts $handle ".subckt $top [join $pins] vdd vss"
puts $handle [join $body "\n"]
puts $handle ".ends"
close $handle

set summary {}
dict for {type count} $used {
    lappend summary "$count [string map {sky130_fd_sc_hd__ {}} $type]"
}
puts "synth: wrote [llength $body] cells to [file tail $netlist] ([join $summary {, }])"
