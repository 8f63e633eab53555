# Tests of the datasheet plots' readings, on small cases with known answers.

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts datasheet_plots.tcl]

set cases [file join $root tests cases plots]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] dhomax-plots-[pid]]
file mkdir $scratch

proc case {name} {
    file join $::cases $name
}

# a static run folder under sign-off's file names, from the case's text files
proc static_run {name} {
    set folder [file join $::scratch static $name]
    file delete -force $folder
    set source [case static/$name]
    if {![file isdirectory $source]} {
        return $folder
    }
    file mkdir $folder
    foreach log {post run} {
        if {[file exists [file join $source $log.txt]]} {
            file copy [file join $source $log.txt] [file join $folder $log.log]
        }
    }
    return $folder
}

proc rounded {rows {format %.3f}} {
    set result {}
    foreach row $rows {
        set values {}
        foreach value $row {
            lappend values [format $format $value]
        }
        lappend result $values
    }
    return $result
}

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

# ---- run names

test commit-1 {a commit in the report wins over none given} -body {
    plots::run_commit [plots::report_commit [case report_commit.json]] {}
} -result 58f59f7

test commit-2 {a report without a commit falls back to the one given} -body {
    plots::run_commit [plots::report_commit [case report_no_commit.json]] 0df40fb
} -result 0df40fb

test commit-3 {the report's commit and a longer one given agree} -body {
    plots::run_commit [plots::report_commit [case report_commit.json]] 58f59f7aa01
} -result 58f59f7

test commit-4 {the report's commit and another given fail} -body {
    plots::run_commit [plots::report_commit [case report_commit.json]] 0df40fb
} -returnCodes error -result {the run names commit 58f59f7, not 0df40fb}

test commit-5 {no commit anywhere fails} -body {
    plots::run_commit [plots::report_commit [case report_no_commit.json]] {}
} -returnCodes error -result {the run folder names no commit, and none was given}

test commit-6 {a garbled report fails} -body {
    plots::report_commit [case report_garbled.json]
} -returnCodes error -match glob -result {*report_garbled.json is not a sign-off report}

test commit-7 {a missing report fails} -body {
    plots::report_commit [case report_none.json]
} -returnCodes error -match glob -result {no file *report_none.json}

test commit-8 {a commit that is no hash fails, in the report or given} -body {
    list [catch {plots::report_commit [case report_bad_commit.json]} one] $one \
        [catch {plots::run_commit {} HEAD} two] $two
} -match glob -result {1 {*names commit 'main'} 1 {'HEAD' is not a commit}}

test view-1 {the extracted core, listed first or last} -body {
    list [plots::view [case cells_extracted.spice]] [plots::view [case cells_extracted_last.spice]]
} -result {{schematic cells with the extracted core} {schematic cells with the extracted core}}

test view-2 {every cell a schematic} -body {
    plots::view [case cells_schematic.spice]
} -result {schematic cells}

test view-3 {a cell without its comment fails} -body {
    plots::view [case cells_unmarked.spice]
} -returnCodes error -match glob -result {*does not say which view of dhomax_bias it holds}

test view-4 {runs of different views fail together} -body {
    foreach name {one two} source {cells_extracted.spice cells_schematic.spice} {
        file mkdir [file join $scratch $name]
        file copy -force [case $source] [file join $scratch $name cells.spice]
    }
    plots::same_view [list [file join $scratch one] [file join $scratch two]]
} -returnCodes error -match glob -result {the runs differ in what they simulated*}

# ---- decks

test deck-1 {a parameter written twice with one value, and the ripple amplitude} -body {
    list [plots::deck_parameter [case deck.sp] vddl] [plots::deck_parameter [case deck.sp] vdd] \
        [plots::supply_amplitude [case deck.sp]]
} -result {1.08 3.0 0.5}

test deck-2 {two values of a parameter fail} -body {
    plots::deck_parameter [case deck_two_vddl.sp] vddl
} -returnCodes error -match glob -result {*sets vddl to 2 values, not one}

