#!/usr/bin/env tclsh
# Sequencer bench around the model: tclsh scripts/sequencer.tcl [RUN_FOLDER]
#
# Run by sign-off from the project's root, with the kit's models and
# dhomax_bias in $SIGNOFF_HEADER and $SIGNOFF_NETLIST. Prints its figures as
# "name = value", and exits non-zero when a run or a table cannot be read.

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] blocks.tcl]

namespace eval sequencer {
    variable output stdout
    variable messages stderr

    variable vdd 3.3
    variable vddl 1.2
    variable lsb 0.7e-3
    variable stop 150e-6
    variable step 50e-9

    # RST_N is released a quarter period after a rising clock edge. A release
    # on the edge is a recovery race in the part as well, and the cycle count
    # from it would depend on how the edge times round.
    variable reset_release 8.25e-6

    # BIAS_OK is taken away and RST_N pulsed while the second input is under
    # trim, from 40 to 54 us, away from the clock edges as well.
    variable disturbance_start 50.25e-6
    variable bias_off_time 5e-6
    variable reset_low_time 2e-6

    # A restart must drop CAL within this time of the disturbance: two clocks
    # for the BIAS_OK synchroniser and one for the state register.
    variable restart_delay 4e-6

    # clocks counted at rising edges: the wait before CAL (two to synchronise
    # BIAS_OK, eight for the bias lines), the clearing of the trims after a
    # disturbance, and CAL_DONE after CAL
    variable wait_clocks 10
    variable clear_clocks 3
    variable done_clocks 2

    # pins are read this long after a clock edge, once the sequencer's outputs
    # have crossed their bridges
    variable read_delay 0.25e-6

    variable columns {
        v(clk) v(rst_n) v(bias_ok) v(cal) v(cal_done)
        v(t1_5) v(t1_4) v(t1_3) v(t1_2) v(t1_1) v(t1_0) v(t2_5) v(t2_4) v(t2_3) v(t2_2) v(t2_1) v(t2_0)
        v(t3_5) v(t3_4) v(t3_3) v(t3_2) v(t3_1) v(t3_0) v(t4_5) v(t4_4) v(t4_3) v(t4_2) v(t4_1) v(t4_0)
    }
}

# ---- cases

# Each input's offset is written as the trim that cancels it, in LSB, so an
# offset of -2.3 LSB is the trim 2.3. With no comparator offset the sequencer
# settles on the largest trim that leaves OUT at or below VREFL, so its code
# steps at whole LSB of trim, and the half-LSB points fall between steps.
# The comparator offset (LSB) must leave the nominal codes as they are.
proc sequencer::cases {} {
    return {
        {name nominal         trims {3.3 -4.6 7.2 -0.75}     comparator 0    disturbance none}
        {name half_below      trims {3.3 -3.7 16.3 -16.7}    comparator 0    disturbance none}
        {name half_above      trims {3.7 -3.3 16.7 -16.3}    comparator 0    disturbance none}
        {name step_below      trims {3.8 -3.2 15.8 -15.2}    comparator 0    disturbance none}
        {name step_above      trims {4.2 -2.8 16.2 -14.8}    comparator 0    disturbance none}
        {name comparator_high trims {3.3 -4.6 7.2 -0.75}     comparator 3.4  disturbance none}
        {name comparator_low  trims {3.3 -4.6 7.2 -0.75}     comparator -3.4 disturbance none}
        {name beyond_range    trims {40 -40 31.6 -32.6}      comparator 0    disturbance none}
        {name bias_restart    trims {3.3 -4.6 7.2 -0.75}     comparator 0    disturbance bias}
        {name reset_restart   trims {3.3 -4.6 7.2 -0.75}     comparator 0    disturbance reset}
    }
}

# ---- expected codes

