# Figures of the sequencer's flow, read from the reports that ORFS and its
# final hook wrote. Every procedure raises an error rather than guess.

source [file join [file dirname [info script]] measure.tcl]

namespace eval flow_figures {
    variable corners {slow fast}
    variable number {-?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?}
}

# Worst slack of each corner and check in the hook's report, a dict
# CORNER {setup SLACK hold SLACK}. Each section is 'report_checks -format end'
# under a line '== corner NAME setup|hold', with one table for each path group.
proc flow_figures::corner_slacks {path} {
    variable corners
    variable number
    set slacks [dict create]
    set section ""
    set rows 0
    set line_number 0
    foreach line [split [measure::read_text $path report] "\n"] {
        incr line_number
        set line [string trim $line]
        if {[regexp {^== corner (\S+) (setup|hold)$} $line -> corner check]} {
            if {$section ne "" && $rows == 0} {
                error "$path: no endpoint under $section"
            }
            if {[dict exists $slacks $corner $check]} {
                error "$path line $line_number: $corner $check given twice"
            }
            set section "$corner $check"
            set rows 0
            continue
        }
        if {$line eq "" || [regexp {^-+$} $line] || [regexp {^(Required\s+Actual|Endpoint\s+Delay\s+Delay\s+Slack)$} $line]
            || [regexp {^(max_delay/setup|min_delay/hold) group \S.*$} $line]} {
            continue
        }
        if {$section eq ""} {
            error "$path line $line_number: '$line' comes before any corner"
        }
        if {![regexp "^\\S.* ($number) +($number) +($number) \\((MET|VIOLATED)\\)\$" $line -> required actual slack verdict]} {
            error "$path line $line_number: unread line '$line'"
        }
        if {($slack < 0) != ($verdict eq "VIOLATED")} {
            error "$path line $line_number: slack $slack marked $verdict"
        }
        lassign $section corner check
        if {![dict exists $slacks $corner $check] || $slack < [dict get $slacks $corner $check]} {
            dict set slacks $corner $check $slack
        }
        incr rows
    }
    if {$section ne "" && $rows == 0} {
        error "$path: no endpoint under $section"
    }
    foreach corner $corners {
        foreach check {setup hold} {
            if {![dict exists $slacks $corner $check]} {
                error "$path: no $check paths at corner $corner"
            }
        }
    }
    return $slacks
}

# Least slack of one check over the required corners.
proc flow_figures::worst {slacks check} {
    variable corners
    set worst ""
    foreach corner $corners {
        if {![dict exists $slacks $corner $check]} {
            error "no $check slack at corner $corner"
        }
        set slack [dict get $slacks $corner $check]
        if {$worst eq "" || $slack < $worst} {
            set worst $slack
        }
    }
    return $worst
}

# Figures of the flow's final report (report_metrics "finish"): the worst
# setup slack over all corners and the violation counts. Each line must be
# there exactly once.
proc flow_figures::finish_report {path} {
    variable number
    set patterns [dict create \
        worst_setup "^worst slack max ($number)\$" \
        setup_count {^setup violation count ([0-9]+)$} \
        hold_count {^hold violation count ([0-9]+)$} \
        slew_count {^max slew violation count ([0-9]+)$} \
        fanout_count {^max fanout violation count ([0-9]+)$} \
        capacitance_count {^max cap violation count ([0-9]+)$}]
    set found [dict create]
    foreach line [split [measure::read_text $path report] "\n"] {
        set line [string trim $line]
        dict for {name pattern} $patterns {
            if {[regexp $pattern $line -> value]} {
                if {[dict exists $found $name]} {
                    error "$path: '$line' appears twice"
                }
                dict set found $name $value
            }
        }
    }
    foreach name [dict keys $patterns] {
        if {![dict exists $found $name]} {
            error "$path: no line for $name"
        }
    }
    return $found
}

