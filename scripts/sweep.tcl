#!/usr/bin/env tclsh
# Recorded sweeps

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval sweep {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable config review/sweeps.toml
    variable corners {tt ss_cold ss_hot ff_cold ff_hot}
    variable loads {1p 1.5p 2p 2.5p 3p}
    variable jobs 3
    variable docs build/doc
    variable queue {}
    variable running 0
    variable done 0
    variable total 0
    variable finished 0
    variable logs
    array set logs {}
    variable origin "pga_core is simulated from its extracted layout\
        (build/layout/pga_core.spice, written by ``make extract``), and the other\
        blocks from their schematics."
}

# Start queued runs
proc sweep::start_next {} {
    variable queue
    variable running
    variable jobs
    variable config
    variable logs
    while {$running < $jobs && [llength $queue]} {
        set queue [lassign $queue run]
        lassign $run key bench corner at
        set command [list signoff sim $config $bench --corner $corner --out build/sweeps/$key -j 1 --samples 0]
        if {$at ne ""} {
            lappend command --at $at
        }
        set logs($key) "[join $command]\n"
        set channel [open |[concat $command [list 2>@1]] r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list sweep::collect $channel $key $bench $corner $at]
        incr running
    }
}

# Collect a finished run
proc sweep::collect {channel key bench corner at} {
    variable logs
    variable running
    variable done
    variable total
    variable finished
    append logs($key) [read $channel]
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        append logs($key) "\nexit: $message"
    }
    set log [open build/sweeps/$key.log w]
    puts -nonewline $log $logs($key)
    close $log
    incr running -1
    incr done
    set where [expr {$at eq "" ? $corner : "$corner, $at"}]
    puts "sweep: $done of $total done ($bench at $where)"
    flush stdout
    start_next
    if {$running == 0} {
        set finished 1
    }
}

# One run of each named bench at every corner
proc sweep::corner_runs {benches} {
    variable corners
    set runs {}
    foreach corner $corners {
        foreach {name bench} $benches {
            lappend runs [list ${name}_$corner $bench $corner ""]
        }
    }
    return $runs
}

# Run the simulations
proc sweep::simulate {runs} {
    variable queue $runs
    variable running 0
    variable done 0
    variable total [llength $runs]
    variable finished 0
    variable logs
    array unset logs
    file mkdir build/sweeps
    start_next
    if {$running > 0} {
        vwait [namespace current]::finished
    }
    set result {}
    foreach run $runs {
        set key [lindex $run 0]
        dict set result $key $logs($key)
    }
    return $result
}

# Parse one run's figures
#
# A failed run prints its message after the same head as the figures.
proc sweep::figures {log bench corner {at ""}} {
    set head "$bench $corner"
    if {$at ne ""} {
        append head " $at"
    }
    append head ": "

    # find the run's line
    set body ""
    set found 0
    foreach line [split $log \n] {
        if {[string first $head $line] == 0} {
            set body [string range $line [string length $head] end]
            set found 1
            break
        }
    }
    if {!$found} {
        set lines [split [string trim $log] \n]
        error "no result line '[string range $head 0 end-2]' ([lindex $lines end])"
    }

    # refuse a schematic pga_core
    if {![regexp -line {^Not a sign-off\. ([^;]*); runs in } $log -> netlists]} {
        error "no line naming the netlists"
    }
    if {[regexp {^Schematic of (.*)$} $netlists -> schematics]} {
        if {"pga_core" in [split [string map {" " ""} $schematics] ,]} {
            error "pga_core was simulated from its schematic"
        }
    } elseif {$netlists ne "Configured netlists"} {
        error "unknown netlists: $netlists"
    }

    # read its figures
    if {[string trim $body] eq ""} {
        error "no figures"
    }
    set figures {}
    foreach pair [split $body ,] {
        if {![regexp {^\s*(\w+)=(\S+)\s*$} $pair -> name value] || ![measure::is_number $value]} {
            error [string trim $body]
        }
        dict set figures $name $value
    }
    return $figures
}

