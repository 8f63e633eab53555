# Tests of the benches' measurements, on tables with known answers.

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]
source [file join $root scripts post.tcl]
set cases [file join $root tests cases]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# a scratch folder for tables written by the tests
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] dhomax-tests-[pid]]
file mkdir $scratch

proc write_table {path names rows} {
    set channel [open $path w]
    puts $channel [join $names "  "]
    foreach row $rows {
        set words {}
        foreach value $row {
            lappend words [format %.12e $value]
        }
        puts $channel [join $words "  "]
    }
    close $channel
}

# figures printed by a post procedure, as a list of values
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
    set values {}
    foreach line [split [string trim [read [set channel [open $path r]]]] "\n"] {
        lappend values [lindex $line 2]
    }
    close $channel
    return $values
}

# ---- reading

test read-1 {columns by name} -body {
    set table [measure::read_table [file join $cases ramp.dat]]
    list [measure::column $table v(a)] [llength [measure::column $table time]]
} -result {{0.000000000000e+00 1.000000000000e+00 3.000000000000e+00 1.000000000000e+00 -1.000000000000e+00} 5}

test read-2 {a garbled number fails} -body {
    measure::read_table [file join $cases garbled.dat]
} -returnCodes error -match glob -result {*is not a number}

test read-3 {a short row fails} -body {
    measure::read_table [file join $cases ragged.dat]
} -returnCodes error -match glob -result {*1 values under 2 names}

test read-4 {a missing file fails} -body {
    measure::read_table [file join $cases nothing.dat]
} -returnCodes error -match glob -result {no table*}

test read-5 {a missing column fails} -body {
    measure::column [measure::read_table [file join $cases ramp.dat]] v(c)
} -returnCodes error -match glob -result {no column v(c)*}

test read-6 {complex columns get an imaginary twin} -body {
    lsort [dict keys [measure::read_table [file join $cases complex.dat]]]
} -result {frequency v(x) v(x).imag}

test read-7 {nan and inf are not numbers} -body {
    set path [file join $scratch nan.dat]
    set results {}
    foreach word {nan -inf NaN Inf} {
        set channel [open $path w]
        puts $channel "time  v(a)"
        puts $channel "0  1.0"
        puts $channel "1e-6  $word"
        close $channel
        lappend results [catch {measure::read_table $path} message] [string match "*'$word' is not a number" $message]
    }
    set results
} -result {1 1 1 1 1 1 1 1}

# ---- waveforms

set ramp [measure::read_table [file join $cases ramp.dat]]
set times [measure::column $ramp time]
set a [measure::column $ramp v(a)]
set b [measure::column $ramp v(b)]

test value-1 {interpolation inside a segment} -body {
    list [near [measure::value_at $times $a 2e-6] 2.0 1e-12] [near [measure::value_at $times $a 5e-6] 0.0 1e-12]
} -result {1 1}

test value-2 {a time outside the data fails} -body {
    measure::value_at $times $a 7e-6
} -returnCodes error -match glob -result {time 7e-6 outside*}

test crossing-1 {rising and falling edges differ} -body {
    list [near [measure::crossing $times $a 2.0 rise] 2e-6 1e-15] [near [measure::crossing $times $a 2.0 fall] 3.5e-6 1e-15]
} -result {1 1}

test crossing-2 {no crossing fails} -body {
    measure::crossing $times $a 5.0 rise
} -returnCodes error -match glob -result {no rise through 5.0*}

test crossing-3 {crossings in a window} -body {
    measure::crossings $times $a 0.5 fall 0 1e-5
} -result {4.5e-6}

test average-1 {mean of the whole triangle} -body {
    near [measure::average $times $a 0 6e-6] [expr {6.5 / 6}] 1e-12
} -result 1

test average-2 {mean of the rising part} -body {
    near [measure::average $times $a 1e-6 3e-6] 2.0 1e-12
} -result 1

test plateaus-1 {two flat stretches of b} -body {
    measure::plateaus $times [list $b] 0.5e-6
} -result {{0.000000000000e+00 1.000000000000e-06} {3.000000000000e-06 6.000000000000e-06}}

test plateaus-2 {a short stretch is dropped} -body {
    llength [measure::plateaus $times [list $b] 2e-6]
} -result 1

test lowest-1 {lowest of two columns, both orders} -body {
    list [measure::lowest_at $times [list $a $b] 2e-6] [measure::lowest_at $times [list $b $a] 2e-6] \
        [measure::lowest_at $times [list $a $b] 0.5e-6]
} -result {1.5 1.5 0.5}

test bit-1 {logic levels, and a level in between fails} -body {
    list [measure::bit_at $times $b 0 1.2] [measure::bit_at $times $a 0 1.2] [catch {measure::bit_at $times $a 1.5e-6 3.0}]
} -result {1 0 1}