# Violations in the detailed router's report. Each is a line
# 'violation type: NAME' followed by its 'srcs:' and 'bbox =' lines. The
# router writes the report even when it is clean, and then it is empty.
proc flow_figures::route_violations {path} {
    set count 0
    set line_number 0
    foreach line [split [measure::read_text $path report] "\n"] {
        incr line_number
        if {[string trim $line] eq ""} continue
        if {[regexp {^\s*violation type: \S} $line]} {
            incr count
        } elseif {[regexp {^\s*(srcs:|bbox = \()} $line] && $count > 0} {
            continue
        } else {
            error "$path line $line_number: unread line '[string trim $line]'"
        }
    }
    return $count
}

# Early and late derates in the constraints that the final timing read, which
# must be at least 5 % either way.
proc flow_figures::check_derate {path} {
    variable number
    set early ""
    set late ""
    foreach line [split [measure::read_text $path report] "\n"] {
        if {[regexp "^set_timing_derate -early ($number)\$" [string trim $line] -> value]} {
            set early $value
        } elseif {[regexp "^set_timing_derate -late ($number)\$" [string trim $line] -> value]} {
            set late $value
        }
    }
    if {$early eq "" || $late eq ""} {
        error "$path sets no early and late derate on every delay"
    }
    if {$early > 0.95 || $late < 1.05} {
        error "$path derates by $early and $late, less than 5 %"
    }
    return [list $early $late]
}

# Final violation count that the router logged, which its report must match.
proc flow_figures::route_log_violations {path} {
    set count ""
    foreach line [split [measure::read_text $path report] "\n"] {
        regexp {Number of violations = ([0-9]+)\.$} [string trim $line] -> count
    }
    if {$count eq ""} {
        error "$path logs no violation count"
    }
    return $count
}

# Die and core area of the floorplan, in um2, from its log.
proc flow_figures::floorplan {path} {
    variable number
    set text [measure::read_text $path report]
    if {![regexp "Die BBox: +\\( +($number) +($number) +\\) +\\( +($number) +($number) +\\) um" $text -> x1 y1 x2 y2]} {
        error "$path gives no die box"
    }
    if {![regexp "Core area: +($number) um\\^2" $text -> core]} {
        error "$path gives no core area"
    }
    return [dict create die_area_um2 [format %.1f [expr {($x2 - $x1) * ($y2 - $y1)}]] core_area_um2 [format %.1f $core]]
}

# Placed cells other than fillers, from report_cell_usage in the final log.
# The rows must add up to the total.
proc flow_figures::cell_count {path} {
    variable number
    set inside 0
    set blocks 0
    set sum 0
    set fill 0
    set total ""
    foreach line [split [measure::read_text $path report] "\n"] {
        if {[regexp {^Cell type report:} $line]} {
            incr blocks
            set inside 1
            continue
        }
        if {!$inside} continue
        if {![regexp "^  (\\S.*\\S) +(\[0-9\]+) +($number)\$" $line -> kind count area]} {
            set inside 0
            continue
        }
        if {$kind eq "Total"} {
            set total $count
            set inside 0
        } else {
            incr sum $count
            if {$kind eq "Fill cell"} {
                set fill $count
            }
        }
    }
    if {$blocks != 1 || $total eq ""} {
        error "$path holds no single cell report with a total"
    }
    if {$sum != $total} {
        error "$path: cell rows add up to $sum, not the total $total"
    }
    return [expr {$total - $fill}]
}

# The three judged figures from a run's report, result and log folders, and
# the layout's size.
proc flow_figures::collect {reports results logs} {
    check_derate [file join $results 6_1_fill.sdc]
    set slacks [corner_slacks [file join $reports 6_corners.rpt]]
    set finish [finish_report [file join $reports 6_finish.rpt]]
    set setup [worst $slacks setup]

    # Both reports come from one session, so they must agree to their rounding.
    if {abs($setup - [dict get $finish worst_setup]) > 0.011} {
        error "worst setup slack $setup at the corners but [dict get $finish worst_setup] in the final report"
    }

    set violations [route_violations [file join $reports 5_route_drc.rpt]]
    set logged [route_log_violations [file join $logs 5_2_route.log]]
    if {$violations != $logged} {
        error "the router's report lists $violations violations but its log counts $logged"
    }
    foreach name {setup_count hold_count slew_count fanout_count capacitance_count} {
        incr violations [dict get $finish $name]
    }

    set figures [dict create setup_slack_ns $setup hold_slack_ns [worst $slacks hold] violations $violations]
    set figures [dict merge $figures [floorplan [file join $logs 2_1_floorplan.log]]]
    dict set figures cells [cell_count [file join $logs 6_report.log]]
    return $figures
}