# Pick a run's named figures
proc sweep::values {logs key bench corner at names failures_name} {
    upvar 1 $failures_name failures
    set where [expr {$at eq "" ? "$bench at $corner" : "$bench at $corner, $at"}]
    if {[catch {figures [dict get $logs $key] $bench $corner $at} figures]} {
        lappend failures $where $figures
        return [lrepeat [llength $names] ""]
    }
    set values {}
    set missing {}
    foreach name $names {
        if {[dict exists $figures $name]} {
            lappend values [dict get $figures $name]
        } else {
            lappend values ""
            lappend missing $name
        }
    }
    if {[llength $missing]} {
        lappend failures $where "no figure [join $missing {, }]"
    }
    return $values
}

# Format a reStructuredText simple table
proc sweep::table {header rows} {
    set widths {}
    foreach cell $header {
        lappend widths [string length $cell]
    }
    foreach row $rows {
        if {[llength $row] != [llength $header]} {
            error "table row of [llength $row] cells under [llength $header] headings"
        }
        set index 0
        foreach cell $row {
            if {[string length $cell] > [lindex $widths $index]} {
                lset widths $index [string length $cell]
            }
            incr index
        }
    }
    set rule {}
    foreach width $widths {
        lappend rule [string repeat = $width]
    }
    set rule [join $rule " "]
    set lines [list $rule [format_row $widths $header] $rule]
    foreach row $rows {
        lappend lines [format_row $widths $row]
    }
    lappend lines $rule
    return [join $lines \n]
}

proc sweep::format_row {widths cells} {
    set text {}
    foreach width $widths cell $cells {
        lappend text [format "%-*s" $width $cell]
    }
    return [string trimright [join $text " "]]
}

# Write a sweep document
proc sweep::document {name title lead table notes images run} {
    variable docs
    set text "$title\n[string repeat = [string length $title]]\n\n"
    foreach paragraph $lead {
        append text [wrap $paragraph] "\n\n"
    }
    append text $table "\n\n"
    foreach paragraph $notes {
        append text [wrap $paragraph] "\n\n"
    }
    foreach {image caption} $images {
        append text ".. figure:: $image\n\n" [wrap $caption "   "] "\n\n"
    }
    append text [wrap $run] "\n"
    file mkdir $docs
    set channel [open $docs/$name.rst w]
    fconfigure $channel -encoding utf-8
    puts -nonewline $channel $text
    close $channel
    puts "sweep: wrote $docs/$name.rst"
}

# Join words as "a, b and c"
proc sweep::series {words} {
    if {[llength $words] < 2} {
        return [join $words]
    }
    return "[join [lrange $words 0 end-1] {, }] and [lindex $words end]"
}

# Wrap at 76 characters
proc sweep::wrap {text {indent ""}} {
    set lines {}
    set line $indent
    foreach word [regexp -all -inline {\S+} $text] {
        if {$line ne $indent && [string length "$line $word"] > 76} {
            lappend lines $line
            set line $indent
        }
        if {$line eq $indent} {
            append line $word
        } else {
            append line " " $word
        }
    }
    lappend lines $line
    return [join $lines \n]
}

# Write gnuplot data
proc sweep::write_data {name rows} {
    file mkdir build/sweeps/plots
    set path build/sweeps/plots/$name.dat
    set channel [open $path w]
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
    return $path
}

# Draw a plot with gnuplot
proc sweep::plot {name label commands} {
    variable docs
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot not found (the make targets install gnuplot-nox)"
    }
    file mkdir build/sweeps/plots $docs
    set path build/sweeps/plots/$name.gp
    set channel [open $path w]
    fconfigure $channel -encoding utf-8
    puts $channel "set encoding utf8"
    puts $channel "set terminal pngcairo size 640,400 font 'sans,9'"
    puts $channel "set output '$docs/$name.png'"
    puts $channel "set datafile missing '?'"
    puts $channel "set grid"
    puts $channel "set key outside right top"
    puts $channel "set label 99 \"$label\" at screen 0.01, 0.02 font 'sans,7' noenhanced"
    puts $channel $commands
    close $channel
    exec gnuplot $path 2>@1
    puts "sweep: wrote $docs/$name.png"
}

