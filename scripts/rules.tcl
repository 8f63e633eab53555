#!/usr/bin/env tclsh
# Substrate-tie distance (LU.b) and wide-metal spacing on a flattened GDS layout.

namespace eval rules {
    variable layers {
        Activ 1/0  nSDblock 7/21  pSD 14/0  NWell 31/0  PWellblock 46/21
        Metal1 8/0  Metal2 10/0  Metal3 30/0  Metal4 50/0  Metal5 67/0  TopMetal2 134/0
    }

    variable tie_limit 20.0

    # figure, layer, kit rule, line wider than, run longer than, space (um)
    # TM2.bR is measured inside inductor areas too, where the kit waives it.
    variable spacing {
        m1_wide    Metal1    M1.e   0.3   1.0  0.22
        m1_wide10  Metal1    M1.f  10.0  10.0  0.6
        m2_wide    Metal2    M2.e   0.39  1.0  0.24
        m2_wide10  Metal2    M2.f  10.0  10.0  0.6
        m3_wide    Metal3    M3.e   0.39  1.0  0.24
        m3_wide10  Metal3    M3.f  10.0  10.0  0.6
        m4_wide    Metal4    M4.e   0.39  1.0  0.24
        m4_wide10  Metal4    M4.f  10.0  10.0  0.6
        m5_wide    Metal5    M5.e   0.39  1.0  0.24
        m5_wide10  Metal5    M5.f  10.0  10.0  0.6
        tm2_wide   TopMetal2 TM2.bR 5.0  50.0  5.0
    }

    variable records {
        0 HEADER 1 BGNLIB 2 LIBNAME 3 UNITS 4 ENDLIB 5 BGNSTR 6 STRNAME 7 ENDSTR
        8 BOUNDARY 9 PATH 10 SREF 11 AREF 12 TEXT 13 LAYER 14 DATATYPE 15 WIDTH
        16 XY 17 ENDEL 18 SNAME 19 COLROW 20 TEXTNODE 21 NODE 22 TEXTTYPE
        23 PRESENTATION 25 STRING 26 STRANS 27 MAG 28 ANGLE 31 REFLIBS 32 FONTS
        33 PATHTYPE 34 GENERATIONS 35 ATTRTABLE 38 ELFLAGS 42 NODETYPE 43 PROPATTR
        44 PROPVALUE 45 BOX 46 BOXTYPE 47 PLEX 48 BGNEXTN 49 ENDEXTN 54 FORMAT
        55 MASK 56 ENDMASKS 57 LIBDIRSIZE 58 SRFNAME 59 LIBSECUR
    }
}

# ---- GDS reading

proc rules::real8 {bytes} {
    binary scan $bytes Wu word
    set value [expr {($word & 0xffffffffffffff) / 2.0**56 * 16.0**((($word >> 56) & 0x7f) - 64)}]
    expr {$word >> 63 ? -$value : $value}
}

