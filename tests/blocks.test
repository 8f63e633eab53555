# Tests of the single-cell runs and their measurements.

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts blocks.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] dhomax-blocks-[pid]]
file mkdir $scratch

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc sweep {scale values} {
    set table [dict create $scale {} v(bias_ok) {}]
    set x 0
    foreach value $values {
        dict lappend table $scale $x
        dict lappend table v(bias_ok) $value
        incr x
    }
    return $table
}

# ---- thresholds on a DC sweep

test threshold-1 {rising crossing, interpolated on the sweep's scale} -body {
    blocks::threshold [sweep v-sweep {0 0 0.4 1.2 1.2}] v(bias_ok) 0.6 rise
} -result 2.25

test threshold-2 {falling crossing, and the first of two rises} -body {
    list [blocks::threshold [sweep i-sweep {1.2 1.2 0.8 0.4 0}] v(bias_ok) 0.6 fall] \
        [blocks::threshold [sweep v-sweep {0 1.2 1.2 0 0 1.2}] v(bias_ok) 0.6 rise]
} -result {2.5 0.5}

test threshold-3 {a sweep that only falls has no rising threshold} -body {
    blocks::threshold [sweep v-sweep {1.2 1.2 0 0}] v(bias_ok) 0.6 rise
} -returnCodes error -result {v(bias_ok) never crosses 0.6 (rise) over v-sweep from 0 to 3}

test threshold-4 {a missing column fails} -body {
    blocks::threshold [sweep v-sweep {0 1.2}] v(out) 0.6 rise
} -returnCodes error -match glob -result {no column v(out)*}

test threshold-5 {a garbled table fails} -body {
    write_file [file join $scratch garbled.dat] " v-sweep v(bias_ok)\n 0 0\n 1 nan\n"
    blocks::threshold [measure::read_table [file join $scratch garbled.dat]] v(bias_ok) 0.6 rise
} -returnCodes error -match glob -result {*'nan' is not a number}

# ---- logs

test log-error-1 {gmin and source stepping on the way to an operating point pass} -body {
    blocks::log_error "Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\nNote: Transient op finished successfully\n"
} -result {}

test log-error-2 {a model that is not loaded, a netlist error and a time-step stop fail} -body {
    list [blocks::log_error "Warning: Model issue on line 239 :\nUnknown model type psp103va - ignored\n"] \
        [blocks::log_error "Error on line 269 or its substitute:\n"] \
        [blocks::log_error "doAnalyses: TRAN:  Timestep too small; time = 5e-05\n"] \
        [blocks::log_error "x.vvp: Unable to open input file.\n"]
} -result {{Unknown model type psp103va - ignored} {Error on line 269 or its substitute:} {doAnalyses: TRAN:  Timestep too small; time = 5e-05} {x.vvp: Unable to open input file.}}

# ---- BIAS_OK thresholds, run on a stand-in for dhomax_bias

# BIAS_OK rises linearly with VDD from 2.4 to 2.6 V and with the bias current
# from 2.5 to 3.5 uA (sensed over 100 kOhm), so it crosses VDDL / 2 at 2.5 V
# and 3 uA.
set header [file join $scratch header.spice]
write_file $header ".param vdd = 3.3 vddl = 1.2\n"
set linear [file join $scratch linear.spice]
write_file $linear ".subckt dhomax_bias VDD VSS VDDL IBIAS VBP VCLAMP VBPT BIAS_OK
rsense IBIAS VSS 100k
bok BIAS_OK VSS v = v(VDDL) * max(0, min(1, (v(VDD) - 2.4) / 0.2)) * max(0, min(1, (v(IBIAS) - 0.25) / 0.1))
.ends
"
set stuck [file join $scratch stuck.spice]
write_file $stuck ".subckt dhomax_bias VDD VSS VDDL IBIAS VBP VCLAMP VBPT BIAS_OK
rsense IBIAS VSS 100k
rok BIAS_OK VSS 1k
.ends
"

test bias-1 {VDD and current thresholds of a known cell} -body {
    set thresholds [blocks::bias_thresholds [file join $scratch bias1] $header $linear 3.3 1.2]
    list [format %.4f [dict get $thresholds vdd_threshold]] [format %.4f [expr {[dict get $thresholds ibias_threshold] * 1e6}]]
} -result {2.5000 3.0000}

test bias-2 {a BIAS_OK that never rises fails} -body {
    blocks::bias_thresholds [file join $scratch bias2] $header $stuck 3.3 1.2
} -returnCodes error -result {v(bias_ok) never crosses 0.6 (rise) over v-sweep from 0 to 3.3}

test bias-3 {a netlist that is not there fails} -body {
    blocks::bias_thresholds [file join $scratch bias3] $header [file join $scratch absent.spice] 3.3 1.2
} -returnCodes error -match glob -result {ngspice bias.sp*}

test bias-4 {the deck includes the header and the netlist, and ramps both} -body {
    set channel [open [file join $scratch bias1 bias.sp] r]
    set text [read $channel]
    close $channel
    list [regexp "\n.include $header\n.include $linear\n" $text] [regexp {\ndc vsupply 0 3.3 1e-3\n} $text] \
        [regexp {\ndc ibias 0 10e-6 10e-9\n} $text] [regexp {\nset num_threads=1\n} $text]
} -result {1 1 1 1}

test environment-1 {an unset variable fails} -body {
    set saved [array get ::env SIGNOFF_HEADER]
    unset -nocomplain ::env(SIGNOFF_HEADER)
    set code [catch {blocks::environment SIGNOFF_HEADER} message]
    array set ::env $saved
    list $code $message
} -result {1 {SIGNOFF_HEADER is not set}}

file delete -force $scratch
cleanupTests
