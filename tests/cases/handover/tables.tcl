#!/usr/bin/env tclsh
# Synthetic handover tables with a known lag: tclsh tests/cases/handover/tables.tcl
#
# Writes rising.dat, falling.dat, short.dat and uncrossed.dat beside itself.
# The tests also call handover_case::write for the tables of a whole run.

namespace eval handover_case {}

# Input 1 ramps at rate (mV/us) through input 2, held at 0.9 V, between holds
# of 2 us. OUT sits offset (mV) above the lowest input, except that after the
# crossing it stays with the old winner for lag/rate, then reaches the new one
# in half that time. The ramp runs on for 'after' times lag/rate past the
# crossing (negative: it stops short of it).
proc handover_case::write {path rising rate offset lag {after 5}} {
    set tau [expr {$lag / $rate * 1e-6}]
    set step [expr {$tau / 20}]
    set start 2e-6
    set crossing [expr {$start + 60 * $step}]
    set end [expr {$crossing + $after * $tau}]
    set slope [expr {($rising ? 1 : -1) * $rate * 1e3}]

    set times {}
    for {set k 0} {$k <= 8} {incr k} {
        lappend times [expr {$k * 0.25e-6}]
    }
    set count [expr {round(($end - $start) / $step)}]
    for {set k 1} {$k <= $count} {incr k} {
        lappend times [expr {$start + $k * $step}]
    }
    set end [lindex $times end]
    for {set k 1} {$k <= 8} {incr k} {
        lappend times [expr {$end + $k * 0.25e-6}]
    }

    set channel [open $path w]
    puts $channel [join {time v(out) v(in1) v(in2) v(in3) v(in4) v(src1) v(src2) v(src3) v(src4)} "  "]
    foreach t $times {
        set ramp_t [expr {min(max($t, $start), $end)}]
        set in1 [expr {0.9 + $slope * ($ramp_t - $crossing)}]
        set lowest [expr {min($in1, 0.9)}]
        set peak_t [expr {$crossing + $tau}]
        if {$t <= $crossing} {
            set error $offset
        } elseif {$t <= $peak_t} {
            set error [expr {abs($in1 - 0.9) * 1e3 + $offset}]
        } else {
            set peak_in1 [expr {0.9 + $slope * (min($peak_t, $end) - $crossing)}]
            set peak_error [expr {abs($peak_in1 - 0.9) * 1e3 + $offset}]
            set share [expr {min(1.0, ($t - $peak_t) / ($tau / 2))}]
            set error [expr {$peak_error + ($offset - $peak_error) * $share}]
        }
        set out [expr {$lowest + $error * 1e-3}]
        set row {}
        foreach value [list $t $out $in1 0.9 1.5 1.5 $in1 0.9 1.5 1.5] {
            lappend row [format %.12e $value]
        }
        puts $channel [join $row "  "]
    }
    close $channel
}

if {[info script] eq $::argv0} {
    set here [file dirname [info script]]
    handover_case::write [file join $here rising.dat] 1 2.0 0.3 2.0
    handover_case::write [file join $here falling.dat] 0 0.5 -0.2 3.5
    handover_case::write [file join $here short.dat] 1 2.0 0.3 2.0 0.9
    handover_case::write [file join $here uncrossed.dat] 1 2.0 0.3 2.0 -1
}