# Returns {dbu cells}: the database unit in um and, per cell, its list of elements.
proc rules::read_gds {path} {
    variable records
    if {![file isfile $path] || ![file readable $path]} {
        error "no GDS file $path"
    }
    set channel [open $path rb]
    set data [read $channel]
    close $channel

    set size [string length $data]
    set position 0
    set dbu {}
    set cells [dict create]
    set cell {}
    set element {}
    while 1 {
        if {$position == $size} {
            error "$path ends without ENDLIB"
        }
        binary scan $data @${position}Sucu length type
        if {$position + 4 > $size || $length < 4 || $length % 2 || $position + $length > $size} {
            error "$path: garbled record at byte $position"
        }
        if {![dict exists $records $type]} {
            error "$path: unknown record type $type at byte $position"
        }
        set name [dict get $records $type]
        if {$position == 0 && $name ne "HEADER"} {
            error "$path is not a GDS file"
        }
        set body [string range $data $position+4 [expr {$position + $length - 1}]]
        set at $position
        incr position $length

        if {$name in {LAYER DATATYPE WIDTH PATHTYPE BGNEXTN ENDEXTN XY SNAME COLROW STRANS MAG ANGLE}} {
            if {$element eq {}} {
                error "$path: $name outside an element at byte $at"
            }
            if {[dict get $element kind] eq "ignored"} continue
        }
        switch -- $name {
            UNITS {
                set dbu [expr {[real8 [string range $body 8 15]] * 1e6}]
            }
            ENDLIB break
            BGNSTR - ENDSTR {
                set cell {}
            }
            STRNAME {
                set cell [string trimright $body "\0"]
                dict set cells $cell {}
            }
            BOUNDARY - BOX - PATH - SREF - AREF - TEXT - NODE {
                if {$cell eq {}} {
                    error "$path: $name outside a cell at byte $at"
                }
                set kind [expr {$name in {TEXT NODE} ? "ignored" : [string tolower $name]}]
                set element [dict create kind $kind strans 0 mag 1.0 angle 0.0 pathtype 0 begin 0 end 0]
            }
            ENDEL {
                if {$element eq {}} {
                    error "$path: ENDEL outside an element at byte $at"
                }
                if {[dict get $element kind] ne "ignored"} {
                    dict lappend cells $cell $element
                }
                set element {}
            }
            LAYER - DATATYPE - PATHTYPE {
                binary scan $body S value
                dict set element [string tolower $name] $value
            }
            WIDTH - BGNEXTN - ENDEXTN {
                binary scan $body I value
                dict set element [dict get {WIDTH width BGNEXTN begin ENDEXTN end} $name] $value
            }
            XY {
                binary scan $body I* values
                dict set element xy $values
            }
            SNAME {
                dict set element sname [string trimright $body "\0"]
            }
            COLROW {
                binary scan $body SS columns rows
                dict set element colrow [list $columns $rows]
            }
            STRANS {
                binary scan $body Su flags
                dict set element strans $flags
            }
            MAG - ANGLE {
                dict set element [string tolower $name] [real8 $body]
            }
        }
    }
    if {$dbu eq {} || $dbu <= 0} {
        error "$path has no usable UNITS record"
    }
    return [list $dbu $cells]
}

# The cell that no other cell places, or the named one
proc rules::top_cell {cells {name {}}} {
    if {$name ne {}} {
        if {![dict exists $cells $name]} {
            error "no cell $name in the layout"
        }
        return $name
    }
    set placed {}
    dict for {cell elements} $cells {
        foreach element $elements {
            if {[dict exists $element sname]} {
                lappend placed [dict get $element sname]
            }
        }
    }
    set tops [lmap cell [dict keys $cells] {expr {$cell in $placed ? [continue] : $cell}}]
    if {[llength $tops] != 1} {
        error "expected one top cell, found [llength $tops]: $tops"
    }
    return [lindex $tops 0]
}

# ---- flattening

proc rules::polygon_rects {xy} {
    if {[lrange $xy 0 1] ne [lrange $xy end-1 end]} {
        lappend xy {*}[lrange $xy 0 1]
    }
    set edges {}
    foreach {xa ya} [lrange $xy 0 end-2] {xb yb} [lrange $xy 2 end] {
        if {$xa == $xb} {
            lappend edges [list $xa [expr {min($ya, $yb)}] [expr {max($ya, $yb)}]]
        } elseif {$ya != $yb} {
            error "slanted polygon edge at ($xa $ya)"
        }
    }
    set levels [lsort -integer -unique [lmap {x y} $xy {set y}]]
    set rects {}
    foreach bottom [lrange $levels 0 end-1] top [lrange $levels 1 end] {
        set crossings [lsort -integer [lmap edge $edges {
            lassign $edge x low high
            expr {$low <= $bottom && $high >= $top ? $x : [continue]}
        }]]
        if {[llength $crossings] % 2} {
            error "open polygon near y $bottom"
        }
        foreach {left right} $crossings {
            if {$left < $right} {
                lappend rects [list $left $bottom $right $top]
            }
        }
    }
    return $rects
}

