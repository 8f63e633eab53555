# Tests of the sequencer bench's expected codes and measurements, on synthetic waveforms.

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts sequencer.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] dhomax-sequencer-[pid]]
file mkdir $scratch

# ---- synthetic runs

proc within {t intervals} {
    foreach interval $intervals {
        lassign $interval from to
        if {$t >= $from && $t < $to} {
            return 1
        }
    }
    return 0
}

# Waveforms on a 0.1 us grid, 1.2 V logic: a 1 MHz clock rising at whole
# microseconds (crossing half VDDL 50 ns before), and the other signals high
# over the given intervals. The trim pins hold the codes from the end of
# calibration, zero before, except over the intervals {from to codes} of held.
proc waveform {args} {
    set options [dict merge {
        reset {{8.2e-6 1}} bias {{16.4e-6 1}} cal {{26.3e-6 82.7e-6}} done {{84.7e-6 1}}
        codes {3 -5 7 -1} held {} end 150e-6 level {}
    } $args]
    set vddl 1.2
    set names {time v(clk) v(rst_n) v(bias_ok) v(cal) v(cal_done)}
    foreach input {1 2 3 4} {
        foreach bit {5 4 3 2 1 0} {
            lappend names v(t${input}_$bit)
        }
    }
    set table [dict create]
    foreach name $names {
        dict set table $name {}
    }
    set count [expr {int(round([dict get $options end] / 0.1e-6))}]
    set codes_from [lindex [dict get $options done] 0 0]
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$i * 0.1e-6}]
        set phase [expr {fmod($i, 10)}]
        dict lappend table time $t
        dict lappend table v(clk) [expr {$t >= 1e-6 && $phase < 5 ? $vddl : 0.0}]
        foreach {name key} {v(rst_n) reset v(bias_ok) bias v(cal) cal v(cal_done) done} {
            dict lappend table $name [expr {[within $t [dict get $options $key]] ? $vddl : 0.0}]
        }
        set shown [dict get $options codes]
        if {$codes_from eq {} || $t < $codes_from} {
            set shown {0 0 0 0}
        }
        foreach interval [dict get $options held] {
            lassign $interval from to codes
            if {$t >= $from && $t < $to} {
                set shown $codes
            }
        }
        foreach input {1 2 3 4} code $shown {
            set magnitude [expr {abs($code)}]
            dict lappend table v(t${input}_5) [expr {$code < 0 ? $vddl : 0.0}]
            foreach bit {4 3 2 1 0} {
                dict lappend table v(t${input}_$bit) [expr {($magnitude >> $bit) & 1 ? $vddl : 0.0}]
            }
        }
    }
    # one pin left between the logic levels at the end
    if {[dict get $options level] ne {}} {
        set values [dict get $table v(t2_3)]
        lset values end [dict get $options level]
        dict set table v(t2_3) $values
    }
    return $table
}

proc named_case {name args} {
    foreach candidate [sequencer::cases] {
        if {[dict get $candidate name] eq $name} {
            return [dict merge $candidate $args]
        }
    }
    error "no case $name"
}

# ---- expected codes

test expected-1 {code of an offset is the largest trim leaving OUT below VREFL} -body {
    set codes {}
    foreach trim {3.3 -4.6 3.8 4.2 -2.8 -3.2 15.8 16.2} {
        lappend codes [sequencer::expected_code [expr {-$trim * 0.7e-3}] 0 0.7e-3]
    }
    set codes
} -result {3 -5 3 4 -3 -4 15 16}

test expected-2 {offsets beyond the range clip to 31 and -31, never wrap} -body {
    set codes {}
    foreach trim {40 -40 31.6 -32.6} {
        lappend codes [sequencer::expected_code [expr {-$trim * 0.7e-3}] 0 0.7e-3]
    }
    set codes
} -result {31 -31 31 -31}

test expected-3 {a comparator offset of either sign cancels in the mean} -body {
    set codes {}
    foreach comparator {0 3.4 -3.4} {
        lappend codes [sequencer::expected_code [expr {-3.3 * 0.7e-3}] [expr {$comparator * 0.7e-3}] 0.7e-3]
    }
    set codes
} -result {3 3 3}

# At trim 3.8 with a 0.3 LSB comparator offset the straight search ends on 3
# and the exchanged one on 4, and the mean rounds up.
test expected-4 {the mean of unequal searches rounds up} -body {
    sequencer::expected_code [expr {-3.8 * 0.7e-3}] [expr {0.3 * 0.7e-3}] 0.7e-3
} -result 4

