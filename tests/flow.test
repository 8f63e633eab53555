# Tests of the flow's figures, on report excerpts with known answers.

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts flow_figures.tcl]
set cases [file join $root tests cases flow]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] dhomax-flow-tests-[pid]]

# a run's report, result and log folders, from the cases under the flow's names
proc make_run {corners finish route sdc {route_log route_log.txt}} {
    file delete -force $::scratch
    foreach folder {reports results logs} {
        file mkdir [file join $::scratch $folder]
    }
    foreach {case name} [list $corners reports/6_corners.rpt $finish reports/6_finish.rpt \
            $route reports/5_route_drc.rpt $sdc results/6_1_fill.sdc $route_log logs/5_2_route.log \
            floorplan_log.txt logs/2_1_floorplan.log report_log.txt logs/6_report.log] {
        if {$case ne ""} {
            file copy [file join $::cases $case] [file join $::scratch $name]
        }
    }
    return [list [file join $::scratch reports] [file join $::scratch results] [file join $::scratch logs]]
}

# ---- slack at each corner

test corners-1 {worst of the path groups at each corner} -body {
    flow_figures::corner_slacks [file join $cases corners.rpt]
} -result {slow {setup 5.10 hold 0.40} fast {setup 7.20 hold 0.12}}

test corners-2 {worst of both corners, setup at slow and hold at fast} -body {
    set slacks [flow_figures::corner_slacks [file join $cases corners.rpt]]
    list [flow_figures::worst $slacks setup] [flow_figures::worst $slacks hold]
} -result {5.10 0.12}

test corners-3 {the same values in the other order: groups, corners and worst corner exchanged} -body {
    set slacks [flow_figures::corner_slacks [file join $cases corners_reversed.rpt]]
    list [dict get $slacks fast setup] [dict get $slacks slow hold] \
        [flow_figures::worst $slacks setup] [flow_figures::worst $slacks hold]
} -result {5.10 0.12 5.10 0.12}

test corners-4 {a violated hold keeps its sign} -body {
    set slacks [flow_figures::corner_slacks [file join $cases corners_violated.rpt]]
    flow_figures::worst $slacks hold
} -result {-0.35}

test corners-5 {a garbled slack fails} -body {
    flow_figures::corner_slacks [file join $cases corners_garbled.rpt]
} -returnCodes error -match glob -result {*unread line 'trim1\[4\] (output)*17.4x (MET)'}

test corners-6 {a negative slack marked met fails} -body {
    flow_figures::corner_slacks [file join $cases corners_sign.rpt]
} -returnCodes error -match glob -result {*slack -0.40 marked MET}

test corners-7 {a missing corner fails} -body {
    flow_figures::corner_slacks [file join $cases corners_no_fast_hold.rpt]
} -returnCodes error -match glob -result {*no hold paths at corner fast}

test corners-8 {a section without paths fails} -body {
    flow_figures::corner_slacks [file join $cases corners_no_paths.rpt]
} -returnCodes error -match glob -result {*unread line 'No paths found.'}

test corners-9 {a missing report fails} -body {
    flow_figures::corner_slacks [file join $cases nothing.rpt]
} -returnCodes error -match glob -result {no report *nothing.rpt}

# ---- final report

test finish-1 {worst setup slack and violation counts} -body {
    flow_figures::finish_report [file join $cases finish.rpt]
} -result {worst_setup 5.10 slew_count 0 fanout_count 1 capacitance_count 0 setup_count 0 hold_count 2}

test finish-2 {a missing count fails} -body {
    flow_figures::finish_report [file join $cases finish_no_hold.rpt]
} -returnCodes error -match glob -result {*no line for hold_count}

test finish-3 {a garbled slack fails} -body {
    flow_figures::finish_report [file join $cases finish_garbled.rpt]
} -returnCodes error -match glob -result {*no line for worst_setup}

# ---- routing

test route-1 {a clean route is an empty report} -body {
    flow_figures::route_violations [file join $cases route_clean.rpt]
} -result 0

test route-2 {violations are counted} -body {
    flow_figures::route_violations [file join $cases route_two.rpt]
} -result 2

test route-3 {an unread line fails} -body {
    flow_figures::route_violations [file join $cases route_garbled.rpt]
} -returnCodes error -match glob -result {*line 4: unread line*}

test route-4 {a missing report fails} -body {
    flow_figures::route_violations [file join $cases nothing.rpt]
} -returnCodes error -match glob -result {no report*}

# ---- derate

test derate-1 {5 % either way} -body {
    flow_figures::check_derate [file join $cases fill.sdc]
} -result {0.9500 1.0500}

test derate-2 {a smaller late derate fails} -body {
    flow_figures::check_derate [file join $cases fill_weak.sdc]
} -returnCodes error -match glob -result {*less than 5 %}

test derate-3 {constraints without a derate fail} -body {
    flow_figures::check_derate [file join $cases fill_none.sdc]
} -returnCodes error -match glob -result {*sets no early and late derate*}

# ---- router's log

test route-log-1 {the last count is the router's own} -body {
    flow_figures::route_log_violations [file join $cases route_log.txt]
} -result 2

test route-log-2 {a log without a count fails} -body {
    flow_figures::route_log_violations [file join $cases floorplan_log.txt]
} -returnCodes error -match glob -result {*logs no violation count}

# ---- size

test size-1 {die and core area} -body {
    flow_figures::floorplan [file join $cases floorplan_log.txt]
} -result {die_area_um2 25801.5 core_area_um2 15338.0}

test size-2 {a log without the core area fails} -body {
    flow_figures::floorplan [file join $cases floorplan_no_core_log.txt]
} -returnCodes error -match glob -result {*gives no core area}

test size-3 {cells without fillers} -body {
    flow_figures::cell_count [file join $cases report_log.txt]
} -result 497

test size-4 {a garbled cell count fails} -body {
    flow_figures::cell_count [file join $cases report_garbled_log.txt]
} -returnCodes error -match glob -result {*no single cell report with a total}

# ---- whole run

test collect-1 {figures of a run} -body {
    flow_figures::collect {*}[make_run corners.rpt finish.rpt route_two.rpt fill.sdc]
} -result {setup_slack_ns 5.10 hold_slack_ns 0.12 violations 5 die_area_um2 25801.5 core_area_um2 15338.0 cells 497}

test collect-2 {a final report that disagrees with the corners fails} -body {
    flow_figures::collect {*}[make_run corners.rpt finish_disagrees.rpt route_two.rpt fill.sdc]
} -returnCodes error -match glob -result {worst setup slack 5.10 at the corners but 4.80*}

test collect-3 {a router's report that disagrees with its log fails} -body {
    flow_figures::collect {*}[make_run corners.rpt finish.rpt route_clean.rpt fill.sdc]
} -returnCodes error -match glob -result {*lists 0 violations but its log counts 2}

test collect-4 {a run without the router's report fails} -body {
    flow_figures::collect {*}[make_run corners.rpt finish.rpt "" fill.sdc]
} -returnCodes error -match glob -result {no report *5_route_drc.rpt}

test collect-5 {a run without the corners' report fails} -body {
    flow_figures::collect {*}[make_run "" finish.rpt route_two.rpt fill.sdc]
} -returnCodes error -match glob -result {no report *6_corners.rpt}

test collect-6 {a clean route leaves the timing violations} -body {
    dict get [flow_figures::collect {*}[make_run corners.rpt finish.rpt route_clean.rpt fill.sdc route_clean_log.txt]] violations
} -result 3

file delete -force $scratch
cleanupTests
