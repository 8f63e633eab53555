# Tests of the post scripts' figures, on synthetic bench output with known answers.

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]
source [file join $root scripts post.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] dhomax-post-[pid]]
file mkdir $scratch
set env(SIGNOFF_VDDL) 1.2

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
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

# figures printed by a post procedure, as a list of {name value}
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
        lappend figures [list [lindex $line 0] [lindex $line 2]]
    }
    close $channel
    return $figures
}

proc values {figures name} {
    set found {}
    foreach figure $figures {
        if {[lindex $figure 0] eq $name} {
            lappend found [lindex $figure 1]
        }
    }
    return $found
}

proc folder {name} {
    set path [file join $::scratch $name]
    file mkdir $path
    return $path
}

# ---- static: a staircase of 28 points, read at the end of each

# trim pins of one input at code, as sign and five magnitude bits on 1.2 V
proc trim_bits {code} {
    set bits [expr {$code < 0 ? 1.2 : 0.0}]
    set magnitude [expr {abs($code)}]
    foreach k {4 3 2 1 0} {
        lappend bits [expr {($magnitude >> $k) & 1 ? 1.2 : 0.0}]
    }
    return $bits
}

proc trim_names {} {
    set names {}
    foreach input {1 2 3 4} {
        foreach k {5 4 3 2 1 0} {
            lappend names v(t${input}_$k)
        }
    }
    return $names
}

proc staircase {folder offsets {moving -1} {done_at 80e-6} {codes {0 0 0 0}}} {
    set rows {}
    set hold 6e-6
    set start 90e-6
    set bits {}
    foreach code $codes {
        lappend bits {*}[trim_bits $code]
    }
    for {set i 0} {$i <= 5200} {incr i} {
        set t [expr {$i * 0.05e-6}]
        set point [expr {$t < $start ? 0 : min(27, int(($t - $start) / $hold))}]
        set level [expr {0.3 + 0.05 * $point}]
        set sources [list $level [expr {$level + 0.02}] [expr {$level + 0.2}] [expr {$level + 0.6}]]
        set out [expr {$level + [lindex $offsets [expr {$point % [llength $offsets]}]]}]
        if {$point == $moving} {
            # still settling when read
            set out [expr {$out + 1e-3 * ($t - $start - $point * $hold) / $hold}]
        }
        set done [expr {$t > $done_at ? 1.2 : 0.0}]
        lappend rows [list $t $out {*}$sources {*}$sources $done {*}$bits]
    }
    write_table [file join $folder static.dat] \
        [list time v(out) v(src1) v(src2) v(src3) v(src4) v(in1) v(in2) v(in3) v(in4) v(cal_done) {*}[trim_names]] $rows
}

test static-1 {error of every point, in mV} -body {
    set folder [folder static1]
    staircase $folder {0.5e-3 -1.5e-3}
    set errors [values [capture {post::static $folder}] error_mv]
    list [llength $errors] [near [lindex $errors 0] 0.5 1e-6] [near [lindex $errors 1] -1.5 1e-6]
} -result {28 1 1}

test static-2 {a point still moving fails} -body {
    set folder [folder static2]
    staircase $folder {0.0} 5
    post::static $folder
} -returnCodes error -match glob -result {output still moving*}

test static-3 {calibration ending after the first point fails} -body {
    set folder [folder static3]
    staircase $folder {0.0} -1 93e-6
    post::static $folder
} -returnCodes error -match glob -result {point ending at*before calibration ended*}

test static-5 {trim codes left by the calibration, signs and magnitudes} -body {
    set folder [folder static5]
    staircase $folder {0.0} -1 80e-6 {3 -5 0 -31}
    set figures [capture {post::static $folder}]
    list [values $figures code1] [values $figures code2] [values $figures code3] [values $figures code4]
} -result {3 -5 0 -31}

test static-4 {a missing file fails} -body {
    post::static [folder static4]
} -returnCodes error -match glob -result {no table*}

# ---- tie: single, tie of two, tie of four at one level and another

