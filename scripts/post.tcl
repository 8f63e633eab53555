#!/usr/bin/env tclsh
# Figures of one bench run: tclsh scripts/post.tcl BENCH [RUN_FOLDER]
#
# Prints "name = value" lines for signoff, and exits non-zero with a message
# when a point cannot be read.

source [file join [file dirname [info script]] measure.tcl]

namespace eval post {
    variable output stdout
}

proc post::figure {name value} {
    variable output
    puts $output [format "%s = %.6g" $name $value]
}

proc post::corner_value {name} {
    set variable SIGNOFF_[string toupper $name]
    if {![info exists ::env($variable)] || ![string is double -strict $::env($variable)]} {
        error "$variable is not set to a number"
    }
    return $::env($variable)
}

# Rising edge of CAL_DONE, which must come before the first point read.
proc post::calibration_end {table vddl} {
    set times [measure::column $table time]
    return [measure::crossing $times [measure::column $table v(cal_done)] [expr {$vddl / 2}] rise]
}

proc post::inputs {table prefix} {
    set columns {}
    foreach k {1 2 3 4} {
        lappend columns [measure::column $table v($prefix$k)]
    }
    return $columns
}

# Output minus the lowest pin at time t, in mV, after checking that the output
# moved less than 'drift' volts over the 'window' before t.
proc post::settled_error {table t window drift} {
    set times [measure::column $table time]
    set out [measure::column $table v(out)]
    set now [measure::value_at $times $out $t]
    set before [measure::value_at $times $out [expr {$t - $window}]]
    if {abs($now - $before) > $drift} {
        error [format "output still moving at %.3f us: %.3f mV in the last %.1f us" \
            [expr {$t * 1e6}] [expr {($now - $before) * 1e3}] [expr {$window * 1e6}]]
    }
    set lowest [measure::lowest_at $times [inputs $table in] $t]
    return [expr {($now - $lowest) * 1e3}]
}

# Trim codes the calibration left, read from the trim pins at the end of the run.
proc post::codes {table vddl} {
    set times [measure::column $table time]
    foreach input {1 2 3 4} {
        set magnitude 0
        foreach bit {4 3 2 1 0} {
            set level [measure::bit_at $times [measure::column $table v(t${input}_$bit)] [lindex $times end] $vddl]
            set magnitude [expr {2 * $magnitude + $level}]
        }
        set sign [measure::bit_at $times [measure::column $table v(t${input}_5)] [lindex $times end] $vddl]
        figure code$input [expr {$sign ? -$magnitude : $magnitude}]
    }
}

# ---- benches

proc post::function {folder} {
    set vddl [corner_value vddl]
    set table [measure::read_table [file join $folder function.dat]]
    set times [measure::column $table time]
    set done [calibration_end $table $vddl]
    set release [measure::crossing $times [measure::column $table v(rst_n)] [expr {$vddl / 2}] rise]
    set edges [measure::crossings $times [measure::column $table v(clk)] [expr {$vddl / 2}] rise $release $done]
    figure cal_cycles [llength $edges]

    codes $table $vddl

    set end [lindex $times end]
    set out [measure::column $table v(out)]
    set columns [inputs $table in]
    for {set t $done} {$t <= $end} {set t [expr {$t + 1e-6}]} {
        set error [expr {([measure::value_at $times $out $t] - [measure::lowest_at $times $columns $t]) * 1e3}]
        figure error_mv $error
    }

    set power [measure::average $times [measure::column $table power] [expr {$done + 5e-6}] $end]
    figure power_mw [expr {$power * 1e3}]
}

proc post::static {folder} {
    set vddl [corner_value vddl]
    set table [measure::read_table [file join $folder static.dat]]
    set times [measure::column $table time]
    set done [calibration_end $table $vddl]
    codes $table $vddl
    set points [measure::plateaus $times [inputs $table src] 4e-6]
    if {[llength $points] != 28} {
        error "found [llength $points] points of the staircase, not 28"
    }
    foreach point $points {
        lassign $point start end
        if {$end < $done + 3e-6} {
            error [format "point ending at %.3f us comes before calibration ended at %.3f us" \
                [expr {$end * 1e6}] [expr {$done * 1e6}]]
        }
        figure error_mv [settled_error $table $end 1e-6 50e-6]
    }
}