# Code that calibration must leave on one input, offsets in volts. Each search
# ends on the largest trim at which the comparator still finds OUT below VREFL
# (-32 when there is none), straight and with its inputs exchanged; the code is
# their mean rounded up, clipped to -31..31.
proc sequencer::expected_code {offset comparator lsb} {
    set straight -32
    set exchanged -32
    for {set trim -32} {$trim <= 31} {incr trim} {
        set above [expr {$offset + $trim * $lsb}]
        if {$above + $comparator <= 0} {
            set straight $trim
        }
        if {$above - $comparator < 0} {
            set exchanged $trim
        }
    }
    set mean [expr {int(floor(($straight + $exchanged + 1) / 2.0))}]
    return [expr {max(-31, min(31, $mean))}]
}

proc sequencer::expected_codes {case} {
    variable lsb
    set codes {}
    foreach trim [dict get $case trims] {
        lappend codes [expected_code [expr {-$trim * $lsb}] [expr {[dict get $case comparator] * $lsb}] $lsb]
    }
    return $codes
}

# ---- measurements

# Trim codes on the pins at time t, sign and magnitude, input 1 first.
proc sequencer::codes {table vddl t} {
    set times [measure::column $table time]
    set codes {}
    foreach input {1 2 3 4} {
        set magnitude 0
        foreach bit {4 3 2 1 0} {
            set level [measure::bit_at $times [measure::column $table v(t${input}_$bit)] $t $vddl]
            set magnitude [expr {2 * $magnitude + $level}]
        }
        set sign [measure::bit_at $times [measure::column $table v(t${input}_5)] $t $vddl]
        lappend codes [expr {$sign ? -$magnitude : $magnitude}]
    }
    return $codes
}

proc sequencer::edges {table column direction {from {}} {to {}}} {
    variable vddl
    set times [measure::column $table time]
    if {$from eq {}} {
        set from [lindex $times 0]
    }
    if {$to eq {}} {
        set to [lindex $times end]
    }
    return [measure::crossings $times [measure::column $table $column] [expr {$vddl / 2}] $direction $from $to]
}

# Rising clock edges after time from, up to and including time to.
proc sequencer::clocks {table from to} {
    return [llength [edges $table v(clk) rise $from $to]]
}

# Time of the nth rising clock edge after time t.
proc sequencer::clock_edge {table t n} {
    set edge [lindex [edges $table v(clk) rise $t] [expr {$n - 1}]]
    if {$edge eq {}} {
        error "fewer than $n rising clock edges after $t"
    }
    return $edge
}

# Trim pins that are high at time t.
proc sequencer::high_pins {table t} {
    variable vddl
    set times [measure::column $table time]
    set high {}
    foreach input {1 2 3 4} {
        foreach bit {5 4 3 2 1 0} {
            set pin v(t${input}_$bit)
            if {[measure::bit_at $times [measure::column $table $pin] $t $vddl]} {
                lappend high $pin
            }
        }
    }
    return $high
}

# Clocks before each rise of CAL, counted from the later rise of RST_N and
# BIAS_OK ahead of it.
proc sequencer::start_waits {table} {
    set waits {}
    foreach start [edges $table v(cal) rise] {
        set ready {}
        foreach column {v(rst_n) v(bias_ok)} {
            set rises [edges $table $column rise {} $start]
            if {$rises eq {}} {
                error "CAL rises at $start before $column has risen"
            }
            lappend ready [lindex $rises end]
        }
        lappend waits [clocks $table [tcl::mathfunc::max {*}$ready] $start]
    }
    return $waits
}

# Clocks from the last fall of CAL to the first rise of CAL_DONE.
proc sequencer::done_wait {table} {
    set done [lindex [edges $table v(cal_done) rise] 0]
    if {$done eq {}} {
        error "CAL_DONE never rises"
    }
    set falls [edges $table v(cal) fall {} $done]
    if {$falls eq {}} {
        error "CAL_DONE rises with no fall of CAL before it"
    }
    return [clocks $table [lindex $falls end] $done]
}

