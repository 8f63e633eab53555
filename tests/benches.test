# Tests of the typed-out bench sources: each generated file is what its script types now.

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] dhomax-benches-[pid]]
file mkdir $scratch

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# corners of one clock's PWL source, as a list of time and value words
proc clock_corners {text {cell bench_clock}} {
    set start [string first ".subckt $cell " $text]
    set end [string first ".ends" $text $start]
    if {$start < 0 || $end < 0
        || ![regexp {pwl\(([^)]*)\)} [string map {"\n+" " "} [string range $text $start $end]] -> body]} {
        error "no pwl source in $cell"
    }
    return [regexp -all -inline {\S+} $body]
}

# corner times in seconds for a period, from the expressions in braces
proc corner_times {corners period} {
    set times {}
    foreach {time value} $corners {
        lappend times [expr [string map [list period $period u e-6 n e-9 "\{" "" "\}" ""] $time]]
    }
    return $times
}

test clock-1 {clock.spice is what clock.tcl types} -body {
    set typed [exec tclsh [file join $root benches include clock.tcl]]
    expr {"$typed\n" eq [slurp [file join $root benches include clock.spice]]}
} -result 1

test clock-2 {every period lists its four corners, 2 ns edges, high from k us to k.5 us} -body {
    set corners [clock_corners [slurp [file join $root benches include clock.spice]]]
    set problems {}
    foreach k {1 2 47 54 290 400} {
        set at [lsearch -exact $corners ${k}u]
        set want [list ${k}u 0 [expr {$k + 0.002}]u {{high}} [expr {$k + 0.5}]u {{high}} [expr {$k + 0.502}]u 0]
        if {$at < 0 || [lrange $corners $at [expr {$at + 7}]] ne $want} {
            lappend problems $k
        }
    }
    list [llength $corners] $problems
} -result {3202 {}}

test clock-3 {the corners rise strictly in time} -body {
    set corners [clock_corners [slurp [file join $root benches include clock.spice]]]
    set last -1.0
    set bad 0
    foreach {time value} $corners {
        set seconds [expr {[string map {u e-6} $time] + 0.0}]
        if {$seconds <= $last} {incr bad}
        set last $seconds
    }
    set bad
} -result 0

test clock-4 {the periodic clock at 1 us has the corners of the 1 MHz clock} -body {
    set text [slurp [file join $root benches include clock.spice]]
    set fixed [corner_times [clock_corners $text] 1e-6]
    set periodic [corner_times [clock_corners $text bench_clock_period] 1e-6]
    set worst 0.0
    foreach a $fixed b $periodic {
        set worst [expr {max($worst, abs($a - $b))}]
    }
    list [llength $fixed] [llength $periodic] [expr {$worst < 1e-15}]
} -result {1601 1601 1}

test clock-5 {at a period of 1 s only the first rise falls inside a millisecond} -body {
    set times [corner_times [clock_corners [slurp [file join $root benches include clock.spice]] bench_clock_period] 1.0]
    set inside {}
    foreach time $times {
        if {$time < 1e-3} {lappend inside [format %.4g $time]}
    }
    set inside
} -result {0 1e-06 1.002e-06}

test static-1 {static.sp is what static.tcl types} -body {
    file mkdir [file join $scratch static]
    file copy -force [file join $root benches static.tcl] [file join $scratch static static.tcl]
    exec tclsh [file join $scratch static static.tcl]
    expr {[slurp [file join $scratch static static.sp]] eq [slurp [file join $root benches static.sp]]}
} -result 1

file delete -force $scratch
cleanupTests
