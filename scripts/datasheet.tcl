#!/usr/bin/env tclsh
# Datasheet characteristics table

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root scripts measure.tcl]

set run build/signoff/nisa-pga
set datasheet doc/datasheet.rst
set corners {tt ss_cold ss_hot ff_cold ff_hot}

# Table rows
set entries {
    {"Gain error, each code" "through the pins and logic" row:function % "±1" extracted}
    {"Gain error, each setting" "at the input pins, untrimmed" row:gain_error % "±1" extracted}
    {"Gain error, 30 mismatch samples" "worst setting" row:gain_error_mismatch % "±1" extracted}
    {"Input offset, sigma" "0 dB, 30 mismatch samples" row:offset mV "3" extracted}
    {"Open-loop DC gain" "18 dB ladder and 2 pF" row:a0 dB "66 min" extracted}
    {"Phase margin, differential loop" "0 dB" row:pm_dm deg "55 min" extracted}
    {"Phase margin, differential loop" "6, 12 and 18 dB, worst" row:pm_dm_gains deg "55 min" extracted}
    {"Phase margin, common-mode loop" "worst setting" row:pm_cm deg "50 min" extracted}
    {"Settling to 0.1%, 1 V step, -0.5 to +0.5 V" "0 dB" row:settle_0db ns "200" extracted}
    {"Settling to 0.1%, 1 V step, -0.5 to +0.5 V" "6 dB" row:settle ns "200" extracted}
    {"Settling to 0.1%, 1 V step, -0.5 to +0.5 V" "12 dB, units crossed" row:settle_12db ns "200" extracted}
    {"Settling to 0.1%, 1 V step, -0.5 to +0.5 V" "18 dB, units crossed" row:settle_18db ns "200" extracted}
    {"Sampling error, 200 ns track" "0 dB, 100 Ω and 2 pF" row:sample_0db % "0.1" extracted}
    {"Sampling error, 200 ns track" "6 dB, 100 Ω and 2 pF" row:sample_6db % "0.1" extracted}
    {"Sampling error, 200 ns track" "12 dB, 100 Ω and 2 pF" row:sample_12db % "0.1" extracted}
    {"Sampling error, 200 ns track" "18 dB, 100 Ω and 2 pF" row:sample_18db % "0.1" extracted}
    {"Overload recovery to 0.1%" "0 dB, from twice full scale" row:overload_0db ns "none" extracted}
    {"Overload recovery to 0.1%" "6 dB, from twice full scale" row:overload_6db ns "none" extracted}
    {"Overload recovery to 0.1%" "18 dB, from twice full scale" row:overload_18db ns "none" extracted}
    {"Settling to 0.1%, 1 V step" "6 dB, model" steps:settle_model_ns ns "none" model}
    {"Settling to 0.1%, 1 V step" "18 dB, model" steps:settle18_model_ns ns "none" model}
    {"Model against transistors" "6 dB settling time" row:model % "15 at tt" model}
    {"Model against transistors" "18 dB settling time" row:model_settle_18db % "none" model}
    {"Slew rate, differential, rising" "0 dB, 2.4 V step" model:slew_rise_0_v_us V/µs "none" extracted}
    {"Slew rate, differential, falling" "0 dB, 2.4 V step" model:slew_fall_0_v_us V/µs "none" extracted}
    {"Slew rate, differential, rising" "18 dB, 2.4 V step" model:slew_rise_3_v_us V/µs "none" extracted}
    {"Slew rate, differential, falling" "18 dB, 2.4 V step" model:slew_fall_3_v_us V/µs "none" extracted}
    {"Input noise density, 1 MHz" "18 dB (.noise estimate)" row:noise nV/√Hz "18" extracted}
    {"Input noise density, 1 MHz" "0 dB (.noise estimate)" model:noise_0_nv nV/√Hz "none" extracted}
    {"Output noise over the gain" "18 dB, 1 kHz to 10 MHz" row:noise_total µVrms "60" extracted}
    {"THD" "12 dB, 1.2 Vpp, 100 kHz" row:thd dBc "-66" extracted}
    {"Output swing, differential" "0 dB, 90% of the slope" row:swing Vpp "none" extracted}
    {"Output clipping level" "0 dB, positive" model:clip_high_v V "none" extracted}
    {"Output common mode" "vocm at 0.9 V" model:vocm_v V "none" extracted}
    {"Supply rejection, differential" "10 kHz, 6 dB, 30 samples" row:psrr_dm_10k dB "none" extracted}
    {"Supply rejection, differential" "1 MHz, 6 dB, 30 samples" row:psrr_dm_1m dB "none" extracted}
    {"Supply rejection, common mode" "10 kHz, 6 dB, at the outputs" row:psrr_cm_10k dB "none" extracted}
    {"Supply rejection, common mode" "1 MHz, 6 dB, at the outputs" row:psrr_cm_1m dB "none" extracted}
    {"Start-up to 20 mV of vocm" "worst of four starts" row:startup µs "5" extracted}
    {"Supply power" "at rest" row:power mW "4.7" extracted}
}

