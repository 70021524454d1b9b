# Flow report tests

# Write a route log, a DRC report and two timing logs
proc route_log {name counts antenna {complete 1}} {
    set text "\[INFO DRT-0194\] Start detail routing.\n"
    foreach count $counts {
        append text "    Completing 100% with $count violations.\n"
        append text "\[INFO DRT-0199\]   Number of violations = $count.\n"
    }
    if {$complete} {
        append text "\[INFO DRT-0198\] Complete detail routing.\n"
    }
    foreach count $antenna {
        append text "\[INFO ANT-0002\] Found $count net violations.\n"
        append text "\[INFO ANT-0001\] Found 0 pin violations.\n"
    }
    return [write_text [file join $::scratch $name] $text]
}

proc drc_database {name markers {top pga_ctrl}} {
    set text "<?xml version=\"1.0\" encoding=\"utf-8\"?>\n<report-database>\n"
    append text " <top-cell>$top</top-cell>\n <items>\n"
    for {set index 0} {$index < $markers} {incr index} {
        append text "  <item>\n   <category>'met1.2'</category>\n   <values>\n    <value>edge-pair: (0,0;1,0)/(0,1;1,1)</value>\n   </values>\n  </item>\n"
    }
    append text " </items>\n</report-database>\n"
    return [write_text [file join $::scratch $name] $text]
}

proc timing_log {name setup hold {extra ""}} {
    set text "OpenSTA 3.1.0\n${extra}Startpoint: rst_n (input port clocked by clk)\n"
    append text "           14.713   slack (MET)\n"
    if {$setup ne ""} {
        append text "sta: setup_slack $setup\n"
    }
    if {$hold ne ""} {
        append text "sta: hold_slack $hold\n"
    }
    return [write_text [file join $::scratch $name] $text]
}

case flow_clean_run {
    set figures [figures_of flow_figures.tcl [route_log route.log {5 11 0} {0 0}] \
        [drc_database drc.lyrdb 0] [timing_log slow.log 9.2578 0.4449] \
        [timing_log fast.log 9.8060 0.3073]]
    check_figure $figures setup_slack_slow_ns 9.2578 1e-9
    check_figure $figures hold_slack_slow_ns 0.4449 1e-9
    check_figure $figures slack_slow_ns 0.4449 1e-9
    check_figure $figures setup_slack_fast_ns 9.8060 1e-9
    check_figure $figures slack_fast_ns 0.3073 1e-9
    check_figure $figures violations 0 0
}

case flow_last_router_count {
    set figures [figures_of flow_figures.tcl [route_log late.log {0 3} {0 1}] \
        [drc_database two.lyrdb 2] [timing_log slow.log 1 1] [timing_log fast.log 1 1]]
    check_figure $figures route_violations 3 0
    check_figure $figures antenna_violations 1 0
    check_figure $figures drc_violations 2 0
    check_figure $figures violations 6 0
    set figures [figures_of flow_figures.tcl [route_log early.log {3 0} {1 0}] \
        [drc_database none.lyrdb 0] [timing_log slow.log 1 1] [timing_log fast.log 1 1]]
    check_figure $figures route_violations 0 0
    check_figure $figures antenna_violations 0 0
}

case flow_worst_slack_order {
    set route [route_log route.log 0 0]
    set database [drc_database drc.lyrdb 0]
    set figures [figures_of flow_figures.tcl $route $database \
        [timing_log slow.log -0.12 0.30] [timing_log fast.log 4.0 -0.05]]
    check_figure $figures slack_slow_ns -0.12 1e-9
    check_figure $figures slack_fast_ns -0.05 1e-9
    set figures [figures_of flow_figures.tcl $route $database \
        [timing_log slow.log 0.30 -0.12] [timing_log fast.log -0.05 4.0]]
    check_figure $figures slack_slow_ns -0.12 1e-9
    check_figure $figures hold_slack_slow_ns -0.12 1e-9
    check_figure $figures slack_fast_ns -0.05 1e-9
    check_figure $figures setup_slack_fast_ns -0.05 1e-9
}

case flow_garbled_reports {
    set route [route_log route.log 0 0]
    set database [drc_database drc.lyrdb 0]
    set slow [timing_log slow.log 9.2 0.4]
    set fast [timing_log fast.log 9.8 0.3]
    expect_failure {*did not complete*} flow_figures.tcl [route_log open.log 0 0 0] \
        $database $slow $fast
    expect_failure {*no router violation count*} flow_figures.tcl [route_log bare.log {} 0] \
        $database $slow $fast
    expect_failure {*no antenna violation count*} flow_figures.tcl [route_log noant.log 0 {}] \
        $database $slow $fast
    expect_failure {*not a count*} flow_figures.tcl [route_log word.log {many} 0] \
        $database $slow $fast
    expect_failure {*incomplete*} flow_figures.tcl $route \
        [write_text [file join $::scratch cut.lyrdb] "<report-database>\n <top-cell>pga_ctrl</top-cell>\n <items>\n"] \
        $slow $fast
    expect_failure {*incomplete*} flow_figures.tcl $route [drc_database other.lyrdb 0 gcd] $slow $fast
    expect_failure {*no single hold slack*} flow_figures.tcl $route $database \
        $slow [timing_log nohold.log 9.8 ""]
    expect_failure {*not a time*} flow_figures.tcl $route $database \
        [timing_log inf.log 1e30 0.4] $fast
    expect_failure {*not a time*} flow_figures.tcl $route $database \
        [timing_log word.log 9.2 none] $fast
    expect_failure {*Warning: There are 2 unconstrained endpoints.*} flow_figures.tcl $route \
        $database [timing_log warned.log 9.2 0.4 "Warning: There are 2 unconstrained endpoints.\n"] \
        $fast
}

case flow_missing_report {
    set route [route_log route.log 0 0]
    set database [drc_database drc.lyrdb 0]
    set slow [timing_log slow.log 9.2 0.4]
    expect_failure {*cannot read*} flow_figures.tcl $route $database $slow \
        [file join $::scratch absent.log]
    expect_failure {*usage*} flow_figures.tcl $route $database $slow
}