proc ties {folder errors} {
    set rows {}
    set plan {
        {0 {0.3 0.9 0.9 0.9}} {100e-6 {0.3 0.3 0.9 0.9}} {130e-6 {0.3 0.3 0.3 0.3}}
        {160e-6 {0.9 1.5 1.5 1.5}} {170e-6 {0.9 0.9 1.5 1.5}} {200e-6 {0.9 0.9 0.9 0.9}}
        {230e-6 {1.5 2.1 2.1 2.1}} {240e-6 {1.5 1.5 2.1 2.1}} {270e-6 {1.5 1.5 1.5 1.5}}
    }
    for {set i 0} {$i <= 3000} {incr i} {
        set t [expr {$i * 0.1e-6}]
        set k 0
        for {set j 0} {$j < 9} {incr j} {
            if {$t >= [lindex $plan $j 0]} {set k $j}
        }
        set sources [lindex $plan $k 1]
        set lowest [tcl::mathfunc::min {*}$sources]
        set out [expr {$lowest + [lindex $errors $k]}]
        lappend rows [list $t $out {*}$sources {*}$sources [expr {$t > 80e-6 ? 1.2 : 0.0}]]
    }
    write_table [file join $folder tie.dat] \
        {time v(out) v(src1) v(src2) v(src3) v(src4) v(in1) v(in2) v(in3) v(in4) v(cal_done)} $rows
}

test tie-1 {shifts against the single winner of the same level} -body {
    set folder [folder tie1]
    ties $folder {0.4e-3 0.1e-3 0.9e-3 -0.2e-3 -0.7e-3 0.3e-3 0.0 1.5e-3 -1.0e-3}
    set shifts {}
    foreach value [values [capture {post::tie $folder}] shift_mv] {
        lappend shifts [format %.2f $value]
    }
    set shifts
} -result {-0.30 0.50 -0.50 0.50 1.50 -1.00}

test tie-2 {a missing column fails} -body {
    set folder [folder tie2]
    write_table [file join $folder tie.dat] {time v(out)} {{0 0} {1e-6 0}}
    post::tie $folder
} -returnCodes error -match glob -result {no column*}

# ---- function: cycles, codes, errors each microsecond, power

proc function_run {folder error_at power_before power_after} {
    set rows {}
    for {set i 0} {$i <= 2600} {incr i} {
        set t [expr {$i * 0.1e-6}]
        set clk [expr {($i % 10) < 5 ? 1.2 : 0.0}]
        set rst [expr {$t >= 8e-6 ? 1.2 : 0.0}]
        set done [expr {$t >= 80.05e-6 ? 1.2 : 0.0}]
        set in1 [expr {1.0 - 1e3 * ($t > 100e-6 ? $t - 100e-6 : 0)}]
        set in2 [expr {$in1 + 0.01}]
        set out [expr {$in1 + [{*}$error_at $t]}]
        set power [expr {$t < 82e-6 ? $power_before : $power_after}]
        # trims: input 1 at -5 (sign and 00101), input 2 at +18 (010010), others 0
        set trims [list 1.2 0 0 1.2 0 1.2  0 1.2 0 0 1.2 0  0 0 0 0 0 0  0 0 0 0 0 0]
        lappend rows [list $t $out $in1 $in2 [expr {$in1 + 0.1}] [expr {$in1 + 0.2}] $done 0 $power $clk $rst {*}$trims]
    }
    set names {time v(out) v(in1) v(in2) v(in3) v(in4) v(cal_done) v(cal) power v(clk) v(rst_n)}
    foreach k {1 2 3 4} {
        foreach b {5 4 3 2 1 0} {
            lappend names v(t${k}_$b)
        }
    }
    write_table [file join $folder function.dat] $names $rows
}

proc ramp_error {t} {
    expr {$t < 150e-6 ? 0.2e-3 : -0.6e-3}
}

test function-1 {cycles, codes, error samples and power} -body {
    set folder [folder function1]
    function_run $folder ramp_error 1e-3 0.3e-3
    set figures [capture {post::function $folder}]
    set errors [values $figures error_mv]
    list [values $figures cal_cycles] [values $figures code1] [values $figures code2] [values $figures code3] \
        [llength $errors] [near [tcl::mathfunc::max {*}$errors] 0.2 1e-6] \
        [near [tcl::mathfunc::min {*}$errors] -0.6 1e-6] [near [values $figures power_mw] 0.3 1e-6]
} -result {72 -5 18 0 180 1 1 1}