# Read the run's row values
proc read_rows {path} {
    set text [measure::read_text $path]
    set rows {}
    set lines [lrange [split [string trim $text] \n] 1 end]
    if {[llength $lines] == 0} {
        error "$path holds no rows"
    }
    foreach line $lines {
        if {![regexp {^(\w+),("[^"]*"|[^,]*),([^,]+),([^,]*),(\w+)$} $line -> name where value unit netlist]} {
            error "$path: unparsed line: $line"
        }
        if {![measure::is_number $value]} {
            error "$path: not a number in: $line"
        }
        dict lappend rows $name [list [string trim $where \"] $value]
    }
    return $rows
}

# Read the model bench figures
proc read_model {folder corners} {
    set figures {}
    foreach corner $corners {
        set text [measure::read_text [file join $folder $corner command.log]]
        set found 0
        foreach line [split $text \n] {
            if {[regexp {^(\w+) = (\S+)$} $line -> name value] && [measure::is_number $value]} {
                dict set figures $name $corner $value
                incr found
            }
        }
        if {$found == 0} {
            error "the model bench printed no figures at $corner"
        }
    }
    return $figures
}

# Spread of one row or figure
proc spread {source rows model corners} {
    lassign [split $source :] kind name
    set values {}
    set typical ""
    if {$kind eq "row"} {
        if {![dict exists $rows $name]} {
            error "the run has no row $name"
        }
        foreach pair [dict get $rows $name] {
            lassign $pair where value
            lappend values $value
            if {$where eq "tt" || [string match "tt,*" $where]} {
                set typical $value
            }
        }
    } else {
        # model: the parameter bench at every corner; steps: the model bench,
        # which compares the steps at tt alone
        if {$kind eq "steps"} {
            set corners {tt}
        }
        set figures [dict get $model $kind]
        if {![dict exists $figures $name]} {
            error "the $kind figures hold no $name"
        }
        foreach corner $corners {
            if {![dict exists $figures $name $corner]} {
                error "the $kind figures hold no $name at $corner"
            }
            set value [dict get $figures $name $corner]
            lappend values $value
            if {$corner eq "tt"} {
                set typical $value
            }
        }
    }
    if {[llength $values] == 1} {
        return [list "" [lindex $values 0] ""]
    }
    return [list [tcl::mathfunc::min {*}$values] $typical [tcl::mathfunc::max {*}$values]]
}

proc number {value} {
    if {$value eq ""} {
        return ""
    }
    set text [format %.4g $value]
    if {[string length $text] > 8} {
        set text [format %.2g $value]
    }
    return $text
}

# Build the table
set rows [read_rows $run/spec/values.csv]
set model [dict create model [read_model $run/spec/model_params $corners] steps [read_model $run/spec/model {tt}]]
set widths {42 28 8 8 8 7 9 10}
set titles {Parameter Conditions Min Typ Max Unit Limit Source}
set rule ""
foreach width $widths {
    append rule "[string repeat = $width] "
}
set rule [string trimright $rule]
set lines [list $rule]
set line ""
foreach title $titles width $widths {
    append line [format "%-${width}s " $title]
}
lappend lines [string trimright $line] $rule
foreach entry $entries {
    lassign $entry label conditions source unit limit kind
    lassign [spread $source $rows $model $corners] low typical high
    set line ""
    foreach field [list $label $conditions [number $low] [number $typical] [number $high] $unit $limit $kind] width $widths {
        if {[string length $field] > $width} {
            error "field '$field' is wider than its column of $width"
        }
        append line [format "%-${width}s " $field]
    }
    lappend lines [string trimright $line]
}
lappend lines $rule

# Name the run, whose tracked inputs must match this commit
package require json
package require sha256
set report [json::json2dict [measure::read_text $run/report.json]]
if {![dict exists $report inputs]} {
    error "$run/report.json lists no inputs"
}
set tracked {}
dict for {path digest} [dict get $report inputs] {
    if {[catch {exec git ls-files --error-unmatch $path}]} {
        continue
    }
    lappend tracked $path
    if {![file readable $path] || [sha2::sha256 -hex -file $path] ne $digest} {
        error "$path has changed since the run in $run"
    }
}
set commit [string trim [exec git rev-parse --short HEAD]]
if {[string trim [exec git status --porcelain -- {*}$tracked]] ne ""} {
    append commit " with changes not yet committed"
}
set note [list \
    ".. The table below is written by scripts/datasheet.tcl from $run/spec/values.csv" \
    "   and the logs of the model and model_params benches of the same run. Do not edit it by hand." \
    "" \
    "The figures come from \`\`signoff run signoff/nisa-pga.toml\`\` on commit $commit," \
    "over the five corners (typical is tt)." \
    ""]

# Replace the marked block
set text [measure::read_text $datasheet]
set begin ".. begin characteristics"
set end ".. end characteristics"
set first [string first $begin $text]
set last [string first $end $text]
if {$first < 0 || $last < $first} {
    error "$datasheet lacks the characteristics markers"
}
set block "$begin\n\n[join $note \n]\n[join $lines \n]\n\n"
set text "[string range $text 0 [expr {$first - 1}]]$block[string range $text $last end]"
set channel [open $datasheet w]
puts -nonewline $channel $text
close $channel
puts "datasheet: wrote [llength $entries] rows into $datasheet"