proc rules::path_rects {element} {
    set width [expr {abs([dict get $element width])}]
    if {$width % 2} {
        error "path of odd width $width"
    }
    set half [expr {$width / 2}]
    switch -- [dict get $element pathtype] {
        0 {set begin 0; set end 0}
        2 {set begin $half; set end $half}
        4 {set begin [dict get $element begin]; set end [dict get $element end]}
        default {error "path with round ends"}
    }
    set xy [dict get $element xy]
    set last [expr {[llength $xy] / 2 - 2}]
    set rects {}
    set index 0
    foreach {xa ya} [lrange $xy 0 end-2] {xb yb} [lrange $xy 2 end] {
        if {$xa != $xb && $ya != $yb} {
            error "slanted path segment at ($xa $ya)"
        }

        # extend every segment end by half the width at inner joints to fill the corner
        set head [expr {$index == 0 ? $begin : $half}]
        set tail [expr {$index == $last ? $end : $half}]
        if {$xa > $xb || $ya > $yb} {
            lassign [list $xb $yb $xa $ya $tail $head] xa ya xb yb head tail
        }
        if {$ya == $yb} {
            lappend rects [list [expr {$xa - $head}] [expr {$ya - $half}] [expr {$xb + $tail}] [expr {$ya + $half}]]
        } else {
            lappend rects [list [expr {$xa - $half}] [expr {$ya - $head}] [expr {$xa + $half}] [expr {$yb + $tail}]]
        }
        incr index
    }
    return $rects
}

# Placement as {xx xy yx yy dx dy}: x' = xx*x + xy*y + dx, y' = yx*x + yy*y + dy
proc rules::placement {element} {
    if {[dict get $element strans] & 0x0006} {
        error "absolute magnification or angle on a placement of [dict get $element sname]"
    }
    if {abs([dict get $element mag] - 1.0) > 1e-9} {
        error "magnified placement of [dict get $element sname]"
    }
    set quarter [expr {round([dict get $element angle] / 90.0)}]
    if {abs([dict get $element angle] - 90.0 * $quarter) > 1e-9} {
        error "placement of [dict get $element sname] at [dict get $element angle] degrees"
    }
    set cos [lindex {1 0 -1 0} [expr {$quarter % 4}]]
    set sin [lindex {0 1 0 -1} [expr {$quarter % 4}]]
    if {[dict get $element strans] & 0x8000} {
        return [list $cos $sin $sin [expr {-$cos}]]
    }
    return [list $cos [expr {-$sin}] $sin $cos]
}

proc rules::place_rects {rects matrix dx dy} {
    lassign $matrix xx xy yx yy
    lmap rect $rects {
        lassign $rect x1 y1 x2 y2
        set ax [expr {$xx * $x1 + $xy * $y1 + $dx}]
        set ay [expr {$yx * $x1 + $yy * $y1 + $dy}]
        set bx [expr {$xx * $x2 + $xy * $y2 + $dx}]
        set by [expr {$yx * $x2 + $yy * $y2 + $dy}]
        list [expr {min($ax, $bx)}] [expr {min($ay, $by)}] [expr {max($ax, $bx)}] [expr {max($ay, $by)}]
    }
}

# Rectangles per layer name of a cell and everything placed in it, in its own coordinates
proc rules::flatten {cells name {stack {}}} {
    variable layers
    variable flat
    if {$stack eq {}} {
        array unset flat
    }
    if {[info exists flat($name)]} {
        return $flat($name)
    }
    if {![dict exists $cells $name]} {
        error "cell $name is placed but not defined"
    }
    if {$name in $stack} {
        error "cell $name places itself"
    }
    set names [dict create]
    foreach {layer key} $layers {
        dict set names $key $layer
    }

    set shapes [dict create]
    foreach element [dict get $cells $name] {
        set kind [dict get $element kind]
        if {$kind in {boundary box path}} {
            foreach field {layer datatype xy} {
                if {![dict exists $element $field]} {
                    error "$kind in $name without [string toupper $field]"
                }
            }
            set key [dict get $element layer]/[dict get $element datatype]
            if {![dict exists $names $key]} continue
            set rects [expr {$kind eq "path" ? [path_rects $element] : [polygon_rects [dict get $element xy]]}]
            dict lappend shapes [dict get $names $key] {*}$rects
            continue
        }

        foreach field {sname xy} {
            if {![dict exists $element $field]} {
                error "placement in $name without [string toupper $field]"
            }
        }
        set child [flatten $cells [dict get $element sname] [linsert $stack end $name]]
        set matrix [placement $element]
        lassign [dict get $element xy] x0 y0 x1 y1 x2 y2
        set offsets [list [list $x0 $y0]]
        if {$kind eq "aref"} {
            lassign [dict get $element colrow] columns rows
            if {$columns < 1 || $rows < 1 || [llength [dict get $element xy]] != 6} {
                error "malformed array of [dict get $element sname] in $name"
            }
            set offsets {}
            for {set column 0} {$column < $columns} {incr column} {
                for {set row 0} {$row < $rows} {incr row} {
                    lappend offsets [list \
                        [expr {$x0 + ($column * ($x1 - $x0)) / $columns + ($row * ($x2 - $x0)) / $rows}] \
                        [expr {$y0 + ($column * ($y1 - $y0)) / $columns + ($row * ($y2 - $y0)) / $rows}]]
                }
            }
        }
        dict for {layer rects} $child {
            foreach offset $offsets {
                dict lappend shapes $layer {*}[place_rects $rects $matrix {*}$offset]
            }
        }
    }
    set flat($name) $shapes
    return $shapes
}