test expected-5 {the comparator and restart cases expect the nominal codes} -body {
    set nominal [sequencer::expected_codes [named_case nominal]]
    set same {}
    foreach name {comparator_high comparator_low bias_restart reset_restart} {
        lappend same [expr {[sequencer::expected_codes [named_case $name]] eq $nominal}]
    }
    list $nominal $same
} -result {{3 -5 7 -1} {1 1 1 1}}

test expected-6 {the half-LSB cases straddle no step, the step cases straddle one} -body {
    list [sequencer::expected_codes [named_case half_below]] [sequencer::expected_codes [named_case half_above]] \
        [sequencer::expected_codes [named_case step_below]] [sequencer::expected_codes [named_case step_above]]
} -result {{3 -4 16 -17} {3 -4 16 -17} {3 -4 15 -16} {4 -3 16 -15}}

# ---- codes and cycles

test codes-1 {codes read from sign and magnitude pins} -body {
    set table [waveform codes {3 -5 0 -31}]
    sequencer::codes $table 1.2 150e-6
} -result {3 -5 0 -31}

test codes-2 {codes before calibration ends are zero} -body {
    sequencer::codes [waveform] 1.2 50e-6
} -result {0 0 0 0}

test codes-3 {a pin between the logic levels fails} -body {
    sequencer::codes [waveform level 0.6] 1.2 150e-6
} -returnCodes error -match glob -result {logic level * is neither 0 nor 1 *}

test codes-4 {a missing pin fails} -body {
    set table [waveform]
    dict unset table v(t3_5)
    sequencer::codes $table 1.2 150e-6
} -returnCodes error -match glob -result {no column v(t3_5)*}

# Rising clock edges at 9 to 84 us lie between the release at 8.2 us and
# CAL_DONE at 84.7 us; counting falling edges would give 77.
test cycles-1 {rising clock edges from RST_N release to CAL_DONE} -body {
    sequencer::cycles [waveform]
} -result 76

test cycles-2 {counted from the first release, not from a later reset pulse} -body {
    sequencer::cycles [waveform reset {{8.2e-6 50e-6} {52.2e-6 1}} done {{112.7e-6 1}}]
} -result 104

test cycles-3 {CAL_DONE that never rises fails} -body {
    sequencer::cycles [waveform done {}]
} -returnCodes error -result {CAL_DONE never rises}

test cycles-4 {RST_N that is never released fails} -body {
    sequencer::cycles [waveform reset {}]
} -returnCodes error -result {RST_N is never released}

# ---- clock counts

test clocks-1 {rising edges after one time, up to and including another} -body {
    set table [waveform]
    list [sequencer::clocks $table 8.15e-6 84.65e-6] [sequencer::clocks $table 9.5e-6 10.95e-6] \
        [sequencer::clocks $table 10.95e-6 11.5e-6]
} -result {76 2 0}

test clock-edge-1 {the third rising edge after a time} -body {
    format %.2f [expr {[sequencer::clock_edge [waveform] 50.25e-6 3] * 1e6}]
} -result 52.95

test clock-edge-2 {too few edges left fails} -body {
    sequencer::clock_edge [waveform end 52e-6] 50.25e-6 3
} -returnCodes error -result {fewer than 3 rising clock edges after 50.25e-6}

test clock-edge-3 {no clock column fails} -body {
    set table [waveform]
    dict unset table v(clk)
    sequencer::clock_edge $table 50.25e-6 3
} -returnCodes error -match glob -result {no column v(clk)*}

test high-pins-1 {pins high at a time, sign bits included} -body {
    set table [waveform codes {3 -5 0 -16}]
    list [sequencer::high_pins $table 100e-6] [sequencer::high_pins $table 50e-6]
} -result {{v(t1_1) v(t1_0) v(t2_5) v(t2_2) v(t2_0) v(t4_5) v(t4_4)} {}}

test high-pins-2 {a pin between the logic levels fails} -body {
    sequencer::high_pins [waveform level 0.6] 150e-6
} -returnCodes error -match glob -result {logic level * is neither 0 nor 1 *}

# BIAS_OK crosses at 16.35 us and CAL at 26.25 us, with edges at 16.95 to
# 25.95 us between them.
test start-waits-1 {clocks from BIAS_OK to CAL} -body {
    sequencer::start_waits [waveform]
} -result 10

test start-waits-2 {each start counted from the later of RST_N and BIAS_OK} -body {
    list [sequencer::start_waits [waveform reset {{8.15e-6 50.25e-6} {52.25e-6 1}} \
        cal {{26.25e-6 50.35e-6} {62.25e-6 118.65e-6}}]] \
        [sequencer::start_waits [waveform bias {{16.35e-6 50.25e-6} {55.05e-6 1}} \
        cal {{26.25e-6 52.25e-6} {58.25e-6 114.65e-6}}]] \
        [sequencer::start_waits [waveform reset {{20.35e-6 1}}]]
} -result {{10 10} {10 3} 6}