test function-2 {no CAL_DONE fails} -body {
    set folder [folder function2]
    function_run $folder ramp_error 1e-3 1e-3
    set table [measure::read_table [file join $folder function.dat]]
    dict set table v(cal_done) [lrepeat [llength [dict get $table time]] 0.0]
    set names [dict keys $table]
    set rows {}
    set count [llength [dict get $table time]]
    for {set i 0} {$i < $count} {incr i} {
        set row {}
        foreach name $names {
            lappend row [lindex [dict get $table $name] $i]
        }
        lappend rows $row
    }
    write_table [file join $folder function.dat] $names $rows
    post::function $folder
} -returnCodes error -match glob -result {no rise through 0.6*}

# ---- supply: BIAS_OK threshold, level near zero, error shift

test supply-1 {threshold, early level and shift} -body {
    set folder [folder supply1]
    set rows {}
    for {set i 0} {$i <= 1100} {incr i} {
        set t [expr {$i * 1e-6}]
        set vdd [expr {min(3.3, 3.3 * $t / 1e-3)}]
        set ok [expr {$vdd >= 2.7 ? 1.2 : ($vdd < 1.0 ? 0.05 * $vdd : 0.0)}]
        # error of 1.4 mV at 2.7 V falling to 0.2 mV at full supply
        set error [expr {$vdd < 2.0 ? 0.1 : 0.2e-3 + 2e-3 * (3.3 - $vdd)}]
        lappend rows [list $t $vdd $ok [expr {0.9 + $error}] 0.9]
    }
    write_table [file join $folder supply.dat] {time v(vdd) v(bias_ok) v(out) v(in1)} $rows
    set figures [capture {post::supply $folder}]
    list [near [values $figures bias_ok_v] 2.7 0.01] [near [values $figures low_v] 0.05 0.001] \
        [near [values $figures shift_mv] 1.2 0.03]
} -result {1 1 1}

# ---- pretrim

test pretrim-1 {output minus input 1 at the operating point} -body {
    set folder [folder pretrim1]
    write_table [file join $folder pretrim.dat] {vdd_source v(out) v(in1) v(in2) v(in3) v(in4)} \
        {{3.3 0.9021 0.9 1.5 1.5 1.5}}
    near [values [capture {post::pretrim $folder}] error_mv] 2.1 1e-6
} -result 1

# ---- step: input k steps in step_k.dat

# The winner's source goes from 0.8 V down to 0.3 V at 10 us and up again at
# 20 us with 2 ns edges, the others hold 1.5 V. OUT follows with time
# constants 'down' and 'up' in ns, so it settles to 2 mV in tau * ln(250).
# Samples are 1 ns apart for 600 ns after each edge and 50 ns elsewhere.
# 'stepping' names the input whose source steps, the winner by default.
proc step_run {folder winner down up {stepping {}}} {
    if {$stepping eq {}} {
        set stepping $winner
    }
    set rows {}
    for {set n 0} {$n <= 30000} {incr n} {
        if {$n % 50 != 0 && !($n > 10000 && $n < 10600) && !($n > 20000 && $n < 20600)} continue
        set t [expr {$n * 1e-9}]
        if {$n < 10000} {
            set source 0.8
            set out 0.8
        } elseif {$n < 20000} {
            set source [expr {max(0.3, 0.8 - 0.25 * ($n - 10000))}]
            set out [expr {0.3 + 0.5 * exp(-($n - 10000.0) / $down)}]
        } else {
            set source [expr {min(0.8, 0.3 + 0.25 * ($n - 20000))}]
            set out [expr {0.8 - 0.5 * exp(-($n - 20000.0) / $up)}]
        }
        set sources [lrepeat 4 1.5]
        lset sources [expr {$stepping - 1}] $source
        lappend rows [list $t $out {*}$sources]
    }
    write_table [file join $folder step_$winner.dat] {time v(out) v(src1) v(src2) v(src3) v(src4)} $rows
}

# one run a winner, time constants in ns as lists in winner order
proc step_runs {folder downs ups} {
    foreach winner {1 2 3 4} down $downs up $ups {
        step_run $folder $winner $down $up
    }
}