# Place one of two panels
proc sweep::panel {which} {
    set lines [list "set lmargin at screen 0.12" "set rmargin at screen 0.95"]
    switch -- $which {
        top {
            lappend lines "set tmargin at screen 0.90" "set bmargin at screen 0.54"
        }
        bottom {
            lappend lines "set tmargin at screen 0.50" "set bmargin at screen 0.15"
        }
        default {
            error "no panel $which"
        }
    }
    return [join $lines \n]
}

# Format a table cell
proc sweep::cell {value {format %.1f}} {
    if {$value eq ""} {
        return failed
    }
    return [format $format $value]
}

# Describe the failed runs
proc sweep::failure_text {failures} {
    if {[llength $failures] == 0} {
        return "Every run gave its figures."
    }
    set parts {}
    foreach {what message} $failures {
        lappend parts "$what ($message)"
    }
    return "These runs gave no figures and are marked as failed:\
        [join $parts {, }]."
}

# Settling time against gain and corner
proc sweep::settling {} {
    variable corners
    variable origin
    set logs [simulate [corner_runs {settle settle settle_gains settle_gains}]]

    # collect the settling times
    set gains {0 6 12 18}
    set results {}
    set failures {}
    foreach corner $corners {
        foreach {bench gains_of names} {
            settle {6} {settle_ns}
            settle_gains {0 12 18} {settle_0db_ns settle_12db_ns settle_18db_ns}
        } {
            set values [values $logs ${bench}_$corner $bench $corner "" $names failures]
            foreach gain $gains_of value $values {
                dict set results $gain $corner $value
            }
        }
    }

    # tabulate and find the misses
    set rows {}
    set data {}
    set over {}
    foreach gain $gains {
        set row [list "$gain dB"]
        set line [list $gain]
        foreach corner $corners {
            set value [dict get $results $gain $corner]
            lappend row [cell $value]
            lappend line [expr {$value eq "" ? "?" : $value}]
            if {$value ne "" && $value > 200} {
                dict lappend over $gain $corner
            }
        }
        lappend rows $row
        lappend data $line
    }
    set path [write_data sweep_settling $data]

    set commands "set title 'Settling to 0.1% of a 1 V step against gain'\n"
    append commands "set xlabel 'Gain (dB)'\nset ylabel 'Settling time (ns)'\n"
    append commands "set xtics (0, 6, 12, 18)\nset xrange \[-1:19\]\nset yrange \[0:*\]\n"
    append commands "set bmargin 5\n"
    set plots [list "200 with lines dashtype 2 linecolor rgb 'red' title 'limit'"]
    set column 2
    foreach corner $corners {
        lappend plots "'$path' using 1:$column with linespoints pointtype 7 title '$corner' noenhanced"
        incr column
    }
    append commands "plot [join $plots {, }]"
    plot sweep_settling "signoff sim review/sweeps.toml settle settle_gains, five corners; pga_core extracted, other blocks schematics" $commands

    set lead [list "The table gives the time that a 1 V differential output step takes\
        to settle within 0.1% of its final value, driven from 25 \u03a9 per side into\
        2 pF per side, with the whole circuit as transistors. Each figure is the\
        worst of a step up and a step down. The specification's limit of 200 ns\
        binds at 6 dB, and the project's own rows hold the other gains to it,\
        with one Miller unit a side crossed at 12 and 18 dB."]
    set notes {}
    foreach gain $gains {
        if {[dict exists $over $gain]} {
            lappend notes "At $gain dB the step takes longer than 200 ns at\
                [series [dict get $over $gain]]."
        }
    }
    if {[llength $notes] == 0} {
        lappend notes "Every figure is within 200 ns."
    }
    lappend notes [failure_text $failures]
    set run "Made by ``make sweep-settling RECORD=1`` (scripts/sweep.tcl), which runs\
        ``signoff sim review/sweeps.toml BENCH --corner CORNER --out\
        build/sweeps/BENCH_CORNER -j 1 --samples 0`` for the settle bench (6 dB)\
        and the settle_gains bench (0, 12 and 18 dB, codes loaded through the\
        pins) at each of the five corners. $origin"
    set table [table [list "Gain" {*}[lmap corner $corners {format "%s (ns)" $corner}]] $rows]
    document sweep_settling "Settling time against gain and corner" $lead $table $notes \
        [list sweep_settling.png "Settling time against gain at the five corners, from the\
        extracted pga_core with the other blocks as schematics (make sweep-settling)."] $run
}