# Rectangle records for tests: lines of "Layer x1 y1 x2 y2" in um, read on a 1 nm grid
proc rules::read_rects {path} {
    variable layers
    if {![file isfile $path] || ![file readable $path]} {
        error "no rectangle file $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] "\n"]
    close $channel
    set shapes [dict create]
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set words [regexp -all -inline {\S+} $line]
        lassign $words layer
        if {[llength $words] != 5 || ![dict exists $layers $layer]} {
            error "$path line $number: expected a layer and four coordinates"
        }
        set rect {}
        foreach word [lrange $words 1 end] {
            if {![string is double -strict $word]} {
                error "$path line $number: '$word' is not a number"
            }
            lappend rect [expr {round($word * 1000)}]
        }
        dict lappend shapes $layer $rect
    }
    return [list 0.001 $shapes]
}

# ---- rectangle sets

proc rules::transpose {rects} {
    lmap rect $rects {
        lassign $rect x1 y1 x2 y2
        list $y1 $x1 $y2 $x2
    }
}

proc rules::mirror {rects} {
    lmap rect $rects {
        lassign $rect x1 y1 x2 y2
        list [expr {-$x2}] $y1 [expr {-$x1}] $y2
    }
}

# Sorted, disjoint spans covered by a list of spans
proc rules::union_spans {spans} {
    set merged {}
    foreach span [lsort -integer -index 0 $spans] {
        lassign $span low high
        if {[llength $merged] && $low <= [lindex $merged end 1]} {
            if {$high > [lindex $merged end 1]} {
                lset merged end 1 $high
            }
        } else {
            lappend merged $span
        }
    }
    return $merged
}

proc rules::span_op {op first second} {
    set points [lsort -integer -unique [concat {*}$first {*}$second]]
    set result {}
    set i 0
    set j 0
    foreach low [lrange $points 0 end-1] high [lrange $points 1 end] {
        while {$i < [llength $first] && [lindex $first $i 1] <= $low} {incr i}
        while {$j < [llength $second] && [lindex $second $j 1] <= $low} {incr j}
        set inFirst [expr {$i < [llength $first] && [lindex $first $i 0] <= $low}]
        set inSecond [expr {$j < [llength $second] && [lindex $second $j 0] <= $low}]
        set keep [switch -- $op {
            or  {expr {$inFirst || $inSecond}}
            and {expr {$inFirst && $inSecond}}
            not {expr {$inFirst && !$inSecond}}
        }]
        if {!$keep} continue
        if {[llength $result] && [lindex $result end 1] == $low} {
            lset result end 1 $high
        } else {
            lappend result [list $low $high]
        }
    }
    return $result
}

