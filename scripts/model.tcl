#!/usr/bin/env tclsh
# dhomax model bench: tclsh scripts/model.tcl [bench|transfer|drift]
#
# Run by signoff as a command bench, once a corner. It simulates the transistor
# macro at fixed trim codes, takes the model's parameters from those runs,
# simulates the Verilog-A model over the same sweeps and prints figures as
# "name = value". Any failed simulation or unreadable table exits non-zero.

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] blocks.tcl]

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable output stdout
    variable osdi build/model/dhomax.osdi

    # trim codes of the static sweep, small enough that the winner at the pins
    # stays the winner inside the selector
    variable codes {4 -6 7 -3}
    variable levels {0.3 0.5 0.7 0.9 1.1 1.3 1.5}
    variable above {0.02 0.2 0.6}
    variable temperatures {-40 125}
    variable vrefl 0.9
}

proc model::figure {name value} {
    variable output
    puts $output [format "%s = %.6g" $name $value]
}

proc model::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

proc model::number {name} {
    set value [environment $name]
    if {![string is double -strict $value]} {
        error "$name is '$value', not a number"
    }
    return $value
}

# ---- measurements


# Input offset referred to the follower's input, from the output and the pin
# at one point: OUT = gain / (1 + gain) * (pin + offset).
proc model::offset {out pin gain} {
    foreach value [list $out $pin $gain] {
        if {![measure::finite $value]} {
            error "offset of '$out' at pin '$pin' with gain '$gain'"
        }
    }
    if {$gain <= 0} {
        error "loop gain $gain is not positive"
    }
    return [expr {$out * (1.0 + $gain) / $gain - $pin}]
}

# Output at one value of a DC sweep's scale (its first column).
proc model::at_sweep {table value column} {
    set scale [measure::column $table [lindex [dict keys $table] 0]]
    set values [measure::column $table $column]
    foreach x $scale y $values {
        if {abs($x - $value) < 1e-6} {
            return $y
        }
    }
    error "no point at $value in the sweep"
}

# Trim step from OUT at codes -31 and 31 (a table whose scale is the code),
# referred to the follower's input. A positive code must raise OUT.
proc model::lsb {table gain} {
    set top [at_sweep $table 31 v(out)]
    set bottom [at_sweep $table -31 v(out)]
    set step [expr {($top - $bottom) / 62.0 * (1.0 + $gain) / $gain}]
    if {$step <= 0} {
        error [format "code 31 gives %.6f V and code -31 %.6f V: a positive code must raise OUT" $top $bottom]
    }
    return $step
}

# Closed-loop -3 dB frequency of out over in, from an AC table.
proc model::corner_frequency {table out in} {
    set frequency [measure::column $table frequency]
    set gains {}
    foreach name [list $out $in] {
        lappend gains [measure::column $table $name] [measure::column $table $name.imag]
    }
    set ratios {}
    foreach or [lindex $gains 0] oi [lindex $gains 1] ir [lindex $gains 2] ii [lindex $gains 3] {
        set denominator [expr {hypot($ir, $ii)}]
        if {$denominator <= 0} {
            error "$in is zero at some frequency"
        }
        lappend ratios [expr {hypot($or, $oi) / $denominator}]
    }
    set corner [expr {[lindex $ratios 0] / sqrt(2.0)}]
    for {set i 1} {$i < [llength $ratios]} {incr i} {
        set r0 [lindex $ratios $i-1]
        set r1 [lindex $ratios $i]
        if {$r0 > $corner && $r1 <= $corner} {
            set f0 [expr {log([lindex $frequency $i-1])}]
            set f1 [expr {log([lindex $frequency $i])}]
            set share [expr {(log($r0) - log($corner)) / (log($r0) - log($r1))}]
            return [expr {exp($f0 + $share * ($f1 - $f0))}]
        }
    }
    error "$out over $in never falls 3 dB below its value at [lindex $frequency 0] Hz"
}

