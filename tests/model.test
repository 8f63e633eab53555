# Tests of the model bench's measurements, on tables with known answers.

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model.tcl]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] dhomax-model-tests-[pid]]
file mkdir $scratch

# DC sweep of a code with OUT = 0.9 + code * step, in the given order of codes
proc code_sweep {step order} {
    set codes {}
    for {set code -31} {$code <= 31} {incr code} {
        lappend codes $code
    }
    if {$order eq "down"} {
        set codes [lreverse $codes]
    }
    set outs {}
    foreach code $codes {
        lappend outs [expr {0.9 + $code * $step}]
    }
    return [dict create v-sweep $codes v(out) $outs]
}

# AC table of a one-pole follower with its corner at pole Hz, 20 points a decade
proc one_pole {pole} {
    set table [dict create frequency {} v(out) {} v(out).imag {} v(in1) {} v(in1).imag {}]
    for {set i 0} {$i <= 120} {incr i} {
        set f [expr {1e3 * pow(10.0, $i / 20.0)}]
        set x [expr {$f / $pole}]
        dict lappend table frequency $f
        dict lappend table v(out) [expr {0.5 / (1.0 + $x * $x)}]
        dict lappend table v(out).imag [expr {-0.5 * $x / (1.0 + $x * $x)}]
        dict lappend table v(in1) 0.5
        dict lappend table v(in1).imag 0.0
    }
    return $table
}

# supply ripple at OUT: flat at dc_db below the ripple, then a zero at zero Hz
proc ripple {dc_db zero sign} {
    set a [expr {$sign * pow(10.0, -$dc_db / 20.0)}]
    set table [dict create frequency {} v(out) {} v(out).imag {}]
    for {set i 0} {$i <= 60} {incr i} {
        set f [expr {10.0 * pow(10.0, $i / 10.0)}]
        dict lappend table frequency $f
        dict lappend table v(out) $a
        dict lappend table v(out).imag [expr {$a * $f / $zero}]
    }
    return $table
}

# ---- offset

test offset-1 {offset at finite loop gain} -body {
    # gain 1e4: OUT = 0.9999 * (0.9 + 2 mV)
    set out [expr {1e4 / (1.0 + 1e4) * 0.902}]
    format %.6f [expr {[model::offset $out 0.9 1e4] * 1e3}]
} -result 2.000000

test offset-2 {a negative offset keeps its sign} -body {
    set out [expr {1e4 / (1.0 + 1e4) * (1.5 - 3e-3)}]
    format %.6f [expr {[model::offset $out 1.5 1e4] * 1e3}]
} -result -3.000000

test offset-3 {a garbled output fails} -body {
    model::offset nan 0.9 1e4
} -returnCodes error -match glob -result {offset of 'nan'*}

test offset-4 {a loop gain of zero fails} -body {
    model::offset 0.9 0.9 0
} -returnCodes error -match glob -result {*not positive}

# ---- trim step

test lsb-1 {step of a rising code sweep, codes ascending} -body {
    near [model::lsb [code_sweep 0.66e-3 up] 1e12] 0.66e-3 1e-9
} -result 1

test lsb-2 {same step with the codes descending} -body {
    near [model::lsb [code_sweep 0.66e-3 down] 1e12] 0.66e-3 1e-9
} -result 1

test lsb-3 {a step twice as large reads twice as large} -body {
    near [model::lsb [code_sweep 1.32e-3 up] 1e12] 1.32e-3 1e-9
} -result 1

test lsb-4 {a code that lowers OUT is refused} -body {
    model::lsb [code_sweep -0.66e-3 up] 1e4
} -returnCodes error -match glob -result {*a positive code must raise OUT}

test lsb-5 {a sweep without code 31 fails} -body {
    set table [code_sweep 0.66e-3 up]
    dict set table v-sweep [lrange [dict get $table v-sweep] 0 end-1]
    dict set table v(out) [lrange [dict get $table v(out)] 0 end-1]
    model::lsb $table 1e4
} -returnCodes error -result {no point at 31 in the sweep}

# ---- bandwidth

test corner-1 {corner of a 2 MHz pole} -body {
    near [model::corner_frequency [one_pole 2e6] v(out) v(in1)] 2e6 2e4
} -result 1

test corner-2 {corner of a 5 MHz pole, not that of 2 MHz} -body {
    near [model::corner_frequency [one_pole 5e6] v(out) v(in1)] 5e6 5e4
} -result 1