# Gain error against code and corner
proc sweep::gain {} {
    variable corners
    variable origin
    set logs [simulate [corner_runs {gain gain}]]

    set codes {0 00 0 1 01 6 2 10 12 3 11 18}
    set names {}
    foreach {code bits decibels} $codes {
        lappend names error_${code}_pct
    }
    set failures {}
    set results {}
    foreach corner $corners {
        set values [values $logs gain_$corner gain $corner "" $names failures]
        foreach {code bits decibels} $codes value $values {
            dict set results $code $corner $value
        }
    }

    set rows {}
    set data {}
    set worst ""
    foreach {code bits decibels} $codes {
        set row [list "$bits ($decibels dB)"]
        set line [list $code]
        foreach corner $corners {
            set value [dict get $results $code $corner]
            lappend row [cell $value %.3f]
            lappend line [expr {$value eq "" ? "?" : $value}]
            if {$value ne "" && ($worst eq "" || abs($value) > abs([lindex $worst 0]))} {
                set worst [list $value $bits $corner]
            }
        }
        lappend rows $row
        lappend data $line
    }
    set path [write_data sweep_gain $data]

    set commands "set title 'Gain error per code over corners'\n"
    append commands "set xlabel 'Code (gain1 gain0)'\nset ylabel 'Gain error (%)'\n"
    append commands "set xtics ('00' 0, '01' 1, '10' 2, '11' 3)\nset xrange \[-0.3:3.3\]\n"
    append commands "set bmargin 5\n"
    set plots {}
    set column 2
    foreach corner $corners {
        lappend plots "'$path' using 1:$column with linespoints pointtype 7 title '$corner' noenhanced"
        incr column
    }
    append commands "plot [join $plots {, }]"
    plot sweep_gain "signoff sim review/sweeps.toml gain, five corners; pga_core extracted, other blocks schematics" $commands

    set lead [list "The table gives the gain error of each code, untrimmed, from the\
        gain bench's operating points with the output at -0.4 V and +0.4 V and\
        the gain referred to the input pins. The specification allows 1%."]
    set notes {}
    if {$worst ne ""} {
        lassign $worst value bits corner
        lappend notes "The largest error is [format %.3f $value]% at code $bits and $corner."
    }
    lappend notes [failure_text $failures]
    set run "Made by ``make sweep-gain RECORD=1`` (scripts/sweep.tcl), which runs ``signoff sim\
        review/sweeps.toml gain --corner CORNER --out build/sweeps/gain_CORNER -j 1\
        --samples 0`` at each of the five corners. The gain bench's mismatch row\
        is left out. $origin"
    set table [table [list "Code (gain)" {*}[lmap corner $corners {format "%s (%%)" $corner}]] $rows]
    document sweep_gain "Gain error against code and corner" $lead $table $notes \
        [list sweep_gain.png "Gain error per code over corners, from the extracted pga_core\
        with the other blocks as schematics (make sweep-gain)."] $run
}