test start-waits-3 {CAL before BIAS_OK fails} -body {
    sequencer::start_waits [waveform bias {{30.35e-6 1}}]
} -returnCodes error -result {CAL rises at 2.625e-5 before v(bias_ok) has risen}

test start-waits-4 {no BIAS_OK column fails} -body {
    set table [waveform]
    dict unset table v(bias_ok)
    sequencer::start_waits $table
} -returnCodes error -match glob -result {no column v(bias_ok)*}

test done-wait-1 {clocks from the last fall of CAL to CAL_DONE} -body {
    list [sequencer::done_wait [waveform]] [sequencer::done_wait [waveform cal {{26.25e-6 83.65e-6}}]] \
        [sequencer::done_wait [waveform cal {{26.25e-6 40.25e-6} {45.25e-6 81.65e-6}}]]
} -result {2 1 3}

test done-wait-2 {CAL_DONE with no fall of CAL before it fails} -body {
    sequencer::done_wait [waveform cal {{26.25e-6 90.05e-6}}]
} -returnCodes error -result {CAL_DONE rises with no fall of CAL before it}

test done-wait-3 {CAL_DONE that never rises fails} -body {
    sequencer::done_wait [waveform done {}]
} -returnCodes error -result {CAL_DONE never rises}

# ---- checks of one case

# Restarts as the sequencer makes them: trim 1 set and input 2 under search
# when the disturbance comes at 50.25 us, the trims clear at the third edge
# after a fall of BIAS_OK or at once on RST_N, and CAL rises ten clocks after
# the later rise of RST_N and BIAS_OK.
set bias_restart {
    bias {{16.35e-6 50.25e-6} {55.05e-6 1}} cal {{26.25e-6 52.25e-6} {65.25e-6 121.65e-6}} done {{123.65e-6 1}}
    held {{40.25e-6 53.05e-6 {3 -2 0 0}}}
}
set reset_restart {
    reset {{8.15e-6 50.25e-6} {52.25e-6 1}} cal {{26.25e-6 50.35e-6} {62.25e-6 118.65e-6}} done {{120.65e-6 1}}
    held {{40.25e-6 50.35e-6 {3 -2 0 0}}}
}

test check-1 {a clean nominal run passes} -body {
    sequencer::check [named_case nominal] [waveform]
} -result {}

test check-2 {a wrong code and a swapped sign are caught} -body {
    sequencer::check [named_case nominal] [waveform codes {3 5 7 -2}]
} -result {{input 2 code 5, expected -5} {input 4 code -2, expected -1}}

test check-3 {no CAL_DONE is caught} -body {
    sequencer::check [named_case nominal] [waveform done {}]
} -match glob -result {{CAL_DONE rises 0 times, not once} {CAL_DONE is low at the end}*}

test check-4 {a second calibration in a nominal run is caught} -body {
    sequencer::check [named_case nominal] [waveform cal {{26.3e-6 40e-6} {45e-6 82.7e-6}}]
} -result {{CAL rises 2 times, not 1}}

test check-5 {a restart after BIAS_OK falls passes} -body {
    sequencer::check [named_case bias_restart] [waveform {*}$bias_restart]
} -result {}

test check-6 {calibration that carries on through a BIAS_OK fall is caught} -body {
    sequencer::check [named_case bias_restart] \
        [waveform bias {{16.35e-6 50.25e-6} {55.05e-6 1}} held {{40.25e-6 53.05e-6 {3 -2 0 0}}}]
} -result {{CAL rises 1 times, not 2} {CAL stays high after v(bias_ok) falls} {no restart after v(bias_ok) returns}}

test check-7 {a restart after an RST_N pulse passes} -body {
    sequencer::check [named_case reset_restart] [waveform {*}$reset_restart]
} -result {}

test check-8 {a disturbance that misses the calibration is caught} -body {
    sequencer::check [named_case reset_restart] [waveform reset {{8.15e-6 100.25e-6} {102.25e-6 1}}]
} -result {{CAL rises 1 times, not 2} {v(rst_n) falls after calibration ended} {CAL stays high after v(rst_n) falls} {v(t1_1), v(t1_0), v(t2_5), v(t2_2), v(t2_0), v(t3_2), v(t3_1), v(t3_0), v(t4_5), v(t4_0) high 3 clocks after v(rst_n) falls} {no restart after v(rst_n) returns}}