# Supply rejection at the lowest frequency and at 1 MHz (dB), and the sign of
# the DC coupling.
proc model::rejection {table} {
    set frequency [measure::column $table frequency]
    set real [lindex [measure::column $table v(out)] 0]
    if {$real == 0} {
        error "no supply coupling at [lindex $frequency 0] Hz"
    }
    return [list [expr {-[measure::db_at $table v(out) [lindex $frequency 0]]}] \
        [expr {-[measure::db_at $table v(out) 1e6]}] [expr {$real > 0 ? 1 : -1}]]
}

# Closed-loop output resistance: v(out) over the current injected into OUT, at
# the lowest frequency of an AC table. It must be a resistance there, so a
# reactive part above a fifth of the real one means the run starts too high.
proc model::output_resistance {table out current} {
    set frequency [lindex [measure::column $table frequency] 0]
    set values {}
    foreach name [list $out $current] {
        lappend values [list [lindex [measure::column $table $name] 0] [lindex [measure::column $table $name.imag] 0]]
    }
    lassign $values voltage injected
    if {[measure::cabs $injected] == 0} {
        error "no current into OUT at $frequency Hz"
    }
    lassign [measure::cdiv $voltage $injected] real imaginary
    if {$real <= 0} {
        error [format "OUT falls with the current into it at %g Hz (%.4g %+.4gj Ohm)" $frequency $real $imaginary]
    }
    if {abs($imaginary) > 0.2 * $real} {
        error [format "output impedance %.4g %+.4gj Ohm at %g Hz is not resistive" $real $imaginary $frequency]
    }
    return [expr {hypot($real, $imaginary)}]
}

# Code that the sequencer's rule gives from OUT at code 0 and the step of OUT a
# code: the largest that leaves OUT at or below the reference, -31 when none
# does.
proc model::estimated_code {out reference step} {
    foreach value [list $out $reference $step] {
        if {![measure::finite $value]} {
            error "code for OUT '$out' against '$reference' with a step of '$step'"
        }
    }
    if {$step <= 0} {
        error "trim step $step is not positive"
    }
    set found -31
    for {set code -31} {$code <= 31} {incr code} {
        if {$out + $code * $step <= $reference} {
            set found $code
        }
    }
    return $found
}

# The largest code of a window that leaves OUT at or below the reference, from
# OUT simulated at each code. The window must hold the code above it too,
# unless the answer is an end of the range.
proc model::largest_code_below {codes outs reference} {
    if {[llength $codes] == 0 || [llength $codes] != [llength $outs]} {
        error "[llength $codes] codes against [llength $outs] outputs"
    }
    set pairs {}
    foreach code $codes out $outs {
        if {![string is integer -strict $code] || ![measure::finite $out]} {
            error "'$out' at code '$code' is not a pair of numbers"
        }
        lappend pairs [list $code $out]
    }
    set pairs [lsort -integer -index 0 $pairs]
    set bottom [lindex $pairs 0 0]
    set top [lindex $pairs end 0]
    set found {}
    foreach pair $pairs {
        if {[lindex $pair 1] <= $reference} {
            set found [lindex $pair 0]
        }
    }
    if {$found eq {}} {
        if {$bottom == -31} {
            return -31
        }
        error "OUT is above $reference V at every code from $bottom to $top"
    }
    if {$found == $top && $top != 31} {
        error "OUT is at or below $reference V up to code $top, the top of the window"
    }
    return $found
}

# Temperature coefficient between two {temperature offset} points, in either
# order.
proc model::temperature_coefficient {first second} {
    foreach value [concat $first $second] {
        if {![measure::finite $value]} {
            error "coefficient from '$first' and '$second'"
        }
    }
    lassign $first t0 v0
    lassign $second t1 v1
    if {$t0 == $t1} {
        error "both offsets at $t0 C"
    }
    return [expr {($v1 - $v0) / ($t1 - $t0)}]
}