proc post::tie {folder} {
    set vddl [corner_value vddl]
    set table [measure::read_table [file join $folder tie.dat]]
    set times [measure::column $table time]
    set done [calibration_end $table $vddl]
    set sources [inputs $table src]
    set points [measure::plateaus $times $sources 5e-6]
    if {[llength $points] != 9} {
        error "found [llength $points] levels of the tie bench, not 9"
    }
    set single {}
    foreach point $points {
        lassign $point start end
        if {$end < $done + 3e-6} {
            error "a tie level comes before calibration ended"
        }
        set lowest [measure::lowest_at $times $sources $end]
        set tied 0
        foreach source $sources {
            if {abs([measure::value_at $times $source $end] - $lowest) < 1e-6} {
                incr tied
            }
        }
        set error [settled_error $table $end 2e-6 20e-6]
        if {$tied == 1} {
            set single $error
        } elseif {$tied in {2 4}} {
            if {$single eq {}} {
                error "a tie of $tied comes before its single winner"
            }
            figure shift_mv [expr {$error - $single}]
        } else {
            error "a level with $tied inputs tied"
        }
    }
}

# BIAS_OK on a 1 ms VDD ramp: the supply where it rises, its level while VDD is
# under 2 V, and how far the error moves from that supply to the full one.
proc post::supply {folder} {
    set vddl [corner_value vddl]
    set table [measure::read_table [file join $folder supply.dat]]
    set times [measure::column $table time]
    set vdd [measure::column $table v(vdd)]
    set ok [measure::column $table v(bias_ok)]
    set out [measure::column $table v(out)]
    set in [measure::column $table v(in1)]
    set rise [measure::crossing $times $ok [expr {$vddl / 2}] rise]
    figure bias_ok_v [measure::value_at $times $vdd $rise]

    set early 0.0
    foreach v $vdd level $ok {
        if {$v < 2.0} {
            set early [expr {max($early, $level)}]
        }
    }
    figure low_v $early

    set end [lindex $times end]
    set at_rise [expr {[measure::value_at $times $out $rise] - [measure::value_at $times $in $rise]}]
    set at_end [expr {[measure::value_at $times $out $end] - [measure::value_at $times $in $end]}]
    figure shift_mv [expr {($at_rise - $at_end) * 1e3}]
}

proc post::pretrim {folder} {
    set table [measure::read_table [file join $folder pretrim.dat]]
    set out [lindex [measure::column $table v(out)] 0]
    set in [lindex [measure::column $table v(in1)] 0]
    figure error_mv [expr {($out - $in) * 1e3}]
}

# Where the down and the up step leave their old levels (0.8 and 0.3 V)
proc post::step_starts {times source} {
    set down [measure::crossing $times $source 0.7999 fall]
    set up [measure::crossing $times $source 0.3001 rise $down]
    return [list $down $up]
}

# Settling times {down up} of one run with the given input the winner. The
# other sources must stay above the winner's, and OUT must follow the step, so
# that a run with the wrong winner cannot pass as settled.
proc post::step_settling {table winner} {
    set times [measure::column $table time]
    set source [measure::column $table v(src$winner)]
    set top [tcl::mathfunc::max {*}$source]
    foreach other {1 2 3 4} {
        if {$other != $winner && [tcl::mathfunc::min {*}[measure::column $table v(src$other)]] <= $top} {
            error "input $other comes down to the winner's level"
        }
    }

    set out [measure::column $table v(out)]
    lassign [step_starts $times $source] down_start up_start
    # final value at the end of each 10 us plateau
    set down_end [expr {$up_start - 10e-9}]
    set down_final [measure::value_at $times $out $down_end]
    set up_final [measure::value_at $times $out [lindex $times end]]
    if {$up_final - $down_final < 0.4} {
        error [format "OUT moves %.3f V with the 0.5 V step" [expr {$up_final - $down_final}]]
    }
    return [list [measure::settle_time $times $out $down_start $down_final 2e-3 $down_end] \
        [measure::settle_time $times $out $up_start $up_final 2e-3]]
}