# Boolean of two rectangle sets, returned as horizontal slabs: the area is cut at
# every height where its outline changes, and each cut is as wide as the area allows.
proc rules::combine {op first {second {}}} {
    set levels {}
    foreach rect [concat $first $second] {
        lappend levels [lindex $rect 1] [lindex $rect 3]
    }
    set levels [lsort -integer -unique $levels]
    foreach side {first second} {
        set pending($side) [lsort -integer -index 1 [set $side]]
        set next($side) 0
        set active($side) {}
    }

    set open [dict create]
    set slabs {}
    foreach bottom [lrange $levels 0 end-1] top [lrange $levels 1 end] {
        foreach side {first second} {
            while {$next($side) < [llength $pending($side)] && [lindex $pending($side) $next($side) 1] <= $bottom} {
                lappend active($side) [lindex $pending($side) $next($side)]
                incr next($side)
            }
            set kept {}
            set spans {}
            foreach rect $active($side) {
                if {[lindex $rect 3] > $bottom} {
                    lappend kept $rect
                    lappend spans [list [lindex $rect 0] [lindex $rect 2]]
                }
            }
            set active($side) $kept
            set cover($side) [union_spans $spans]
        }

        set still [dict create]
        foreach span [span_op $op $cover(first) $cover(second)] {
            dict set still $span [expr {[dict exists $open $span] ? [dict get $open $span] : $bottom}]
        }
        dict for {span start} $open {
            if {![dict exists $still $span]} {
                lappend slabs [list [lindex $span 0] $start [lindex $span 1] $bottom]
            }
        }
        set open $still
    }
    dict for {span start} $open {
        lappend slabs [list [lindex $span 0] $start [lindex $span 1] [lindex $levels end]]
    }
    return $slabs
}

# ---- LU.b

proc rules::point_gap {x y rect} {
    lassign $rect x1 y1 x2 y2
    expr {hypot(max($x1 - $x, 0, $x - $x2), max($y1 - $y, 0, $y - $y2))}
}

proc rules::rect_gap {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    expr {hypot(max($bx1 - $ax2, 0, $ax1 - $bx2), max($by1 - $ay2, 0, $ay1 - $by2))}
}

# farthest any point of a box lies from a tie
proc rules::corner_gap {box tie} {
    lassign $box x1 y1 x2 y2
    expr {max([point_gap $x1 $y1 $tie], [point_gap $x2 $y1 $tie], [point_gap $x1 $y2 $tie], [point_gap $x2 $y2 $tie])}
}

# Point of an area farthest from every tie, as {distance x y}. The search splits the
# area into boxes and drops a box once no point in it can beat the best found so far.
proc rules::farthest_point {area ties} {
    if {![llength $ties]} {
        lassign $area x1 y1
        return [list Inf $x1 $y1]
    }
    set reach Inf
    foreach tie $ties {
        set reach [expr {min($reach, [corner_gap $area $tie])}]
    }
    set near [lmap tie $ties {expr {[rect_gap $area $tie] <= $reach ? $tie : [continue]}}]

    set worst {-1 0 0}
    set boxes [list $area]
    set count 0
    while {[llength $boxes]} {
        if {[incr count] > 100000} {
            error "tie search in N+ area $area does not settle"
        }
        lassign [lindex $boxes end] x1 y1 x2 y2
        set boxes [lreplace $boxes end end]
        set xm [expr {($x1 + $x2) / 2.0}]
        set ym [expr {($y1 + $y2) / 2.0}]
        set bound Inf
        foreach tie $near {
            set bound [expr {min($bound, [corner_gap [list $x1 $y1 $x2 $y2] $tie])}]
        }
        foreach {x y} [list $x1 $y1 $x2 $y1 $x1 $y2 $x2 $y2 $xm $ym] {
            set gap Inf
            foreach tie $near {
                set gap [expr {min($gap, [point_gap $x $y $tie])}]
            }
            if {$gap > [lindex $worst 0]} {
                set worst [list $gap $x $y]
            }
        }
        if {$bound - [lindex $worst 0] < 0.5 || max($x2 - $x1, $y2 - $y1) < 0.5} continue
        lappend boxes [list $x1 $y1 $xm $ym] [list $xm $y1 $x2 $ym] [list $x1 $ym $xm $y2] [list $xm $ym $x2 $y2]
    }
    return $worst
}