# Input-referred noise density at 18 dB
proc sweep::noise {} {
    variable corners
    variable origin
    set logs [simulate [corner_runs {noise noise_spectrum}]]

    # refer the noise to the pins
    set spectra {}
    set at_1mhz {}
    set failures {}
    foreach corner $corners {
        set count [llength $failures]
        values $logs noise_$corner noise_spectrum $corner "" gain_1k failures
        if {[llength $failures] > $count} continue
        set folder build/sweeps/noise_$corner/spec/noise_spectrum/$corner
        if {[catch {measure::noise_density $folder/noise_gain.dat $folder/noise_output.dat} rows]} {
            lappend failures "noise_spectrum at $corner" $rows
            continue
        }
        dict set spectra $corner $rows
        set frequencies [measure::column $rows 0]
        set densities [measure::column $rows 1]
        dict set at_1mhz $corner [measure::value_at $frequencies $densities 1e6]
    }
    if {![dict exists $spectra tt]} {
        error "no noise spectrum at tt"
    }
    set worst [measure::largest_key $at_1mhz]

    # tabulate a few frequencies
    set points {1e3 1 kHz 1e4 10 kHz 1e5 100 kHz 1e6 1 MHz 1e7 10 MHz 1e8 100 MHz}
    set rows {}
    foreach {frequency value unit} $points {
        set row [list "$value $unit"]
        foreach corner $corners {
            if {[dict exists $spectra $corner]} {
                set rows_of [dict get $spectra $corner]
                set density [measure::value_at [measure::column $rows_of 0] [measure::column $rows_of 1] $frequency]
                lappend row [format %.2f [expr {1e9 * $density}]]
            } else {
                lappend row failed
            }
        }
        lappend rows $row
    }

    # plot tt and the worst corner
    set plots {}
    set shown [list tt]
    if {$worst ne "tt"} {
        lappend shown $worst
    }
    foreach corner $shown {
        set data {}
        foreach row [dict get $spectra $corner] {
            lappend data [list [lindex $row 0] [expr {1e9 * [lindex $row 1]}]]
        }
        set path [write_data sweep_noise_$corner $data]
        lappend plots "'$path' using 1:2 with lines linewidth 2 title '$corner' noenhanced"
    }
    lappend plots "'-' using 1:2 with points pointtype 7 pointsize 1.5 linecolor rgb 'red' title 'limit at 1 MHz'"
    set commands "set title 'Input-referred noise density at 18 dB (.noise estimate)'\n"
    append commands "set xlabel 'Frequency (Hz)'\nset ylabel 'Noise density (nV/\u221aHz)'\n"
    append commands "set logscale xy\nset format x '10^{%L}'\nset xrange \[1e3:1e8\]\n"
    append commands "set bmargin 5\n"
    append commands "plot [join $plots {, }]\n1e6 18\ne"
    plot sweep_noise "signoff sim review/sweeps.toml noise_spectrum at tt and $worst; pga_core extracted, other blocks schematics" $commands

    set lead [list "The table gives the input-referred noise density at 18 dB, the\
        differential output noise of a .noise analysis divided by the gain from\
        the input pins at the same frequency. It is an estimate, since ngspice's\
        devices are silent in a transient. The specification allows\
        18 nV/\u221aHz at 1 MHz."]
    set notes [list "The worst corner at 1 MHz is $worst, with\
        [format %.2f [expr {1e9 * [dict get $at_1mhz $worst]}]] nV/\u221aHz, and the\
        plot shows it beside tt." [failure_text $failures]]
    set run "Made by ``make sweep-noise RECORD=1`` (scripts/sweep.tcl), which runs ``signoff sim\
        review/sweeps.toml noise_spectrum --corner CORNER --out\
        build/sweeps/noise_CORNER -j 1 --samples 0`` at each of the five corners.\
        The deck (review/noise_spectrum.sp) writes the gain and the output noise\
        at 20 points a decade from 1 kHz to 100 MHz. $origin"
    set table [table [list "Frequency" {*}[lmap corner $corners {format "%s (nV/\u221aHz)" $corner}]] $rows]
    document sweep_noise "Input-referred noise against frequency" $lead $table $notes \
        [list sweep_noise.png "Input-referred noise density at 18 dB, tt and $worst, a .noise\
        estimate from the extracted pga_core with the other blocks as schematics\
        (make sweep-noise)."] $run
}