# Rising clock edges from the first RST_N release up to the first rise of
# CAL_DONE after it.
proc sequencer::cycles {table} {
    set release [lindex [edges $table v(rst_n) rise] 0]
    if {$release eq {}} {
        error "RST_N is never released"
    }
    set done [lindex [edges $table v(cal_done) rise $release] 0]
    if {$done eq {}} {
        error "CAL_DONE never rises"
    }
    return [llength [edges $table v(clk) rise $release $done]]
}

# Failed checks of one case, as a list of messages.
proc sequencer::check {case table} {
    variable vddl
    variable restart_delay
    variable wait_clocks
    variable clear_clocks
    variable done_clocks
    variable read_delay
    set failures {}
    set times [measure::column $table time]
    set end [lindex $times end]

    # calibration runs once, or twice around a disturbance
    set cal_rises [edges $table v(cal) rise]
    set done_rises [edges $table v(cal_done) rise]
    set disturbance [dict get $case disturbance]
    set runs [expr {$disturbance eq "none" ? 1 : 2}]
    if {[llength $cal_rises] != $runs} {
        lappend failures "CAL rises [llength $cal_rises] times, not $runs"
    }
    if {[llength $done_rises] != 1} {
        lappend failures "CAL_DONE rises [llength $done_rises] times, not once"
    } elseif {[llength $cal_rises] > 0 && [lindex $done_rises 0] < [lindex $cal_rises end]} {
        lappend failures "CAL_DONE rises before the last calibration starts"
    }
    if {[measure::bit_at $times [measure::column $table v(cal_done)] $end $vddl] != 1} {
        lappend failures "CAL_DONE is low at the end"
    }
    if {[measure::bit_at $times [measure::column $table v(cal)] $end $vddl] != 0} {
        lappend failures "CAL is high at the end"
    }

    # wait before each start, and CAL_DONE after CAL
    if {[catch {start_waits $table} waits]} {
        lappend failures $waits
    } else {
        foreach wait $waits {
            if {$wait < $wait_clocks} {
                lappend failures "CAL rises $wait clocks after RST_N and BIAS_OK are high, not $wait_clocks or more"
            }
        }
    }
    if {[llength $done_rises] == 1} {
        if {[catch {done_wait $table} wait]} {
            lappend failures $wait
        } elseif {$wait != $done_clocks} {
            lappend failures "CAL_DONE rises $wait clocks after CAL falls, not $done_clocks"
        }
    }

    if {$disturbance ne "none"} {
        set column [dict get {bias v(bias_ok) reset v(rst_n)} $disturbance]
        set start [lindex $cal_rises 0]
        set fall {}
        if {$start ne {}} {
            set fall [lindex [edges $table $column fall $start] 0]
        }
        if {$fall eq {}} {
            lappend failures "$column does not fall during calibration"
        } else {
            if {[measure::bit_at $times [measure::column $table v(cal_done)] $fall $vddl] != 0} {
                lappend failures "$column falls after calibration ended"
            }
            set cal_fall [lindex [edges $table v(cal) fall $fall] 0]
            if {$cal_fall eq {} || $cal_fall > $fall + $restart_delay} {
                lappend failures "CAL stays high after $column falls"
            }
            if {[high_pins $table $fall] eq {}} {
                lappend failures "every trim pin is low when $column falls, so their clearing is not seen"
            }
            set read [expr {[clock_edge $table $fall $clear_clocks] + $read_delay}]
            set left [high_pins $table $read]
            if {$left ne {}} {
                lappend failures "[join $left {, }] high $clear_clocks clocks after $column falls"
            }
            set back [lindex [edges $table $column rise $fall] 0]
            set restart {}
            if {$back ne {}} {
                set restart [lindex [edges $table v(cal) rise $back] 0]
            }
            if {$restart eq {}} {
                lappend failures "no restart after $column returns"
            } elseif {[lindex [edges $table v(cal_done) rise $restart] 0] eq {}} {
                lappend failures "CAL_DONE does not follow the restart"
            }
        }
    }

    # final codes
    set expected [expected_codes $case]
    set found [codes $table $vddl $end]
    foreach input {1 2 3 4} want $expected got $found {
        if {$got != $want} {
            lappend failures "input $input code $got, expected $want"
        }
    }
    return $failures
}

