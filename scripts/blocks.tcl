# Runs of single cells on their transistors, for benches that take model parameters from them

source [file join [file dirname [info script]] measure.tcl]

namespace eval blocks {
    # BIAS_OK ramps: the design's bias current, and the steps of VDD and IBIAS
    variable bias_current 10e-6
    variable vdd_step 1e-3
    variable current_step 10e-9
}

proc blocks::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

# A deck on the kit's models and the bench's cells, as sign-off hands them over.
proc blocks::write_deck {path title header netlist body control} {
    set channel [open $path w]
    puts $channel "* $title"
    puts $channel ".include $header"
    puts $channel ".include $netlist\n"
    puts $channel $body
    puts $channel ".control"
    puts $channel "set num_threads=1\nset wr_singlescale\nset wr_vecnames\noption numdgt=12"
    puts -nonewline $channel $control
    puts $channel ".endc\n.end"
    close $channel
}

# First line of an ngspice log that shows a failed run, or nothing. Gmin and
# source stepping that fail on the way to an operating point are no failure
# by themselves.
proc blocks::log_error {text} {
    set pattern {^\s*error|timestep too small|aborted|could not be simulated|fatal|unable to (open|find)|unknown model}
    foreach line [split $text "\n"] {
        if {[regexp -nocase $pattern $line]} {
            return [string trim $line]
        }
    }
    return {}
}

# Runs a deck in its own folder. ngspice's exit status misses some failures,
# so its log is searched as well, by blocks::log_error or the caller's own scan.
proc blocks::run {deck {scan blocks::log_error}} {
    set log [file rootname $deck].log
    set here [pwd]
    cd [file dirname $deck]
    set status [catch {exec ngspice -b [file tail $deck] > $log 2>@1} message]
    cd $here
    if {$status} {
        error "ngspice [file tail $deck] failed ($message), see $log"
    }
    set line [$scan [measure::read_text $log]]
    if {$line ne {}} {
        error "ngspice [file tail $deck]: '$line' in $log"
    }
}

# Value of a DC sweep's scale (its first column) at which a column first
# crosses level, rising or falling.
proc blocks::threshold {table column level direction} {
    set scale [lindex [dict keys $table] 0]
    set sweep [measure::column $table $scale]
    set values [measure::column $table $column]
    if {[catch {measure::crossing $sweep $values $level $direction} value]} {
        error [format "%s never crosses %g (%s) over %s from %g to %g" $column $level $direction $scale \
            [lindex $sweep 0] [lindex $sweep end]]
    }
    return $value
}

# BIAS_OK thresholds of dhomax_bias: VDD ramped from zero with the design's
# bias current, then the bias current ramped from zero at full VDD, each read
# where BIAS_OK rises through VDDL / 2. Returns vdd_threshold (V) and
# ibias_threshold (A), the current into the IBIAS pin.
proc blocks::bias_thresholds {folder header netlist vdd vddl} {
    variable bias_current
    variable vdd_step
    variable current_step
    file mkdir $folder

    set body "vsupply vdd 0 {vdd}\nvsupplyl vddl 0 {vddl}\nibias vdd ibias $bias_current\n"
    append body "xbias vdd 0 vddl ibias vbp vclamp vbpt bias_ok dhomax_bias\n"
    set control "dc vsupply 0 $vdd $vdd_step\nwrdata supply_ramp.dat v(bias_ok)\n"
    append control "dc ibias 0 $bias_current $current_step\nwrdata current_ramp.dat v(bias_ok)\n"
    set deck [file join $folder bias.sp]
    write_deck $deck "dhomax_bias: BIAS_OK against VDD and against the bias current" $header $netlist $body $control
    foreach name {supply_ramp current_ramp} {
        file delete [file join $folder $name.dat]
    }
    run $deck

    set level [expr {$vddl / 2.0}]
    set thresholds [dict create]
    foreach name {vdd_threshold ibias_threshold} table {supply_ramp current_ramp} {
        dict set thresholds $name [threshold [measure::read_table [file join $folder $table.dat]] v(bias_ok) $level rise]
    }
    return $thresholds
}