# Loop gain and phase at 0 dB
proc sweep::loop {} {
    variable corners
    variable origin
    set logs [simulate [corner_runs {stab stab}]]

    set names {pm_dm_g0_deg fc_dm_g0_mhz pm_cm_g0_deg fc_cm_g0_mhz pm_cm_deg}
    set formats {%.1f %.1f %.1f %.1f %.1f}
    set rows {}
    set failures {}
    foreach corner $corners {
        set values [values $logs stab_$corner stab $corner "" $names failures]
        lappend rows [list $corner {*}[lmap value $values format $formats {cell $value $format}]]
    }

    # draw the tt loops
    set folder build/sweeps/stab_tt/spec/stab/tt
    set tt_row [lindex $rows [lsearch $corners tt]]
    foreach {loop title margin crossover} [list dm "Differential loop" [lindex $tt_row 1] [lindex $tt_row 2] \
            cm "Common-mode loop" [lindex $tt_row 3] [lindex $tt_row 4]] {
        set curve [measure::loop_curve $folder/${loop}_g0.dat]
        set path [write_data sweep_loop_$loop $curve]
        set commands "set multiplot title '$title at 0 dB, tt: margin $margin deg at $crossover MHz'\n"
        append commands "set logscale x\nset xrange \[1e4:2e9\]\nset key off\n"
        append commands "[panel top]\nset format x ''\nset ylabel 'Gain (dB)'\n"
        append commands "plot '$path' using 1:2 with lines linewidth 2, 0 with lines dashtype 2 linecolor rgb 'gray'\n"
        append commands "[panel bottom]\nset format x '10^{%L}'\nset xlabel 'Frequency (Hz)'\n"
        append commands "set ylabel 'Phase (deg)'\nset ytics 90\n"
        append commands "plot '$path' using 1:3 with lines linewidth 2, -180 with lines dashtype 2 linecolor rgb 'gray'\n"
        append commands "unset multiplot"
        plot sweep_loop_$loop "signoff sim review/sweeps.toml stab at tt, ${loop}_g0.dat; pga_core extracted, other blocks schematics" $commands
    }

    set lead [list "The table gives each corner's phase margin and crossover at 0 dB\
        gain, from Tian's injection at the core outputs inside the real\
        feedback network (the stab bench). The specification asks for 55\u00b0 in\
        the differential loop at 0 dB and 50\u00b0 in the common-mode loop at the\
        worst setting, which is the last column."]
    set notes [list [failure_text $failures]]
    set run "Made by ``make sweep-loop RECORD=1`` (scripts/sweep.tcl), which runs ``signoff sim\
        review/sweeps.toml stab --corner CORNER --out build/sweeps/stab_CORNER -j 1\
        --samples 0`` at each of the five corners and draws the loop gain from\
        dm_g0.dat and cm_g0.dat of the tt run. $origin"
    set table [table {Corner "DM margin (\u00b0)" "DM crossover (MHz)" "CM margin (\u00b0)" "CM crossover (MHz)" "CM margin, worst setting (\u00b0)"} $rows]
    document sweep_loop "Loop gain and phase at 0 dB" $lead $table $notes [list \
        sweep_loop_dm.png "Differential loop gain and phase at 0 dB and tt, from the extracted\
        pga_core with the other blocks as schematics (make sweep-loop)." \
        sweep_loop_cm.png "Common-mode loop gain and phase at 0 dB and tt, from the extracted\
        pga_core with the other blocks as schematics (make sweep-loop)."] $run
}

# Copy a bench with a parametric load
proc sweep::load_deck {source target} {
    set text [measure::read_text $source]
    set fixed "sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6"
    set count [regsub -all $fixed $text "sky130_fd_pr__cap_mim_m3_1 w={side} l={side}" text]
    if {$count != 2} {
        error "$source has $count loads '$fixed', expected 2"
    }

    # add cload below the title line
    set title_end [string first \n $text]
    set parameter "\n* load per side from --at cload\n.param side = \{sqrt(cload / 2f)\}\n"
    set text "[string range $text 0 $title_end]$parameter[string range $text $title_end+1 end]"
    file mkdir [file dirname $target]
    set channel [open $target w]
    puts -nonewline $channel $text
    close $channel
}