# A comparison whose model took its parameters from the same data is a fit
# residual, not a match.
proc model::agreement_name {stem fitted} {
    return [expr {$fitted ? "${stem}_fit_residual_mv" : "${stem}_match_mv"}]
}

# Largest absolute difference between two lists of equal length.
proc model::largest_difference {first second} {
    if {[llength $first] == 0 || [llength $first] != [llength $second]} {
        error "[llength $first] values against [llength $second]"
    }
    set largest 0.0
    foreach a $first b $second {
        if {![measure::finite $a] || ![measure::finite $b]} {
            error "'$a' against '$b' is not a pair of numbers"
        }
        set largest [expr {max($largest, abs($a - $b))}]
    }
    return $largest
}

# ---- decks

proc model::fixture {dut} {
    variable root
    set text ".include [file join $root benches include fixed.spice]\n\n"
    append text "* the winner sets level, the others follow it by their gaps, or sit at their gaps\n"
    append text "vlevel level 0 0.9\n"
    foreach k {1 2 3 4} {
        append text "vfollow$k follow$k 0 1\n"
        append text "vgap$k gap$k 0 [expr {$k == 1 ? 0 : 0.6}]\n"
        append text "bsource$k src$k 0 v = v(level) * v(follow$k) + v(gap$k)\n"
    }
    append text "\n* test current into OUT\n"
    append text "vprobe probe out 0\niprobe 0 probe dc 0 ac 0\n"
    append text "\n$dut\n"
    return $text
}

proc model::transistor_dut {} {
    return "* follower loop broken at the output device's gate for the loop gain, closed at DC
vtian out fb dc 0 ac 0
itian 0 fb dc 0 ac 0
xdut vdd 0 vddl in1 in2 in3 in4 out fb ibias vrefl vrefh
+ t1_5 t1_4 t1_3 t1_2 t1_1 t1_0 t2_5 t2_4 t2_3 t2_2 t2_1 t2_0
+ t3_5 t3_4 t3_3 t3_2 t3_1 t3_0 t4_5 t4_4 t4_3 t4_2 t4_1 t4_0
+ cal calsel3 calsel2 calsel1 calsel0 cmp_en cmp_swap clk cmp_out bias_ok dhomax_selector"
}

proc model::model_dut {parameters} {
    set text "ndut vdd 0 vddl in1 in2 in3 in4 out ibias vrefl vrefh
+ t1_5 t1_4 t1_3 t1_2 t1_1 t1_0 t2_5 t2_4 t2_3 t2_2 t2_1 t2_0
+ t3_5 t3_4 t3_3 t3_2 t3_1 t3_0 t4_5 t4_4 t4_3 t4_2 t4_1 t4_0
+ cal calsel3 calsel2 calsel1 calsel0 cmp_en cmp_swap clk cmp_out bias_ok dhomax_parameters
.model dhomax_parameters dhomax_model"
    dict for {name value} $parameters {
        append text "\n+ $name=[format %.9g $value]"
    }
    return $text
}

# Control lines that set the four inputs: each a gap above level, or with
# follow 0 a fixed voltage.
proc model::inputs {gaps {follows {1 1 1 1}}} {
    set text ""
    foreach k {1 2 3 4} gap $gaps follow $follows {
        append text "alter vgap$k dc=$gap\nalter vfollow$k dc=$follow\n"
    }
    return $text
}

proc model::set_codes {codes} {
    set text ""
    foreach k {1 2 3 4} code $codes {
        append text "alter vcode$k dc=$code\n"
    }
    return $text
}

proc model::save {name} {
    return "wrdata $name.dat v(out) v(in1) v(in2) v(in3) v(in4)\n"
}