test check-9 {CAL_DONE before the restart is caught} -body {
    sequencer::check [named_case reset_restart] [waveform {*}$reset_restart done {{40.7e-6 1}}]
} -match glob -result {{CAL_DONE rises before the last calibration starts}*}

test check-10 {CAL three clocks after BIAS_OK is caught, at the first start or the restart} -body {
    list [sequencer::check [named_case nominal] [waveform cal {{19.25e-6 82.65e-6}}]] \
        [sequencer::check [named_case bias_restart] [waveform {*}$bias_restart cal {{19.25e-6 52.25e-6} {65.25e-6 121.65e-6}}]] \
        [sequencer::check [named_case bias_restart] [waveform {*}$bias_restart cal {{26.25e-6 52.25e-6} {58.25e-6 121.65e-6}}]]
} -result [lrepeat 3 {{CAL rises 3 clocks after RST_N and BIAS_OK are high, not 10 or more}}]

test check-11 {CAL before BIAS_OK rises is caught} -body {
    sequencer::check [named_case nominal] [waveform bias {{30.35e-6 1}}]
} -result {{CAL rises at 2.625e-5 before v(bias_ok) has risen}}

test check-12 {CAL_DONE one or three clocks after CAL falls is caught} -body {
    list [sequencer::check [named_case nominal] [waveform cal {{26.25e-6 83.65e-6}}]] \
        [sequencer::check [named_case nominal] [waveform cal {{26.25e-6 81.65e-6}}]]
} -result {{{CAL_DONE rises 1 clocks after CAL falls, not 2}} {{CAL_DONE rises 3 clocks after CAL falls, not 2}}}

test check-13 {trims left set after BIAS_OK falls or RST_N pulses are caught} -body {
    list [sequencer::check [named_case bias_restart] [waveform {*}$bias_restart held {{40.25e-6 65.25e-6 {3 -2 0 0}}}]] \
        [sequencer::check [named_case reset_restart] [waveform {*}$reset_restart held {{40.25e-6 53.25e-6 {0 0 0 -1}}}]]
} -result {{{v(t1_1), v(t1_0), v(t2_5), v(t2_1) high 3 clocks after v(bias_ok) falls}} {{v(t4_5), v(t4_0) high 3 clocks after v(rst_n) falls}}}

test check-14 {trims already zero before the disturbance are caught} -body {
    sequencer::check [named_case bias_restart] [waveform {*}$bias_restart held {}]
} -result {{every trim pin is low when v(bias_ok) falls, so their clearing is not seen}}

test check-15 {a run without its clock fails} -body {
    set table [waveform {*}$bias_restart]
    dict unset table v(clk)
    sequencer::check [named_case bias_restart] $table
} -returnCodes error -match glob -result {no column v(clk)*}

# ---- decks

set thresholds {vdd_threshold 2.71 ibias_threshold 1.5e-6}

test deck-1 {offsets are the negated trims in volts, with the case's disturbance, BIAS_OK's thresholds, and RST_N off the clock edges} -body {
    set folder [file join $scratch deck1]
    file mkdir $folder
    set path [sequencer::deck [named_case bias_restart] $folder /project /project/model.osdi $thresholds]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    list [regexp {offset1 = -0\.00231 offset2 = 0\.00322 offset3 = -0\.00504 offset4 = 0\.000525} $text] \
        [regexp {t_bias_off = 5.025e-05 t_bias_on = 5.525e-05} $text] [regexp {t_pulse = 0.0003 } $text] \
        [regexp {t_reset = 8.25e-06\n} $text] \
        [regexp {cmp_offset = 0 lsb = 0.0007} $text] [regexp {pre_osdi /project/model.osdi} $text] \
        [regexp {vdd_threshold = 2.71 ibias_threshold = 1.5e-06\n} $text]
} -result {1 1 1 1 1 1 1}

test deck-2 {a case without four trims fails} -body {
    sequencer::deck [named_case nominal trims {1 2 3}] $scratch /project /project/model.osdi $thresholds
} -returnCodes error -result {case nominal: 3 trims, not 4}

test deck-3 {an unknown disturbance fails} -body {
    sequencer::deck [named_case nominal disturbance supply] $scratch /project /project/model.osdi $thresholds
} -returnCodes error -result {case nominal: unknown disturbance supply}

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

