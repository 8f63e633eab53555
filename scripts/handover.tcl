#!/usr/bin/env tclsh
# Handover lag against crossing rate: tclsh scripts/handover.tcl [RUN_FOLDER]

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] post.tcl]

namespace eval handover {
    # crossing rates of the bench's ramps, in mV/us
    variable rates {0.02 0.2 2 20}
}

# 0.02 becomes 0p02, as in the table and figure names
proc handover::label {rate} {
    return [string map {. p} $rate]
}

# Index of the lowest of the columns at sample i; a tie keeps the first.
proc handover::lowest_index {columns i} {
    set lowest 0
    for {set k 1} {$k < [llength $columns]} {incr k} {
        if {[lindex $columns $k $i] < [lindex $columns $lowest $i]} {
            set lowest $k
        }
    }
    return $lowest
}

# One ramp of one source between two holds. Returns the lag (the largest of
# OUT minus the lowest pin after the lowest input changes, less the settled
# error on the first hold) in mV, that settled error, and the ramp's rate in
# mV/us. The output must have caught up with the new winner, to within
# tolerance mV of its settled error on the last hold, by the end of the ramp.
proc handover::lag {table {tolerance 0.05}} {
    set times [measure::column $table time]
    set out [measure::column $table v(out)]
    set pins [post::inputs $table in]
    set sources [post::inputs $table src]

    # holds and ramp
    set holds [measure::plateaus $times $sources 1e-6]
    if {[llength $holds] != 2} {
        error "found [llength $holds] holds of the sources, not one before and one after the ramp"
    }
    set ramp_start [lindex $holds 0 1]
    set ramp_end [lindex $holds 1 0]
    set moving {}
    foreach source $sources k {1 2 3 4} {
        set change [expr {[measure::value_at $times $source $ramp_end] - [measure::value_at $times $source $ramp_start]}]
        if {abs($change) > 1e-9} {
            lappend moving $k
            set rate [expr {abs($change) / ($ramp_end - $ramp_start) * 1e-3}]
        }
    }
    if {[llength $moving] != 1} {
        error "[llength $moving] sources move between the holds, not one"
    }

    # static offset on the first hold
    set offset [post::settled_error $table $ramp_start 1e-6 50e-6]

    # first sample with another lowest input
    set first [measure::index_before $times $ramp_start]
    set last [measure::index_before $times $ramp_end]
    set winner [lowest_index $pins $first]
    set crossing {}
    for {set i $first} {$i <= $last} {incr i} {
        if {[lowest_index $pins $i] != $winner} {
            set crossing $i
            break
        }
    }
    if {$crossing eq {} || [lowest_index $pins $last] == $winner} {
        error "input [expr {$winner + 1}] is still the lowest at the end of the ramp"
    }

    set peak -1e99
    for {set i $crossing} {$i < [llength $times]} {incr i} {
        set lowest [lindex $pins [lowest_index $pins $i] $i]
        set peak [expr {max($peak, ([lindex $out $i] - $lowest) * 1e3)}]
    }

    # caught up before the ramp ended
    set final [post::settled_error $table [lindex $times end] 1e-6 50e-6]
    set at_end [expr {([measure::value_at $times $out $ramp_end] - [measure::lowest_at $times $pins $ramp_end]) * 1e3}]
    if {abs($at_end - $final) > $tolerance} {
        error [format "error is %.3f mV at the end of the ramp and %.3f mV settled, so the ramp ended before the handover" \
            $at_end $final]
    }

    return [dict create lag_mv [expr {$peak - $offset}] offset_mv $offset rate_mv_per_us $rate]
}

# Figures of one run: a table a rate, each ramping within 2 % of its rate.
proc handover::report {folder} {
    variable rates
    foreach rate $rates {
        set name handover_[label $rate].dat
        if {[catch {
            set result [lag [measure::read_table [file join $folder $name]]]
        } message]} {
            error "$name: $message"
        }
        set measured [dict get $result rate_mv_per_us]
        if {abs($measured / $rate - 1.0) > 0.02} {
            error [format "%s ramps at %.4g mV/us, not %s" $name $measured $rate]
        }
        post::figure lag_[label $rate]_mv [dict get $result lag_mv]
    }
}

if {[info script] eq $::argv0} {
    lassign $argv folder
    if {$folder eq {} && [info exists ::env(SIGNOFF_DIR)]} {
        set folder $::env(SIGNOFF_DIR)
    }
    if {$folder eq {}} {
        puts stderr "usage: handover.tcl RUN_FOLDER"
        exit 2
    }
    if {[catch {handover::report $folder} message]} {
        puts stderr "handover.tcl: $message"
        exit 1
    }
}