test deck-3 {a missing parameter fails} -body {
    plots::deck_parameter [case deck.sp] vrefl
} -returnCodes error -match glob -result {*sets vrefl to 0 values, not one}

test deck-4 {a deck without ripple fails} -body {
    plots::supply_amplitude [case deck_no_ripple.sp]
} -returnCodes error -match glob -result {*sets 0 ripple amplitudes, not one}

# ---- static

test static-1 {errors in the staircase's order: input 3 at 0.7 V is the 17th} -body {
    set points [plots::static_points [plots::static_errors [static_run known]]]
    list [llength $points] [lindex $points 0] [lindex $points 16] [lindex $points 7] [lindex $points end]
} -result {28 {1 0.3 -1.4} {3 0.7 0.2} {2 0.3 -0.7} {4 1.5 1.3}}

test static-2 {a stopped run gives no errors} -body {
    plots::static_errors [static_run stopped]
} -result {}

test static-3 {a run without figures that did not stop fails} -body {
    plots::static_errors [static_run silent]
} -returnCodes error -match glob -result {*has no static figures, and its run did not stop}

test static-4 {a short list of errors fails} -body {
    plots::static_errors [static_run short]
} -returnCodes error -match glob -result {*holds 27 errors, not 28}

test static-5 {a garbled error fails} -body {
    plots::static_errors [static_run garbled]
} -returnCodes error -match glob -result {*line 21: 'error_mv = 0.2.1'}

test static-6 {a missing run folder fails} -body {
    plots::static_errors [static_run absent]
} -returnCodes error -match glob -result {no run folder *absent}

# ---- step

# 0.8 V, down to 0.3 V at 10 us and up again at 20 us, 2 ns edges, 1 ns steps
proc step_source {{first 0.8} {second 0.3}} {
    set times {}
    set values {}
    for {set i 0} {$i <= 30000} {incr i} {
        set t [expr {$i * 1e-9}]
        lappend times $t
        if {$t < 10e-6} {
            set v $first
        } elseif {$t < 10.002e-6} {
            set v [expr {$first + ($second - $first) * ($t - 10e-6) / 2e-9}]
        } elseif {$t < 20e-6} {
            set v $second
        } elseif {$t < 20.002e-6} {
            set v [expr {$second + ($first - $second) * ($t - 20e-6) / 2e-9}]
        } else {
            set v $first
        }
        lappend values $v
    }
    return [list $times $values]
}

test step-1 {down step first, then up, each where it leaves its level} -body {
    lassign [step_source] times values
    lassign [post::step_starts $times $values] down up
    list [format %.4f [expr {$down * 1e6}]] [format %.4f [expr {$up * 1e6}]]
} -result {10.0000 20.0000}

test step-2 {a source that steps up first fails} -body {
    lassign [step_source 0.3 0.8] times values
    post::step_starts $times $values
} -returnCodes error -match glob -result {no rise through 0.3001*}

test step-3 {a window in ns from the step} -body {
    set rows [plots::window {0 1e-9 2e-9 3e-9 4e-9} {0.1 0.2 0.3 0.4 0.5} 2e-9 1e-9 1e-9]
    rounded $rows %.2f
} -result {{-1.00 0.20} {0.00 0.30} {1.00 0.40}}

test step-4 {a window without samples fails} -body {
    plots::window {0 1e-9} {0.1 0.2} 5e-9 1e-9 1e-9
} -returnCodes error -match glob -result {fewer than two samples*}

# ---- loop and supply rejection

# T = A / (1 + jf/p)^n
proc poles {gain pole count frequencies} {
    set loop {}
    foreach f $frequencies {
        set t [list $gain 0.0]
        for {set k 0} {$k < $count} {incr k} {
            set t [measure::cdiv $t [list 1.0 [expr {$f / $pole}]]]
        }
        lappend loop [list $f $t]
    }
    return $loop
}