# N+ active outside the wells against pSD ties outside the wells, as the kit's latch-up deck derives them
proc rules::tie_distance {shapes dbu} {
    variable tie_limit
    foreach layer {Activ pSD nSDblock NWell PWellblock} {
        set $layer [expr {[dict exists $shapes $layer] ? [dict get $shapes $layer] : {}}]
    }
    set wells [concat $NWell $PWellblock]
    set nplus [combine not [combine not $Activ [concat $pSD $nSDblock]] $wells]
    set ties [combine not [combine and $Activ $pSD] $wells]

    set limit [expr {$tie_limit / $dbu}]
    set worst {}
    set violations {}
    foreach area $nplus {
        lassign [farthest_point $area $ties] distance x y
        if {$worst eq {} || $distance > [lindex $worst 0]} {
            set worst [list $distance $x $y]
        }
        if {$distance > $limit} {
            lappend violations [list LU.b [list [um $x $dbu] [um $y $dbu]] "[um $distance $dbu] um from the nearest tie"]
        }
    }
    if {$worst eq {}} {
        return [list lu_b_worst_um none lu_b_worst_at_um none lu_b_violations {}]
    }
    lassign $worst distance x y
    list lu_b_worst_um [um $distance $dbu] lu_b_worst_at_um [list [um $x $dbu] [um $y $dbu]] \
        lu_b_violations $violations
}

proc rules::um {value dbu} {
    if {$value == Inf} {
        return inf
    }
    format %.3f [expr {$value * $dbu}]
}

# ---- wide-metal spacing

# Runs along the right side of a box where the nearest metal within reach lies at a
# steady gap, as {low high gap}. Metal that touches the side ends a run.
proc rules::facing_runs {box metal reach} {
    lassign $box x1 y1 x2 y2
    set pieces {}
    foreach rect $metal {
        lassign $rect mx1 my1 mx2 my2
        if {$my1 >= $y2 || $my2 <= $y1 || $mx2 <= $x2 || $mx1 >= $x2 + $reach} continue
        lappend pieces [list [expr {max($my1, $y1)}] [expr {min($my2, $y2)}] [expr {max($mx1 - $x2, 0)}]]
    }
    set points [lsort -integer -unique [concat $y1 $y2 {*}[lmap piece $pieces {lrange $piece 0 1}]]]
    set runs {}
    foreach low [lrange $points 0 end-1] high [lrange $points 1 end] {
        set gap {}
        foreach piece $pieces {
            lassign $piece from to distance
            if {$from <= $low && $to >= $high && ($gap eq {} || $distance < $gap)} {
                set gap $distance
            }
        }
        if {$gap eq {} || $gap == 0} continue
        if {[llength $runs] && [lindex $runs end 1] == $low && [lindex $runs end 2] == $gap} {
            lset runs end 1 $high
        } else {
            lappend runs [list $low $high $gap]
        }
    }
    return $runs
}

