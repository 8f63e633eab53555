# Tests of the LU.b and wide-metal spacing script, on small layouts with known answers.

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts rules.tcl]
set cases [file join $root tests cases rules]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] dhomax-rules-[pid]]
file mkdir $scratch

# figures of a rectangle case
proc figures {name} {
    lassign [rules::read_rects [file join $::cases $name.rects]] dbu shapes
    rules::measure $shapes $dbu
}

proc pick {figures args} {
    lmap name $args {
        set value [dict get $figures $name]
        if {[string match *_violations $name]} {
            llength $value
        } else {
            set value
        }
    }
}

# ---- LU.b

test lu-1 {N+ area 19.9 um from a tie passes} -body {
    pick [figures lu_pass] lu_b_worst_um lu_b_worst_at_um lu_b_violations
} -result {19.900 {20.900 0.000} 0}

test lu-2 {N+ area 20.1 um from a tie fails} -body {
    pick [figures lu_fail] lu_b_worst_um lu_b_violations
} -result {20.100 1}

test lu-3 {the farthest point lies between two ties} -body {
    list {*}[pick [figures lu_between_pass] lu_b_worst_um lu_b_violations] \
        {*}[pick [figures lu_between_fail] lu_b_worst_um lu_b_violations]
} -result {19.900 0 20.100 1}

test lu-4 {distance is straight-line, not along the axes} -body {
    list {*}[pick [figures lu_diagonal_pass] lu_b_worst_um lu_b_violations] \
        {*}[pick [figures lu_diagonal_fail] lu_b_worst_um lu_b_violations]
} -result {19.209 0 21.401 1}

test lu-5 {n-well, nSD:block and PWell:block take active out of the N+ area} -body {
    pick [figures lu_exclusions] lu_b_worst_um lu_b_worst_at_um lu_b_violations
} -result {19.000 {20.000 0.000} 0}

test lu-6 {p+ active inside an n-well is no tie} -body {
    pick [figures lu_well_tie] lu_b_worst_um lu_b_violations
} -result {60.000 1}

test lu-7 {N+ area without any tie fails} -body {
    pick [figures lu_no_tie] lu_b_worst_um lu_b_violations
} -result {inf 1}

test lu-8 {layout without N+ area has no figure} -body {
    pick [figures m2_pass] lu_b_worst_um lu_b_violations
} -result {none 0}

test lu-9 {worst of two areas, both orders} -body {
    set tie {{0 0 1000 1000}}
    set near {11000 0 16000 1000}
    set far {0 14000 1000 19000}
    lmap areas [list [list $near $far] [list $far $near]] {
        set shapes [dict create Activ [concat $tie $areas] pSD $tie]
        pick [rules::measure $shapes 0.001] lu_b_worst_um
    }
} -result {18.000 18.000}

# ---- wide-metal spacing

test space-1 {Metal2 at 0.25 um over a 2 um run passes} -body {
    pick [figures m2_pass] m2_wide_space_margin_um m2_wide_space_at_um m2_wide_space_violations
} -result {0.010 {0.000 0.500 2.000 0.750} 0}

test space-2 {Metal2 at 0.23 um over a 2 um run fails} -body {
    pick [figures m2_fail] m2_wide_space_margin_um m2_wide_space_at_um m2_wide_space_violations
} -result {-0.010 {0.000 -0.230 2.000 0.000} 1}

test space-3 {a run of 0.8 um needs no wide space} -body {
    pick [figures m2_short] m2_wide_space_margin_um m2_wide_space_violations
} -result {none 0}

test space-4 {a run of exactly 1 um needs no wide space} -body {
    pick [figures m2_run_edge] m2_wide_space_margin_um m2_wide_space_violations
} -result {none 0}

test space-5 {a line of 0.38 um is not wide on Metal2} -body {
    pick [figures m2_narrow] m2_wide_space_margin_um m2_wide_space_violations
} -result {none 0}

test space-6 {vertical line, worst side on the left} -body {
    pick [figures m2_vertical] m2_wide_space_margin_um m2_wide_space_at_um m2_wide_space_violations
} -result {-0.010 {-0.230 0.000 0.000 2.000} 1}

test space-7 {a wide line drawn as two narrow halves} -body {
    pick [figures m2_split] m2_wide_space_margin_um m2_wide_space_violations
} -result {-0.010 1}

test space-8 {12 um plate at 0.61 and 0.59 um} -body {
    list {*}[pick [figures m3_wide10_pass] m3_wide10_space_margin_um m3_wide10_space_violations] \
        {*}[pick [figures m3_wide10_fail] m3_wide10_space_margin_um m3_wide10_space_violations m3_wide_space_margin_um]
} -result {0.010 0 -0.010 1 0.350}

test space-9 {12 um plate over a 9 um run needs only the 0.24 um space} -body {
    pick [figures m3_wide10_short] m3_wide10_space_margin_um m3_wide_space_margin_um m3_wide_space_violations
} -result {none 0.350 0}

