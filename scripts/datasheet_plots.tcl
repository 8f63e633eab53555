#!/usr/bin/env tclsh
# Datasheet plots from a whole sign-off run and the model records, drawn by gnuplot

package require json

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] post.tcl]

namespace eval plots {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable style [file join $root scripts datasheet_plots.gp]
    variable corners {tt slow fast}
    variable seeds {1 2}
    # winner levels of the static staircase that benches/static.tcl types out
    variable levels {0.3 0.5 0.7 0.9 1.1 1.3 1.5}
    variable largest_png 100000
}

# ---- reading

proc plots::valid_commit {commit} {
    regexp {^[0-9a-f]{7,40}(-dirty)?$} $commit
}

# Commit that a sign-off report names, or {} when it names none. A report
# that is not a sign-off report fails.
proc plots::report_commit {path} {
    set text [measure::read_text $path]
    if {[catch {json::json2dict $text} report] || [catch {dict exists $report verdict} known] || !$known} {
        error "$path is not a sign-off report"
    }
    if {![dict exists $report commit]} {
        return {}
    }
    set commit [dict get $report commit]
    if {![valid_commit $commit]} {
        error "$path names commit '$commit'"
    }
    return $commit
}

# The commit a run folder names if it names one, else the one given. Where
# both are there they must agree.
proc plots::run_commit {named given} {
    if {$given ne {} && ![valid_commit $given]} {
        error "'$given' is not a commit"
    }
    if {$named eq {}} {
        if {$given eq {}} {
            error "the run folder names no commit, and none was given"
        }
        return $given
    }
    if {$given ne {} && ![string match $given* $named] && ![string match $named* $given]} {
        error "the run names commit $named, not $given"
    }
    return $named
}

# The one distinct value of a list; the message takes the count of distinct values
proc plots::single {values message} {
    set distinct [lsort -unique -real $values]
    if {[llength $distinct] != 1} {
        error [format $message [llength $distinct]]
    }
    return [lindex $distinct 0]
}

# Value of a .param in a deck. signoff writes the corner's parameters twice,
# so every definition must give the same number.
proc plots::deck_parameter {path name} {
    set found {}
    foreach line [split [measure::read_text $path] "\n"] {
        if {![regexp -nocase {^\s*\.param\s} $line]} continue
        foreach {all value} [regexp -all -inline -nocase "(?:^|\\s)$name\\s*=\\s*(\\S+)" $line] {
            if {![measure::finite $value]} {
                error "$path sets $name to '$value'"
            }
            lappend found [expr {double($value)}]
        }
    }
    return [single $found "[string map {% %%} $path] sets $name to %d values, not one"]
}

# Amplitude of the supply ripple in an AC deck, from its alter lines.
proc plots::supply_amplitude {path} {
    set found {}
    foreach line [split [measure::read_text $path] "\n"] {
        if {[regexp -nocase {^\s*alter\s+vsupply\s+acmag\s*=\s*(\S+)\s*$} $line -> value]} {
            if {![measure::finite $value]} {
                error "$path sets the ripple to '$value'"
            }
            if {$value != 0} {
                lappend found [expr {double($value)}]
            }
        }
    }
    return [single $found "[string map {% %%} $path] sets %d ripple amplitudes, not one"]
}

# What a run simulated, from the comment that signoff writes above each cell
# in its cells.spice: "* NAME" for a schematic, "* NAME, extracted by Magic"
# for a drawn cell.
proc plots::view {path} {
    set extracted {}
    set cells 0
    set previous {}
    foreach line [split [measure::read_text $path] "\n"] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> cell]} {
            incr cells
            if {[regexp "^\\*\\s*$cell, extracted" $previous]} {
                lappend extracted $cell
            } elseif {![regexp "^\\*\\s*$cell\\s*$" $previous]} {
                error "$path does not say which view of $cell it holds"
            }
        }
        set previous [string trim $line]
    }
    if {$cells == 0} {
        error "$path holds no cells"
    }
    if {$extracted eq {}} {
        return "schematic cells"
    }
    if {$extracted eq {dhomax_core}} {
        return "schematic cells with the extracted core"
    }
    return "schematic cells with extracted [join $extracted {, }]"
}

# One view for every run folder given, or an error.
proc plots::same_view {folders} {
    set views {}
    foreach folder $folders {
        lappend views [view [file join $folder cells.spice]]
    }
    set views [lsort -unique $views]
    if {[llength $views] != 1} {
        error "the runs differ in what they simulated: [join $views {; }]"
    }
    return [lindex $views 0]
}