# Wide parts are the slabs of the merged layer, cut across and along, whose both
# sides pass the width. A wide area that holds no such slab (a staircase) is missed.
# Neighbours are looked for up to 1 um beyond the largest space, so a margin of
# "none" means no wide line has a neighbour that close over a qualifying run.
proc rules::wide_spacing {rects dbu checks} {
    set slabs [combine or $rects]
    set narrowest Inf
    set reach 0
    foreach {name rule width run space} $checks {
        set narrowest [expr {min($narrowest, round($width / $dbu))}]
        set reach [expr {max($reach, round(($space + 1.0) / $dbu))}]
    }
    set wide {}
    foreach slab [concat $slabs [transpose [combine or [transpose $rects]]]] {
        lassign $slab x1 y1 x2 y2
        if {min($x2 - $x1, $y2 - $y1) > $narrowest} {
            lappend wide $slab
        }
    }

    # neighbours by 10 um bins
    set bin [expr {round(10.0 / $dbu)}]
    set index 0
    foreach slab $slabs {
        lassign $slab x1 y1 x2 y2
        for {set i [expr {$x1 / $bin}]} {$i <= $x2 / $bin} {incr i} {
            for {set j [expr {$y1 / $bin}]} {$j <= $y2 / $bin} {incr j} {
                lappend bins($i,$j) $index
            }
        }
        incr index
    }

    foreach {name rule width run space} $checks {
        set worst($name) {}
        set found($name) [dict create]
    }
    foreach box $wide {
        lassign $box x1 y1 x2 y2
        set near [dict create]
        for {set i [expr {($x1 - $reach) / $bin}]} {$i <= ($x2 + $reach) / $bin} {incr i} {
            for {set j [expr {($y1 - $reach) / $bin}]} {$j <= ($y2 + $reach) / $bin} {incr j} {
                if {[info exists bins($i,$j)]} {
                    foreach k $bins($i,$j) {
                        dict set near $k {}
                    }
                }
            }
        }
        set metal [lmap k [dict keys $near] {lindex $slabs $k}]
        set across [expr {min($x2 - $x1, $y2 - $y1)}]

        # every side turned to face right
        foreach turn {{} mirror transpose {transpose mirror}} {
            set turned [list $box]
            set others $metal
            foreach step $turn {
                set turned [$step $turned]
                set others [$step $others]
            }
            lassign [lindex $turned 0] tx1 ty1 tx2 ty2
            foreach facing [facing_runs [lindex $turned 0] $others $reach] {
                lassign $facing low high gap
                set where [list [list $tx2 $low [expr {$tx2 + $gap}] $high]]
                foreach step [lreverse $turn] {
                    set where [$step $where]
                }
                set where [lmap value [lindex $where 0] {um $value $dbu}]
                foreach {name rule width run space} $checks {
                    if {$across <= round($width / $dbu) || $high - $low <= round($run / $dbu)} continue
                    set margin [expr {$gap - round($space / $dbu)}]
                    if {$worst($name) eq {} || $margin < [lindex $worst($name) 0]} {
                        set worst($name) [list $margin $where]
                    }
                    if {$margin < 0} {
                        dict set found($name) $where [list $rule $where "space [um $gap $dbu] um, [format %.2f $space] um needed"]
                    }
                }
            }
        }
    }

    set result {}
    foreach {name rule width run space} $checks {
        if {$worst($name) eq {}} {
            lappend result ${name}_space_margin_um none ${name}_space_at_um none
        } else {
            lappend result ${name}_space_margin_um [um [lindex $worst($name) 0] $dbu] \
                ${name}_space_at_um [lindex $worst($name) 1]
        }
        lappend result ${name}_space_violations [dict values $found($name)]
    }
    return $result
}

# ---- checking

# Figures of both rules as a dict; the entries ending in _violations list each failure.
proc rules::measure {shapes dbu} {
    variable spacing
    set total 0
    dict for {layer rects} $shapes {
        incr total [llength $rects]
    }
    if {$total == 0} {
        error "no shapes on any layer the rules read"
    }

    set figures [tie_distance $shapes $dbu]
    foreach layer [lsort -unique [lmap {name layer rule width run space} $spacing {set layer}]] {
        set checks [concat {*}[lmap {name on rule width run space} $spacing {
            expr {$on eq $layer ? [list $name $rule $width $run $space] : [continue]}
        }]]
        set rects [expr {[dict exists $shapes $layer] ? [dict get $shapes $layer] : {}}]
        lappend figures {*}[wide_spacing $rects $dbu $checks]
    }
    return $figures
}

# Prints the figures and returns the number of violations
proc rules::report {figures {channel stdout}} {
    variable tie_limit
    set count 0
    dict for {name value} $figures {
        if {[string match *_violations $name]} {
            puts $channel "$name = [llength $value]"
            foreach violation $value {
                lassign $violation rule where what
                puts $channel "  $rule at $where: $what"
            }
            incr count [llength $value]
        } else {
            puts $channel "$name = $value"
        }
        if {$name eq "lu_b_worst_um"} {
            puts $channel "lu_b_limit_um = $tie_limit"
        }
    }
    return $count
}

proc rules::main {arguments} {
    if {[llength $arguments] < 1 || [llength $arguments] > 2} {
        puts stderr "usage: rules.tcl LAYOUT.gds ?TOPCELL?"
        return 2
    }
    lassign $arguments path top
    if {[catch {
        lassign [read_gds $path] dbu cells
        set top [top_cell $cells $top]
        measure [flatten $cells $top] $dbu
    } figures]} {
        puts stderr "rules: $figures"
        return 2
    }
    puts "layout = $path ($top)"
    set count [report $figures]
    puts "violations = $count"
    expr {$count > 0}
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [rules::main $argv]
}
