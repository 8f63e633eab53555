# Measurements on ngspice wrdata tables, for the benches' post scripts.
#
# Every procedure raises an error rather than return a guess: a missing file or
# column, a garbled number, or a point outside the data all stop the run.

namespace eval measure {}

# Whole text of a file, or an error naming what was expected there
proc measure::read_text {path {what file}} {
    if {![file readable $path]} {
        error "no $what $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Tcl takes nan and inf for numbers
proc measure::finite {value} {
    expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}
}

# Reads a wrdata table written with wr_singlescale and wr_vecnames. Repeated
# header lines (appended runs) are skipped. Complex columns come as a real and
# an imaginary column under the same name; they are named NAME and NAME.imag.
proc measure::read_table {path} {
    set text [read_text $path table]

    set header {}
    set rows {}
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set line [string trim $line]
        if {$line eq ""} continue
        set words [regexp -all -inline {\S+} $line]
        if {$header eq {}} {
            set header $words
            continue
        }
        if {$words eq $header} continue
        if {[llength $words] != [llength $header]} {
            error "$path line $number: [llength $words] values under [llength $header] names"
        }
        foreach word $words {
            if {![finite $word]} {
                error "$path line $number: '$word' is not a number"
            }
        }
        lappend rows $words
    }
    if {$header eq {} || [llength $rows] == 0} {
        error "$path holds no data"
    }

    set names {}
    foreach name $header {
        if {$name in $names} {
            lappend names "$name.imag"
        } else {
            lappend names $name
        }
    }

    set table [dict create]
    for {set column 0} {$column < [llength $names]} {incr column} {
        set values {}
        foreach row $rows {
            lappend values [lindex $row $column]
        }
        dict set table [lindex $names $column] $values
    }
    return $table
}

proc measure::column {table name} {
    if {![dict exists $table $name]} {
        error "no column $name among [dict keys $table]"
    }
    return [dict get $table $name]
}

# Index of the last sample at or before time t (binary search).
proc measure::index_before {times t} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        error "time $t outside [lindex $times 0] to [lindex $times end]"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

