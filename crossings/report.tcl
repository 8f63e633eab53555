#!/usr/bin/env tclsh
# Writes doc/crossings.rst from a crossings run: tclsh crossings/report.tcl ?-tie TIE_FOLDER? RUN_FOLDER CORNER...

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# rows of a markdown table, header and rule left out
proc table_rows {path} {
    set rows {}
    foreach line [split [read_file $path] "\n"] {
        set line [string trim $line]
        if {![string match |* $line] || [string match {|---*} $line] || [string match {| Row |*} $line]} continue
        set cells {}
        foreach cell [lrange [split $line |] 1 end-1] {
            lappend cells [string trim $cell]
        }
        lappend rows $cells
    }
    return $rows
}

# process, supplies, temperature and passives from a run's deck header
proc corner_of {deck} {
    set text [read_file $deck]
    set found [dict create]
    foreach {key pattern} {
        process {cornerMOShv\.lib mos_(\w+)}
        resistors {cornerRES\.lib res_(\w+)}
        capacitors {cornerCAP\.lib cap_(\w+)}
        temperature {\n\.temp\s+(\S+)}
        vdd {\n\.param vdd\s*=\s*(\S+)}
        vddl {\n\.param vddl\s*=\s*(\S+)}
    } {
        if {![regexp $pattern $text -> value]} {
            error "$deck: no $key"
        }
        dict set found $key $value
    }
    return $found
}

proc list_table {title widths header rows} {
    set lines [list ".. list-table:: $title" "   :header-rows: 1" "   :widths: $widths" ""]
    foreach row [linsert $rows 0 $header] {
        set first 1
        foreach cell $row {
            if {$cell eq ""} {
                set cell " "
            }
            lappend lines [expr {$first ? "   * - $cell" : "     - $cell"}]
            set first 0
        }
    }
    return [join $lines "\n"]
}

# name, bench, time and end of each ngspice run, and the figures that its
# post-processing printed as {name value} pairs
proc scan_runs {decks} {
    set runs {}
    foreach deck $decks {
        set run [file dirname $deck]
        set bench [file tail [file dirname $run]]
        set log [file join $run run.log]
        set post [file join $run post.log]
        set seconds unknown
        set end "not run"
        if {[file exists $log]} {
            # the log is created when ngspice starts and last written when it ends
            set born [exec stat -c %W $log]
            if {$born > 0} {
                set seconds [expr {[file mtime $log] - $born}]
            }
            set end [expr {[file exists $post] && [file size $post] > 0 ? "finished" : "stopped"}]
            foreach line [split [read_file $log] "\n"] {
                if {[regexp -nocase {timestep too small|aborted|^error} $line]} {
                    set end [string trim $line]
                    break
                }
            }
        }
        set figures {}
        if {[file exists $post]} {
            foreach line [split [read_file $post] "\n"] {
                if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
                    lappend figures [list $name $value]
                }
            }
        }
        lappend runs [list [file tail $run] $bench $seconds $end $figures]
    }
    return $runs
}

set tie_folder {}
if {[lindex $argv 0] eq "-tie"} {
    set tie_folder [lindex $argv 1]
    set argv [lrange $argv 2 end]
}
lassign $argv folder
set corners [lrange $argv 1 end]
if {$folder eq {} || [llength $corners] == 0} {
    puts stderr "usage: report.tcl ?-tie TIE_FOLDER? RUN_FOLDER CORNER..."
    exit 2
}
set commit [exec git describe --always --dirty]

# cells simulated from an extracted layout rather than their schematic
set extracted {}
foreach path [glob -nocomplain [file join $folder * netlists *.spice]] {
    set name [file tail $path]
    if {![string match *.schematic.spice $name]} {
        lappend extracted [file rootname $name]
    }
}
set extracted [lsort -unique $extracted]
if {[llength $extracted] == 0} {
    set netlist "on the schematic"
} else {
    set netlist "with [join $extracted {, }] from its extracted layout and every other cell on its schematic"
}
set date [clock format [file mtime $folder] -format %Y-%m-%d -gmt 1]

set definitions {}
set printed [dict create]
set unjudged {}
set results {}
set runs {}
set open {}
foreach corner $corners {
    set bases [list [file join $folder $corner]]
    if {[file isdirectory [file join $folder $corner-pretrim]]} {
        lappend bases [file join $folder $corner-pretrim]
    }
    set decks {}
    foreach base $bases {
        lappend decks {*}[lsort [glob -nocomplain [file join $base spec * * run.sp]]]
    }
    if {[llength $decks] == 0} {
        lappend definitions [list $corner "not run" "" "" "" ""]
        lappend open "$corner: not run"
        continue
    }
    set c [corner_of [lindex $decks 0]]
    lappend definitions [list $corner [dict get $c process] [dict get $c vdd] [dict get $c vddl] \
        [dict get $c temperature] "[dict get $c resistors] / [dict get $c capacitors]"]

    foreach run [scan_runs $decks] {
        lassign $run name bench seconds end figures
        lappend runs [list $name $bench $seconds $end]
        foreach figure $figures {
            dict lappend printed $corner [list $bench {*}$figure]
        }
    }

    foreach base $bases {
        set table [file join $base spec table.md]
        if {![file exists $table]} {
            lappend open "$corner: no verdicts, because the run in $base stopped before signoff wrote them"
            lappend unjudged $corner
            continue
        }
        foreach row [table_rows $table] {
            lassign $row about limit worst unit where least greatest status
            lappend results [list $corner $about $limit $worst $unit $status]
                if {[string match "not *" $status] || [string match "missed*" $status]} {
                lappend open "$corner: $about, $status"
            }
        }
    }
}