test loop-1 {one pole: 60 dB less 3 dB and -45 degrees at the pole} -body {
    rounded [plots::bode [poles 1000.0 1e3 1 {1 1e3 1e5}]] %.2f
} -result {{1.00 60.00 -0.06} {1000.00 56.99 -45.00} {100000.00 20.00 -89.43}}

test loop-2 {three poles: the phase runs on past -180 degrees} -body {
    set rows [plots::bode [poles 1e4 1e3 3 {1 10 100 1e3 1e4 1e5 1e6}]]
    list [format %.1f [lindex $rows 3 2]] [format %.1f [lindex $rows end 2]] [format %.1f [lindex $rows 3 1]]
} -result {-135.0 -269.8 71.0}

test loop-3 {an empty loop gain fails} -body {
    plots::bode {}
} -returnCodes error -result {empty loop gain}

proc ripple_table {magnitudes} {
    set frequency {}
    set real {}
    set imag {}
    foreach f {10 1e6} m $magnitudes {
        lappend frequency $f
        # split between real and imaginary parts, so both count
        lappend real [expr {$m * 0.6}]
        lappend imag [expr {-$m * 0.8}]
    }
    dict create frequency $frequency v(out) $real v(out).imag $imag
}

test psrr-1 {rejection is the ripple over OUT, positive, scaled by the amplitude} -body {
    list [rounded [plots::rejection [ripple_table {1e-3 0.1}] 1.0] %.2f] \
        [rounded [plots::rejection [ripple_table {1e-3 0.1}] 0.5] %.2f]
} -result {{{10.00 60.00} {1000000.00 20.00}} {{10.00 53.98} {1000000.00 13.98}}}

test psrr-2 {a table without OUT fails} -body {
    plots::rejection [dict create frequency {10 100} v(in1) {1 1} v(in1).imag {0 0}] 1.0
} -returnCodes error -match glob -result {no column v(out) *}

# ---- trim

# Plateaus of 3 us sampled every 0.5 us: each point {input code}, the winner
# at 0.9 V, the others at 1.5 V, and OUT 0.9 V plus 'step' volts a code.
proc trim_table {path points step} {
    set names {time v(out) v(src1) v(src2) v(src3) v(src4)}
    foreach k {1 2 3 4} {
        foreach bit {5 4 3 2 1 0} {
            lappend names v(drive${k}_$bit)
        }
    }
    set rows {}
    set i 0
    foreach point $points {
        lassign $point input code
        set sources [lrepeat 4 1.5]
        lset sources [expr {$input - 1}] 0.9
        set drives {}
        foreach k {1 2 3 4} {
            set value [expr {$k == $input ? $code : 0}]
            lappend drives [expr {$value < 0 ? 1.2 : 0.0}]
            foreach bit {4 3 2 1 0} {
                lappend drives [expr {(abs($value) >> $bit) & 1 ? 1.2 : 0.0}]
            }
        }
        for {set sample 0} {$sample < 6} {incr sample} {
            set out [expr {0.9 + $step * $code + ($sample == 0 ? 0.3e-3 : 0.0)}]
            lappend rows [list [expr {$i * 0.5e-6}] $out {*}$sources {*}$drives]
            incr i
        }
    }
    write_table $path $names $rows
}

test trim-1 {codes of input 1 and input 2, signs and bit weights} -body {
    set path [file join $scratch trim1.dat]
    trim_table $path {{1 0} {1 3} {1 -5} {2 7} {1 31}} 0.7e-3
    set codes [post::trim_curves [measure::read_table $path] 1.2]
    set result {}
    foreach input {1 2} {
        foreach code [lsort -integer [dict keys [dict get $codes $input]]] {
            lappend result $input $code [format %.4f [dict get $codes $input $code]]
        }
    }
    set result
} -result {1 -5 0.8965 1 0 0.9000 1 3 0.9021 1 31 0.9217 2 7 0.9049}