# Settling and margin against load
proc sweep::load {} {
    variable loads
    variable origin
    foreach bench {settle stab} {
        load_deck benches/$bench.sp build/sweeps/decks/${bench}_load.sp
    }
    set runs {}
    foreach load $loads {
        lappend runs [list settle_load_$load settle_load tt cload=$load] [list stab_load_$load stab_load tt cload=$load]
    }
    set logs [simulate $runs]

    set rows {}
    set data {}
    set failures {}
    foreach load $loads {
        set values {}
        foreach {bench names} {settle_load settle_ns stab_load {pm_dm_g0_deg fc_dm_g0_mhz}} {
            lappend values {*}[values $logs ${bench}_$load $bench tt cload=$load $names failures]
        }
        set picofarads [string trimright $load p]
        lassign $values settle margin crossover
        lappend rows [list "$picofarads pF" [cell $settle] [cell $margin] [cell $crossover]]
        lappend data [list $picofarads {*}[lmap value $values {expr {$value eq "" ? "?" : $value}}]]
    }
    set path [write_data sweep_load $data]

    set commands "set title 'Settling at 6 dB and DM phase margin at 0 dB against load, tt'\n"
    append commands "set xlabel 'Load per side (pF)'\nset ylabel 'Settling time (ns)'\nset y2label 'Phase margin (deg)'\n"
    append commands "set ytics nomirror\nset y2tics\nset xrange \[0.8:3.2\]\nset bmargin 5\n"
    append commands "plot '$path' using 1:2 axes x1y1 with linespoints pointtype 7 linewidth 2 title '6 dB settling',\
        '$path' using 1:3 axes x1y2 with linespoints pointtype 5 linewidth 2 title 'DM margin'"
    plot sweep_load "signoff sim review/sweeps.toml settle_load stab_load at tt, 1 to 3 pF; pga_core extracted, other blocks schematics" $commands

    set lead [list "The table gives the 6 dB settling time of a 1 V step to 0.1% and the\
        differential loop's phase margin at 0 dB against the load capacitance\
        on each output, at tt. The load is a square cap_mim_m3_1 sized at\
        2 fF/\u00b5m\u00b2, which gives the benches' 2 pF at 31.6 \u00b5m."]
    set notes [list [failure_text $failures]]
    set run "Made by ``make sweep-load RECORD=1`` (scripts/sweep.tcl), which writes the decks\
        build/sweeps/decks/settle_load.sp and stab_load.sp from the settle and\
        stab benches with the load set by the parameter cload, and runs\
        ``signoff sim review/sweeps.toml BENCH --corner tt --out\
        build/sweeps/BENCH_LOAD -j 1 --samples 0 --at cload=LOAD`` for each load.\
        $origin"
    set table [table {"Load per side" "6 dB settling (ns)" "DM margin (\u00b0)" "DM crossover (MHz)"} $rows]
    document sweep_load "Settling and phase margin against load" $lead $table $notes \
        [list sweep_load.png "6 dB settling time and differential phase margin against load\
        at tt, from the extracted pga_core with the other blocks as schematics\
        (make sweep-load)."] $run
}