# figures against tau * ln(250), 1 if within 1.5 ns
proc step_check {figures names taus} {
    set result {}
    foreach name $names tau $taus {
        foreach value [values $figures $name] {
            lappend result [near $value [expr {$tau * log(250)}] 1.5]
        }
    }
    return $result
}

test step-1 {settling of both steps for every winner} -body {
    set folder [folder step1]
    step_runs $folder {40 50 30 45} {60 45 35 70}
    set figures [capture {post::step $folder}]
    step_check $figures \
        {settle_down_w1_ns settle_up_w1_ns settle_down_w2_ns settle_up_w2_ns settle_down_w3_ns settle_up_w3_ns settle_down_w4_ns settle_up_w4_ns} \
        {40 60 50 45 30 35 45 70}
} -result {1 1 1 1 1 1 1 1}

test step-2 {the slowest down step from input 2, the slowest up step from input 4} -body {
    set folder [folder step2]
    step_runs $folder {40 50 30 45} {60 45 35 70}
    set settle [values [capture {post::step $folder}] settle_ns]
    list [llength $settle] [near [lindex $settle 0] [expr {50 * log(250)}] 1.5] \
        [near [lindex $settle 1] [expr {70 * log(250)}] 1.5]
} -result {2 1 1}

test step-3 {the slowest down step from input 4, the slowest up step from input 2} -body {
    set folder [folder step3]
    step_runs $folder {40 30 35 55} {60 75 35 45}
    set settle [values [capture {post::step $folder}] settle_ns]
    list [llength $settle] [near [lindex $settle 0] [expr {55 * log(250)}] 1.5] \
        [near [lindex $settle 1] [expr {75 * log(250)}] 1.5]
} -result {2 1 1}

test step-4 {a missing winner fails} -body {
    set folder [folder step4]
    step_runs $folder {40 50 30 45} {60 45 35 70}
    file delete [file join $folder step_3.dat]
    post::step $folder
} -returnCodes error -match glob -result {no table*step_3.dat}

test step-5 {a garbled winner fails} -body {
    set folder [folder step5]
    step_runs $folder {40 50 30 45} {60 45 35 70}
    set channel [open [file join $folder step_2.dat] a]
    puts $channel "3.0001e-05  7.9e-01  1.5  3.0e-01x  1.5  1.5"
    close $channel
    post::step $folder
} -returnCodes error -match glob -result {*step_2.dat line *'3.0e-01x' is not a number}

