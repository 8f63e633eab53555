# dhomax_core layout from the kit's Magic generators, written as dhomax_core.gds in the working folder

drc off
snap internal
load dhomax_core_draw

# columns (M2 stripes, gate pads, risers) and wires, for the via passes
set columns {}
set lines {}
set verticals {}
set vias {}

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via {type x y} {
    set half [dict get {via1 0.1 via2 0.1 via3 0.1 via4 0.1 via5 0.31 via6 0.95} $type]
    lappend ::vias [list $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
}

proc column {net x y1 y2} {
    lappend ::columns [list $net $x $y1 $y2]
}

proc line {net x1 x2 y1 y2} {
    lappend ::lines [list $net $x1 $x2 $y1 $y2]
    rect metal3 $x1 $y1 $x2 $y2
}

proc vertical {net x y1 y2 {width 0.4}} {
    lappend ::verticals [list $net $x $y1 $y2]
    set half [expr {$width / 2.0}]
    rect metal4 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc riser {net x y1 y2} {
    rect metal2 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
    column $net $x $y1 $y2
}

proc device {name type x y args} {
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$type $name {*}$args doports 0
}

# stacked vias from metal1 (or metal2) up to metal4
proc stack {x y {from 1}} {
    if {$from == 1} {
        via via1 $x $y
        rect metal2 [expr {$x - 0.25}] [expr {$y - 0.2}] [expr {$x + 0.25}] [expr {$y + 0.2}]
    }
    via via2 $x $y
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.2}] [expr {$x + 0.25}] [expr {$y + 0.2}]
    via via3 $x $y
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# hv substrate or n-well tie bar with metal1 over it; the contact box is given
proc tie {kind x1 y1 x2 y2} {
    rect [expr {$kind eq "p" ? "hvpsd" : "hvnsd"}] [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    rect [expr {$kind eq "p" ? "hvpsc" : "hvnsc"}] $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
}

# guard ring of tie bars, contact centre lines at x1, x2 and y1, y2
proc ring {kind x1 y1 x2 y2} {
    tie $kind [expr {$x1 - 0.15}] [expr {$y1 - 0.15}] [expr {$x2 + 0.15}] [expr {$y1 + 0.15}]
    tie $kind [expr {$x1 - 0.15}] [expr {$y2 - 0.15}] [expr {$x2 + 0.15}] [expr {$y2 + 0.15}]
    tie $kind [expr {$x1 - 0.15}] [expr {$y1 - 0.15}] [expr {$x1 + 0.15}] [expr {$y2 + 0.15}]
    tie $kind [expr {$x2 - 0.15}] [expr {$y1 - 0.15}] [expr {$x2 + 0.15}] [expr {$y2 + 0.15}]
}

# A finger row from the kit's generator. Column j and gate i get the nets
# given; the geometry offsets below are those of the generator's cells.
proc fingers {name type x y w l nets gates {pads top}} {
    set nf [llength $gates]
    set pitch [expr {$l + 0.38}]
    set topc [expr {$pads eq "top"}]
    set botc [expr {$pads eq "bottom"}]
    if {$type eq "sg13_hv_pmos"} {
        set x0 [expr {$x + 0.77}]
        set stripe [list 0.65 [expr {$w + 0.59}]]
        set pad [list [expr {$w + 0.695}] [expr {$w + 0.985}]]
    } elseif {$pads eq "top"} {
        set x0 [expr {$x + 0.15}]
        set stripe [list 0.21 [expr {$w + 0.15}]]
        set pad [list [expr {$w + 0.255}] [expr {$w + 0.545}]]
    } else {
        # bottom-contacted NMOS sits 0.19 lower so its diffusion lines up
        set y [expr {$y - 0.19}]
        set x0 [expr {$x + 0.15}]
        set stripe [list 0.40 [expr {$w + 0.34}]]
        set pad [list 0.005 0.295]
    }
    device $name $type $x $y w $w l $l nf $nf guard 0 topc $topc botc $botc conn_gates 0
    set j 0
    foreach net $nets {
        column $net [expr {$x0 + $j * $pitch}] [expr {$y + [lindex $stripe 0]}] [expr {$y + [lindex $stripe 1]}]
        incr j
    }
    set i 0
    set centres {}
    foreach net $gates {
        set xc [expr {$x0 + ($i + 0.5) * $pitch}]
        column $net $xc [expr {$y + [lindex $pad 0]}] [expr {$y + [lindex $pad 1]}]
        lappend centres $xc
        incr i
    }
    set channel [expr {$y + ([lindex $stripe 0] + [lindex $stripe 1]) / 2.0}]
    return [list $x0 $pitch [expr {$y + [lindex $pad 0]}] [expr {$y + [lindex $pad 1]}] $centres $channel]
}

# gate pad of a dummy finger tied in metal2 to the source column beside it
proc tie_gate {column pad padtop} {
    if {$pad > $column} {
        rect metal2 [expr {$column - 0.1}] [expr {$padtop - 0.535}] [expr {$column + 0.53}] $padtop
    } else {
        rect metal2 [expr {$column - 0.53}] [expr {$padtop - 0.535}] [expr {$column + 0.1}] $padtop
    }
}

proc repeat {n value} {
    return [lrepeat $n $value]
}

# source/drain nets of a finger row, alternating from column 0
proc alternate {fingers even odd} {
    set nets {}
    for {set j 0} {$j <= $fingers} {incr j} { lappend nets [expr {$j % 2 ? $odd : $even}] }
    return $nets
}

# finger centres of each matched device, for the placement table
proc place {device x y} {
    lappend ::placement($device) [list $x $y]
}

# the core's middle line; every block is centred on it
set xm 27.0

# ---- mirror cluster
# Ten rows about one axis. Each branch mirror is two 1 um fingers, one in a
# row above the axis and one the same distance below, each in the middle of
# half its MCSAL device. The diode's two fingers sit in the two rows next to
# the axis among dummies drawn like the MCSAL fingers, so every mirror has the
# diode's centroid and surroundings. 25 MCSAL fingers don't split evenly about
# a middle finger, so each row has six 2 um fingers either side and one 1 um
# finger at one end, at the right above the axis and at the left below it,
# which puts the MCSAL device's centroid on its mirror's too.
set row_pitch 3.6
set cluster_y0 2.0
set cluster_rows {{4 b} {3 b} {2 b} {1 b} {D b} {D a} {1 a} {2 a} {3 a} {4 a}}
set resistor_x [list [expr {$xm + 26.0}] [expr {$xm + 28.4}] [expr {$xm + 30.8}] [expr {$xm + 33.2}]]
set cluster_half 20.1

proc cluster_row {branch half y} {
    global xm cluster_half resistor_x
    if {$branch eq "D"} {
        set gate VSS
        set sel [repeat 7 VSS]
        set drain A0
        set odd {VSS VSS}
        set name d
    } else {
        set gate A$branch
        set sel [alternate 6 VSS OUT]
        set drain A$branch
        set odd {VSS OUT}
        set name $branch
    }
    set device [expr {$branch eq "D" ? "diode" : "mirror$branch"}]
    set selector [expr {$branch eq "D" ? "dummy" : "mcsal$branch"}]

    foreach side {l r} x [list [expr {$xm - 16.52}] [expr {$xm + 1.94}]] {
        lassign [fingers msel$name$half$side sg13_hv_nmos $x $y 2 2 $sel [repeat 6 $gate]] x0 pitch padlow padtop centres channel
        foreach xc $centres { place $selector $xc $channel }
    }
    # The 1 um fingers sit 0.5 um up, so that their channels are centred on
    # the 2 um ones, and take their gates from below.
    set yn [expr {$y + 0.5}]
    lassign [fingers mmir$name$half sg13_hv_nmos [expr {$xm - 1.34}] $yn 1 2 [list VSS $drain] A0 bottom] x0 pitch padlow padtop centres channel
    place $device [lindex $centres 0] $channel
    line A0 [expr {$xm - 0.3}] [expr {$xm + 0.3}] [expr {$y + 0.29}] [expr {$y + 0.63}]
    if {$branch eq "D"} {
        rect metal2 [expr {$xm + 0.8}] $padlow [expr {$xm + 1.34}] [expr {$y + 0.9}]
    } else {
        riser $drain [expr {$xm + 1.19}] [expr {$y + 1.4}] [expr {$y + 2.55}]
    }

    # the odd 1 um MCSAL finger
    set x [expr {$half eq "a" ? $xm + 17.12 : $xm - 19.80}]
    lassign [fingers msel$name${half}o sg13_hv_nmos $x $yn 1 2 $odd $gate bottom] x0 pitch padlow padtop centres channel
    set xc [lindex $centres 0]
    place $selector $xc $channel
    riser $gate $xc $padlow [expr {$y + 2.55}]
    if {$branch ne "D"} {
        riser OUT [expr {$x0 + $pitch}] [expr {$y + 1.4}] [expr {$y + 2.0}]
    }

    line VSS [expr {$xm - 22.1}] [expr {$xm + 22.1}] [expr {$y + 0.84}] [expr {$y + 1.24}]
    if {$branch ne "D"} {
        line OUT [expr {$xm - $cluster_half}] [expr {$xm + $cluster_half}] [expr {$y + 1.48}] [expr {$y + 1.88}]
    }
    set left [expr {$xm - $cluster_half}]
    set right [expr {$xm + $cluster_half}]
    if {$branch eq "D"} {
        set left [expr {$xm - 22.1}]
        set right [expr {$xm + 22.1}]
    } elseif {$half eq "a"} {
        set right [expr {[lindex $resistor_x [expr {$branch - 1}]] + 0.8}]
    }
    line $gate $left $right [expr {$y + 2.25}] [expr {$y + 2.55}]
}

set i 0
foreach row $cluster_rows {
    lassign $row branch half
    set y [expr {$cluster_y0 + $i * $row_pitch}]
    cluster_row $branch $half $y
    set row_y($branch$half) $y
    incr i
}
set cluster_top [expr {$cluster_y0 + ($i - 1) * $row_pitch}]

# ---- clamps, two rows of two above the cluster
set clamp_y {39.5 43.1}
foreach k {1 2 3 4} {
    set y [lindex $clamp_y [expr {($k - 1) / 2}]]
    set x [expr {$k % 2 ? $xm - 14.7 : $xm + 0.6}]
    fingers mclamp$k sg13_hv_nmos $x $y 2 1 [alternate 10 A$k VDD] [repeat 10 VCLAMP]
    line A$k [expr {$x - 0.15}] [expr {$x + 14.25}] [expr {$y + 1.26}] [expr {$y + 1.96}]
}
foreach y $clamp_y {
    line VDD [expr {$xm - 17.0}] [expr {$xm + 17.0}] [expr {$y + 0.36}] [expr {$y + 0.96}]
    line VCLAMP [expr {$xm - 23.3}] [expr {$xm + 14.85}] [expr {$y + 2.25}] [expr {$y + 2.55}]
}
vertical VCLAMP [expr {$xm - 23.0}] [expr {[lindex $clamp_y 0] + 2.0}] [expr {[lindex $clamp_y 1] + 2.8}]

# p+ ring round the NMOS block, with a bar between the cluster and the
# clamps. The bars below and above the cluster are the same distance from
# its outer rows.
set pring_bottom [expr {$cluster_y0 + 1.18 - 2.53}]
set pring_mid [expr {$cluster_top + 1.18 + 2.53}]
set pring_top 46.75
ring p [expr {$xm - 21.85}] $pring_bottom [expr {$xm + 21.85}] $pring_top
tie p [expr {$xm - 21.85}] [expr {$pring_mid - 0.15}] [expr {$xm + 21.85}] [expr {$pring_mid + 0.15}]
foreach x [list [expr {$xm - 21.85}] [expr {$xm + 21.85}]] {
    vertical VSS $x [expr {$pring_bottom - 0.15}] [expr {$pring_top + 0.15}]
    foreach y [list $pring_bottom $pring_mid $pring_top] { stack $x $y }
    foreach name [array names row_y] { stack $x [expr {$row_y($name) + 1.04}] }
}

# ---- output source and tail: four rows, the tail's two units in the middle of the third
set nwell_bottom 48.2
set prow_y {50.5 54.3 58.1 61.9}
set prow_units {7 7 6 7}
foreach y $prow_y units $prow_units row {1 2 3 4} {
    set nf [expr {2 * $units + 2}]
    set nets VDD
    set drains {}
    for {set u 1} {$u <= $units} {incr u} {
        set drain [expr {($row == 3 && ($u == 3 || $u == 4)) ? "C" : "OUT"}]
        lappend nets VDD $drain
        lappend drains $drain
    }
    lappend nets VDD VDD
    set gates [concat VDD [repeat [expr {2 * $units}] VBP] VDD]
    set x [expr {$xm - (0.77 + $nf * 2.38 / 2.0)}]
    lassign [fingers mout$row sg13_hv_pmos $x $y 2 2 $nets $gates] x0 pitch padlow padtop
    tie_gate $x0 [expr {$x0 + 0.5 * $pitch}] $padtop
    tie_gate [expr {$x0 + $nf * $pitch}] [expr {$x0 + ($nf - 0.5) * $pitch}] $padtop
    set right [expr {$x0 + $nf * $pitch + 0.77}]

    line VDD $x $right [expr {$y + 0.75}] [expr {$y + 1.35}]
    set start 1
    for {set u 1} {$u <= $units} {incr u} {
        set net [lindex $drains [expr {$u - 1}]]
        if {$u < $units && [lindex $drains $u] eq $net} continue
        line $net [expr {$x0 + 2 * $start * $pitch - 0.3}] [expr {$x0 + 2 * $u * $pitch + 0.3}] [expr {$y + 1.65}] [expr {$y + 2.25}]
        set start [expr {$u + 1}]
    }
    line VBP [expr {$xm - 21.6}] $right [expr {$y + 2.69}] [expr {$y + 2.99}]
}
vertical VBP [expr {$xm - 21.3}] [expr {[lindex $prow_y 0] + 2.6}] [expr {[lindex $prow_y 3] + 3.1}]
set prow_top [expr {[lindex $prow_y 3] + 2.99}]

# ---- input array
# Three rows of six two-finger units between two dummy fingers at each end.
# Each input has one unit above the middle row and the point-mirrored unit
# below it, and FB has the two end units of the middle row, whose other four
# units are dummies. Every device then has its centroid at the array's centre,
# and the inputs' second moments come within a few um2 of FB's.
set array_y {67.0 73.5 80.0}
set array_units {
    {C G4 G3 G2 G1 C}
    {FB C C C C FB}
    {C G1 G2 G3 G4 C}
}
set array_drain {G1 A1 G2 A2 G3 A3 G4 A4 FB A0 C C}
set array_lines {
    {C 0.8 A1 1.6 A2 2.4 A3 3.2 A4 4.0}
    {C 0.8 A0 2.4 C 4.0}
    {C 0.8 A1 1.6 A2 2.4 A3 3.2 A4 4.0}
}
set array_x [expr {$xm - 0.77 - 8 * 1.38}]
set array_right [expr {$xm + 8 * 1.38 + 0.3}]
set array_left [expr {$xm - 8 * 1.38 - 0.3}]
set risers {}
foreach y $array_y units $array_units row {0 1 2} {
    set nets {C C C}
    set gates {C C}
    foreach gate $units {
        lappend nets [dict get $array_drain $gate] C
        lappend gates $gate $gate
    }
    lappend nets C C
    lappend gates C C
    lassign [fingers min$row sg13_hv_pmos $array_x $y 5 1 $nets $gates] x0 pitch padlow padtop centres channel

    # Dummy gates are strapped in metal3 and taken down to the row's C line,
    # on a pad whose track no riser of another row uses.
    set outer [list [lindex $centres 0] [lindex $centres 15]]
    foreach pads {{0 1} {14 15}} xd $outer {
        lassign $pads p q
        line C [expr {[lindex $centres $p] - 0.25}] [expr {[lindex $centres $q] + 0.25}] $padlow $padtop
        vertical C $xd [expr {$y + 0.7}] [expr {$padtop + 0.05}]
    }
    set j 0
    foreach gate $units {
        set left [lindex $centres [expr {2 + 2 * $j}]]
        set right [lindex $centres [expr {3 + 2 * $j}]]
        line $gate [expr {$left - 0.25}] [expr {$right + 0.25}] $padlow $padtop
        if {$gate eq "C"} {
            if {$row == 1} {
                set xd $right
            } elseif {$row == 0} {
                set xd [expr {$j == 0 ? $left : $right}]
            } else {
                set xd [expr {$j == 0 ? $right : $left}]
            }
            vertical C $xd [expr {$y + 0.7}] [expr {$padtop + 0.05}]
        } else {
            place $gate $left $channel
            place $gate $right $channel
            # Risers of the lower row rise from left pads, those of the top
            # row from right pads, so that they never share a track.
            set xr [expr {$row == 0 || ($row == 1 && $j == 0) ? $left : $right}]
            lappend risers [list $gate $xr [expr {$padlow - 0.1}]]
        }
        incr j
    }

    foreach {net offset} [lindex $array_lines $row] {
        switch $net {
            C { set x1 [expr {$xm - 16.0}]; set x2 $array_right }
            A0 { set x1 [expr {$xm - 7.5}]; set x2 [expr {$xm + 7.5}] }
            A1 - A3 { set x1 [expr {$xm - 14.6}]; set x2 $array_right }
            A2 - A4 { set x1 $array_left; set x2 [expr {$xm + 14.6}] }
        }
        line $net $x1 $x2 [expr {$y + $offset}] [expr {$y + $offset + 0.4}]
    }
}
set array_top [lindex $array_y 2]

# gate buses over the array; a VDD line keeps FB off the inputs
set port_x [expr {$xm - 26.0}]
foreach net {FB VDD G1 G2 G3 G4} offset {6.8 7.6 8.4 9.2 10.0 10.8} {
    set y [expr {$array_top + $offset}]
    set right [expr {$net eq "FB" || $net eq "VDD" ? $xm + 8.0 : $xm + 5.3}]
    set left [expr {$net eq "VDD" ? $xm - 23.1 : $port_x}]
    line $net $left $right $y [expr {$y + 0.4}]
    set bus($net) [expr {$y + 0.4}]
}
foreach riser $risers {
    lassign $riser net x y
    vertical $net $x $y [expr {$bus($net) - 0.05}]
}

# n-well round the PMOS rows and the array, n+ ring inside its edge
set nwell_top [expr {$array_top + 13.5}]
rect nwell [expr {$xm - 23.6}] $nwell_bottom [expr {$xm + 23.6}] $nwell_top
ring n [expr {$xm - 22.7}] [expr {$nwell_bottom + 0.9}] [expr {$xm + 22.7}] [expr {$nwell_top - 0.9}]
# ties beside the array, so that its middle is within the latch-up distance of one
foreach x [list [expr {$xm - 12.8}] [expr {$xm + 12.8}]] {
    tie n [expr {$x - 0.15}] [expr {$prow_top + 0.7}] [expr {$x + 0.15}] [expr {$nwell_top - 0.75}]
}
stack [expr {$xm - 22.7}] [expr {$bus(VDD) - 0.2}]

# VDD from the clamp rows to the n+ ring and the output rows
foreach x [list [expr {$xm - 16.5}] [expr {$xm + 16.5}]] {
    vertical VDD $x [expr {[lindex $clamp_y 0] + 0.2}] [expr {$prow_top - 0.5}]
    stack $x [expr {$nwell_bottom + 0.9}]
}

# ---- verticals between the blocks
set cluster_bottom [expr {$cluster_y0 - 0.5}]
set a_top [expr {$array_top + 4.65}]
foreach k {1 2 3 4} dx {-13.0 13.0 -14.2 14.2} {
    vertical A$k [expr {$xm + $dx}] $cluster_bottom $a_top
}
vertical A0 $xm [expr {$cluster_y0 + 0.2}] [expr {[lindex $array_y 1] + 2.85}]
set c_jog [expr {$prow_top + 0.5}]
vertical C [expr {$xm - 2.38}] [expr {[lindex $prow_y 2] + 1.7}] [expr {$c_jog + 0.4}]
line C [expr {$xm - 15.85}] [expr {$xm - 2.08}] $c_jog [expr {$c_jog + 0.4}]
vertical C [expr {$xm - 15.6}] $c_jog [expr {$array_top + 1.25}]
set out_x {}
foreach dx {-18.0 -10.0 -5.0 5.0 10.0 18.0} {
    lappend out_x [expr {$xm + $dx}]
    vertical OUT [expr {$xm + $dx}] [expr {$cluster_y0 + 1.4}] [expr {[lindex $prow_y 3] + 2.2}]
}

# ---- nulling resistors; odd ones have the capacitor end on top, even ones at the bottom
set block_x [expr {$xm - 24.25}]
set block_y -0.5
set resistor_y [expr {$block_y + 1.4}]
set low [expr {$resistor_y + 0.19}]
set high [expr {$resistor_y + 45.67}]
foreach k {1 2 3 4} x $resistor_x {
    device rz$k rppd $x $resistor_y w 1 l 45 guard 0 bar 0
    set xc [expr {$x + 0.5}]
    if {$k % 2} {
        set a_end $low
        set z_end $high
        vertical A$k $xc [expr {$low - 0.2}] [expr {$high - 0.8}]
    } else {
        set a_end $high
        set z_end $low
        vertical A$k $xc [expr {$low + 0.8}] [expr {$high + 0.2}]
    }
    stack $xc $a_end 2
    stack $xc $z_end 2
    via via4 $xc $z_end
    rect metal5 [expr {$xc - 0.5}] [expr {$z_end - 0.5}] [expr {$xc + 0.5}] [expr {$z_end + 0.5}]
    via via5 $xc $z_end
    rect metal6 [expr {$xc - 0.82}] [expr {$z_end - 0.82}] [expr {$xc + 0.82}] [expr {$z_end + 0.82}]
    set z_at($k) [list $xc $z_end]
}

# Miller capacitors in a 2x2 block over the NMOS block. Their bottom plates
# are OUT, which is also the MCSAL drains below, so they share one Metal5 sheet.
foreach name {cc1 cc2 cc3 cc4} dx {24.3 24.3 0 0} dy {24.3 0 24.3 0} {
    device $name cap_cmim [expr {$block_x + $dx}] [expr {$block_y + $dy}] w 23 l 23
}
rect metal5 $block_x $block_y [expr {$block_x + 48.5}] [expr {$block_y + 48.5}]
foreach x $out_x {
    foreach y {10.0 30.0} { via via4 $x $y }
}

# top plates to the resistors: right column by TopMetal1 tabs, left column by TopMetal2
lassign $z_at(1) xc yc
rect metal6 [expr {$block_x + 47.0}] [expr {$block_y + 45.9}] [expr {$xc + 0.82}] [expr {$block_y + 47.54}]
lassign $z_at(2) xc yc
rect metal6 [expr {$block_x + 47.0}] [expr {$block_y + 1.0}] [expr {$xc + 0.82}] [expr {$block_y + 2.64}]
foreach k {3 4} plate_y {46.5 2.2} wire_y {45.5 1.2} {
    lassign $z_at($k) xc yc
    via via6 [expr {$block_x + 22.0}] [expr {$block_y + $plate_y}]
    via via6 $xc $yc
    rect metal7 [expr {$xc - 1.1}] [expr {$yc - 1.1}] [expr {$xc + 1.1}] [expr {$yc + 1.1}]
    rect metal7 [expr {$block_x + 21.05}] [expr {$block_y + $wire_y}] [expr {$xc + 1.1}] [expr {$block_y + $wire_y + 2.0}]
}

# A via wherever an upright (column or vertical) crosses a metal3 line of its
# own net, kept margin um inside the upright's ends
proc crossing_vias {type uprights margin} {
    global lines
    foreach upright $uprights {
        lassign $upright net x y1 y2
        foreach line $lines {
            lassign $line lnet x1 x2 ly1 ly2
            if {$lnet ne $net || $x < $x1 + 0.1 || $x > $x2 - 0.1} continue
            set yc [expr {($ly1 + $ly2) / 2.0}]
            if {$yc < $y1 + $margin || $yc > $y2 - $margin} continue
            via $type $x $yc
        }
    }
}

# via2 on the metal2 columns, via3 on the metal4 verticals
crossing_vias via2 $columns 0.14
crossing_vias via3 $verticals 0.15

foreach v $vias {
    lassign $v type x1 y1 x2 y2
    rect $type $x1 $y1 $x2 $y2
}

# ---- placement table: centroid and second moment of each matched device
proc centroid {points} {
    set sx 0.0
    set sy 0.0
    foreach point $points {
        lassign $point x y
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
    }
    set n [llength $points]
    return [list [expr {$sx / $n}] [expr {$sy / $n}]]
}

proc moment {points xc yc} {
    set sum 0.0
    foreach point $points {
        lassign $point x y
        set sum [expr {$sum + ($x - $xc) ** 2 + ($y - $yc) ** 2}]
    }
    return [expr {$sum / [llength $points]}]
}

set table [open dhomax_core_placement.rst w]
puts $table ".. Generated by layout/dhomax_core.tcl (make layout) from its own placement."
puts $table ""
puts $table ".. list-table::"
puts $table "   :header-rows: 1"
puts $table ""
puts $table "   * - Device\n     - Fingers\n     - Centroid x (um)\n     - Centroid y (um)\n     - Offset from the group's centre (um)\n     - Second moment (um2)"
set groups {
    {G1 G2 G3 G4 FB}
    {diode mirror1 mirror2 mirror3 mirror4 mcsal1 mcsal2 mcsal3 mcsal4}
}
foreach group $groups centre {array cluster} {
    set all {}
    foreach device $group { lappend all {*}$placement($device) }
    lassign [centroid $all] gx gy
    if {$centre eq "cluster"} { lassign [centroid $placement(diode)] gx gy }
    foreach device $group {
        set points $placement($device)
        lassign [centroid $points] x y
        set offset [expr {hypot($x - $gx, $y - $gy)}]
        set m [moment $points $gx $gy]
        puts [format "placement %-8s %2d fingers  centroid %8.3f %8.3f  offset %6.3f  moment %7.2f" $device [llength $points] $x $y $offset $m]
        puts $table [format "   * - %s\n     - %d\n     - %.3f\n     - %.3f\n     - %.3f\n     - %.1f" $device [llength $points] $x $y $offset $m]
    }
}
close $table

# flatten, label the ports, write GDS
select top cell
flatten dhomax_core
load dhomax_core
foreach {name layer x y} [list \
    VDD metal4 [expr {$xm - 16.5}] 56.0   VSS metal4 [expr {$xm - 21.85}] 20.0 \
    OUT metal4 [expr {$xm - 5.0}] 20.0   VBP metal4 [expr {$xm - 21.3}] 57.0 \
    VCLAMP metal4 [expr {$xm - 23.0}] 43.0 \
    G1 metal3 [expr {$port_x + 0.2}] [expr {$bus(G1) - 0.2}] \
    G2 metal3 [expr {$port_x + 0.2}] [expr {$bus(G2) - 0.2}] \
    G3 metal3 [expr {$port_x + 0.2}] [expr {$bus(G3) - 0.2}] \
    G4 metal3 [expr {$port_x + 0.2}] [expr {$bus(G4) - 0.2}] \
    FB metal3 [expr {$port_x + 0.2}] [expr {$bus(FB) - 0.2}] \
] {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}
gds write dhomax_core.gds
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "dhomax_core: %.2f x %.2f um, %.0f um2" [expr {$x2 - $x1}] [expr {$y2 - $y1}] [expr {($x2 - $x1) * ($y2 - $y1)}]]
quit -noprompt