test space-10 {Metal1 at 0.23 and 0.21 um} -body {
    list {*}[pick [figures m1_pass] m1_wide_space_margin_um m1_wide_space_violations] \
        {*}[pick [figures m1_fail] m1_wide_space_margin_um m1_wide_space_violations]
} -result {0.010 0 -0.010 1}

test space-11 {a Metal1 line of exactly 0.3 um is not wide} -body {
    pick [figures m1_edge] m1_wide_space_margin_um m1_wide_space_violations
} -result {none 0}

test space-12 {TopMetal2 at 5.1 and 4.9 um, and over a 49 um run} -body {
    list {*}[pick [figures tm2_pass] tm2_wide_space_margin_um tm2_wide_space_violations] \
        {*}[pick [figures tm2_fail] tm2_wide_space_margin_um tm2_wide_space_violations] \
        {*}[pick [figures tm2_short] tm2_wide_space_margin_um tm2_wide_space_violations]
} -result {0.100 0 -0.100 1 none 0}

test space-13 {worst of two pairs, both orders} -body {
    set close {{0 0 2000 500} {0 750 2000 950}}
    set wider {{0 5000 2000 5500} {0 5790 2000 5990}}
    lmap metal [list [concat $close $wider] [concat $wider $close]] {
        pick [rules::measure [dict create Metal2 $metal] 0.001] m2_wide_space_margin_um
    }
} -result {0.010 0.010}

test space-14 {the same metal on another layer is not Metal2} -body {
    lassign [rules::read_rects [file join $cases m2_fail.rects]] dbu shapes
    pick [rules::measure [dict create Metal3 [dict get $shapes Metal2]] $dbu] \
        m2_wide_space_margin_um m3_wide_space_margin_um
} -result {none -0.010}

# ---- inputs

test input-1 {a garbled rectangle file fails} -body {
    rules::read_rects [file join $cases garbled.rects]
} -returnCodes error -match glob -result {*line 2: 'two' is not a number}

test input-2 {a missing rectangle file fails} -body {
    rules::read_rects [file join $cases nothing.rects]
} -returnCodes error -match glob -result {no rectangle file*}

test input-3 {no shapes at all fails} -body {
    rules::measure [dict create] 0.001
} -returnCodes error -result {no shapes on any layer the rules read}

# ---- GDS

proc record {type {format {}} args} {
    set body [expr {$format eq {} ? {} : [binary format $format {*}$args]}]
    if {[string length $body] % 2} {
        append body "\0"
    }
    return [binary format Scuc [expr {4 + [string length $body]}] $type 0]$body
}

proc real8 {value} {
    if {$value == 0} {
        return [binary format W 0]
    }
    set exponent 64
    while {$value >= 1.0} {
        set value [expr {$value / 16.0}]
        incr exponent
    }
    while {$value < 1.0 / 16} {
        set value [expr {$value * 16.0}]
        incr exponent -1
    }
    binary format W [expr {($exponent << 56) | round($value * 2**56)}]
}

proc boundary {layer datatype xy} {
    string cat [record 8] [record 13 S $layer] [record 14 S $datatype] [record 16 I* $xy] [record 17]
}

proc sref {name x y {flags 0} {angle 0}} {
    string cat [record 10] [record 18 a* $name] [record 26 S $flags] \
        [binary format Scuc 12 28 5][real8 $angle] [record 16 I* [list $x $y]] [record 17]
}

proc write_gds {name cells {ended 1}} {
    set data [record 0 S 600]
    append data [record 1 S* [lrepeat 12 0]] [record 2 a* test]
    append data [binary format Scuc 20 3 5][real8 0.001][real8 1e-9]
    foreach {cell elements} $cells {
        append data [record 5 S* [lrepeat 12 0]] [record 6 a* $cell] {*}$elements [record 7]
    }
    if {$ended} {
        append data [record 4]
    }
    set path [file join $::scratch $name.gds]
    set channel [open $path wb]
    puts -nonewline $channel $data
    close $channel
    return $path
}

proc run_rules {args} {
    set code [catch {exec tclsh [file join $::root scripts rules.tcl] {*}$args 2>@1} output options]
    if {$code} {
        set status [dict get $options -errorcode]
        set code [expr {[lindex $status 0] eq "CHILDSTATUS" ? [lindex $status 2] : -1}]
    }
    list $code [string trim [string map {"child process exited abnormally" {}} $output]]
}

# an L of Metal2 in a leaf cell, placed mirrored and turned by 90 degrees
set leaf [boundary 10 0 {0 0 2000 0 2000 500 500 500 500 1500 0 1500 0 0}]

test gds-1 {polygon cut into rectangles, and the placement} -body {
    lassign [rules::read_gds [write_gds placed [list leaf [list $leaf] top [list [sref leaf 10000 0 0x8000 90]]]]] dbu cells
    list $dbu [rules::top_cell $cells] [lsort [dict get [rules::flatten $cells top] Metal2]]
} -result {0.001 top {{10000 0 10500 2000} {10500 0 11500 500}}}