# The static sweep: each input the winner at 0.3 to 1.5 V, the others 20 mV,
# 0.2 V and 0.6 V above it in turn, at the fixed codes.
proc model::static_lines {} {
    variable codes
    variable above
    set text "* static sweep at fixed codes\n[set_codes $codes]"
    for {set winner 0} {$winner < 4} {incr winner} {
        set gaps [lrepeat 4 0]
        foreach k {1 2 3} gap $above {
            lset gaps [expr {($winner + $k) % 4}] $gap
        }
        append text [inputs $gaps]
        append text "dc vlevel 0.3 1.5 0.2\n[save static[expr {$winner + 1}]]"
    }
    return $text
}

# Codes 0: each input alone at 0.3, 0.9 and 1.5 V with the others 0.6 V above,
# then ties of two and four, and input 1 at codes 31 and -31.
proc model::characterisation_lines {} {
    set text "* offsets and ties at code 0\n[set_codes {0 0 0 0}]"
    for {set winner 0} {$winner < 4} {incr winner} {
        set gaps [lrepeat 4 0.6]
        lset gaps $winner 0
        append text [inputs $gaps]
        append text "dc vlevel 0.3 1.5 0.6\n[save single[expr {$winner + 1}]]"
    }
    append text [inputs {0 0 0.6 0.6}]
    append text "dc vlevel 0.3 1.5 0.6\n[save tie2]"
    append text [inputs {0 0 0 0}]
    append text "dc vlevel 0.3 1.5 0.6\n[save tie4]"

    # A DC sweep of the code stops where several level shifters flip at once
    # (11 to 12), so each end code gets an operating point of its own.
    append text "\n* trim step, input 1 at its end codes\n"
    append text [inputs {0 0.6 0.6 0.6}]
    foreach code {31 -31} name {code_top code_bottom} {
        append text "alter vcode1 dc=$code\ndc vlevel 0.3 1.5 0.6\n[save $name]"
    }
    append text "alter vcode1 dc=0\n"
    return $text
}

# Input 1 from 0 V to VDD with the others at VDD, for the output limits.
proc model::swing_lines {vdd {inputs_swept {1}}} {
    variable codes
    set text "\n* full swing, the others at VDD\n[set_codes $codes]"
    foreach winner $inputs_swept {
        set gaps [lrepeat 4 $vdd]
        set follows [lrepeat 4 0]
        lset gaps [expr {$winner - 1}] 0
        lset follows [expr {$winner - 1}] 1
        append text [inputs $gaps $follows]
        append text "dc vlevel 0 $vdd 0.02\n[save swing$winner]"
    }
    append text [inputs {0 0.6 0.6 0.6}]
    return $text
}

proc model::ac_lines {loop} {
    set text "\n* small signal, codes 0, input 1 alone at 0.9 V\n[set_codes {0 0 0 0}]"
    append text [inputs {0 0.6 0.6 0.6}]
    append text "alter vlevel dc=0.9\n"
    append text "alter vsupply acmag=1\nac dec 10 10 10meg\nwrdata psrr.dat v(out)\nalter vsupply acmag=0\n"
    append text "alter iprobe acmag=1\nac dec 10 10 10meg\nwrdata output.dat v(out) i(vprobe)\nalter iprobe acmag=0\n"
    append text "alter vlevel acmag=1\nac dec 20 1k 1g\nwrdata follow.dat v(out) v(in1)\nalter vlevel acmag=0\n"
    if {$loop} {
        append text "alter vtian acmag=1\nac dec 20 1 1g\nwrdata loop_voltage.dat v(out) v(fb)\nalter vtian acmag=0\n"
        append text "alter itian acmag=1\nac dec 20 1 1g\nwrdata loop_current.dat i(vtian)\nalter itian acmag=0\n"
    }
    return $text
}