test subcircuit-1 {sim_args point at a lowercase link to the compiled sequencer} -body {
    set project [file join $scratch Project]
    write_file [file join $project benches include sequencer.spice] \
        ".model sequencer d_cosim sim_args=\[\"\$ROOT/build/Cosim/X.vvp\"\]\n"
    write_file [file join $project build Cosim X.vvp] "compiled\n"
    file mkdir [file join $scratch sub1]
    sequencer::cosim_subcircuit [file join $scratch sub1] $project
    list [string trim [read_file [file join $scratch sub1 sequencer.spice]]] \
        [expr {[file link [file join $scratch sub1 x.vvp]] eq [file join $project build Cosim X.vvp]}]
} -result {{.model sequencer d_cosim sim_args=["./x.vvp"]} 1}

test subcircuit-2 {a subcircuit without the root placeholder fails} -body {
    set project [file join $scratch project2]
    write_file [file join $project benches include sequencer.spice] \
        ".model sequencer d_cosim sim_args=\[\"build/cosim/x.vvp\"\]\n"
    sequencer::cosim_subcircuit $scratch $project
} -returnCodes error -match glob -result {*has no sim_args under $ROOT to fill in}

test subcircuit-3 {a compiled sequencer that is not there fails} -body {
    set project [file join $scratch project3]
    write_file [file join $project benches include sequencer.spice] \
        ".model sequencer d_cosim sim_args=\[\"\$ROOT/build/cosim/x.vvp\"\]\n"
    sequencer::cosim_subcircuit $scratch $project
} -returnCodes error -match glob -result {no */project3/build/cosim/x.vvp: build it first}

# the two lines of a run whose d_cosim could not load its file
test log-error-1 {Icarus without its file, and d_cosim without ports, fail} -body {
    list [sequencer::log_error "Note: No compatibility mode selected!\n/tmp/x/build/cosim/dhomax_seq_cosim.vvp: Unable to open input file.\n"] \
        [sequencer::log_error "Circuit: * case\nInstance: a.xsequencer.asequencer   Message: Warning: mismatched XSPICE/co-simulator input counts: 4/0.\n"]
} -result {{/tmp/x/build/cosim/dhomax_seq_cosim.vvp: Unable to open input file.} {Instance: a.xsequencer.asequencer   Message: Warning: mismatched XSPICE/co-simulator input counts: 4/0.}}

test log-error-2 {errors and time-step stops fail, a clean log passes} -body {
    list [sequencer::log_error "Error: no such vector v(cal)\n"] \
        [sequencer::log_error "doAnalyses: TRAN:  Timestep too small; time = 5e-05\n"] \
        [sequencer::log_error "Note: No compatibility mode selected!\nOverride trtol to 7 for xspice 'A' devices\n"]
} -result {{Error: no such vector v(cal)} {doAnalyses: TRAN:  Timestep too small; time = 5e-05} {}}

test deck-4 {a deck without BIAS_OK's thresholds fails} -body {
    sequencer::deck [named_case nominal] $scratch /project /project/model.osdi {vdd_threshold 2.7}
} -returnCodes error -match glob -result {key "ibias_threshold" not known*}

test bench-1 {the bench outside sign-off, without the kit's header, fails} -body {
    set saved [array get ::env SIGNOFF_HEADER]
    unset -nocomplain ::env(SIGNOFF_HEADER)
    set code [catch {sequencer::bench [file join $scratch bench1] $root} message]
    array set ::env $saved
    list $code $message
} -result {1 {SIGNOFF_HEADER is not set}}

test run-1 {a missing model fails before any run} -body {
    sequencer::run [file join $scratch run1] [file join $scratch empty] $thresholds
} -returnCodes error -match glob -result {no */build/model/dhomax.osdi: build it first}

# ---- the bench under a folder with capitals

# A copy of what the bench reads, under a folder with capitals, gives the
# project's codes and figures. ngspice lowercases paths in model parameters,
# and d_cosim then loaded nothing from such a folder.
test capital-path-1 {the same codes and figures from a folder with capitals} -body {
    set copy [file join $scratch Capital.Project]
    foreach path {
        benches/include/sequencer.spice benches/include/clock.spice benches/sequencer/harness.spice
        build/model/dhomax.osdi build/cosim/dhomax_seq_cosim.vvp
    } {
        file mkdir [file dirname [file join $copy $path]]
        file copy [file join $root $path] [file join $copy $path]
    }
    set quiet [open /dev/null w]
    set sequencer::output $quiet
    set sequencer::messages $quiet
    set names {nominal}
    set here [sequencer::run [file join $scratch project_run] $root $thresholds $names]
    set there [sequencer::run [file join $copy Run] $copy $thresholds $names]
    set sequencer::output stdout
    set sequencer::messages stderr
    close $quiet
    list [expr {$there eq $here}] [dict get $there failures] [dict get $there codes]
} -result {1 0 {nominal {3 -5 7 -1}}}

file delete -force $scratch
cleanupTests