test step-6 {a run in which another input steps fails} -body {
    set folder [folder step6]
    step_runs $folder {40 50 30 45} {60 45 35 70}
    step_run $folder 4 45 70 1
    post::step $folder
} -returnCodes error -result {step_4.dat: input 1 comes down to the winner's level}

test step-7 {an output that does not follow the step fails} -body {
    set folder [folder step7]
    step_runs $folder {40 50 30 45} {60 45 35 70}
    set table [measure::read_table [file join $folder step_3.dat]]
    set rows {}
    foreach t [dict get $table time] source [dict get $table v(src3)] {
        lappend rows [list $t 0.8 1.5 1.5 $source 1.5]
    }
    write_table [file join $folder step_3.dat] {time v(out) v(src1) v(src2) v(src3) v(src4)} $rows
    post::step $folder
} -returnCodes error -match glob -result {step_3.dat: OUT moves 0.000 V*}

# ---- psrr: input k the winner in psrr_LEVEL_wK.dat

# Supply ripple at OUT as a rejection in dB: 'dc' up to 10 kHz, falling on a
# log scale to 'mhz' at 1 MHz and on past it, at 30 degrees so that the
# imaginary part counts. Each level adds 5 dB at DC and 1 dB at 1 MHz.
proc psrr_runs {folder dcs mhzs} {
    foreach level {low middle high} extra {0 1 2} {
        foreach winner {1 2 3 4} dc $dcs mhz $mhzs {
            set dc [expr {$dc + 5 * $extra}]
            set mhz [expr {$mhz + $extra}]
            set rows {}
            foreach f {10 100 1e3 1e4 1e5 1e6 1e7} \
                rejection [list $dc $dc $dc $dc [expr {($dc + $mhz) / 2.0}] $mhz [expr {$mhz - ($dc - $mhz) / 2.0}]] {
                set magnitude [expr {pow(10, -$rejection / 20.0)}]
                lappend rows [list $f [expr {$magnitude * cos(acos(-1) / 6)}] [expr {$magnitude * sin(acos(-1) / 6)}]]
            }
            write_table [file join $folder psrr_${level}_w$winner.dat] {frequency v(out) v(out)} $rows
        }
    }
}

proc rounded_values {figures name} {
    set result {}
    foreach value [values $figures $name] {
        lappend result [format %.1f $value]
    }
    return $result
}

test psrr-1 {rejection of every winner at the lowest frequency and at 1 MHz} -body {
    set folder [folder psrr1]
    psrr_runs $folder {62 55 60 58} {24 26 23 21}
    set figures [capture {post::psrr $folder}]
    set result {}
    foreach level {low high} {
        foreach winner {1 2 3 4} {
            lappend result {*}[rounded_values $figures dc_${level}_w${winner}_db] \
                {*}[rounded_values $figures f1mhz_${level}_w${winner}_db]
        }
    }
    set result
} -result {62.0 24.0 55.0 26.0 60.0 23.0 58.0 21.0 72.0 26.0 65.0 28.0 70.0 25.0 68.0 23.0}

test psrr-2 {the worst at DC from input 2, at 1 MHz from input 4} -body {
    set folder [folder psrr2]
    psrr_runs $folder {62 55 60 58} {24 26 23 21}
    set figures [capture {post::psrr $folder}]
    list [rounded_values $figures dc_db] [rounded_values $figures f1mhz_db]
} -result {{55.0 60.0 65.0} {21.0 22.0 23.0}}

test psrr-3 {the worst at DC from input 4, at 1 MHz from input 2} -body {
    set folder [folder psrr3]
    psrr_runs $folder {58 60 62 54} {24 20 23 26}
    set figures [capture {post::psrr $folder}]
    list [rounded_values $figures dc_db] [rounded_values $figures f1mhz_db]
} -result {{54.0 59.0 64.0} {20.0 21.0 22.0}}

test psrr-4 {a missing winner fails} -body {
    set folder [folder psrr4]
    psrr_runs $folder {62 55 60 58} {24 26 23 21}
    file delete [file join $folder psrr_high_w3.dat]
    post::psrr $folder
} -returnCodes error -match glob -result {no table*psrr_high_w3.dat}

test psrr-5 {a garbled winner fails} -body {
    set folder [folder psrr5]
    psrr_runs $folder {62 55 60 58} {24 26 23 21}
    set channel [open [file join $folder psrr_middle_w2.dat] a]
    puts $channel "2e7  1.0e-2"
    close $channel
    post::psrr $folder
} -returnCodes error -match glob -result {*psrr_middle_w2.dat line 9: 2 values under 3 names}

test psrr-6 {a winner cut short fails} -body {
    set folder [folder psrr6]
    psrr_runs $folder {62 55 60 58} {24 26 23 21}
    write_table [file join $folder psrr_low_w4.dat] {frequency v(out) v(out)} {{10 1e-3 0} {100 1e-3 0}}
    post::psrr $folder
} -returnCodes error -result {psrr_low_w4.dat has other frequencies than the first case}

# ---- loop: fifteen two-pole loops whose margins are known in closed form

proc loop_cases {folder} {
    file copy -force [file join $::root tests cases tian_loop_cases.sp] $folder
    exec sh -c "cd $folder && ngspice -b tian_loop_cases.sp > tian.log 2>&1"
}

test loop-1 {margin and unity frequency of every winner and tie, the lowest single margin of each level} -body {
    set folder [folder loop1]
    loop_cases $folder
    set result {}
    foreach figure [capture {post::loop $folder}] {
        lassign $figure name value
        lappend result $name [format [expr {[string match *_deg $name] ? "%.0f" : "%.1f"}] $value]
    }
    set result
} -result {phase_margin_single_low_w1_deg 57 unity_single_low_w1_mhz 13.3\
    phase_margin_single_low_w2_deg 44 unity_single_low_w2_mhz 10.8\
    phase_margin_single_low_w3_deg 64 unity_single_low_w3_mhz 14.2\
    phase_margin_single_low_w4_deg 50 unity_single_low_w4_mhz 12.1\
    phase_margin_deg 44 phase_margin_deg 70 unity_tie_low_mhz 14.9\
    phase_margin_single_middle_w1_deg 64 unity_single_middle_w1_mhz 14.2\
    phase_margin_single_middle_w2_deg 70 unity_single_middle_w2_mhz 14.9\
    phase_margin_single_middle_w3_deg 57 unity_single_middle_w3_mhz 13.3\
    phase_margin_single_middle_w4_deg 44 unity_single_middle_w4_mhz 10.8\
    phase_margin_deg 44 phase_margin_deg 75 unity_tie_middle_mhz 15.3\
    phase_margin_single_high_w1_deg 50 unity_single_high_w1_mhz 12.1\
    phase_margin_single_high_w2_deg 75 unity_single_high_w2_mhz 15.3\
    phase_margin_single_high_w3_deg 70 unity_single_high_w3_mhz 14.9\
    phase_margin_single_high_w4_deg 64 unity_single_high_w4_mhz 14.2\
    phase_margin_deg 50 phase_margin_deg 57 unity_tie_high_mhz 13.3}

test loop-2 {a missing winner fails} -body {
    set folder [folder loop2]
    loop_cases $folder
    file delete [file join $folder loop_single_middle_w3_current.dat]
    post::loop $folder
} -returnCodes error -match glob -result {no table*loop_single_middle_w3_current.dat}

test loop-3 {a garbled winner fails} -body {
    set folder [folder loop3]
    loop_cases $folder
    set channel [open [file join $folder loop_single_high_w4_voltage.dat] a]
    puts $channel "1.0e9 nan 0 0 0"
    close $channel
    post::loop $folder
} -returnCodes error -match glob -result {*loop_single_high_w4_voltage.dat line *'nan' is not a number}

test loop-4 {a winner cut short fails} -body {
    set folder [folder loop4]
    loop_cases $folder
    foreach injection {voltage current} {
        set path [file join $folder loop_single_low_w3_$injection.dat]
        set lines [split [string trim [measure::read_text $path]] "\n"]
        set channel [open $path w]
        puts $channel [join [lrange $lines 0 end-20] "\n"]
        close $channel
    }
    post::loop $folder
} -returnCodes error -result {loop_single_low_w3_voltage.dat has other frequencies than the first case}

test loop-5 {a tie missing fails} -body {
    set folder [folder loop5]
    loop_cases $folder
    file delete [file join $folder loop_tie_high_voltage.dat]
    post::loop $folder
} -returnCodes error -match glob -result {no table*loop_tie_high_voltage.dat}

# ---- trim: one staircase of every code of every input

# Input k wins at 0.9 V for its codes -31 to 31 in turn, each held 3 us and
# sampled every 0.5 us, with a first sample still 0.3 mV off, as settling.
# 'shift' gives the output's shift in volts for an input and a code; 'skip'
# leaves out one {input code}, 'moving' makes one drift, 'tie' brings the next
# input down to the winner's level, and 'bits' rewrites the drive levels of one
# point.
proc trim_staircase {folder shift args} {
    array set options {skip {} moving {} bits {} tie {}}
    array set options $args
    set names {time v(out) v(src1) v(src2) v(src3) v(src4)}
    foreach k {1 2 3 4} {
        foreach bit {5 4 3 2 1 0} {
            lappend names v(drive${k}_$bit)
        }
    }
    set rows {}
    set i 0
    foreach input {1 2 3 4} {
        for {set code -31} {$code <= 31} {incr code} {
            if {[list $input $code] eq $options(skip)} continue
            set sources [lrepeat 4 1.5]
            lset sources [expr {$input - 1}] 0.9
            if {[list $input $code] eq $options(tie)} {
                lset sources [expr {$input % 4}] 0.9
            }
            set drives {}
            foreach k {1 2 3 4} {
                set value [expr {$k == $input ? $code : 0}]
                lappend drives [expr {$value < 0 ? 1.2 : 0.0}]
                foreach bit {4 3 2 1 0} {
                    lappend drives [expr {(abs($value) >> $bit) & 1 ? 1.2 : 0.0}]
                }
            }
            if {[lindex $options(bits) 0] eq [list $input $code]} {
                set drives [lindex $options(bits) 1]
            }
            set level [expr {0.9 + [{*}$shift $input $code]}]
            for {set sample 0} {$sample < 6} {incr sample} {
                set out [expr {$sample == 0 ? $level + 0.3e-3 : $level}]
                if {[list $input $code] eq $options(moving)} {
                    set out [expr {$level + 20e-6 * $sample}]
                }
                lappend rows [list [expr {$i * 0.5e-6}] $out {*}$sources {*}$drives]
                incr i
            }
        }
    }
    write_table [file join $folder trim.dat] $names $rows
}

# LSB 0.7 mV up and 0.6 mV down; input 2 has a 1.2 mV step from 15 to 16,
# input 3 a 1.1 mV one from -31 to -30
proc trim_shift {input code} {
    set shift [expr {$code >= 0 ? 0.7e-3 * $code : 0.6e-3 * $code}]
    if {$input == 2 && $code >= 16} {
        set shift [expr {$shift + 0.5e-3}]
    }
    if {$input == 3 && $code >= -30} {
        set shift [expr {$shift + 0.5e-3}]
    }
    return $shift
}

proc trim_figures {folder} {
    set figures {}
    foreach figure [capture {post::trim $folder}] {
        lappend figures [lindex $figure 0] [format %.3f [lindex $figure 1]]
    }
    return $figures
}

test trim-1 {range of each sign and largest step, the large step late or early} -body {
    set folder [folder trim1]
    trim_staircase $folder trim_shift
    trim_figures $folder
} -result {range_mv 21.700 range_mv 18.600 step_mv 0.700 range_mv 22.200 range_mv 18.600 step_mv 1.200\
    range_mv 21.700 range_mv 19.100 step_mv 1.100 range_mv 21.700 range_mv 18.600 step_mv 0.700}

proc trim_falling {input code} {
    expr {-0.7e-3 * $code}
}

test trim-2 {a trim that lowers the output for positive codes} -body {
    set folder [folder trim2]
    trim_staircase $folder trim_falling
    lrange [trim_figures $folder] 0 5
} -result {range_mv 21.700 range_mv 21.700 step_mv 0.700}

proc trim_one_way {input code} {
    expr {0.7e-3 * abs($code)}
}

test trim-3 {both signs moving the output one way fail} -body {
    set folder [folder trim3]
    trim_staircase $folder trim_one_way
    post::trim $folder
} -returnCodes error -match glob -result {input 1: codes +31 and -31 move the output the same way}

test trim-4 {a missing code fails} -body {
    set folder [folder trim4]
    trim_staircase $folder trim_shift skip {3 7}
    post::trim $folder
} -returnCodes error -result {input 3 has no point at code 7}

test trim-5 {an output still moving at the end of a code fails} -body {
    set folder [folder trim5]
    trim_staircase $folder trim_shift moving {2 -4}
    post::trim $folder
} -returnCodes error -match glob -result {input 2 code -4: output still moving*}

test trim-6 {a sign bit that does not reach its level fails} -body {
    set folder [folder trim6]
    set drives [lrepeat 24 0.0]
    lset drives 6 0.6
    lset drives 11 1.2
    trim_staircase $folder trim_shift bits [list {2 -1} $drives]
    post::trim $folder
} -returnCodes error -match glob -result {logic level 0.6*}

test trim-7 {a code held twice fails} -body {
    set folder [folder trim7]
    # input 4's code 10 written as code 8
    set drives [lrepeat 24 0.0]
    lset drives 20 1.2
    trim_staircase $folder trim_shift bits [list {4 10} $drives]
    post::trim $folder
} -returnCodes error -result {input 4 holds code 8 twice}

test trim-8 {a point with two inputs at the lowest level fails} -body {
    set folder [folder trim8]
    trim_staircase $folder trim_shift tie {1 5}
    post::trim $folder
} -returnCodes error -match glob -result {no single winner at*}

test trim-9 {a garbled number fails} -body {
    set folder [folder trim9]
    trim_staircase $folder trim_shift
    set channel [open [file join $folder trim.dat] a]
    puts $channel [join [lrepeat 30 1.0e-3x] "  "]
    close $channel
    post::trim $folder
} -returnCodes error -match glob -result {*is not a number}

test trim-10 {a missing file fails} -body {
    post::trim [folder trim10]
} -returnCodes error -match glob -result {no table*trim.dat}

file delete -force $scratch
cleanupTests