test settle-1 {exponential settling to 2 mV} -body {
    set t {}
    set v {}
    for {set i 0} {$i <= 3000} {incr i} {
        lappend t [expr {$i * 1e-9}]
        lappend v [expr {$i < 100 ? 0.0 : 1.0 - exp(-($i - 100) * 1e-9 / 100e-9)}]
    }
    # 100 ns time constant: ln(500) time constants after the step at 100 ns
    near [measure::settle_time $t $v 100e-9 1.0 2e-3] [expr {100e-9 * log(500)}] 1.5e-9
} -result 1

test settle-2 {a ringing that never settles fails} -body {
    set t {}
    set v {}
    for {set i 0} {$i <= 1000} {incr i} {
        lappend t [expr {$i * 1e-9}]
        lappend v [expr {0.01 * sin($i * 0.1)}]
    }
    measure::settle_time $t $v 0 0 2e-3
} -returnCodes error -match glob -result {never within*}

# ---- AC

test db-1 {magnitude in dB on a log grid} -body {
    set table [measure::read_table [file join $cases complex.dat]]
    list [measure::db_at $table v(x) 1e3] [measure::db_at $table v(x) 1e4] [measure::db_at $table v(x) 1e5]
} -result {0.0 -20.0 -40.0}

# two-pole loop: 100 / ((1 + jf/p1)(1 + jf/p2))
proc analytic_margin {} {
    set p1 [expr {1.0 / (2 * acos(-1) * 100e3 * 10e-12)}]
    set p2 [expr {1.0 / (2 * acos(-1) * 1e3 * 7.9577e-12)}]
    set low 1e5
    set high 1e9
    for {set i 0} {$i < 200} {incr i} {
        set f [expr {sqrt($low * $high)}]
        set magnitude [expr {100.0 / sqrt((1 + ($f / $p1) ** 2) * (1 + ($f / $p2) ** 2))}]
        if {$magnitude > 1} {set low $f} else {set high $f}
    }
    set degrees [expr {180.0 / acos(-1)}]
    list $f [expr {180.0 - atan($f / $p1) * $degrees - atan($f / $p2) * $degrees}]
}

test tian-1 {phase margin of a two-pole loop from ngspice} -body {
    set folder [file join $scratch tian]
    file mkdir $folder
    file copy -force [file join $cases tian_two_pole.sp] $folder
    exec sh -c "cd $folder && ngspice -b tian_two_pole.sp > tian.log 2>&1"
    set loop [measure::tian_loop_gain \
        [measure::read_table [file join $folder tian_voltage.dat]] \
        [measure::read_table [file join $folder tian_current.dat]] v(x) v(y) i(vtian)]
    lassign [measure::phase_margin $loop] unity margin
    lassign [analytic_margin] expected_unity expected_margin
    list [near $margin $expected_margin 0.5] [near [expr {$unity / $expected_unity}] 1.0 0.01] \
        [expr {$margin > 45 && $margin < 60}]
} -result {1 1 1}

test margin-1 {a loop gain below one at the start fails} -body {
    measure::phase_margin [list [list 1e3 {0.5 0.0}] [list 1e4 {0.1 0.0}]]
} -returnCodes error -match glob -result {loop gain is below one*}

test margin-2 {the first fall through one counts} -body {
    set loop [list [list 1e3 {10.0 0.0}] [list 1e4 {0.0 -1.0}] [list 1e5 {-0.1 0.0}]]
    lassign [measure::phase_margin $loop] unity margin
    list [near $unity 1e4 1] [near $margin 90.0 1e-9]
} -result {1 1}

# ---- post scripts

test post-step-1 {settling of both steps, the same for every winner} -body {
    file mkdir [file join $scratch step]
    foreach winner {1 2 3 4} {
        set rows {}
        # 1 ns samples for 1 us after each edge, 50 ns elsewhere
        for {set i 0} {$i <= 30000} {incr i} {
            if {$i % 50 != 0 && !($i > 10000 && $i < 11000) && !($i > 20000 && $i < 21000)} continue
            set t [expr {$i * 1e-9}]
            if {$t < 10e-6} {
                set source 0.8
                set out 0.801
            } elseif {$t < 20e-6} {
                set source [expr {$t < 10.002e-6 ? 0.8 - 0.5 * ($t - 10e-6) / 2e-9 : 0.3}]
                # 100 ns time constant down
                set out [expr {0.301 + 0.5 * exp(-($t - 10e-6) / 100e-9)}]
            } else {
                set source [expr {$t < 20.002e-6 ? 0.3 + 0.5 * ($t - 20e-6) / 2e-9 : 0.8}]
                # 50 ns time constant up
                set out [expr {0.801 - 0.5 * exp(-($t - 20e-6) / 50e-9)}]
            }
            set sources [lrepeat 4 1.5]
            lset sources [expr {$winner - 1}] $source
            lappend rows [list $t $out {*}$sources]
        }
        write_table [file join $scratch step step_$winner.dat] {time v(out) v(src1) v(src2) v(src3) v(src4)} $rows
    }
    set figures [capture {post::step [file join $scratch step]}]
    list [llength $figures] [near [lindex $figures end-1] [expr {100 * log(250)}] 1.5] \
        [near [lindex $figures end] [expr {50 * log(250)}] 1.5]
} -result {10 1 1}

file delete -force $scratch
cleanupTests
