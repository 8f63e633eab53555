# Tests of the handover lag on synthetic tables with known answers.

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts handover.tcl]
set cases [file join $root tests cases handover]
source [file join $cases tables.tcl]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] dhomax-handover-[pid]]
file mkdir $scratch

proc lag_of {name} {
    handover::lag [measure::read_table [file join $::cases $name]]
}

# a run folder with one table a rate: {rate lag offset} for each
proc run_folder {name tables} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    foreach entry $tables {
        lassign $entry rate lag offset
        handover_case::write [file join $folder handover_[handover::label $rate].dat] 1 $rate $offset $lag
    }
    return $folder
}

proc report_lines {folder} {
    set path [file join $::scratch report.txt]
    set channel [open $path w]
    set post::output $channel
    set code [catch {handover::report $folder} result]
    set post::output stdout
    close $channel
    if {$code} {
        return -code error $result
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    return $lines
}

set good {{0.02 0.4 0.25} {0.2 1.1 -0.1} {2 3.0 0.2} {20 9.0 0.05}}

# ---- one table

test handover-1 {input 1 rising through input 2: known lag, offset and rate} -body {
    set result [lag_of rising.dat]
    list [near [dict get $result lag_mv] 2.0 0.01] [near [dict get $result offset_mv] 0.3 0.001] \
        [near [dict get $result rate_mv_per_us] 2.0 0.01]
} -result {1 1 1}

test handover-2 {input 1 falling through input 2, another lag and a negative offset} -body {
    set result [lag_of falling.dat]
    list [near [dict get $result lag_mv] 3.5 0.01] [near [dict get $result offset_mv] -0.2 0.001] \
        [near [dict get $result rate_mv_per_us] 0.5 0.01]
} -result {1 1 1}

test handover-3 {a ramp that ends before the output catches up fails} -body {
    lag_of short.dat
} -returnCodes error -match glob -result {error is 2.100 mV at the end of the ramp*}

test handover-4 {inputs that never cross fail} -body {
    lag_of uncrossed.dat
} -returnCodes error -result {input 1 is still the lowest at the end of the ramp}

test handover-5 {a garbled table fails} -body {
    lag_of garbled.dat
} -returnCodes error -match glob -result {*'8.94000O000000e-01' is not a number}

test handover-6 {a missing column fails} -body {
    lag_of no_in2.dat
} -returnCodes error -match glob -result {no column v(in2)*}

test handover-7 {a missing table fails} -body {
    lag_of nothing.dat
} -returnCodes error -match glob -result {no table*}

# ---- a whole run

test handover-8 {one figure a rate, named without the dot} -body {
    set lines [report_lines [run_folder good $good]]
    set checks {}
    foreach line $lines entry $good {
        lassign $line name equals value
        lassign $entry rate lag
        lappend checks $name [near $value $lag 0.01]
    }
    set checks
} -result {lag_0p02_mv 1 lag_0p2_mv 1 lag_2_mv 1 lag_20_mv 1}

test handover-9 {a missing table fails the run} -body {
    report_lines [run_folder three [lrange $good 0 2]]
} -returnCodes error -match glob -result {handover_20.dat: no table*}

test handover-10 {a garbled table fails the run} -body {
    set folder [run_folder garbled $good]
    file copy -force [file join $cases garbled.dat] [file join $folder handover_0p2.dat]
    report_lines $folder
} -returnCodes error -match glob -result {handover_0p2.dat: *is not a number}

test handover-11 {a table at the wrong rate fails the run} -body {
    set folder [run_folder swapped $good]
    handover_case::write [file join $folder handover_0p2.dat] 1 2 -0.1 1.1
    report_lines $folder
} -returnCodes error -result {handover_0p2.dat ramps at 2 mV/us, not 0.2}

test handover-12 {the script exits non-zero on a missing column, zero on a good run} -body {
    set script [file join $root scripts handover.tcl]
    set folder [run_folder column $good]
    file copy -force [file join $cases no_in2.dat] [file join $folder handover_2.dat]
    set refused [catch {exec tclsh $script $folder 2>@1} message]
    set lines [split [exec tclsh $script [run_folder good $good]] "\n"]
    list $refused [string match "*handover_2.dat: no column v(in2)*" $message] [llength $lines]
} -result {1 1 4}

file delete -force $scratch
cleanupTests