# Each input alone at its codes of a window around the estimated code, then
# at code 0 at each end of the temperature range.
proc model::calibration_lines {windows} {
    variable temperatures
    set text "\n* codes around the calibration's\n[set_codes {0 0 0 0}]"
    for {set winner 0} {$winner < 4} {incr winner} {
        set gaps [lrepeat 4 0.6]
        lset gaps $winner 0
        append text [inputs $gaps]
        set k [expr {$winner + 1}]
        foreach code [lindex $windows $winner] {
            append text "alter vcode$k dc=$code\ndc vlevel 0.3 1.5 0.6\n[save window${k}_$code]"
        }
        append text "alter vcode$k dc=0\n"
    }
    foreach t $temperatures name {cold hot} {
        append text "\n* code 0 at $t C\noption temp=$t\n"
        for {set winner 0} {$winner < 4} {incr winner} {
            set gaps [lrepeat 4 0.6]
            lset gaps $winner 0
            append text [inputs $gaps]
            append text "dc vlevel 0.3 1.5 0.6\n[save $name[expr {$winner + 1}]]"
        }
    }
    return $text
}

# Each input alone at 0.9 V over temperature, at the given codes.
proc model::drift_lines {codes} {
    set text "\n* drift at frozen codes\n[set_codes $codes]"
    for {set winner 0} {$winner < 4} {incr winner} {
        set gaps [lrepeat 4 0.6]
        lset gaps $winner 0
        append text [inputs $gaps]
        append text "alter vlevel dc=0.9\ndc temp -40 125 5\n[save drift[expr {$winner + 1}]]"
    }
    return $text
}

proc model::write_deck {path title body control {osdi {}}} {
    set channel [open $path w]
    puts $channel "* $title"
    puts $channel ".include [environment SIGNOFF_HEADER]"
    puts $channel $body
    puts $channel ".control"
    if {$osdi ne {}} {
        puts $channel "pre_osdi $osdi"
    }
    puts $channel "set num_threads=1\nset wr_singlescale\nset wr_vecnames\noption numdgt=12"
    puts -nonewline $channel $control
    puts $channel ".endc\n.end"
    close $channel
}

# Runs one deck in the run folder. ngspice's exit status misses some failures,
# so its log is searched too, and each table is checked by its reader.
proc model::run {folder deck} {
    set log [file rootname $deck].log
    set status [catch {exec ngspice -b $deck >& $log} message]
    set text [measure::read_text [file join $folder $log]]
    if {$status} {
        error "ngspice $deck failed ($message), see $log"
    }
    # singular-matrix warnings come and go during gmin stepping, and only a
    # stepping that ends in an error counts
    foreach pattern {{(?i)timestep too small} {(?i)aborted} {(?i)could not be simulated} {(?m)^Error} {(?i)fatal}} {
        if {[regexp $pattern $text line]} {
            error "ngspice $deck: '$line' in $log"
        }
    }
}

proc model::table {folder name {rows {}}} {
    set table [measure::read_table [file join $folder $name.dat]]
    set count [llength [lindex [dict values $table] 0]]
    if {$rows ne {} && $count != $rows} {
        error "$name.dat holds $count points, not $rows"
    }
    return $table
}

# ---- parameters