test corner-3 {a response that never falls fails} -body {
    set table [one_pole 1e12]
    model::corner_frequency $table v(out) v(in1)
} -returnCodes error -match glob -result {*never falls 3 dB*}

test corner-4 {a missing column fails} -body {
    model::corner_frequency [one_pole 2e6] v(out) v(in2)
} -returnCodes error -match glob -result {no column v(in2)*}

# ---- supply rejection

test rejection-1 {rejection at DC and at 1 MHz, with the coupling's sign} -body {
    # zero at 10 kHz: 100 times the DC coupling at 1 MHz, so 40 dB less rejection
    lassign [model::rejection [ripple 100.0 1e4 -1]] dc high sign
    list [near $dc 100.0 0.01] [near $high 60.0 0.01] $sign
} -result {1 1 -1}

test rejection-2 {a positive coupling keeps its sign} -body {
    lindex [model::rejection [ripple 80.0 1e5 1]] 2
} -result 1

test rejection-3 {a table without the imaginary part fails} -body {
    set table [ripple 100.0 1e4 1]
    dict unset table v(out).imag
    model::rejection $table
} -returnCodes error -match glob -result {no column v(out).imag*}

# ---- output resistance

set cases [file join $root tests cases]

# the case table with v(out) and the injected current scaled
proc scaled_output {voltage current} {
    set table [measure::read_table [file join $::cases model_output.dat]]
    foreach name {v(out) v(out).imag} {
        dict set table $name [lmap value [dict get $table $name] {expr {$value * $voltage}}]
    }
    foreach name {i(vprobe) i(vprobe).imag} {
        dict set table $name [lmap value [dict get $table $name] {expr {$value * $current}}]
    }
    return $table
}

test rout-1 {12 Ohm at the lowest frequency} -body {
    format %.3f [model::output_resistance [scaled_output 1 1] v(out) i(vprobe)]
} -result 12.000

test rout-2 {twice the voltage reads twice the resistance} -body {
    format %.3f [model::output_resistance [scaled_output 2 1] v(out) i(vprobe)]
} -result 24.000

test rout-3 {twice the current reads half} -body {
    format %.3f [model::output_resistance [scaled_output 1 2] v(out) i(vprobe)]
} -result 6.000

test rout-4 {a current drawn out of OUT in place of into it fails} -body {
    model::output_resistance [scaled_output 1 -1] v(out) i(vprobe)
} -returnCodes error -match glob -result {OUT falls with the current into it*}

test rout-5 {a run that starts where the impedance is reactive fails} -body {
    set table [scaled_output 1 1]
    foreach name [dict keys $table] {
        dict set table $name [lrange [dict get $table $name] 5 end]
    }
    model::output_resistance $table v(out) i(vprobe)
} -returnCodes error -match glob -result {*is not resistive}

test rout-6 {no current fails} -body {
    model::output_resistance [scaled_output 1 0] v(out) i(vprobe)
} -returnCodes error -match glob -result {no current into OUT*}

test rout-7 {a garbled table fails} -body {
    model::output_resistance [measure::read_table [file join $cases model_output_garbled.dat]] v(out) i(vprobe)
} -returnCodes error -match glob -result {*'1.2000000x0000e+01' is not a number}

test rout-8 {a table without the current fails} -body {
    set table [scaled_output 1 1]
    dict unset table i(vprobe).imag
    model::output_resistance $table v(out) i(vprobe)
} -returnCodes error -match glob -result {no column i(vprobe).imag*}

# ---- frozen codes and drift

test estimate-1 {OUT 1.4 steps above VREFL takes code -2, not the nearest -1} -body {
    model::estimated_code [expr {0.9 + 1.4 * 0.66e-3}] 0.9 0.66e-3
} -result -2

test estimate-2 {OUT 1.6 steps below VREFL takes code 1, not the nearest 2} -body {
    model::estimated_code [expr {0.9 - 1.6 * 0.66e-3}] 0.9 0.66e-3
} -result 1

test estimate-3 {a code that lands exactly on the reference is kept} -body {
    model::estimated_code 1.5 0.0 0.5
} -result -3

test estimate-4 {a step twice as large takes half the code} -body {
    model::estimated_code [expr {0.9 + 4.4 * 0.66e-3}] 0.9 1.32e-3
} -result -3