# A run stopped when ngspice says so in its log.
proc plots::stopped {folder} {
    set path [file join $folder run.log]
    if {![file readable $path]} {
        return 0
    }
    regexp -nocase {timestep too small|simulation\(s\) aborted} [measure::read_text $path]
}

# The error_mv figures of one static run, as post::static prints them: in time
# order along the staircase, which is input 1 as the winner at 0.3, 0.5 ... 1.5 V,
# then inputs 2, 3 and 4 the same way. Returns {} for a run that stopped
# before its post script could give figures.
proc plots::static_errors {folder} {
    variable levels
    if {![file isdirectory $folder]} {
        error "no run folder $folder"
    }
    set errors {}
    set log [file join $folder post.log]
    if {[file exists $log]} {
        set number 0
        foreach line [split [measure::read_text $log] "\n"] {
            incr number
            set line [string trim $line]
            if {![string match error_mv* $line]} continue
            if {![regexp {^error_mv = (\S+)$} $line -> value] || ![measure::finite $value]} {
                error "$log line $number: '$line'"
            }
            lappend errors $value
        }
    }
    if {$errors eq {}} {
        if {![stopped $folder]} {
            error "$folder has no static figures, and its run did not stop"
        }
        return {}
    }
    set expected [expr {4 * [llength $levels]}]
    if {[llength $errors] != $expected} {
        error "$log holds [llength $errors] errors, not $expected"
    }
    return $errors
}

# Rows {input level error} of a static run's figures.
proc plots::static_points {errors} {
    variable levels
    if {[llength $errors] != 4 * [llength $levels]} {
        error "[llength $errors] static errors, not [expr {4 * [llength $levels]}]"
    }
    set rows {}
    set i 0
    foreach input {1 2 3 4} {
        foreach level $levels {
            lappend rows [list $input $level [lindex $errors $i]]
            incr i
        }
    }
    return $rows
}

# Samples from 'before' ahead of t0 to 'after' past it, as {ns value}.
proc plots::window {times values t0 before after} {
    set rows {}
    foreach t $times v $values {
        if {$t >= $t0 - $before && $t <= $t0 + $after} {
            lappend rows [list [expr {($t - $t0) * 1e9}] $v]
        }
    }
    if {[llength $rows] < 2} {
        error "fewer than two samples around [expr {$t0 * 1e6}] us"
    }
    return $rows
}

# Rows {frequency dB degrees} of a loop gain from measure::tian_loop_gain
proc plots::bode {loop} {
    set rows {}
    foreach row [measure::loop_bode $loop] {
        lassign $row f magnitude phase
        if {$magnitude <= 0} {
            error "loop gain is zero at $f Hz"
        }
        lappend rows [list $f [expr {20.0 * log10($magnitude)}] $phase]
    }
    if {$rows eq {}} {
        error "empty loop gain"
    }
    return $rows
}

# Rows {frequency dB} of supply rejection: the ripple over OUT, positive when
# OUT moves less than the supply (the sign of post::psrr).
proc plots::rejection {table amplitude} {
    if {$amplitude <= 0} {
        error "ripple amplitude $amplitude"
    }
    set rows {}
    foreach f [measure::column $table frequency] real [measure::column $table v(out)] \
        imag [measure::column $table v(out).imag] {
        set magnitude [expr {hypot($real, $imag)}]
        if {$magnitude <= 0} {
            error "no ripple on OUT at $f Hz"
        }
        lappend rows [list $f [expr {20.0 * log10($amplitude / $magnitude)}]]
    }
    return $rows
}

# Rows {code mV} of OUT minus its code-0 value, for every code of one input.
proc plots::trim_curve {codes input} {
    if {![dict exists $codes $input 0]} {
        error "input $input has no point at code 0"
    }
    set zero [dict get $codes $input 0]
    set rows {}
    for {set code -31} {$code <= 31} {incr code} {
        if {![dict exists $codes $input $code]} {
            error "input $input has no point at code $code"
        }
        lappend rows [list $code [expr {([dict get $codes $input $code] - $zero) * 1e3}]]
    }
    return $rows
}

# Rows {scale OUT error} along a sweep, the error being OUT minus one input
# in mV.
proc plots::error_curve {table scale input} {
    set rows {}
    foreach x [measure::column $table $scale] out [measure::column $table v(out)] \
        in [measure::column $table v(in$input)] {
        lappend rows [list $x $out [expr {($out - $in) * 1e3}]]
    }
    return $rows
}

