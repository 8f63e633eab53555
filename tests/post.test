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

proc staircase {folder offsets {moving -1}} {
    set rows {}
    set hold 6e-6
    set start 90e-6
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
        set done [expr {$t > 80e-6 ? 1.2 : 0.0}]
        lappend rows [list $t $out {*}$sources {*}$sources $done]
    }
    write_table [file join $folder static.dat] \
        {time v(out) v(src1) v(src2) v(src3) v(src4) v(in1) v(in2) v(in3) v(in4) v(cal_done)} $rows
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
    staircase $folder {0.0}
    set table [measure::read_table [file join $folder static.dat]]
    set rows {}
    foreach t [dict get $table time] o [dict get $table v(out)] s1 [dict get $table v(src1)] \
            s2 [dict get $table v(src2)] s3 [dict get $table v(src3)] s4 [dict get $table v(src4)] {
        lappend rows [list $t $o $s1 $s2 $s3 $s4 $s1 $s2 $s3 $s4 [expr {$t > 93e-6 ? 1.2 : 0.0}]]
    }
    write_table [file join $folder static.dat] \
        {time v(out) v(src1) v(src2) v(src3) v(src4) v(in1) v(in2) v(in3) v(in4) v(cal_done)} $rows
    post::static $folder
} -returnCodes error -match glob -result {point ending at*before calibration ended*}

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

# ---- pretrim, psrr and loop

test pretrim-1 {output minus input 1 at the operating point} -body {
    set folder [folder pretrim1]
    write_table [file join $folder pretrim.dat] {vdd_source v(out) v(in1) v(in2) v(in3) v(in4)} \
        {{3.3 0.9021 0.9 1.5 1.5 1.5}}
    near [values [capture {post::pretrim $folder}] error_mv] 2.1 1e-6
} -result 1

test psrr-1 {rejection at the lowest frequency and at 1 MHz} -body {
    set folder [folder psrr1]
    set rows {}
    foreach f {10 100 1e3 1e4 1e5 1e6 1e7} {
        # -60 dB flat, rising 20 dB a decade from 10 kHz
        set magnitude [expr {1e-3 * sqrt(1 + ($f / 1e4) ** 2)}]
        lappend rows [list $f $magnitude 0.0]
    }
    foreach case {low middle high} {
        write_table [file join $folder psrr_$case.dat] {frequency v(out) v(out)} $rows
    }
    set figures [capture {post::psrr $folder}]
    set result {}
    foreach value [concat [values $figures dc_db] [values $figures f1mhz_db]] {
        lappend result [format %.1f $value]
    }
    set result
} -result {60.0 60.0 60.0 20.0 20.0 20.0}

test psrr-2 {a missing case fails} -body {
    set folder [folder psrr2]
    write_table [file join $folder psrr_low.dat] {frequency v(out) v(out)} {{10 1e-3 0} {1e6 1e-2 0}}
    post::psrr $folder
} -returnCodes error -match glob -result {no table*psrr_middle.dat}

test loop-1 {phase margins of both cases from ngspice} -body {
    set folder [folder loop1]
    file copy -force [file join $root tests cases tian_two_pole.sp] $folder
    exec sh -c "cd $folder && ngspice -b tian_two_pole.sp > tian.log 2>&1"
    foreach case {single tie} {
        set voltage [measure::read_table [file join $folder tian_voltage.dat]]
        set current [measure::read_table [file join $folder tian_current.dat]]
        # rename the test circuit's nodes to the loop bench's
        dict set voltage v(out) [dict get $voltage v(x)]
        dict set voltage v(out).imag [dict get $voltage v(x).imag]
        dict set voltage v(fb) [dict get $voltage v(y)]
        dict set voltage v(fb).imag [dict get $voltage v(y).imag]
        set loop [measure::tian_loop_gain $voltage $current v(out) v(fb) i(vtian)]
        lappend margins [format %.0f [lindex [measure::phase_margin $loop] 1]]
    }
    set margins
} -result {57 57}

file delete -force $scratch
cleanupTests