proc model::parameters {folder} {
    set vdd [number SIGNOFF_VDD]
    set parameters [dict create]

    set loop [measure::tian_loop_gain [table $folder loop_voltage] [table $folder loop_current] v(out) v(fb) i(vtian)]
    set gain [measure::cabs [lindex $loop 0 1]]
    lassign [measure::phase_margin $loop] unity margin
    figure loop_gain_db [expr {20.0 * log10($gain)}]
    figure unity_mhz [expr {$unity * 1e-6}]
    figure phase_margin_deg $margin
    dict set parameters gain $gain

    set resistance [output_resistance [table $folder output] v(out) i(vprobe)]
    figure rout_ohm $resistance
    dict set parameters rout $resistance

    set bandwidth [corner_frequency [table $folder follow] v(out) v(in1)]
    figure bandwidth_mhz [expr {$bandwidth * 1e-6}]
    dict set parameters bandwidth $bandwidth

    foreach k {1 2 3 4} {
        set single [table $folder single$k 3]
        set value [offset [at_sweep $single 0.9 v(out)] [at_sweep $single 0.9 v(in$k)] $gain]
        figure offset${k}_mv [expr {$value * 1e3}]
        dict set parameters offset$k $value
    }

    set ends [dict create v-sweep {31 -31} v(out) {}]
    foreach name {code_top code_bottom} {
        dict lappend ends v(out) [at_sweep [table $folder $name 3] 0.9 v(out)]
    }
    set step [lsb $ends $gain]
    figure lsb_mv [expr {$step * 1e3}]
    dict set parameters lsb $step

    set single [at_sweep [table $folder single1 3] 0.9 v(out)]
    foreach ties {2 4} {
        set shift [expr {[at_sweep [table $folder tie$ties 3] 0.9 v(out)] - $single}]
        figure tie${ties}_mv [expr {$shift * 1e3}]
        dict set parameters tie$ties $shift
    }

    lassign [rejection [table $folder psrr]] dc high sign
    figure psrr_dc_db $dc
    figure psrr_1mhz_db $high
    dict set parameters psrr_dc $dc
    dict set parameters psrr_1mhz $high
    dict set parameters psrr_sign $sign
    dict set parameters vdd_nominal $vdd

    set swing [table $folder swing1]
    set low [lindex [measure::column $swing v(out)] 0]
    set high [lindex [measure::column $swing v(out)] end]
    figure out_low_v $low
    figure out_high_v $high
    dict set parameters out_low $low
    dict set parameters headroom [expr {$vdd - $high}]

    # BIAS_OK's thresholds from dhomax_bias alone at the same corner
    set thresholds [blocks::bias_thresholds [file join $folder bias] [environment SIGNOFF_HEADER] \
        [environment SIGNOFF_NETLIST] $vdd [number SIGNOFF_VDDL]]
    figure bias_ok_vdd_v [dict get $thresholds vdd_threshold]
    figure bias_ok_ibias_ua [expr {[dict get $thresholds ibias_threshold] * 1e6}]
    set parameters [dict merge $parameters $thresholds]

    dict set parameters tnom [number SIGNOFF_TEMP]
    return $parameters
}

# Largest difference of OUT between two run folders over the tables named.
proc model::compare {transistors model names} {
    set first {}
    set second {}
    foreach name $names {
        set a [measure::column [table $transistors $name] v(out)]
        set b [measure::column [table $model $name] v(out)]
        if {[llength $a] != [llength $b]} {
            error "$name.dat: [llength $a] transistor points against [llength $b] of the model"
        }
        lappend first {*}$a
        lappend second {*}$b
    }
    return [largest_difference $first $second]
}

# Largest difference of the error, OUT less input k, between two run folders.
# Each side's error is taken at its own pin, since the transistors' inputs
# draw a current through the sensor resistors and the model's draw none.
proc model::compare_error {transistors model name k} {
    set errors {}
    foreach folder [list $transistors $model] {
        set sweep [table $folder $name]
        lappend errors [lmap out [measure::column $sweep v(out)] in [measure::column $sweep v(in$k)] {
            expr {$out - $in}
        }]
    }
    return [largest_difference {*}$errors]
}

proc model::osdi_file {} {
    variable root
    variable osdi
    set compiled [file join $root $osdi]
    set source [file join $root model dhomax.va]
    if {![file exists $compiled]} {
        error "no $osdi: build it with make model"
    }
    if {[file mtime $compiled] < [file mtime $source]} {
        error "$osdi is older than model/dhomax.va: build it with make model"
    }
    return $compiled
}

# ---- modes