test trim-2 {a code held twice fails} -body {
    set path [file join $scratch trim2.dat]
    # code 3 twice, kept apart by code 4, since back to back they make one plateau
    trim_table $path {{1 3} {1 4} {1 3}} 0.7e-3
    post::trim_curves [measure::read_table $path] 1.2
} -returnCodes error -result {input 1 holds code 3 twice}

test trim-3 {a missing drive column fails} -body {
    set path [file join $scratch trim3.dat]
    write_table $path {time v(out) v(src1) v(src2) v(src3) v(src4)} {{0 0.9 0.9 1.5 1.5 1.5} {1e-6 0.9 0.9 1.5 1.5 1.5}}
    post::trim_curves [measure::read_table $path] 1.2
} -returnCodes error -match glob -result {no column v(drive1_5)*}

proc trim_dict {skip} {
    set codes [dict create]
    for {set code -31} {$code <= 31} {incr code} {
        if {$code == $skip} continue
        # 0.7 mV a code, and a 0.5 mV extra step from 15 to 16
        dict set codes 1 $code [expr {0.9 + 0.7e-3 * $code + ($code >= 16 ? 0.5e-3 : 0.0)}]
    }
    return $codes
}

test trim-4 {OUT from its code-0 value in mV, every code in order} -body {
    set rows [plots::trim_curve [trim_dict 99] 1]
    list [llength $rows] [rounded [list [lindex $rows 0] [lindex $rows 31] [lindex $rows 46] [lindex $rows end]] %.2f]
} -result {63 {{-31.00 -21.70} {0.00 0.00} {15.00 10.50} {31.00 22.20}}}

test trim-5 {a missing code fails} -body {
    plots::trim_curve [trim_dict 7] 1
} -returnCodes error -result {input 1 has no point at code 7}

test trim-6 {a missing code 0 fails} -body {
    plots::trim_curve [trim_dict 0] 1
} -returnCodes error -result {input 1 has no point at code 0}

# ---- model sweeps

test sweep-1 {OUT minus the input in mV, above and below} -body {
    set table [dict create temp-sweep {-40 125} v(out) {0.9015 0.8985} v(in1) {0.9 0.9} v(in2) {1.5 1.5}]
    rounded [plots::error_curve $table temp-sweep 1] %.2f
} -result {{-40.00 0.90 1.50} {125.00 0.90 -1.50}}

test sweep-2 {a missing input column fails} -body {
    plots::error_curve [dict create v-sweep {0 1} v(out) {0 1}] v-sweep 3
} -returnCodes error -match glob -result {no column v(in3)*}

# ---- handover

test handover-1 {run named by the comment, rates in rising order whatever the file's order} -body {
    lassign [plots::handover_table [case lag.txt]] run curves
    list $run [dict keys $curves] [dict get $curves slow]
} -result {{test case of the handover plot, figures typed for the test, not simulated} {tt slow fast} {{0.02 0.61} {0.2 1.3} {2.0 3.1} {20.0 8.3}}}

test handover-2 {no comment naming the run fails} -body {
    plots::handover_table [case lag_no_comment.txt]
} -returnCodes error -match glob -result {*does not begin with a comment naming its run}

test handover-3 {a garbled line fails} -body {
    plots::handover_table [case lag_garbled.txt]
} -returnCodes error -match glob -result {*line 5: 'slow 2'}

test handover-4 {a missing corner fails} -body {
    plots::handover_table [case lag_no_fast.txt]
} -returnCodes error -match glob -result {*has no lines for fast}

test handover-5 {a rate of zero fails} -body {
    plots::handover_table [case lag_zero_rate.txt]
} -returnCodes error -match glob -result {*line 2: 'tt 0 0.42'}

test handover-6 {a missing record fails} -body {
    plots::handover_table [case lag_none.txt]
} -returnCodes error -match glob -result {no file *lag_none.txt}

file delete -force $scratch
cleanupTests
