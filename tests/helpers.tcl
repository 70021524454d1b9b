# Test helpers

set tclsh [info nameofexecutable]
set decks_run {}

# Run a project script
proc run_script {name args} {
    set script [file join $::project_root scripts $name]
    if {![file isfile $script]} {
        error "no script $script"
    }
    set status [catch {exec $::tclsh $script {*}$args 2>@1} output options]
    if {$status == 0} {
        return [list 0 $output]
    }
    regsub {\n?child process exited abnormally$} $output "" output
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS"} {
        error "$name did not run: $output"
    }
    return [list [lindex $code 2] $output]
}

# Read a passing script's figures
proc figures_of {name args} {
    lassign [run_script $name {*}$args] status output
    if {$status != 0} {
        error "$name failed: $output"
    }
    set figures {}
    foreach line [split $output \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> figure value] || ![string is double -strict $value]} {
            error "$name printed an unparsed line: $line"
        }
        dict set figures $figure $value
    }
    return $figures
}

# Expect a script to fail
proc expect_failure {pattern name args} {
    lassign [run_script $name {*}$args] status output
    if {$status == 0} {
        error "$name must fail but printed: $output"
    }
    if {![string match $pattern $output]} {
        error "$name failed for another reason: $output"
    }
    return $output
}

# Expect a command to fail
proc expect_error {pattern args} {
    if {![catch {{*}$args} message]} {
        error "[lindex $args 0] must fail but returned: $message"
    }
    if {![string match $pattern $message]} {
        error "[lindex $args 0] failed for another reason: $message"
    }
    return $message
}

# Check a value
proc check_value {name value expected tolerance} {
    if {abs($value - $expected) > $tolerance} {
        error "$name = $value, expected $expected +- $tolerance"
    }
}

# Check a figure
proc check_figure {figures name expected tolerance} {
    if {![dict exists $figures $name]} {
        error "no figure $name in: $figures"
    }
    check_value $name [dict get $figures $name] $expected $tolerance
}

# Write a two-column waveform
proc write_wave {path times values {header ""}} {
    set channel [open $path w]
    if {$header ne ""} {
        puts $channel $header
    }
    foreach time $times value $values {
        puts $channel [format " %.8e  %.8e" $time $value]
    }
    close $channel
    return $path
}

# Write waveforms that share one time column
proc write_columns {path times args} {
    set channel [open $path w]
    set index 0
    foreach time $times {
        set line [format " %.8e" $time]
        foreach values $args {
            append line [format "  %.8e" [lindex $values $index]]
        }
        puts $channel $line
        incr index
    }
    close $channel
    return $path
}

# Write a text file
proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Run a case deck once
proc deck_output {deck file} {
    set folder [file join $::scratch [file rootname $deck]]
    if {![dict exists $::decks_run $deck]} {
        if {[auto_execok ngspice] eq ""} {
            error "ngspice not found"
        }
        file mkdir $folder
        set home [pwd]
        cd $folder
        set status [catch {exec ngspice -b [file join $::project_root tests cases $deck] > ngspice.log 2>@1} message]
        cd $home
        if {$status} {
            error "ngspice failed on $deck: $message"
        }
        dict set ::decks_run $deck 1
    }
    set path [file join $folder $file]
    if {![file isfile $path]} {
        error "$deck did not write $file"
    }
    return $path
}