proc model::characterise {folder extra} {
    set vdd [number SIGNOFF_VDD]
    set body "[fixture [transistor_dut]]\n.include [environment SIGNOFF_NETLIST]\n"
    set control "[characterisation_lines][static_lines][swing_lines $vdd]$extra"
    set transistors [file join $folder transistors]
    file mkdir $transistors
    write_deck [file join $transistors macro.sp] "dhomax macro at fixed trim codes" $body $control
    cd_run $transistors macro.sp

    # The small-signal runs have a deck of their own with OUT's level as a
    # nodeset. At mismatch seed 1 their operating point fails from scratch
    # without it, gmin and source stepping included, and at fast the first
    # point of the code-end sweeps fails with it.
    write_deck [file join $transistors small_signal.sp] "dhomax macro, small signal at codes 0" \
        "$body\n.nodeset v(out)=0.9 v(fb)=0.9\n" [ac_lines 1]
    cd_run $transistors small_signal.sp
    return [parameters $transistors]
}

proc model::simulate {folder parameters extra} {
    set vdd [number SIGNOFF_VDD]
    set body [fixture [model_dut $parameters]]
    set control "[characterisation_lines][static_lines][swing_lines $vdd][ac_lines 0]$extra"
    set behavioural [file join $folder model]
    file mkdir $behavioural
    write_deck [file join $behavioural model.sp] "dhomax Verilog-A model at fixed trim codes" $body $control [osdi_file]
    cd_run $behavioural model.sp
    return $behavioural
}

proc model::cd_run {folder deck} {
    set here [pwd]
    cd $folder
    set status [catch {run $folder $deck} message]
    cd $here
    if {$status} {
        error $message
    }
}

proc model::bench {folder} {
    set parameters [characterise $folder {}]
    set behavioural [simulate $folder $parameters {}]
    set transistors [file join $folder transistors]
    figure match_mv [expr {[compare $transistors $behavioural {static1 static2 static3 static4}] * 1e3}]

    # the offsets, ties and trim step were fitted to these tables at 0.9 V
    figure tie_fit_residual_mv [expr {[compare $transistors $behavioural {single1 tie2 tie4}] * 1e3}]
    figure code_fit_residual_mv [expr {[compare $transistors $behavioural {code_top code_bottom}] * 1e3}]

    figure model_rout_ohm [output_resistance [table $behavioural output] v(out) i(vprobe)]
    set model_bandwidth [corner_frequency [table $behavioural follow] v(out) v(in1)]
    figure model_bandwidth_mhz [expr {$model_bandwidth * 1e-6}]
    lassign [rejection [table $behavioural psrr]] dc high
    figure model_psrr_dc_db $dc
    figure model_psrr_1mhz_db $high
}

# Full swing: each input from 0 V to VDD with the others at VDD, transistors
# and model. The tracking range is where the error stays within 3 mV of its
# value at 0.9 V. The model's output limits are the ends of input 1's sweep,
# so its row is a fit residual.
proc model::transfer {folder} {
    set vdd [number SIGNOFF_VDD]
    set extra [swing_lines $vdd {1 2 3 4}]
    set parameters [characterise $folder $extra]
    set behavioural [simulate $folder $parameters $extra]
    set transistors [file join $folder transistors]
    foreach k {1 2 3 4} {
        foreach side {transistors model} path [list $transistors $behavioural] {
            set swing [table $path swing$k]
            set in [measure::column $swing v(in$k)]
            set out [measure::column $swing v(out)]
            figure ${side}_low${k}_v [lindex $out 0]
            figure ${side}_high${k}_v [lindex $out end]
            set middle [expr {[at_sweep $swing 0.9 v(out)] - [at_sweep $swing 0.9 v(in$k)]}]
            set tracking {}
            foreach x $in y $out {
                if {abs($y - $x - $middle) < 3e-3} {
                    lappend tracking $x
                }
            }
            if {$tracking eq {}} {
                error "$side: OUT never within 3 mV of input $k"
            }
            figure ${side}_track${k}_from_v [tcl::mathfunc::min {*}$tracking]
            figure ${side}_track${k}_to_v [tcl::mathfunc::max {*}$tracking]
        }
        figure [agreement_name swing$k [expr {$k == 1}]] [expr {[compare $transistors $behavioural swing$k] * 1e3}]
    }
}

