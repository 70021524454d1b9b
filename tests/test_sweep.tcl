# Sweep script tests

source [file join $project_root scripts sweep.tcl]

set settle_log [measure::read_text [file join $project_root tests cases sweep_settle_gains.log]]
set failed_log [measure::read_text [file join $project_root tests cases sweep_failed.log]]

case sweep_figures_of_a_run {
    set figures [sweep::figures $settle_log settle_gains ss_cold]
    check_figure $figures settle_0db_ns 75.752 1e-9
    check_figure $figures settle_12db_ns 134.87 1e-9
    check_figure $figures settle_18db_ns 218.32 1e-9
    check_figure $figures sel2_delay_ns 126.94 1e-9
    if {[dict size $figures] != 14} {
        error "[dict size $figures] figures, expected 14"
    }
}

case sweep_figures_at_a_parameter {
    set log "settle_load tt cload=1.5p: settle_1_ns=91.5, settle_ns=92.25\nNot a sign-off. Schematic of pga_bias, pga_ladder, pga_ctrl; runs in build/x/spec\n"
    set figures [sweep::figures $log settle_load tt cload=1.5p]
    check_figure $figures settle_ns 92.25 1e-9
    expect_error {*no result line 'settle_load tt cload=2p'*} sweep::figures $log settle_load tt cload=2p
    expect_error {*no result line 'settle_load tt'*} sweep::figures $log settle_load tt
}

case sweep_figures_other_corner {
    expect_error {*no result line 'settle_gains tt'*} sweep::figures $settle_log settle_gains tt
    expect_error {*no result line 'settle ss_cold'*} sweep::figures $settle_log settle ss_cold
}

case sweep_figures_failed_run {
    expect_error {*exited with 1: settle: does not settle*} sweep::figures $failed_log settle_load tt cload=1.5p
}

case sweep_figures_garbled {
    foreach body {
        "settle_ns=nan"
        "settle_ns=91.5, settle_1_ns"
        "settle_ns=91.5,, settle_1_ns=90"
        ""
    } {
        set log "settle tt: $body\nNot a sign-off. Schematic of pga_bias; runs in x\n"
        expect_error * sweep::figures $log settle tt
    }
    set log "settle tt: settle_ns=91.5\n"
    expect_error {*no line naming the netlists*} sweep::figures $log settle tt
    set log "settle tt: settle_ns=91.5\nNot a sign-off. Schematic of pga_bias, pga_core; runs in x\n"
    expect_error {*pga_core was simulated from its schematic*} sweep::figures $log settle tt
    expect_error {*no result line*} sweep::figures "" settle tt
}

case sweep_values_and_failures {
    set logs [dict create ok $settle_log bad $failed_log]
    set failures {}
    set values [sweep::values $logs ok settle_gains ss_cold "" {settle_18db_ns settle_6db_ns settle_0db_ns} failures]
    if {$values ne {218.32 {} 75.752}} {
        error "values $values"
    }
    set values [sweep::values $logs bad settle_load tt cload=1.5p {settle_ns} failures]
    if {$values ne {{}}} {
        error "values of a failed run: $values"
    }
    if {[llength $failures] != 4 || [lindex $failures 1] ne "no figure settle_6db_ns"
        || [lindex $failures 2] ne "settle_load at tt, cload=1.5p"} {
        error "failures $failures"
    }
}

case sweep_table {
    set text [sweep::table {Gain "tt (ns)"} {{"0 dB" 65.5} {"18 dB" failed}}]
    set expected "===== =======\nGain  tt (ns)\n===== =======\n0 dB  65.5\n18 dB failed\n===== ======="
    if {$text ne $expected} {
        error "table:\n$text"
    }
    expect_error {*row of 1 cells under 2 headings*} sweep::table {a b} {{1}}
}

case sweep_load_deck {
    set source [file join $::project_root benches settle.sp]
    set target [file join $::scratch settle_load.sp]
    sweep::load_deck $source $target
    set text [measure::read_text $target]
    if {[regexp -all {sky130_fd_pr__cap_mim_m3_1 w=\{side\} l=\{side\}} $text] != 2} {
        error "loads not replaced"
    }
    if {![regexp -line {^\.param side = \{sqrt\(cload / 2f\)\}$} $text]} {
        error "no side parameter"
    }
    if {[lindex [split $text \n] 0] ne [lindex [split [measure::read_text $source] \n] 0]} {
        error "title line moved"
    }
    set fixed [write_text [file join $::scratch fixed.sp] "title\nxc a 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20\n"]
    expect_error {*has 0 loads*} sweep::load_deck $fixed $target
}

case sweep_wrap {
    set text [sweep::wrap "6 dB settling time and 1 V steps [string repeat {word } 20]" "   "]
    set lines [split $text \n]
    if {[lindex $lines 0] ne "   6 dB settling time and 1 V steps word word word word word word word word"} {
        error "first line '[lindex $lines 0]'"
    }
    foreach line $lines {
        if {[string length $line] > 76 || ![string match "   ?*" $line]} {
            error "line '$line'"
        }
    }
}

case sweep_documents_under_build {
    if {[sweep::options {settling}] ne "settling" || $sweep::docs ne "build/doc"} {
        error "a plain run writes to $sweep::docs"
    }
    if {[sweep::options {-record step wave.dat model}] ne "step wave.dat model" || $sweep::docs ne "doc"} {
        error "a record run writes to $sweep::docs"
    }
    expect_error {*unknown option -recrod*} sweep::options {-recrod settling}

    # write a document where the option points
    set sweep::docs [file join $::scratch docs]
    sweep::document sweep_test "Test" {"Lead."} "table" {} {} "Made here."
    set text [measure::read_text [file join $::scratch docs sweep_test.rst]]
    if {![string match "Test\n====\n\nLead.\n\ntable\n\nMade here.\n" $text]} {
        error "document:\n$text"
    }
}
