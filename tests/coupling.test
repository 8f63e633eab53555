# Tests of the gate and branch-node coupling script, on small netlists with known answers.

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts coupling.tcl]
source $script
set cases [file join $root tests cases coupling]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] dhomax-coupling-[pid]]
file mkdir $scratch

proc figures {name} {
    coupling::measure [coupling::read_netlist [file join $::cases $name.spice]]
}

# rows of a group in fF
proc rows {figures group} {
    lmap row [dict get $figures $group] {
        list [lindex $row 0] {*}[lmap farads [lrange $row 1 end] {coupling::ff $farads}]
    }
}

proc verdicts {figures} {
    lmap group {gates branches} {coupling::verdict [dict get $figures ${group}_judged]}
}

# exit status and output of the script as a command
proc run {args} {
    set status 0
    if {[catch {exec tclsh $::script {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $code}]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    list $status $output
}

# ---- values

test value-1 {plain numbers and scale suffixes} -body {
    lmap word {5.46492e-15 1.2f 0.5p 0.5pF 900a 2fF 1E-15 .3f 3n 1meg} {
        format %.4g [coupling::value $word]
    }
} -result {5.465e-15 1.2e-15 5e-13 5e-13 9e-16 2e-15 1e-15 3e-16 3e-09 1e+06}

test value-2 {words that are no SPICE number fail} -body {
    lmap word {1.2x nan inf 0x10 f 1e {} 1..2} {
        catch {coupling::value $word}
    }
} -result {1 1 1 1 1 1 1 1}

# ---- figures

test known-1 {gates to FB and OUT, in both node orders and with suffixes} -body {
    rows [figures known] gates
} -result {{G1 1.100 0.300 1.400} {G2 0.700 0.210 0.910} {G3 0.900 0.250 1.150} {G4 1.300 0.400 1.700}}

test known-2 {branch nodes to A0, names in either case} -body {
    rows [figures known] branches
} -result {{A1 1.700} {A2 0.600} {A3 1.200} {A4 0.450}}

test known-3 {ratios of the known case} -body {
    verdicts [figures known]
} -result {{1.87 {G4 / G2} FAIL} {3.78 {A1 / A4} FAIL}}

test duplicates-1 {capacitors on one pair add up} -body {
    set figures [figures duplicates]
    list [lindex [rows $figures gates] 0] [lindex [rows $figures branches] 0]
} -result {{G1 1.000 0.300 1.300} {A1 0.750}}

test zero-1 {a pair without a capacitor is 0 fF and fails the ratio} -body {
    set figures [figures zero]
    list [rows $figures branches] [verdicts $figures]
} -result {{{A1 1.000} {A2 0.000} {A3 1.200} {A4 1.100}} {{1.00 {G4 / G1} pass} {inf {A3 / A2} FAIL}}}

# ---- ratios

test ratio-1 {largest on G1 and A4} -body {
    verdicts [figures ratio_first]
} -result {{2.50 {G1 / G3} FAIL} {3.00 {A4 / A2} FAIL}}

test ratio-2 {largest on G4 and A1} -body {
    verdicts [figures ratio_last]
} -result {{4.00 {G4 / G1} FAIL} {6.00 {A1 / A3} FAIL}}

test ratio-3 {every member under 1 fF passes whatever the ratio, a zero included} -body {
    verdicts [figures small]
} -result {{9.90 {G2 / G1} pass} {inf {A1 / A3} pass}}

test ratio-4 {1.51 fails and 1.49 passes} -body {
    verdicts [figures over]
} -result {{1.51 {G3 / G1} FAIL} {1.49 {A2 / A1} pass}}

test ratio-5 {the limit and the 1 fF floor are inclusive and exclusive} -body {
    list [lindex [coupling::judge {G1 1.5e-15 G2 1.0e-15}] 3] \
        [lindex [coupling::judge {G1 1.0e-15 G2 1.6e-15}] 3] \
        [lindex [coupling::judge {A1 0.999e-15 A2 0.1e-15}] 3] \
        [lindex [coupling::judge {A1 0.1e-15 A2 1.0e-15}] 3]
} -result {1 0 1 0}

# ---- bad input

test bad-1 {a net that is not in the netlist fails} -body {
    figures missing_net
} -returnCodes error -result {no net A3 in the netlist}

test bad-2 {a garbled capacitor value fails} -body {
    figures garbled
} -returnCodes error -match glob -result {*garbled.spice line 7: capacitor value '1.0x' is not a number}

test bad-3 {a capacitor without a value fails} -body {
    figures no_value
} -returnCodes error -match glob -result {*no_value.spice line 10: capacitor not understood: C4 a1 a0}

test bad-4 {a missing or empty netlist fails} -body {
    list [catch {figures absent} message] [string match {no netlist *absent.spice} $message] \
        [catch {figures empty} message] [string match {netlist *empty.spice is empty} $message]
} -result {1 1 1 1}

test bad-5 {a netlist without the core's subcircuit fails} -body {
    figures other_cell
} -returnCodes error -match glob -result {no subcircuit dhomax_core in *other_cell.spice}

# ---- command

test command-1 {a failing group exits 1 and is named} -body {
    lassign [run [file join $cases over.spice]] status output
    list $status [lindex [split $output "\n"] end]
} -result {1 {failed: gates}}

test command-2 {a passing netlist exits 0} -body {
    lassign [run [file join $cases small.spice]] status output
    list $status [regexp {\nG2 +0\.500 +0\.490 +0\.990\n} $output] [regexp {failed} $output]
} -result {0 1 0}

test command-3 {a netlist that can't be read exits 2} -body {
    lassign [run [file join $cases garbled.spice]] status output
    list $status [string match {coupling: *garbled.spice line 7: *} $output]
} -result {2 1}

test command-4 {the table file names the netlist and holds the figures} -body {
    set rst [file join $scratch coupling.rst]
    set netlist [file join $cases known.spice]
    lassign [run -rst $rst $netlist] status output
    set channel [open $rst r]
    set text [read $channel]
    close $channel
    list $status [string match "*from the extracted netlist $netlist at*" $text] \
        [regexp {\* - G4\n     - 1\.300\n     - 0\.400\n     - 1\.700\n} $text] \
        [regexp {\* - A1 to A4, to A0\n     - 3\.78\n     - A1 / A4\n     - FAIL\n} $text]
} -result {1 1 1 1}

file delete -force $scratch
cleanupTests