# The handover record: a first comment line naming its run, then lines
# "CORNER RATE_MV_PER_US LAG_MV". Returns {run curves}, curves a dict
# corner -> rows {rate lag} by rising rate.
proc plots::handover_table {path} {
    variable corners
    set lines [split [string trim [measure::read_text $path]] "\n"]
    if {![regexp {^#\s*(\S.*)$} [string trim [lindex $lines 0]] -> run]} {
        error "$path does not begin with a comment naming its run"
    }
    set points [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} continue
        set words [regexp -all -inline {\S+} $line]
        lassign $words corner rate lag
        if {[llength $words] != 3 || ![measure::finite $rate] || ![measure::finite $lag] || $rate <= 0} {
            error "$path line $number: '$line'"
        }
        if {$corner ni $corners} {
            error "$path line $number: unknown corner $corner"
        }
        set rate [expr {double($rate)}]
        if {[dict exists $points $corner $rate]} {
            error "$path holds $corner at $rate mV/us twice"
        }
        dict set points $corner $rate $lag
    }
    set curves [dict create]
    foreach corner $corners {
        if {![dict exists $points $corner]} {
            error "$path has no lines for $corner"
        }
        set rows {}
        foreach rate [lsort -real [dict keys [dict get $points $corner]]] {
            lappend rows [list $rate [dict get $points $corner $rate]]
        }
        dict set curves $corner $rows
    }
    return [list [string trim $run] $curves]
}

# ---- drawing

proc plots::write_rows {path rows} {
    set channel [open $path w]
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
    return $path
}

# Runs one gnuplot script. Anything gnuplot prints is taken for a failure,
# because it warns about empty or clipped data and still draws.
proc plots::draw {work out name body} {
    variable style
    variable largest_png
    set png [file join $out $name.png]
    set script [file join $work $name.gp]
    set channel [open $script w]
    puts $channel "load '$style'\nset output '$png'\n$body"
    close $channel
    file delete $png
    if {[catch {exec gnuplot $script 2>@1} message] || $message ne ""} {
        file delete $png
        error "gnuplot $script: $message"
    }
    if {![file exists $png] || [file size $png] > $largest_png} {
        error "gnuplot left no $png under $largest_png bytes"
    }
}

# A last plot of a multiplot that only draws a row of key entries along the
# bottom, because a panel's own key cannot be wider than the panel.
proc plots::legend_row {entries} {
    return "set lmargin at screen 0.02
set rmargin at screen 0.98
set bmargin at screen 0
set tmargin at screen 0.07
unset border
unset tics
unset xlabel
unset ylabel
unset title
unset grid
set xrange \[0:1\]
set yrange \[0:1\]
set key center center horizontal maxcols [llength $entries] width -3 nobox
plot [join $entries {, }]"
}

proc plots::sign_off_name {run commit} {
    if {[catch {run_commit [report_commit [file join $run report.json]] $commit} named]} {
        error "$run: $named"
    }
    return "whole sign-off run of commit $named"
}

# signoff sim writes no report, but a records folder may hold one.
proc plots::records_name {folder commit} {
    set report [file join $folder report.json]
    set named [expr {[file exists $report] ? [report_commit $report] : {}}]
    if {[catch {run_commit $named $commit} named]} {
        error "$folder: $named"
    }
    return "model records of commit $named"
}

proc plots::static_plot {run commit work out} {
    variable corners
    variable seeds
    set name [sign_off_name $run $commit]
    set lines {}
    set folders {}
    set stopped {}
    foreach corner $corners type {1 2 3} {
        foreach seed $seeds {
            set sample ${corner}_sample_$seed
            set folder [file join $run spec static $sample]
            set errors [static_errors $folder]
            lappend folders $folder
            set dash [expr {$seed == 1 ? 1 : 2}]
            if {$errors eq {}} {
                puts "static: $sample has no figures (run stopped)"
                lappend stopped "$corner with seed $seed"
                lappend lines "NaN title '$corner seed $seed: no figures (run stopped)' lt $type dt 3"
                continue
            }
            foreach input {1 2 3 4} marker {7 5 9 11} {
                set rows {}
                foreach point [static_points $errors] {
                    lassign $point k level error
                    if {$k == $input} {
                        lappend rows [list $level $error]
                    }
                }
                set path [write_rows [file join $work static_${sample}_$input.dat] $rows]
                set title [expr {$input == 1 ? "'$corner seed $seed'" : "''"}]
                lappend lines "'$path' using 1:2 with linespoints lt $type dt $dash pt $marker title $title"
            }
        }
    }
    foreach input {1 2 3 4} marker {7 5 9 11} {
        lappend lines "NaN with points lc rgb 'black' pt $marker title 'input $input'"
    }
    lappend lines "3 with lines lc rgb 'black' lw 1 dt 4 title 'limits'" "-3 with lines lc rgb 'black' lw 1 dt 4 notitle"
    draw $work $out static_error "set xlabel 'Lowest input (V)'
set ylabel 'Error after calibration (mV)'
set xrange \[0.25:1.55\]
set yrange \[-4:4\]
set key below Left reverse maxrows 4 width 1 nobox
plot [join $lines ", \\\n  "]"
    set caption "Static error after calibration against the level of the lowest input, with each input\
        as the winner (one marker an input), at tt, slow and fast with mismatch seeds 1 (solid) and 2\
        (dashed), and the limits of ±3 mV. From the [same_view $folders] in the $name."
    if {$stopped ne {}} {
        append caption " The run at [join $stopped { and at }] stopped in simulation and gave no figures."
    }
    return $caption
}

proc plots::step_plot {run commit work out} {
    variable corners
    set name [sign_off_name $run $commit]
    set down {}
    set up {}
    set sources_down {}
    set sources_up {}
    set folders {}
    foreach corner $corners type {1 2 3} {
        set folder [file join $run spec step $corner]
        lappend folders $folder
        set table [measure::read_table [file join $folder step_1.dat]]
        set times [measure::column $table time]
        set source [measure::column $table v(src1)]
        set output [measure::column $table v(out)]
        set starts [post::step_starts $times $source]
        foreach start $starts side {down up} {
            set path [write_rows [file join $work step_${corner}_$side.dat] [window $times $output $start 100e-9 900e-9]]
            lappend $side "'$path' using 1:2 with lines lt $type title '$corner'"
            set path [write_rows [file join $work step_${corner}_${side}_source.dat] [window $times $source $start 100e-9 900e-9]]
            set title [expr {$corner eq [lindex $corners 0] ? "'source'" : "''"}]
            lappend sources_$side "'$path' using 1:2 with lines lc rgb '#888888' lw 1 dt 2 title $title"
        }
    }
    draw $work $out step "set multiplot layout 1,2
set xlabel 'Time from the step (ns)'
set ylabel 'Voltage (V)'
set xrange \[-100:900\]
set yrange \[0.25:0.85\]
set key right center
set title 'Down step'
plot [join [concat $down $sources_down] {, }]
set title 'Up step'
plot [join [concat $up $sources_up] {, }]
unset multiplot"
    return "OUT (solid) and the source of input 1 (dashed) around the 0.5 V down and up steps, applied\
        through 5 kOhm with 2 ns edges into 2 pF, at tt, slow and fast. From the [same_view $folders]\
        in the $name."
}

proc plots::loop_plot {run commit work out} {
    variable corners
    set name [sign_off_name $run $commit]
    set magnitude {}
    set phase {}
    set folders {}
    foreach corner $corners type {1 2 3} {
        set folder [file join $run spec loop $corner]
        lappend folders $folder
        set voltage [measure::read_table [file join $folder loop_single_middle_w1_voltage.dat]]
        set current [measure::read_table [file join $folder loop_single_middle_w1_current.dat]]
        set loop [measure::tian_loop_gain $voltage $current v(out) v(fb) i(vtian)]
        lassign [measure::phase_margin $loop] unity margin
        set path [write_rows [file join $work loop_$corner.dat] [bode $loop]]
        set title [format "%s, %.1f MHz, %.0f deg margin" $corner [expr {$unity * 1e-6}] $margin]
        lappend magnitude "'$path' using 1:2 with lines lt $type title '$title'"
        lappend phase "'$path' using 1:3 with lines lt $type notitle"
    }
    draw $work $out loop "set multiplot layout 2,1
set logscale x
set format x '%.0s%c'
set xrange \[1:1e9\]
set ylabel 'Loop gain (dB)'
set xlabel ''
set key right top
plot [join $magnitude {, }]
set ylabel 'Phase (deg)'
set xlabel 'Frequency (Hz)'
set ytics 90
unset key
plot [join $phase {, }]
unset multiplot"
    return "Loop gain of the follower by Tian's method, magnitude and phase, with input 1 the single winner\
        at 0.9 V and 2 pF on OUT, at tt, slow and fast. The key gives the unity-gain frequency and the\
        phase margin. From the [same_view $folders] in the $name."
}

proc plots::psrr_plot {run commit work out} {
    variable corners
    set name [sign_off_name $run $commit]
    set lines {}
    set folders {}
    foreach corner $corners type {1 2 3} {
        set folder [file join $run spec psrr $corner]
        lappend folders $folder
        set amplitude [supply_amplitude [file join $folder run.sp]]
        set table [measure::read_table [file join $folder psrr_middle_w1.dat]]
        set path [write_rows [file join $work psrr_$corner.dat] [rejection $table $amplitude]]
        lappend lines "'$path' using 1:2 with lines lt $type title '$corner'"
    }
    draw $work $out psrr "set logscale x
set format x '%.0s%c'
set xlabel 'Ripple frequency (Hz)'
set ylabel 'Supply rejection (dB)'
set key right top
plot [join $lines {, }]"
    return "Rejection of ripple on VDD against its frequency, with input 1 the winner at 0.9 V, at tt,\
        slow and fast. From the [same_view $folders] in the $name."
}

proc plots::trim_plot {run commit work out} {
    variable corners
    set name [sign_off_name $run $commit]
    set lines {}
    set folders {}
    foreach corner $corners type {1 2 3} {
        set folder [file join $run spec trim $corner]
        lappend folders $folder
        set vddl [deck_parameter [file join $folder run.sp] vddl]
        set codes [post::trim_curves [measure::read_table [file join $folder trim.dat]] $vddl]
        set path [write_rows [file join $work trim_$corner.dat] [trim_curve $codes 1]]
        lappend lines "'$path' using 1:2 with linespoints lt $type title '$corner'"
    }
    draw $work $out trim "set xlabel 'Trim code of input 1'
set ylabel 'OUT minus OUT at code 0 (mV)'
set xrange \[-32:32\]
set xtics 8
set key left top
plot [join $lines {, }]"
    return "Shift of OUT from its value at code 0 against the signed trim code of input 1, with input 1 the\
        winner at 0.9 V, at tt, slow and fast. From the [same_view $folders] in the $name."
}

proc plots::transfer_plot {records commit work out} {
    variable corners
    set name [records_name $records $commit]
    set transfer {}
    set error {}
    set folders {}
    foreach corner $corners type {1 2 3} {
        set folder [file join $records transfer spec model_transfer $corner]
        lappend folders $folder
        foreach side {transistors model} dash {1 2} {
            set table [measure::read_table [file join $folder $side swing1.dat]]
            set path [write_rows [file join $work transfer_${corner}_$side.dat] [error_curve $table v(in1) 1]]
            lappend transfer "'$path' using 1:2 with lines lt $type dt $dash notitle"
            lappend error "'$path' using 1:3 with lines lt $type dt $dash notitle"
        }
    }
    set legend {}
    foreach corner $corners type {1 2 3} {
        lappend legend "NaN with lines lt $type title '$corner'"
    }
    lappend legend "NaN with lines lc rgb 'black' dt 1 title 'transistors'" "NaN with lines lc rgb 'black' dt 2 title 'model'"
    draw $work $out model_transfer "set multiplot
unset key
set lmargin at screen 0.1
set rmargin at screen 0.97
set tmargin at screen 0.97
set bmargin at screen 0.6
set xrange \[0:3.7\]
set format x ''
set ylabel 'OUT (V)'
plot [join $transfer {, }]
set tmargin at screen 0.57
set bmargin at screen 0.2
set format x '%g'
set xlabel 'Input 1 (V)'
set ylabel 'OUT minus input 1 (mV)'
set yrange \[-10:10\]
plot [join $error {, }]
[legend_row $legend]
unset multiplot"
    return "Full-swing transfer of input 1 from 0 V to VDD with the other inputs at VDD, the Verilog-A model\
        (dashed) against the transistors (solid), at tt, slow and fast. The trims sit at the model bench's\
        fixed codes, so the error carries the offset of input 1's code. The transistors are\
        [same_view $folders], in the $name."
}

proc plots::drift_plot {records commit work out} {
    variable seeds
    set name [records_name $records $commit]
    set panels {}
    set folders {}
    foreach seed $seeds {
        set folder [file join $records drift spec model_drift tt_sample_$seed]
        lappend folders $folder
        set lines {}
        foreach input {1 2 3 4} {
            foreach side {drift model} dash {1 2} label {transistors model} {
                set table [measure::read_table [file join $folder $side drift$input.dat]]
                set path [write_rows [file join $work drift_${seed}_${input}_$side.dat] \
                    [error_curve $table temp-sweep $input]]
                lappend lines "'$path' using 1:3 with lines lt $input dt $dash notitle"
            }
        }
        lappend panels "set title 'Mismatch seed $seed'\nplot [join $lines {, }]"
    }
    set legend {}
    foreach input {1 2 3 4} {
        lappend legend "NaN with lines lt $input title 'input $input'"
    }
    lappend legend "NaN with lines lc rgb 'black' dt 1 title 'transistors'" "NaN with lines lc rgb 'black' dt 2 title 'model'"
    draw $work $out model_drift "set multiplot
set bmargin at screen 0.2
set tmargin at screen 0.92
set xlabel 'Temperature (°C)'
set ylabel 'OUT minus the input (mV)'
set xrange \[-40:125\]
set xtics 40
unset key
set lmargin at screen 0.11
set rmargin at screen 0.47
[lindex $panels 0]
set lmargin at screen 0.62
set rmargin at screen 0.98
[lindex $panels 1]
[legend_row $legend]
unset multiplot"
    return "Error of each input alone at 0.9 V from -40 to 125 C with the trims frozen at the codes that\
        calibration leaves at tt, the Verilog-A model (dashed) against the transistors (solid), at tt with mismatch\
        seeds 1 and 2. The transistors are [same_view $folders], in the $name."
}

proc plots::handover_plot {path work out} {
    variable corners
    lassign [handover_table $path] run curves
    set lines {}
    foreach corner $corners type {1 2 3} {
        set data [write_rows [file join $work handover_$corner.dat] [dict get $curves $corner]]
        lappend lines "'$data' using 1:2 with linespoints lt $type title '$corner'"
    }
    draw $work $out handover "set logscale x
set format x '%g'
set xlabel 'Crossing rate (mV/us)'
set ylabel 'Lag of OUT (mV)'
set key left top
plot [join $lines {, }]"
    return "Lag of OUT behind the new lowest input after two inputs cross, against the crossing rate,\
        at tt, slow and fast. From the handover record headed \"$run\"."
}

# ---- main

proc plots::main {arguments} {
    array set options {-run {} -model-run {} -handover {} -commit {} -model-commit {} -work build/plots -out doc/plots}
    if {[llength $arguments] % 2} {
        error "options come in pairs"
    }
    foreach {option value} $arguments {
        if {![info exists options($option)]} {
            error "unknown option $option"
        }
        set options($option) $value
    }
    foreach option {-run -model-run -handover} {
        if {$options($option) eq {}} {
            error "$option is missing"
        }
    }
    if {[auto_execok gnuplot] eq {}} {
        error "no gnuplot on the path"
    }
    set work [file normalize $options(-work)]
    set out [file normalize $options(-out)]
    file mkdir $work $out

    set jobs [list \
        static_error [list static_plot $options(-run) $options(-commit)] \
        step [list step_plot $options(-run) $options(-commit)] \
        loop [list loop_plot $options(-run) $options(-commit)] \
        psrr [list psrr_plot $options(-run) $options(-commit)] \
        trim [list trim_plot $options(-run) $options(-commit)] \
        model_transfer [list transfer_plot $options(-model-run) $options(-model-commit)] \
        model_drift [list drift_plot $options(-model-run) $options(-model-commit)] \
        handover [list handover_plot $options(-handover)]]

    # A plot that fails loses its old PNG, so that no figure stays beside a
    # caption of another run.
    set captions {}
    set failed {}
    foreach {name job} $jobs {
        if {[catch {{*}$job $work $out} caption]} {
            file delete [file join $out $name.png]
            puts stderr "$name.png: $caption"
            lappend failed $name
            continue
        }
        lappend captions "$name.png: [regsub -all {\s+} $caption { }]"
        puts "wrote $name.png"
    }

    set channel [open [file join $out captions.txt] w]
    puts $channel "# Captions of the datasheet plots, generated by scripts/datasheet_plots.tcl with them"
    puts $channel [join $captions "\n"]
    close $channel
    if {$failed ne {}} {
        error "no [join $failed {, }]"
    }
}

if {[info script] eq $::argv0} {
    if {[catch {plots::main $argv} message]} {
        puts stderr "datasheet_plots.tcl: $message"
        exit 1
    }
}