test gds-2 {array placement} -body {
    set array [string cat [record 11] [record 18 a* leaf] [record 19 SS 2 3] \
        [record 16 I* {0 0 10000 0 0 9000}] [record 17]]
    lassign [rules::read_gds [write_gds array [list leaf [list $leaf] top [list $array]]]] dbu cells
    set rects [dict get [rules::flatten $cells top] Metal2]
    list [llength $rects] [rules::combine or [lsearch -all -inline -index 1 $rects 6000]]
} -result {12 {{0 6000 2000 6500} {5000 6000 7000 6500}}}

test gds-3 {path with square ends round a corner} -body {
    set path [string cat [record 9] [record 13 S 10] [record 14 S 0] [record 33 S 2] [record 15 I 400] \
        [record 16 I* {0 0 3000 0 3000 2000}] [record 17]]
    lassign [rules::read_gds [write_gds path [list top [list $path]]]] dbu cells
    dict get [rules::flatten $cells top] Metal2
} -result {{-200 -200 3200 200} {2800 -200 3200 2200}}

test gds-4 {a violation on a GDS layout exits 1} -body {
    set line [boundary 10 0 {0 0 2000 0 2000 500 0 500 0 0}]
    set neighbour [boundary 10 0 {0 730 2000 730 2000 930 0 930 0 730}]
    lassign [run_rules [write_gds fail [list top [list $line $neighbour]]]] code output
    list $code [regexp -line {^m2_wide_space_margin_um = -0.010$} $output] \
        [regexp -line {^  M2.e at 0.000 0.500 2.000 0.730: space 0.230 um, 0.24 um needed$} $output]
} -result {1 1 1}

test gds-5 {an N+ area 20.1 um from a tie on a GDS layout exits 1} -body {
    set tie {0 0 1000 0 1000 1000 0 1000 0 0}
    set nplus {10000 0 21100 0 21100 1000 10000 1000 10000 0}
    set well {30000 0 40000 0 40000 1000 30000 1000 30000 0}
    lassign [run_rules [write_gds latchup [list top [list [boundary 1 0 $tie] [boundary 14 0 $tie] \
        [boundary 1 0 $nplus] [boundary 1 0 $well] [boundary 31 0 $well]]]]] code output
    list $code [regexp -line {^lu_b_worst_um = 20.100$} $output] [regexp -line {^lu_b_violations = 1$} $output]
} -result {1 1 1}

test gds-6 {a clean GDS layout exits 0} -body {
    set line [boundary 10 0 {0 0 2000 0 2000 500 0 500 0 0}]
    set neighbour [boundary 10 0 {0 750 2000 750 2000 950 0 950 0 750}]
    lassign [run_rules [write_gds pass [list top [list $line $neighbour]]] top] code output
    list $code [regexp -line {^violations = 0$} $output]
} -result {0 1}

test gds-7 {a missing GDS file fails} -body {
    run_rules [file join $scratch nothing.gds]
} -match glob -result {2 {rules: no GDS file *}}

test gds-8 {a cut-off GDS file fails} -body {
    set path [write_gds whole [list top [list $leaf]]]
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    set path [file join $scratch cut.gds]
    set channel [open $path wb]
    puts -nonewline $channel [string range $data 0 end-14]
    close $channel
    run_rules $path
} -match glob -result {2 {rules: *garbled record*}}

test gds-9 {a text file is no GDS file} -body {
    run_rules [file join $cases m2_pass.rects]
} -match glob -result {2 {rules: *garbled record at byte 0}}

test gds-10 {an unknown record fails} -body {
    run_rules [write_gds unknown [list top [list [record 52 S 0] $leaf]]]
} -match glob -result {2 {rules: *unknown record type 52*}}

test gds-11 {a file without ENDLIB fails} -body {
    run_rules [write_gds open [list top [list $leaf]] 0]
} -match glob -result {2 {rules: *ends without ENDLIB}}

test gds-12 {two cells placing each other leave no top cell} -body {
    run_rules [write_gds loop [list a [list [sref b 0 0]] b [list [sref a 0 0]]]]
} -match glob -result {2 {rules: expected one top cell, found 0*}}

test gds-13 {a named top cell that is not there fails} -body {
    run_rules [write_gds named [list top [list $leaf]]] dhomax_core
} -result {2 {rules: no cell dhomax_core in the layout}}

test gds-14 {shapes only on layers the rules do not read fail} -body {
    run_rules [write_gds other [list top [list [boundary 99 0 {0 0 100 0 100 100 0 100 0 0}]]]]
} -result {2 {rules: no shapes on any layer the rules read}}

test gds-15 {a slanted edge on a layer the rules read fails} -body {
    run_rules [write_gds slanted [list top [list [boundary 10 0 {0 0 1000 0 0 1000 0 0}]]]]
} -match glob -result {2 {rules: slanted polygon edge*}}

file delete -force $scratch
cleanupTests
