#!/usr/bin/env tclsh
# Icarus reset test of the sequencer: tclsh scripts/reset.tcl [RUN_FOLDER]

set root [file dirname [file dirname [file normalize [info script]]]]
if {$argc > 0} {
    set folder [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set folder $env(SIGNOFF_DIR)
} else {
    set folder [file join $root build reset]
}
file mkdir $folder
set image [file join $folder dhomax_seq_reset.vvp]
file delete $image

# compile
set sources [list [file join $root rtl dhomax_seq.sv] [file join $root rtl tests dhomax_seq_reset_tb.sv]]
if {[catch {exec iverilog -g2012 -o $image {*}$sources 2>@1} message]} {
    puts stderr "iverilog failed: $message"
    exit 1
}

# run
# vvp exits non-zero on $fatal, and the log is kept either way so that the
# unknown bits it names can be read.
set failed [catch {exec vvp -n $image 2>@1} log]
set channel [open [file join $folder reset.log] w]
puts $channel $log
close $channel
puts $log

set count ""
foreach line [split $log "\n"] {
    if {[regexp {^unknown_outputs = (\d+)$} [string trim $line] -> value]} {
        if {$count ne ""} {
            puts stderr "unknown_outputs printed twice"
            exit 1
        }
        set count $value
    }
}
if {$count eq ""} {
    puts stderr "the reset test printed no unknown_outputs"
    exit 1
}
if {$failed || $count != 0} {
    puts stderr "reset test failed"
    exit 1
}