test estimate-5 {the range ends clip} -body {
    list [model::estimated_code 1.0 0.9 0.66e-3] [model::estimated_code 0.8 0.9 0.66e-3]
} -result {-31 31}

test estimate-6 {a garbled output fails} -body {
    model::estimated_code 0.9x 0.9 0.66e-3
} -returnCodes error -match glob -result {code for OUT '0.9x'*}

test estimate-7 {a step of zero fails} -body {
    model::estimated_code 0.9 0.9 0
} -returnCodes error -result {trim step 0 is not positive}

test window-1 {largest code at or below VREFL, codes ascending} -body {
    model::largest_code_below {-3 -2 -1 0 1} {0.8985 0.8992 0.9001 0.9008 0.9014} 0.9
} -result -2

test window-2 {same window with the codes descending} -body {
    model::largest_code_below {1 0 -1 -2 -3} {0.9014 0.9008 0.9001 0.8992 0.8985} 0.9
} -result -2

test window-3 {the largest such code, not the first crossing} -body {
    model::largest_code_below {-1 0 1 2} {0.8995 0.9002 0.8999 0.9006} 0.9
} -result 1

test window-4 {above VREFL at every code down to -31 gives -31} -body {
    model::largest_code_below {-31 -30 -29} {0.9003 0.9009 0.9016} 0.9
} -result -31

test window-5 {at or below VREFL at every code up to 31 gives 31} -body {
    model::largest_code_below {29 30 31} {0.8984 0.8991 0.8997} 0.9
} -result 31

test window-6 {a window entirely above VREFL fails} -body {
    model::largest_code_below {2 3 4} {0.9003 0.9009 0.9016} 0.9
} -returnCodes error -result {OUT is above 0.9 V at every code from 2 to 4}

test window-7 {a window entirely below VREFL fails} -body {
    model::largest_code_below {2 3 4} {0.8984 0.8991 0.8997} 0.9
} -returnCodes error -result {OUT is at or below 0.9 V up to code 4, the top of the window}

test window-8 {a garbled output fails} -body {
    model::largest_code_below {0 1} {0.8995 nan} 0.9
} -returnCodes error -result {'nan' at code '1' is not a pair of numbers}

test window-9 {codes and outputs of unequal length fail} -body {
    model::largest_code_below {0 1 2} {0.8995 0.9002} 0.9
} -returnCodes error -result {3 codes against 2 outputs}

test coefficient-1 {slope between the two ends} -body {
    format %.4f [expr {[model::temperature_coefficient {-40 -0.1e-3} {125 0.065e-3}] * 1e6}]
} -result 1.0000

test coefficient-2 {the ends in the other order give the same slope} -body {
    format %.4f [expr {[model::temperature_coefficient {125 0.065e-3} {-40 -0.1e-3}] * 1e6}]
} -result 1.0000

test coefficient-3 {a falling offset gives a negative slope} -body {
    format %.4f [expr {[model::temperature_coefficient {-40 0.2e-3} {125 -0.13e-3}] * 1e6}]
} -result -2.0000

test coefficient-4 {both ends at one temperature fail} -body {
    model::temperature_coefficient {27 0.1e-3} {27 0.2e-3}
} -returnCodes error -result {both offsets at 27 C}

test coefficient-5 {a garbled offset fails} -body {
    model::temperature_coefficient {-40 0.1e-3} {125 x}
} -returnCodes error -match glob -result {coefficient from*}

test agreement-1 {a comparison on the fitted data is named a fit residual} -body {
    list [model::agreement_name drift1 1] [model::agreement_name drift1 0]
} -result {drift1_fit_residual_mv drift1_match_mv}

test calibration-1 {windows at the corner's temperature, then code 0 cold and hot} -body {
    set text [model::calibration_lines {{-1 0 1} {0 1 2} {-2 -1 0} {3 4 5}}]
    set cold [string first "option temp=-40\n" $text]
    set hot [string first "option temp=125\n" $text]
    set names {}
    foreach name {window4_5 cold1 cold4 hot1 hot4} {
        set at [string first "wrdata $name.dat" $text]
        lappend names [expr {$at < $cold ? "corner" : ($at < $hot ? "cold" : "hot")}]
    }
    list $names [regexp {alter vcode4 dc=5\ndc vlevel[^\n]*\nwrdata window4_5.dat} $text]
} -result {{corner cold cold hot hot} 1}

# ---- match

