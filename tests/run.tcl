# Test runner

set root [file dirname [file dirname [file normalize [info script]]]]
set passed 0
set failed 0
set listed 0
set names {}

# Read the listed misses
set misses {}
set misses_path [file join $root tests misses]
if {[file exists $misses_path]} {
    set channel [open $misses_path r]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} continue
        set reason [string trim [join [lrange [split $line] 1 end]]]
        dict set misses [lindex [split $line] 0] $reason
    }
    close $channel
}

# Record one result
proc record {name ok message} {
    global passed failed listed misses names
    if {[dict exists $names $name]} {
        set ok 0
        set message "case name used twice"
    }
    dict set names $name 1
    if {$ok} {
        incr passed
        if {[dict exists $misses $name]} {
            puts "ok (listed as a miss, now passes)"
        } else {
            puts ok
        }
    } elseif {[dict exists $misses $name]} {
        incr listed
        puts "listed miss: $message ([dict get $misses $name])"
    } else {
        incr failed
        puts "FAILED: $message"
    }
    flush stdout
}

# Run one case
proc run_case {child name body} {
    puts -nonewline "$name ... "
    flush stdout
    set home [pwd]
    set ok [expr {![catch {$child eval $body} message]}]
    cd $home
    record $name $ok $message
}

# Create the scratch folder
if {[info exists env(TMPDIR)]} {
    set scratch_root [file join $env(TMPDIR) nisa-pga-tests.[pid]]
} else {
    set scratch_root /tmp/nisa-pga-tests.[pid]
}
file mkdir $scratch_root

# Run the test files
set files [lsort [glob -nocomplain -directory [file join $root tests] test_*.tcl]]
if {[llength $files] == 0} {
    puts "no test files in [file join $root tests]"
    incr failed
}
foreach path $files {
    set file_name [file rootname [file tail $path]]
    puts "== $file_name"
    flush stdout
    set scratch [file join $scratch_root $file_name]
    file mkdir $scratch
    set child [interp create]
    $child eval [list set project_root $root]
    $child eval [list set scratch $scratch]
    $child alias case run_case $child
    $child alias exit error "exit called inside a test"
    if {[catch {
        $child eval [list source [file join $root tests helpers.tcl]]
        $child eval [list source $path]
    } message]} {
        puts -nonewline "$file_name ... "
        record $file_name 0 "did not load: $message"
    }
    interp delete $child
}

# Report the totals
file delete -force $scratch_root
foreach name [dict keys $misses] {
    if {![dict exists $names $name]} {
        puts "note: listed case $name was not run"
    }
}
set summary "$passed passed, $failed failed"
if {$listed > 0} {
    append summary ", $listed listed"
}
puts $summary
exit [expr {$failed > 0}]