# ---- runs

proc sequencer::deck {case folder root model thresholds} {
    variable vdd
    variable vddl
    variable lsb
    variable stop
    variable step
    variable reset_release
    variable disturbance_start
    variable bias_off_time
    variable reset_low_time
    variable columns

    set name [dict get $case name]
    set never [expr {2 * $stop}]
    set bias_off $never
    set pulse $never
    switch -- [dict get $case disturbance] {
        none {}
        bias {set bias_off $disturbance_start}
        reset {set pulse $disturbance_start}
        default {error "case $name: unknown disturbance [dict get $case disturbance]"}
    }
    set trims [dict get $case trims]
    if {[llength $trims] != 4} {
        error "case $name: [llength $trims] trims, not 4"
    }

    set lines [list "* dhomax sequencer bench, case $name" ""]
    lappend lines ".param vdd = $vdd vddl = $vddl"
    lappend lines [format ".param t_vdd = 20u t_vddl = 5u t_reset = %g" $reset_release]
    lappend lines [format ".param t_bias_off = %g t_bias_on = %g" $bias_off [expr {$bias_off + $bias_off_time}]]
    lappend lines [format ".param t_pulse = %g t_pulse_end = %g" $pulse [expr {$pulse + $reset_low_time}]]
    set offsets {}
    foreach k {1 2 3 4} trim $trims {
        lappend offsets [format "offset%d = %.6g" $k [expr {-$trim * $lsb}]]
    }
    lappend lines ".param [join $offsets { }]"
    lappend lines [format ".param cmp_offset = %.6g lsb = %g" [expr {[dict get $case comparator] * $lsb}] $lsb]
    lappend lines [format ".param vdd_threshold = %.6g ibias_threshold = %.6g" \
        [dict get $thresholds vdd_threshold] [dict get $thresholds ibias_threshold]]
    lappend lines ".temp 27" ""
    lappend lines ".include sequencer.spice"
    lappend lines ".include [file join $root benches sequencer harness.spice]" ""
    lappend lines ".control" "pre_osdi $model" "set num_threads=1"
    lappend lines "* the sequencer's bridges need no tighter steps than the default trtol" "set xtrtol=7"
    lappend lines "set wr_singlescale" "set wr_vecnames" "option numdgt=12"
    lappend lines "save [join $columns { }]"
    lappend lines [format "tran %g %g" $step $stop]
    lappend lines "wrdata $name.dat [join $columns { }]"
    lappend lines ".endc" ".end"

    set path [file join $folder $name.sp]
    set channel [open $path w]
    puts $channel [join $lines "\n"]
    close $channel
    return $path
}

# The d_cosim subcircuit, its compiled sequencer reached through a link in the
# run folder. ngspice lowercases the paths in a model's parameters, so
# sim_args names the link by a lowercase path relative to the run folder, as
# the sign-off decks do, and a project under a folder with capitals still
# loads its sequencer.
proc sequencer::cosim_subcircuit {folder root} {
    set source [file join $root benches include sequencer.spice]
    set text [measure::read_text $source]
    set pattern {sim_args=\["\$ROOT/([^"]+)"\]}
    if {![regexp $pattern $text -> path]} {
        error "$source has no sim_args under \$ROOT to fill in"
    }
    set target [file join $root $path]
    if {![file readable $target]} {
        error "no $target: build it first"
    }
    set link [string tolower [file tail $path]]
    file delete [file join $folder $link]
    file link -symbolic [file join $folder $link] $target
    set channel [open [file join $folder sequencer.spice] w]
    puts -nonewline $channel [regsub $pattern $text "sim_args=\[\"./$link\"\]"]
    close $channel
}