test match-1 {largest difference, worst point last} -body {
    format %.3f [expr {[model::largest_difference {0.9 1.1 1.3} {0.9001 1.1002 1.3007}] * 1e3}]
} -result 0.700

test match-2 {largest difference, worst point first and of the other sign} -body {
    format %.3f [expr {[model::largest_difference {0.9 1.1 1.3} {0.8993 1.1002 1.3001}] * 1e3}]
} -result 0.700

test match-3 {lists of unequal length fail} -body {
    model::largest_difference {0.9 1.1} {0.9}
} -returnCodes error -result {2 values against 1}

test match-4 {a garbled value fails} -body {
    model::largest_difference {0.9 1.1} {0.9 x}
} -returnCodes error -match glob -result {*not a pair of numbers}

test match-5 {a nan from a failed point fails} -body {
    model::largest_difference {0.9 1.1} {0.9 nan}
} -returnCodes error -match glob -result {*not a pair of numbers}

test match-6 {no values at all fail} -body {
    model::largest_difference {} {}
} -returnCodes error -result {0 values against 0}

# ---- tables on disk

test table-1 {a table with the wrong number of points fails} -body {
    set channel [open [file join $scratch short.dat] w]
    puts $channel " v-sweep  v(out)\n 0.3  0.3001\n 0.5  0.5001"
    close $channel
    model::table $scratch short 7
} -returnCodes error -result {short.dat holds 2 points, not 7}

test table-2 {a missing table fails} -body {
    model::table $scratch absent 7
} -returnCodes error -match glob -result {no table *absent.dat}

test compare-1 {two run folders compared point by point} -body {
    foreach side {a b} shift {0 0.4e-3} {
        file mkdir [file join $scratch $side]
        set channel [open [file join $scratch $side sweep.dat] w]
        puts $channel " v-sweep  v(out)"
        foreach level {0.3 0.9 1.5} {
            puts $channel " $level  [expr {$level + ($level == 0.9 ? $shift : 0)}]"
        }
        close $channel
    }
    format %.3f [expr {[model::compare [file join $scratch a] [file join $scratch b] sweep] * 1e3}]
} -result 0.400

test compare-2 {errors compared at each side's own pin} -body {
    foreach side {a b} droop {30e-6 0} shift {0 0.2e-3} {
        set channel [open [file join $scratch $side drift.dat] w]
        puts $channel " temp-sweep  v(out)  v(in2)"
        foreach t {-40 40 120} {
            set in [expr {0.9 - $droop}]
            puts $channel " $t  [expr {$in + ($t == 120 ? $shift : 0)}]  $in"
        }
        close $channel
    }
    format %.3f [expr {[model::compare_error [file join $scratch a] [file join $scratch b] drift 2] * 1e3}]
} -result 0.200

test compare-3 {the error of another input's pin is refused} -body {
    model::compare_error [file join $scratch a] [file join $scratch b] drift 1
} -returnCodes error -match glob -result {no column v(in1)*}

# ---- the model itself, compiled here and run at single operating points

# OUT, CMP_OUT and BIAS_OK of the model at one operating point; pins sets
# IN1..IN4, and controls sets other sources by name
proc operate {parameters pins controls} {
    set sources [dict create vdd 3.3 vddl 1.2 vrefl 0.9 vrefh 1.5 cal 0 calsel0 0 calsel1 0 calsel2 0 calsel3 0 \
        cmp_en 0 cmp_swap 0 t1_5 0 t1_4 0 t1_3 0 t1_2 0 t1_1 0 t1_0 0]
    foreach {name value} $controls {
        dict set sources $name $value
    }
    set deck [file join $::scratch operate.sp]
    set channel [open $deck w]
    puts $channel "* model operating point"
    dict for {name value} $sources {
        puts $channel "v$name $name 0 $value"
    }
    foreach k {1 2 3 4} value $pins {
        puts $channel "vin$k in$k 0 $value"
    }
    puts $channel "ibias vdd ibias 10u\ncload out 0 2p\nvzero zero 0 0"
    puts $channel "ndut vdd 0 vddl in1 in2 in3 in4 out ibias vrefl vrefh t1_5 t1_4 t1_3 t1_2 t1_1 t1_0"
    puts $channel "+ zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero"
    puts $channel "+ cal calsel3 calsel2 calsel1 calsel0 cmp_en cmp_swap zero cmp_out bias_ok dhomax_parameters"
    puts $channel ".model dhomax_parameters dhomax_model $parameters"
    puts $channel ".control\npre_osdi $::osdi\nset num_threads=1\nset wr_vecnames\noption numdgt=12\nop"
    puts $channel "wrdata [file join $::scratch operate.dat] v(out) v(cmp_out) v(bias_ok)\n.endc\n.end"
    close $channel
    exec ngspice -b $deck >& [file join $::scratch operate.log]
    set table [measure::read_table [file join $::scratch operate.dat]]
    set values {}
    foreach name {v(out) v(cmp_out) v(bias_ok)} {
        lappend values [lindex [measure::column $table $name] 0]
    }
    return $values
}

