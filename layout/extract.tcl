# Extraction with merged fingers

# Take the cell from the environment, pga_core unless set
set cell pga_core
if {[info exists ::env(EXTRACT_CELL)]} {
    set cell $::env(EXTRACT_CELL)
}
set gds build/layout/${cell}_flat.gds
set netlist build/layout/$cell.spice

# Extract the flat copy in a session of its own, since extracting the cell
# just flattened from the hierarchical GDS counted the gate capacitance of
# every device as wiring.
drc off
gds read $gds
load ${cell}_flat
select top cell
expand
cd build/layout
extract do local
extract no resistance
extract do aliases
extract all

# Write every finger, merged below
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge none
ext2spice format ngspice
ext2spice -o ${cell}_fingers.spice
cd ../..

# Scale a SPICE number
proc spice_value {text} {
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?$} $text -> mantissa suffix]} {
        error "extract: unreadable number $text"
    }
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9}
    set suffix [string tolower $suffix]
    return [expr {$suffix eq "" ? double($mantissa) : $mantissa * [dict get $scales $suffix]}]
}

# Merge parallel fingers
#
# Magic's own merge copied the junctions of one finger to all of them, which
# lost the shared drains and put a dummy's whole diffusion on every dummy.
# Fingers on the same nets, model, W and L are merged here instead, with the
# drain and source areas and perimeters summed per net and divided by the
# count, so each net keeps its drawn junctions.
proc merge_fingers {text} {
    regsub -all {\n\+} $text { } text
    set entries {}
    set groups {}
    foreach line [split $text \n] {
        if {![regexp {^X\S+ (\S+) (\S+) (\S+) (\S+) (sky130_fd_pr__[np]fet_\S+) (.*)$} $line -> drain gate source bulk model rest]} {
            lappend entries [list line $line]
            continue
        }
        set junctions {}
        set shape {}
        foreach {pair name value} [regexp -all -inline {(\w+)=(\S+)} $rest] {
            if {$name in {ad as pd ps}} {
                dict set junctions $name [spice_value $value]
            } else {
                lappend shape $pair
            }
        }
        if {[dict size $junctions] != 4} {
            error "extract: a finger without ad, as, pd and ps: $line"
        }
        set key [list $model $gate $bulk [lsort [list $drain $source]] $shape]
        if {![dict exists $groups $key]} {
            dict set groups $key [dict create drain $drain source $source count 0 ad 0.0 as 0.0 pd 0.0 ps 0.0]
            lappend entries [list group $key]
        }

        # add the finger's junctions on the group's drain and source
        set group [dict get $groups $key]
        if {$drain eq [dict get $group drain]} {
            set sides {ad ad as as pd pd ps ps}
        } else {
            set sides {ad as as ad pd ps ps pd}
        }
        foreach {total own} $sides {
            dict set group $total [expr {[dict get $group $total] + [dict get $junctions $own]}]
        }
        dict incr group count
        dict set groups $key $group
    }

    # write one instance a group, and number every device afresh
    set output {}
    set index 0
    set merged 0
    set transistors 0
    foreach entry $entries {
        lassign $entry kind line
        if {$kind eq "line"} {
            if {[regsub {^X\S+ } $line "X$index " line]} {
                incr index
            }
            lappend output $line
            continue
        }
        lassign $line model gate bulk pair shape
        set group [dict get $groups $line]
        set count [dict get $group count]
        set instance [format "X%d %s %s %s %s %s" $index [dict get $group drain] $gate [dict get $group source] $bulk $model]
        foreach name {ad pd as ps} {
            append instance [format " %s=%.6g" $name [expr {[dict get $group $name] / $count}]]
        }
        append instance " [join $shape]"
        if {$count > 1} {
            append instance " m=$count mult=$count"
            incr merged
        }
        lappend output $instance
        incr index
        incr transistors
    }
    return [list [join $output \n] $transistors $merged]
}

# Merge, and give each merged device its mismatch scaling, which the kit's
# models take from mult and not from the instance multiplier.
set channel [open build/layout/${cell}_fingers.spice]
set text [read $channel]
close $channel
set fingers [regexp -all -line {^X\S+ \S+ \S+ \S+ \S+ sky130_fd_pr__[np]fet_} $text]
lassign [merge_fingers $text] text transistors merged
regsub "\\.subckt ${cell}_flat " $text ".subckt $cell " text
set channel [open $netlist w]
puts -nonewline $channel $text
close $channel
set devices [regexp -all -line {^X\S+ } $text]
puts "extract: $devices devices, $transistors transistors merged from $fingers fingers ($merged with more than one), netlist in $netlist"
quit -noprompt