puts "Crossings
=========

..
   Generated by crossings/report.tcl from the runs of \`make crossings\`; edit
   the script or rerun, not this file.

dhomax is judged by sign-off at its three corners (typical, slow and fast). Each
block's shortest benches (step, loop, psrr, pretrim on two mismatch samples,
and trim) are also run once at the crossings that the specification's ranges
allow, outside CI, by \`make crossings\`. The crossings are the corners of
crossings/dhomax_crossings.toml, which reuses the benches and cells of the
sign-off configuration. Every figure below is from the crossing runs in
build/crossings of $date, $netlist. This file was generated at commit $commit.

Corners
-------

[list_table {Crossing corners} {20 12 10 10 16 32} \
    {Corner Process {VDD (V)} {VDDL (V)} {Temperature (C)} {Resistors / capacitors}} $definitions]

Results
-------

The status is the sign-off tool's verdict on each row at that corner, and the
worst figure is the worst of all the values that the row's benches printed
there.

[list_table {Rows at each crossing} {14 36 12 10 8 20} \
    {Corner Row Limit Worst Unit Status} $results]
"

# figures of the corners that have no verdicts, least and greatest of each
set loose {}
foreach corner [lsort -unique $unjudged] {
    if {![dict exists $printed $corner]} continue
    set spans [dict create]
    foreach item [dict get $printed $corner] {
        lassign $item bench name value
        set key "$bench.$name"
        if {[dict exists $spans $key]} {
            lassign [dict get $spans $key] least greatest
            dict set spans $key [list [expr {min($least, $value)}] [expr {max($greatest, $value)}]]
        } else {
            dict set spans $key [list $value $value]
        }
    }
    dict for {key span} $spans {
        lappend loose [list $corner $key [format %.4g [lindex $span 0]] [format %.4g [lindex $span 1]]]
    }
}
if {[llength $loose] > 0} {
    puts "Figures without verdicts
-----------------------

At these corners the run was stopped before signoff judged its rows, so only
the figures that each finished bench printed are listed, for comparison with
the limits above.

[list_table {Figures without verdicts} {20 40 20 20} {Corner Figure Least Greatest} $loose]
"
}

puts "Missed and unmeasured rows
--------------------------
"
if {[llength $open] == 0} {
    puts "Every row was met at every crossing.\n"
} else {
    foreach item $open {
        puts "- $item"
    }
    puts ""
}

puts "Runs
----

Run time is the wall time of each ngspice run, at most three at a time on a shared
machine of eight cores. A run that was stopped left no figures.

[list_table {ngspice runs} {20 12 12 56} {Run Bench {Time (s)} {End}} $runs]

Each calibrating run of the tie bench is listed in the next section.
"

# the tie bench on both mismatch seeds, at the sign-off corners
puts "Tie bench on both mismatch seeds
--------------------------------
"
set tie_decks [lsort [glob -nocomplain [file join $tie_folder spec * * run.sp]]]
if {$tie_folder eq {} || [llength $tie_decks] == 0} {
    puts "Not run: \`make crossings-tie\` left no runs in [expr {$tie_folder eq {} ? {its folder} : $tie_folder}].\n"
    exit 0
}
set tie_runs [scan_runs $tie_decks]
set tie_results {}
set tie_table [file join $tie_folder spec table.md]
if {[file exists $tie_table]} {
    foreach row [table_rows $tie_table] {
        lassign $row about limit worst unit where least greatest status
        lappend tie_results [list $about $limit $worst $unit $status]
    }
}
set tie_date [clock format [file mtime $tie_folder] -format %Y-%m-%d -gmt 1]
puts "The tie bench calibrates the whole macro and then moves from a single winner
to ties of two and of four inputs. \`make crossings-tie\` runs it on two mismatch
seeds at typical, slow and fast, from the runs in $tie_folder of $tie_date.
"
if {[llength $tie_results] == 0} {
    puts "The run left no verdicts, so only the figures of the finished runs are
listed.
"
} else {
    puts "Sign-off gives a row no figure when any of its runs stopped, so the shift of
each run that finished is listed after the verdicts.

[list_table {Tie shift on two seeds} {36 12 10 8 34} {Row Limit Worst Unit Status} $tie_results]
"
}
set tie_rows {}
foreach run $tie_runs {
    lassign $run name bench seconds end figures
    set values [lmap figure $figures {
        if {[lindex $figure 0] ne "shift_mv"} continue
        lindex $figure 1
    }]
    set shift ""
    if {[llength $values] > 0} {
        set shift "[format %.3f [tcl::mathfunc::min {*}$values]] to [format %.3f [tcl::mathfunc::max {*}$values]]"
    }
    lappend tie_rows [list $name $shift $seconds $end]
}
puts "[list_table {Tie runs} {24 16 12 48} {Run {Shift (mV)} {Time (s)} End} $tie_rows]"
