#!/usr/bin/env tclsh
# dhomax_seq through the stock ORFS flow, then its figures: tclsh flow/flow.tcl [WORK_FOLDER]

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts flow_figures.tcl]

set work [file normalize [expr {$argc > 0 ? [lindex $argv 0] : [file join $root build flow]}]]
if {![info exists env(FLOW_HOME)] || ![file readable [file join $env(FLOW_HOME) Makefile]]} {
    puts stderr "FLOW_HOME does not name the ORFS flow folder"
    exit 1
}

# fresh run
set run [file join ihp-sg13g2 dhomax_seq base]
foreach part {logs objects reports results} {
    file delete -force [file join $work $part $run]
}
file mkdir $work
set log [file join $work flow.log]

# The flow gets two threads, so that it can run beside the benches of a
# whole sign-off.
set command [list make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
    WORK_HOME=$work NUM_CORES=2 finish]
if {[catch {exec {*}$command >& $log}]} {
    set lines [split [string trimright [measure::read_text $log]] "\n"]
    puts stderr [join [lrange $lines end-30 end] "\n"]
    puts stderr "the flow failed, see $log"
    exit 1
}

# figures
if {[catch {flow_figures::collect [file join $work reports $run] [file join $work results $run] \
        [file join $work logs $run]} figures]} {
    puts stderr $figures
    exit 1
}
dict for {name value} $figures {
    puts "$name = $value"
}