# Drift with the trims frozen as the calibration at the corner leaves them:
# each input's code is the largest that leaves OUT at or below VREFL with the
# input alone at 0.9 V, found on the transistors around the estimate from the
# code-0 offset. Each input is then swept from -40 to 125 C at that code. The
# model's coefficients come from a separate run of the code-0 offsets at the
# two ends of the range, so a row at code 0 compares the model with the data
# its coefficient came from and is named a fit residual.
proc model::drift {folder} {
    variable temperatures
    variable vrefl
    set parameters [characterise $folder {}]
    set transistors [file join $folder transistors]
    set gain [dict get $parameters gain]
    set step [expr {[dict get $parameters lsb] * $gain / (1.0 + $gain)}]

    set windows {}
    foreach k {1 2 3 4} {
        set out [at_sweep [table $transistors single$k 3] 0.9 v(out)]
        set estimate [estimated_code $out $vrefl $step]
        set window {}
        for {set code [expr {max(-31, $estimate - 2)}]} {$code <= min(31, $estimate + 2)} {incr code} {
            lappend window $code
        }
        lappend windows $window
    }
    set calibration [file join $folder calibration]
    file mkdir $calibration
    set body "[fixture [transistor_dut]]\n.include [environment SIGNOFF_NETLIST]\n"
    write_deck [file join $calibration macro.sp] "dhomax macro around its calibrated codes, and at code 0 at both ends of the temperature range" \
        $body [calibration_lines $windows]
    cd_run $calibration macro.sp

    set codes {}
    foreach k {1 2 3 4} window $windows {
        set outs {}
        foreach code $window {
            lappend outs [at_sweep [table $calibration window${k}_$code 3] 0.9 v(out)]
        }
        lappend codes [largest_code_below $window $outs $vrefl]
        set ends {}
        foreach t $temperatures name {cold hot} {
            set single [table $calibration $name$k 3]
            lappend ends [list $t [offset [at_sweep $single 0.9 v(out)] [at_sweep $single 0.9 v(in$k)] $gain]]
        }
        set slope [temperature_coefficient {*}$ends]
        dict set parameters tc$k $slope
    }

    set second [file join $folder drift]
    file mkdir $second
    write_deck [file join $second macro.sp] "dhomax macro over temperature, trims frozen" $body [drift_lines $codes]
    cd_run $second macro.sp
    foreach k {1 2 3 4} code $codes {
        figure code$k $code
        figure tc${k}_uv_per_k [expr {[dict get $parameters tc$k] * 1e6}]
        set sweep [table $second drift$k 34]
        set errors {}
        foreach out [measure::column $sweep v(out)] in [measure::column $sweep v(in$k)] {
            lappend errors [expr {$out - $in}]
        }
        figure drift${k}_mv [expr {([tcl::mathfunc::max {*}$errors] - [tcl::mathfunc::min {*}$errors]) * 1e3}]
    }
    set behavioural [simulate $folder $parameters [drift_lines $codes]]
    foreach k {1 2 3 4} code $codes {
        figure [agreement_name drift$k [expr {$code == 0}]] [expr {[compare_error $second $behavioural drift$k $k] * 1e3}]
    }
}

# ---- main

if {[info script] eq $::argv0} {
    set mode [lindex $argv 0]
    if {$mode eq {}} {
        set mode bench
    }
    if {$mode ni {bench transfer drift}} {
        puts stderr "usage: model.tcl \[bench|transfer|drift\]"
        exit 2
    }
    if {[catch {
        set folder [file normalize [model::environment SIGNOFF_DIR]]
        model::$mode $folder
    } message]} {
        puts stderr "model.tcl $mode: $message"
        exit 1
    }
}