set osdi [file join $scratch dhomax.osdi]
exec openvaf [file join $root model dhomax.va] -o $osdi >& [file join $scratch openvaf.log]
set exact "gain=1e12 lsb=0.5m"

test model-1 {lowest input plus its offset} -body {
    lassign [operate "$exact offset2=2m" {1.5 0.9 1.2 1.4} {}] out
    format %.4f [expr {($out - 0.9) * 1e3}]
} -result 2.0000

test model-2 {a positive code raises OUT by code times lsb} -body {
    lassign [operate $exact {0.9 1.5 1.5 1.5} {t1_1 1.2 t1_0 1.2}] out
    format %.4f [expr {($out - 0.9) * 1e3}]
} -result 1.5000

test model-3 {the sign bit makes the same code lower OUT} -body {
    lassign [operate $exact {0.9 1.5 1.5 1.5} {t1_5 1.2 t1_1 1.2 t1_0 1.2}] out
    format %.4f [expr {($out - 0.9) * 1e3}]
} -result -1.5000

test model-4 {finite loop gain} -body {
    lassign [operate "gain=1e3 lsb=0.5m" {0.9 1.5 1.5 1.5} {}] out
    format %.4f [expr {($out - 0.9) * 1e3}]
} -result -0.8991

test model-5 {tie of two and of four} -body {
    lassign [operate "$exact tie2=-0.2m tie4=-0.5m" {0.9 1.5 1.5 1.5} {}] single
    set shifts {}
    foreach pins {{0.9 0.9 1.5 1.5} {0.9 0.9 0.9 0.9}} {
        lassign [operate "$exact tie2=-0.2m tie4=-0.5m" $pins {}] out
        lappend shifts [format %.4f [expr {($out - $single) * 1e3}]]
    }
    set shifts
} -result {-0.2000 -0.5000}

test model-6 {calibration: the selected input sees VREFL, the others VREFH} -body {
    lassign [operate $exact {0.3 0.4 0.5 0.6} {cal 1.2 calsel2 1.2 vrefl 0.95}] out
    format %.4f $out
} -result 0.9500

test model-7 {swing limits} -body {
    set outs {}
    foreach pins {{0 3.3 3.3 3.3} {3.3 3.3 3.3 3.3}} {
        lassign [operate "$exact out_low=0.12 headroom=0.7" $pins {}] out
        lappend outs [format %.3f $out]
    }
    set outs
} -result {0.120 2.600}

test model-8 {comparator: high for OUT above VREFL, inverted by CMP_SWAP, low when disabled} -body {
    set decisions {}
    foreach pins {{0.902 1.5 1.5 1.5} {0.898 1.5 1.5 1.5}} {
        foreach controls {{cmp_en 1.2} {cmp_en 1.2 cmp_swap 1.2} {}} {
            lassign [operate $exact $pins $controls] out decision
            lappend decisions [expr {round($decision / 1.2)}]
        }
    }
    set decisions
} -result {1 0 0 0 1 0}

test model-9 {comparator offset moves its threshold} -body {
    lassign [operate "$exact cmp_offset=-3m" {0.902 1.5 1.5 1.5} {cmp_en 1.2}] out decision
    expr {round($decision / 1.2)}
} -result 0

test model-10 {BIAS_OK needs both the supply and the bias current} -body {
    set levels {}
    foreach vdd {3.3 2.5} {
        lassign [operate "$exact vdd_threshold=2.7" {0.9 1.5 1.5 1.5} [list vdd $vdd]] out decision ok
        lappend levels [expr {round($ok / 1.2)}]
    }
    lassign [operate "$exact ibias_threshold=20u" {0.9 1.5 1.5 1.5} {}] out decision ok
    lappend levels [expr {round($ok / 1.2)}]
} -result {1 0 0}

file delete -force $scratch
cleanupTests