# Linear interpolation of values at time t.
proc measure::value_at {times values t} {
    set i [index_before $times $t]
    if {$i == [llength $times] - 1} {
        return [lindex $values end]
    }
    set t0 [lindex $times $i]
    set t1 [lindex $times $i+1]
    set v0 [lindex $values $i]
    set v1 [lindex $values $i+1]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# First time after 'after' at which values cross level in direction rise or fall.
proc measure::crossing {times values level direction {after -1e99}} {
    if {$direction ni {rise fall}} {
        error "direction must be rise or fall, not $direction"
    }
    set count [llength $times]
    for {set i 1} {$i < $count} {incr i} {
        set t1 [lindex $times $i]
        if {$t1 <= $after} continue
        set v0 [lindex $values $i-1]
        set v1 [lindex $values $i]
        if {$direction eq "rise" ? ($v0 < $level && $v1 >= $level) : ($v0 > $level && $v1 <= $level)} {
            set t0 [lindex $times $i-1]
            set t [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
            if {$t > $after} {
                return $t
            }
        }
    }
    error "no $direction through $level after $after"
}

# Every crossing of level in the given direction, between from and to.
proc measure::crossings {times values level direction from to} {
    set found {}
    set after $from
    while {1} {
        if {[catch {crossing $times $values $level $direction $after} t]} break
        if {$t > $to} break
        lappend found $t
        set after $t
    }
    return $found
}

# Time average over [from, to] by the trapezoid rule on the samples.
proc measure::average {times values from to} {
    if {$to <= $from} {
        error "empty window $from to $to"
    }
    set first [index_before $times $from]
    set last [index_before $times $to]
    set area 0.0
    set previous_t $from
    set previous_v [value_at $times $values $from]
    for {set i [expr {$first + 1}]} {$i <= $last} {incr i} {
        set t [lindex $times $i]
        set v [lindex $values $i]
        set area [expr {$area + 0.5 * ($v + $previous_v) * ($t - $previous_t)}]
        set previous_t $t
        set previous_v $v
    }
    set v [value_at $times $values $to]
    set area [expr {$area + 0.5 * ($v + $previous_v) * ($to - $previous_t)}]
    return [expr {$area / ($to - $from)}]
}

# Intervals [start end] over which every one of the source columns stays
# constant, at least min_length long.
proc measure::plateaus {times sources min_length} {
    set count [llength $times]
    set found {}
    set start [lindex $times 0]
    for {set i 1} {$i <= $count} {incr i} {
        set changed [expr {$i == $count}]
        if {!$changed} {
            foreach source $sources {
                if {abs([lindex $source $i] - [lindex $source $i-1]) > 1e-9} {
                    set changed 1
                    break
                }
            }
        }
        if {$changed} {
            set end [lindex $times $i-1]
            if {$end - $start >= $min_length} {
                lappend found [list $start $end]
            }
            if {$i < $count} {
                set start [lindex $times $i]
            }
        }
    }
    return $found
}

# Time from t_step until values stay within tolerance of final for good.
proc measure::settle_time {times values t_step final tolerance {until {}}} {
    if {$until eq {}} {
        set until [lindex $times end]
    }
    set first [index_before $times $t_step]
    set last [index_before $times $until]
    set settled $t_step
    for {set i $first} {$i <= $last} {incr i} {
        if {abs([lindex $values $i] - $final) > $tolerance} {
            set settled [lindex $times $i+1]
        }
    }
    if {$settled >= $until} {
        error "never within $tolerance of $final before $until"
    }
    return [expr {$settled - $t_step}]
}

# Lowest of several columns at one time.
proc measure::lowest_at {times columns t} {
    set values {}
    foreach column $columns {
        lappend values [value_at $times $column $t]
    }
    return [tcl::mathfunc::min {*}$values]
}

# Logic level of a column at time t, against half the supply.
proc measure::bit_at {times values t supply} {
    set v [value_at $times $values $t]
    if {$v > 0.7 * $supply} {
        return 1
    } elseif {$v < 0.3 * $supply} {
        return 0
    }
    error "logic level $v at $t is neither 0 nor 1 on a $supply V supply"
}

# Complex arithmetic on {real imag} pairs.
proc measure::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc measure::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0} {
        error "division by zero"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

proc measure::cadd {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

proc measure::cabs {a} {
    return [expr {hypot([lindex $a 0], [lindex $a 1])}]
}

# Loop gain by Tian's method, combined as Middlebrook's double injection.
# Voltage injection: the source between OUT (x) and FB (y) gives Tv = -v(x)/v(y).
# Current injection into FB: Ti = -i(vtian)/(1 + i(vtian)), i(vtian) flowing
# from OUT into FB. Then T = (Tv*Ti - 1)/(Tv + Ti + 2).
# Returns a list of {frequency {real imag}}.
proc measure::tian_loop_gain {voltage_table current_table x y probe} {
    set frequency [column $voltage_table frequency]
    if {$frequency ne [column $current_table frequency]} {
        error "the two injections were run at different frequencies"
    }
    set xr [column $voltage_table $x]
    set xi [column $voltage_table $x.imag]
    set yr [column $voltage_table $y]
    set yi [column $voltage_table $y.imag]
    set ir [column $current_table $probe]
    set ii [column $current_table $probe.imag]
    set result {}
    foreach f $frequency vxr $xr vxi $xi vyr $yr vyi $yi cr $ir ci $ii {
        set tv [cdiv [list [expr {-$vxr}] [expr {-$vxi}]] [list $vyr $vyi]]
        set ti [cdiv [list [expr {-$cr}] [expr {-$ci}]] [list [expr {1.0 + $cr}] $ci]]
        set numerator [cadd [cmul $tv $ti] {-1.0 0.0}]
        set denominator [cadd [cadd $tv $ti] {2.0 0.0}]
        lappend result [list $f [cdiv $numerator $denominator]]
    }
    return $result
}

# Unity-gain frequency and phase margin of a loop gain from tian_loop_gain.
# The phase is unwrapped from the lowest frequency, where T is positive real.
# Rows {frequency magnitude degrees} of a loop gain, the phase unwrapped from
# the lowest frequency.
proc measure::loop_bode {loop} {
    set pi [expr {acos(-1)}]
    set rows {}
    set previous {}
    set offset 0.0
    foreach point $loop {
        lassign $point f t
        set phase [expr {atan2([lindex $t 1], [lindex $t 0]) * 180.0 / $pi + $offset}]
        if {$previous ne {}} {
            while {$phase - $previous > 180.0} {
                set phase [expr {$phase - 360.0}]
                set offset [expr {$offset - 360.0}]
            }
            while {$phase - $previous < -180.0} {
                set phase [expr {$phase + 360.0}]
                set offset [expr {$offset + 360.0}]
            }
        }
        lappend rows [list $f [cabs $t] $phase]
        set previous $phase
    }
    return $rows
}

proc measure::phase_margin {loop} {
    set previous_phase {}
    set previous_magnitude {}
    set previous_f {}
    foreach row [loop_bode $loop] {
        lassign $row f magnitude phase
        if {$previous_phase eq {}} {
            if {$magnitude <= 1.0} {
                error "loop gain is below one at the lowest frequency $f"
            } elseif {abs($phase) > 30.0} {
                error "loop gain phase is $phase degrees at the lowest frequency $f, not near zero"
            }
        }
        if {$previous_magnitude ne {} && $previous_magnitude > 1.0 && $magnitude <= 1.0} {
            # interpolate on log frequency and log magnitude
            set a [expr {log($previous_magnitude)}]
            set b [expr {log($magnitude)}]
            set share [expr {$a / ($a - $b)}]
            set unity [expr {exp(log($previous_f) + $share * (log($f) - log($previous_f)))}]
            set crossing_phase [expr {$previous_phase + $share * ($phase - $previous_phase)}]
            return [list $unity [expr {180.0 + $crossing_phase}]]
        }
        set previous_phase $phase
        set previous_magnitude $magnitude
        set previous_f $f
    }
    error "loop gain never falls to one"
}

# Magnitude in dB of a complex column at the sample nearest to frequency f,
# interpolated on log frequency.
proc measure::db_at {table name f} {
    set frequency [column $table frequency]
    set real [column $table $name]
    set imag [column $table $name.imag]
    set magnitudes {}
    foreach r $real i $imag {
        set m [expr {hypot($r, $i)}]
        if {$m <= 0} {
            error "$name is zero at some frequency"
        }
        lappend magnitudes [expr {20.0 * log10($m)}]
    }
    set logs {}
    foreach value $frequency {
        lappend logs [expr {log10($value)}]
    }
    return [value_at $logs $magnitudes [expr {log10($f)}]]
}