# First line of an ngspice log that shows a failed run. Icarus that cannot
# open its file leaves d_cosim with no ports, which ngspice only warns about,
# and the run then goes on with the sequencer's outputs stuck low.
proc sequencer::log_error {text} {
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*error|timestep too small|cannot|not found|unknown|unable to open|mismatched xspice} $line]} {
            return [string trim $line]
        }
    }
    return {}
}

proc sequencer::simulate {case folder root model thresholds} {
    variable stop
    set name [dict get $case name]
    set deck [deck $case $folder $root $model $thresholds]
    file delete -force [file join $folder $name.dat]
    if {[catch {blocks::run $deck sequencer::log_error} message]} {
        error "case $name: $message"
    }
    set table [measure::read_table [file join $folder $name.dat]]
    set times [measure::column $table time]
    if {abs([lindex $times end] - $stop) > 1e-9} {
        error "case $name: the run stops at [lindex $times end] s, not $stop s"
    }
    return $table
}

proc sequencer::figure {name value} {
    variable output
    puts $output "$name = $value"
}

# Runs the cases named (every case by default) with the model's BIAS_OK
# thresholds, prints the figures and returns them with each case's codes.
proc sequencer::run {folder root thresholds {names {}}} {
    variable messages
    variable vddl
    set model [file join $root build model dhomax.osdi]
    set vvp [file join $root build cosim dhomax_seq_cosim.vvp]
    foreach needed [list $model $vvp] {
        if {![file readable $needed]} {
            error "no $needed: build it first"
        }
    }
    file mkdir $folder
    cosim_subcircuit $folder $root

    set failures 0
    set cycles {}
    set results [dict create]
    foreach case [cases] {
        set name [dict get $case name]
        if {$names ne {} && $name ni $names} continue
        set table [simulate $case $folder $root $model $thresholds]
        set found [check $case $table]
        set end [lindex [measure::column $table time] end]
        set codes [codes $table $vddl $end]
        dict set results codes $name $codes
        puts $messages "$name: codes $codes, expected [expected_codes $case],\
            [expr {[llength $found] ? "FAILED" : "passed"}]"
        foreach failure $found {
            puts $messages "  $failure"
        }
        incr failures [llength $found]
        if {$name eq "nominal" && [catch {cycles $table} cycles]} {
            puts $messages "  $cycles"
            incr failures
            set cycles {}
        }
    }
    figure failures $failures
    dict set results failures $failures
    if {$cycles eq {}} {
        error "no cycle count from the nominal case"
    }
    figure cycles $cycles
    dict set results cycles $cycles
    return $results
}

# The whole bench: BIAS_OK's thresholds from dhomax_bias at the corner that
# sign-off gives, then every case with them.
proc sequencer::bench {folder root} {
    set thresholds [blocks::bias_thresholds [file join $folder bias] [blocks::environment SIGNOFF_HEADER] \
        [blocks::environment SIGNOFF_NETLIST] [blocks::environment SIGNOFF_VDD] [blocks::environment SIGNOFF_VDDL]]
    figure bias_ok_vdd_v [format %.4f [dict get $thresholds vdd_threshold]]
    figure bias_ok_ibias_ua [format %.4f [expr {[dict get $thresholds ibias_threshold] * 1e6}]]
    run $folder $root $thresholds
}

# ---- main

if {[info script] eq $::argv0} {
    set folder [lindex $argv 0]
    if {$folder eq {} && [info exists ::env(SIGNOFF_DIR)]} {
        set folder $::env(SIGNOFF_DIR)
    }
    if {$folder eq {}} {
        puts stderr "usage: sequencer.tcl RUN_FOLDER"
        exit 2
    }
    if {[catch {sequencer::bench [file normalize $folder] [pwd]} message]} {
        puts stderr "sequencer.tcl: $message"
        exit 1
    }
}