# Step response at 6 dB
proc sweep::step {extras} {
    variable origin
    if {[llength $extras] % 2} {
        error "usage: sweep.tcl step \[FILE TITLE ...\]"
    }
    set logs [simulate [list [list step_tt settle tt ""]]]
    set failures {}
    set settling [values $logs step_tt settle tt "" settle_1_ns failures]
    if {[llength $failures]} {
        error [join $failures ": "]
    }
    set wave build/sweeps/step_tt/spec/settle/tt/settle.dat

    # refer each waveform to its final value
    set start 0.5e-6
    set end 1e-6
    set plots {}
    set errors {}
    set band ""
    foreach {path title} [list $wave "transistors (extracted core)" {*}$extras] {
        lassign [measure::read_wave $path] times values
        set final [measure::average $times $values [expr {$end - 0.02 * ($end - $start)}] $end]
        set step [measure::step_size $times $values $start $end]
        if {$band eq ""} {
            set band [expr {1e3 * 0.001 * abs($step)}]
            set final_transistors $final
        }
        set data {}
        foreach time $times value $values {
            if {$time < $start - 20e-9 || $time > $start + 400e-9} continue
            lappend data [list [expr {1e9 * ($time - $start)}] $value [expr {1e3 * ($value - $final)}]]
        }
        set name sweep_step_[llength $plots]
        set data_path [write_data $name $data]
        lappend plots [list $data_path $title]
    }

    set commands "set multiplot title '1 V step at 6 dB, tt: [format %.1f $settling] ns to 0.1%'\n"
    append commands "set xrange \[-20:400\]\n"
    append commands "[panel top]\nset format x ''\nset ylabel 'Output (V)'\nset ytics 0.25\nset key inside right bottom\n"
    append commands "plot [join [lmap plot $plots {format "'%s' using 1:2 with lines linewidth 2 title '%s' noenhanced" {*}$plot}] {, }]\n"
    append commands "[panel bottom]\nset format x\nset xlabel 'Time from the input step (ns)'\n"
    append commands "set ylabel 'Error (mV)'\nset yrange \[-10:10\]\nset ytics autofreq\nset key inside right top\n"
    append commands "set arrow 1 from $settling, graph 0 to $settling, graph 1 nohead dashtype 3\n"
    append commands "plot [join [lmap plot $plots {format "'%s' using 1:3 with lines linewidth 2 title '%s' noenhanced" {*}$plot}] {, }],\
        $band with lines dashtype 2 linecolor rgb 'red' title '0.1% band', -$band with lines dashtype 2 linecolor rgb 'red' notitle\n"
    append commands "unset multiplot"
    plot sweep_step "signoff sim review/sweeps.toml settle at tt; pga_core extracted, other blocks schematics" $commands

    set lead [list "The plot shows the differential output of the settle bench at tt\
        for the step up at 6 dB, driven from 25 \u03a9 per side into 2 pF per side,\
        and its error from the final value against the 0.1% band."]
    set notes {}
    foreach {path title} $extras {
        lappend notes "The plot also shows $title, read from $path."
    }
    lappend notes "The waveform stays in $wave.\
        ``tclsh scripts/sweep.tcl step FILE TITLE`` draws another waveform of time\
        and differential output over it, such as a model's, which must step up at\
        0.5 \u00b5s as the settle bench does."
    set run "Made by ``make sweep-step RECORD=1`` (scripts/sweep.tcl), which runs ``signoff sim\
        review/sweeps.toml settle --corner tt --out build/sweeps/step_tt -j 1\
        --samples 0``. $origin"
    set table [table {Step "Settling to 0.1% (ns)" "Final value (V)"} \
        [list [list "up at 0.5 \u00b5s" [format %.1f $settling] [format %.4f $final_transistors]]]]
    document sweep_step "Step response at 6 dB" $lead $table $notes \
        [list sweep_step.png "1 V step at 6 dB and tt with the 0.1% band, from the extracted\
        pga_core with the other blocks as schematics (make sweep-step)."] $run
}

# Write under build/doc, or into doc/ for a record run
proc sweep::options {arguments} {
    variable docs
    set docs build/doc
    if {[lindex $arguments 0] eq "-record"} {
        set docs doc
        set arguments [lrange $arguments 1 end]
    }
    if {[string match -* [lindex $arguments 0]]} {
        error "unknown option [lindex $arguments 0]"
    }
    return $arguments
}

proc sweep::main {arguments} {
    variable root
    variable jobs
    global env
    cd $root
    set arguments [options $arguments]
    if {[info exists env(JOBS)]} {
        if {![string is integer -strict $env(JOBS)] || $env(JOBS) < 1} {
            error "JOBS=$env(JOBS) is not a count"
        }
        set jobs $env(JOBS)
    }
    if {![file isfile build/layout/pga_core.spice]} {
        error "no build/layout/pga_core.spice (run make extract)"
    }
    set extras [lassign $arguments name]
    switch -- $name {
        settling - gain - noise - loop - load {
            if {[llength $extras]} {
                error "sweep $name takes no arguments"
            }
            $name
        }
        step {
            step $extras
        }
        default {
            error "usage: sweep.tcl \[-record\] settling|gain|noise|loop|load|step \[FILE TITLE ...\]"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sweep::main $argv} message]} {
        puts stderr "sweep: $message"
        exit 1
    }
}
