# Tests of the comparator start-up figures, on synthetic clock, output and decision traces.

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]
source [file join $root scripts post.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] dhomax-startup-[pid]]
file mkdir $scratch
set env(SIGNOFF_VDDL) 1.2

# A 1 MHz clock, rising at 1 us and falling half a period later, OUT stepping
# through the given levels every 5 us, and a latch whose decision follows
# OUT > VREFL 20 ns after each falling edge. 'invert' flips the decisions from
# 'from' on; 'drop' cuts the trace short.
proc write_trace {path levels {invert 0} {from 0.0} {drop 0}} {
    set channel [open $path w]
    puts $channel "time v(out) v(vrefl) v(clk) v(cmp_out)"
    set stop [expr {5e-6 * [llength $levels] - $drop}]
    set decision 0
    set last_fall -1
    for {set i 0} {1} {incr i} {
        set t [expr {$i * 10e-9}]
        if {$t > $stop + 1e-12} break
        set level [lindex $levels [expr {min([llength $levels] - 1, int($t / 5e-6))}]]
        set phase [expr {fmod($t, 1e-6)}]
        set clock [expr {$t < 1e-6 ? 0.0 : ($phase < 0.5e-6 ? 1.2 : 0.0)}]
        if {$t >= 1.5e-6 && $phase >= 0.52e-6 && $phase < 0.53e-6} {
            set decision [expr {$level > 0.9 ? 1.2 : 0.0}]
            if {$invert && $t >= $from} {
                set decision [expr {1.2 - $decision}]
            }
        }
        puts $channel [format "%.12e %.6f %.6f %.6f %.6f" $t $level 0.9 $clock $decision]
    }
    close $channel
}

proc capture {script} {
    set path [file join $::scratch capture.txt]
    set channel [open $path w]
    set post::output $channel
    set code [catch {uplevel 1 $script} result]
    set post::output stdout
    close $channel
    if {$code} {
        return -code error $result
    }
    set figures {}
    set channel [open $path r]
    foreach line [split [string trim [read $channel]] "\n"] {
        dict set figures [lindex $line 0] [lindex $line 2]
    }
    close $channel
    return $figures
}

proc folder {name} {
    set path [file join $::scratch $name]
    file mkdir $path
    return $path
}

test startup-correct {every decision right, far and near VREFL} -body {
    set path [folder correct]
    write_trace [file join $path startup.dat] {0.3 1.5 0.85 0.95}
    set figures [capture {post::startup $path}]
    list [dict get $figures decisions] [dict get $figures wrong_decisions]
} -result {19 0}

test startup-inverted {a comparator with its output inverted is wrong every time} -body {
    set path [folder inverted]
    write_trace [file join $path startup.dat] {0.3 1.5 0.85 0.95} 1 0.0
    dict get [capture {post::startup $path}] wrong_decisions
} -result 19

test startup-late {wrong only from 10 us on, while OUT is 50 mV either side} -body {
    set path [folder late]
    write_trace [file join $path startup.dat] {0.3 1.5 0.85 0.95} 1 10e-6
    dict get [capture {post::startup $path}] wrong_decisions
} -result 10

test startup-close {decisions within 5 mV of VREFL are not judged} -body {
    set path [folder close]
    write_trace [file join $path startup.dat] {0.3 1.5 0.898 0.95 0.3}
    dict get [capture {post::startup $path}] decisions
} -result 19

test startup-short {too few decisions to judge fails} -body {
    set path [folder short]
    write_trace [file join $path startup.dat] {0.3 1.5 0.85 0.95} 0 0.0 4e-6
    post::startup $path
} -returnCodes error -match glob -result {only * comparator decisions to judge*}

test startup-missing {a run with no output file fails} -body {
    post::startup [folder missing]
} -returnCodes error -match glob -result *

test startup-garbled {a garbled output file fails} -body {
    set path [folder garbled]
    set channel [open [file join $path startup.dat] w]
    puts $channel "time v(out) v(vrefl) v(clk) v(cmp_out)"
    puts $channel "0 0.3 0.9 nonsense 0"
    close $channel
    post::startup $path
} -returnCodes error -match glob -result *

file delete -force $scratch
cleanupTests