proc post::step {folder} {
    set downs {}
    set ups {}
    foreach winner {1 2 3 4} {
        set name step_$winner.dat
        set table [measure::read_table [file join $folder $name]]
        if {[catch {step_settling $table $winner} settling]} {
            error "$name: $settling"
        }
        lassign $settling down up
        figure settle_down_w${winner}_ns [expr {$down * 1e9}]
        figure settle_up_w${winner}_ns [expr {$up * 1e9}]
        lappend downs $down
        lappend ups $up
    }
    figure settle_ns [expr {[tcl::mathfunc::max {*}$downs] * 1e9}]
    figure settle_ns [expr {[tcl::mathfunc::max {*}$ups] * 1e9}]
}

# Frequencies of every table of a bench must be those of its first
proc post::same_grid {grid_name table name} {
    upvar 1 $grid_name grid
    set frequency [measure::column $table frequency]
    if {$grid eq {}} {
        set grid $frequency
    } elseif {$frequency ne $grid} {
        error "$name has other frequencies than the first case"
    }
}

# {unity margin} of one case, from its voltage and current injections
proc post::loop_case {folder name grid_name} {
    upvar 1 $grid_name grid
    set voltage [measure::read_table [file join $folder loop_${name}_voltage.dat]]
    set current [measure::read_table [file join $folder loop_${name}_current.dat]]
    same_grid grid $voltage loop_${name}_voltage.dat
    set loop [measure::tian_loop_gain $voltage $current v(out) v(fb) i(vtian)]
    if {[catch {measure::phase_margin $loop} result]} {
        error "loop_$name: $result"
    }
    return $result
}

proc post::loop {folder} {
    set grid {}
    foreach level {low middle high} {
        set margins {}
        foreach winner {1 2 3 4} {
            lassign [loop_case $folder single_${level}_w$winner grid] unity margin
            figure phase_margin_single_${level}_w${winner}_deg $margin
            figure unity_single_${level}_w${winner}_mhz [expr {$unity * 1e-6}]
            lappend margins $margin
        }
        figure phase_margin_deg [tcl::mathfunc::min {*}$margins]

        lassign [loop_case $folder tie_$level grid] unity margin
        figure phase_margin_deg $margin
        figure unity_tie_${level}_mhz [expr {$unity * 1e-6}]
    }
}

proc post::psrr {folder} {
    set grid {}
    foreach level {low middle high} {
        set at_dc {}
        set at_1mhz {}
        foreach winner {1 2 3 4} {
            set name psrr_${level}_w$winner.dat
            set table [measure::read_table [file join $folder $name]]
            same_grid grid $table $name
            set rejection [expr {-[measure::db_at $table v(out) [lindex $grid 0]]}]
            figure dc_${level}_w${winner}_db $rejection
            lappend at_dc $rejection
            set rejection [expr {-[measure::db_at $table v(out) 1e6]}]
            figure f1mhz_${level}_w${winner}_db $rejection
            lappend at_1mhz $rejection
        }
        figure dc_db [tcl::mathfunc::min {*}$at_dc]
        figure f1mhz_db [tcl::mathfunc::min {*}$at_1mhz]
    }
}

# Every code of every input from one transient staircase, a dict
# input -> code -> OUT. A plateau is a stretch over which the sources and every
# trim bit hold still; its input is the lowest source, its code is read from
# that input's bits, and its output is read at the end, after checking that it
# has stopped moving.
proc post::trim_curves {table vddl} {
    # a code is read when the output moved less than 10 uV in the last 1 us
    set window 1e-6
    set drift 10e-6
    set times [measure::column $table time]
    set out [measure::column $table v(out)]
    set sources [inputs $table src]
    set drives {}
    foreach input {1 2 3 4} {
        foreach bit {5 4 3 2 1 0} {
            lappend drives [measure::column $table v(drive${input}_$bit)]
        }
    }

    set curves [dict create]
    foreach point [measure::plateaus $times [concat $sources $drives] [expr {2 * $window}]] {
        set end [lindex $point 1]
        set levels {}
        foreach source $sources {
            lappend levels [measure::value_at $times $source $end]
        }
        set order [lsort -real -indices $levels]
        set input [expr {[lindex $order 0] + 1}]
        if {[lindex $levels [lindex $order 1]] - [lindex $levels [lindex $order 0]] < 0.1} {
            error [format "no single winner at %.3f us" [expr {$end * 1e6}]]
        }

        set magnitude 0
        foreach bit {4 3 2 1 0} {
            set column [lindex $drives [expr {6 * ($input - 1) + 5 - $bit}]]
            set magnitude [expr {2 * $magnitude + [measure::bit_at $times $column $end $vddl]}]
        }
        set sign [measure::bit_at $times [lindex $drives [expr {6 * ($input - 1)}]] $end $vddl]
        set code [expr {$sign ? -$magnitude : $magnitude}]
        if {[dict exists $curves $input $code]} {
            error "input $input holds code $code twice"
        }

        set now [measure::value_at $times $out $end]
        set before [measure::value_at $times $out [expr {$end - $window}]]
        if {abs($now - $before) > $drift} {
            error [format "input %d code %d: output still moving at %.3f us, %.1f uV in the last %.1f us" \
                $input $code [expr {$end * 1e6}] [expr {($now - $before) * 1e6}] [expr {$window * 1e6}]]
        }
        dict set curves $input $code $now
    }
    return $curves
}

