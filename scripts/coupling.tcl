#!/usr/bin/env tclsh
# Matched coupling of the input gates and branch nodes in the extracted netlist of dhomax_core.

namespace eval coupling {
    variable cell dhomax_core
    variable gates {G1 G2 G3 G4}
    variable branches {A1 A2 A3 A4}
    variable ratio_limit 1.5
    variable small 1e-15

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
}

# ---- netlist

# SPICE number with an optional scale and farad unit (1.2f, 0.5pF, 5.46e-15)
proc coupling::value {word} {
    variable scales
    if {![regexp -nocase {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[+-]?[0-9]+)?)(meg|[tgkmunpfa])?f?$} $word -> number scale]} {
        error "'$word' is not a number"
    }
    set factor [expr {$scale eq {} ? 1.0 : [dict get $scales [string tolower $scale]]}]
    expr {$number * $factor}
}

# Logical lines as {number text}, continuations joined and comments dropped
proc coupling::logical_lines {path text} {
    set lines {}
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                error "$path line $number: continuation with nothing to continue"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list $number $line]
    }
    return $lines
}

# Returns {nets capacitance}: the nets of the cell, lowercase, and the summed
# capacitance of each pair of them, keyed by the sorted pair.
proc coupling::read_netlist {path} {
    variable cell
    if {![file isfile $path] || ![file readable $path]} {
        error "no netlist $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines [logical_lines $path $text]
    if {![llength $lines]} {
        error "netlist $path is empty"
    }

    set nets [dict create]
    set capacitance [dict create]
    set stack {}
    set found 0
    set closed 0
    foreach entry $lines {
        lassign $entry number line
        set words [regexp -all -inline {\S+} [string tolower $line]]
        set card [lindex $words 0]

        if {$card eq ".subckt"} {
            lappend stack [lindex $words 1]
            if {$stack eq [list $cell]} {
                if {$found} {
                    error "$path line $number: a second subcircuit $cell"
                }
                set found 1
                foreach port [lrange $words 2 end] {
                    if {[string first = $port] < 0} {
                        dict set nets $port {}
                    }
                }
            }
            continue
        }
        if {$card eq ".ends"} {
            if {![llength $stack]} {
                error "$path line $number: .ends outside a subcircuit"
            }
            if {$stack eq [list $cell]} {
                set closed 1
            }
            set stack [lrange $stack 0 end-1]
            continue
        }
        if {$stack ne [list $cell]} continue

        # nodes of every element, so that a net without capacitance still exists
        switch -- [string index $card 0] {
            c {
                if {[llength $words] != 4} {
                    error "$path line $number: capacitor not understood: $line"
                }
                lassign $words name first second word
                if {[catch {value $word} farads]} {
                    error "$path line $number: capacitor value $farads"
                }
                set nodes [list $first $second]
                set pair [lsort $nodes]
                set before [expr {[dict exists $capacitance $pair] ? [dict get $capacitance $pair] : 0.0}]
                dict set capacitance $pair [expr {$before + $farads}]
            }
            r - d {
                set nodes [lrange $words 1 2]
            }
            m {
                set nodes [lrange $words 1 4]
            }
            x {
                set plain [lmap word [lrange $words 1 end] {expr {[string first = $word] < 0 ? $word : [continue]}}]
                set nodes [lrange $plain 0 end-1]
            }
            default {
                error "$path line $number: line not understood: $line"
            }
        }
        if {[llength $nodes] < 2} {
            error "$path line $number: element not understood: $line"
        }
        foreach node $nodes {
            dict set nets $node {}
        }
    }
    if {!$found} {
        error "no subcircuit $cell in $path"
    }
    if {!$closed} {
        error "subcircuit $cell in $path has no .ends"
    }
    return [list $nets $capacitance]
}

# Capacitance between two named nets, in farads
proc coupling::between {netlist first second} {
    lassign $netlist nets capacitance
    foreach net [list $first $second] {
        if {![dict exists $nets [string tolower $net]]} {
            error "no net $net in the netlist"
        }
    }
    set pair [lsort [list [string tolower $first] [string tolower $second]]]
    set farads [expr {[dict exists $capacitance $pair] ? [dict get $capacitance $pair] : 0.0}]
    if {$farads < 0} {
        error "negative capacitance $farads F between $first and $second"
    }
    return $farads
}

# ---- groups

# Largest over smallest of {name farads ...}, as {ratio largest smallest pass}.
# A group passes within the ratio limit, or when every member is small.
proc coupling::judge {members} {
    variable ratio_limit
    variable small
    set sorted [lsort -real -stride 2 -index 1 $members]
    lassign [lrange $sorted 0 1] low_name low
    lassign [lrange $sorted end-1 end] high_name high
    set ratio [expr {$low > 0 ? $high / $low : Inf}]
    set pass [expr {$ratio <= $ratio_limit || $high < $small}]
    list $ratio $high_name $low_name $pass
}

# Figures of both groups as a dict
proc coupling::measure {netlist} {
    variable gates
    variable branches
    set rows {}
    set sums {}
    foreach gate $gates {
        set fb [between $netlist $gate FB]
        set out [between $netlist $gate OUT]
        lappend rows [list $gate $fb $out [expr {$fb + $out}]]
        lappend sums $gate [expr {$fb + $out}]
    }
    dict set figures gates $rows
    dict set figures gates_judged [judge $sums]

    set rows {}
    set values {}
    foreach branch $branches {
        set a0 [between $netlist $branch A0]
        lappend rows [list $branch $a0]
        lappend values $branch $a0
    }
    dict set figures branches $rows
    dict set figures branches_judged [judge $values]
    return $figures
}

# ---- output

proc coupling::ff {farads} {
    format %.3f [expr {$farads * 1e15}]
}

proc coupling::ratio_text {ratio} {
    if {$ratio == Inf} {
        return inf
    }
    format %.2f $ratio
}

proc coupling::verdict {judged} {
    lassign $judged ratio high low pass
    list [ratio_text $ratio] "$high / $low" [expr {$pass ? "pass" : "FAIL"}]
}

# Prints the tables and returns the names of the failing groups
proc coupling::report {figures path {channel stdout}} {
    variable ratio_limit
    variable small
    puts $channel "netlist = $path"
    puts $channel ""
    puts $channel [format "%-6s %10s %10s %10s" gate "FB (fF)" "OUT (fF)" "sum (fF)"]
    foreach row [dict get $figures gates] {
        lassign $row gate fb out sum
        puts $channel [format "%-6s %10s %10s %10s" $gate [ff $fb] [ff $out] [ff $sum]]
    }
    puts $channel ""
    puts $channel [format "%-6s %10s" branch "A0 (fF)"]
    foreach row [dict get $figures branches] {
        lassign $row branch a0
        puts $channel [format "%-6s %10s" $branch [ff $a0]]
    }
    puts $channel ""

    set limit "at most $ratio_limit, or every member under [format %g [expr {$small * 1e15}]] fF"
    set failed {}
    foreach group {gates branches} {
        lassign [verdict [dict get $figures ${group}_judged]] ratio which result
        puts $channel [format "%-8s largest / smallest = %s (%s), %s: %s" $group $ratio $which $limit $result]
        if {$result ne "pass"} {
            lappend failed $group
        }
    }
    return $failed
}

proc coupling::list_table {title widths header rows} {
    set lines [list ".. list-table:: $title" "   :header-rows: 1" "   :widths: $widths" ""]
    foreach row [concat [list $header] $rows] {
        set first 1
        foreach cell $row {
            lappend lines [expr {$first ? "   * - $cell" : "     - $cell"}]
            set first 0
        }
    }
    join $lines "\n"
}

proc coupling::rst {figures path} {
    variable ratio_limit
    variable root
    if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {
        error "can't name the commit: $commit"
    }
    set gates [lmap row [dict get $figures gates] {
        lassign $row gate fb out sum
        list $gate [ff $fb] [ff $out] [ff $sum]
    }]
    set branches [lmap row [dict get $figures branches] {
        lassign $row branch a0
        list $branch [ff $a0]
    }]
    set groups [lmap group {gates branches} name {{G1 to G4, to FB and OUT} {A1 to A4, to A0}} {
        list $name {*}[verdict [dict get $figures ${group}_judged]]
    }]
    string cat "..\n" \
        "   Generated by scripts/coupling.tcl from the extracted netlist $path at\n" \
        "   commit $commit; edit the script or rerun it, not this file.\n\n" \
        [list_table "Input gates to FB and OUT, extracted layout ($path)" {20 20 20 20} \
            {Gate {To FB (fF)} {To OUT (fF)} {Sum (fF)}} $gates] "\n\n" \
        [list_table "Branch nodes to A0, extracted layout ($path)" {20 20} \
            {Node {To A0 (fF)}} $branches] "\n\n" \
        [list_table "Matching, limit $ratio_limit or every member under 1 fF" {40 20 20 20} \
            {Group {Largest / smallest} Members Result} $groups] "\n"
}

proc coupling::main {arguments} {
    set rst {}
    if {[lindex $arguments 0] eq "-rst" && [llength $arguments] == 3} {
        lassign $arguments -> rst path
    } elseif {[llength $arguments] == 1 && [string index [lindex $arguments 0] 0] ne "-"} {
        set path [lindex $arguments 0]
    } else {
        puts stderr "usage: coupling.tcl ?-rst FILE? NETLIST"
        return 2
    }
    if {[catch {
        set figures [measure [read_netlist $path]]
        if {$rst ne {}} {
            set text [rst $figures $path]
        }
    } message]} {
        puts stderr "coupling: $message"
        return 2
    }
    set failed [report $figures $path]
    if {$rst ne {}} {
        set channel [open $rst w]
        puts -nonewline $channel $text
        close $channel
    }
    if {[llength $failed]} {
        puts "failed: [join $failed {, }]"
        return 1
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [coupling::main $argv]
}