# Range and largest step of every input's trim
proc post::trim {folder} {
    set table [measure::read_table [file join $folder trim.dat]]
    set curves [trim_curves $table [corner_value vddl]]

    foreach input {1 2 3 4} {
        for {set code -31} {$code <= 31} {incr code} {
            if {![dict exists $curves $input $code]} {
                error "input $input has no point at code $code"
            }
        }
        set curve [dict get $curves $input]
        set zero [dict get $curve 0]
        # the two signs must move the output opposite ways, or a magnitude hides it
        if {([dict get $curve 31] - $zero) * ([dict get $curve -31] - $zero) >= 0} {
            error "input $input: codes +31 and -31 move the output the same way"
        }
        figure range_mv [expr {abs([dict get $curve 31] - $zero) * 1e3}]
        figure range_mv [expr {abs([dict get $curve -31] - $zero) * 1e3}]
        set largest 0.0
        for {set code -31} {$code < 31} {incr code} {
            set step [expr {abs([dict get $curve [expr {$code + 1}]] - [dict get $curve $code]) * 1e3}]
            set largest [expr {max($largest, $step)}]
        }
        figure step_mv $largest
    }
}

# Comparator decisions from power-up. The latch fires at each falling clock
# edge, and its held decision is read just before the next rising edge. A 1
# means OUT above VREFL. Decisions with the inputs closer than 5 mV are not
# judged, and there must be at least 16 judged ones.
proc post::startup {folder} {
    set vddl [corner_value vddl]
    set table [measure::read_table [file join $folder startup.dat]]
    set times [measure::column $table time]
    set clock [measure::column $table v(clk)]
    set out [measure::column $table v(out)]
    set reference [measure::column $table v(vrefl)]
    set decision [measure::column $table v(cmp_out)]
    set falls [measure::crossings $times $clock [expr {$vddl / 2}] fall [lindex $times 0] [lindex $times end]]
    set judged 0
    set wrong 0
    foreach fall $falls {
        if {[catch {measure::crossing $times $clock [expr {$vddl / 2}] rise $fall} rise]} break
        set difference [expr {[measure::value_at $times $out $fall] - [measure::value_at $times $reference $fall]}]
        if {abs($difference) < 5e-3} continue
        incr judged
        set expected [expr {$difference > 0 ? 1 : 0}]
        if {[measure::bit_at $times $decision [expr {$rise - 10e-9}] $vddl] != $expected} {
            incr wrong
        }
    }
    if {$judged < 16} {
        error "only $judged comparator decisions to judge, at least 16 expected"
    }
    figure decisions $judged
    figure wrong_decisions $wrong
}

# ---- main

if {[info script] eq $::argv0} {
    lassign $argv bench folder
    if {$folder eq {} && [info exists ::env(SIGNOFF_DIR)]} {
        set folder $::env(SIGNOFF_DIR)
    }
    if {$bench eq {} || $folder eq {}} {
        puts stderr "usage: post.tcl BENCH RUN_FOLDER"
        exit 2
    }
    if {[info commands post::$bench] eq {}} {
        puts stderr "post.tcl: no bench $bench"
        exit 2
    }
    if {[catch {post::$bench $folder} message]} {
        puts stderr "post.tcl $bench: $message"
        exit 1
    }
}
