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

# hv substrate or n-well tie bar; the contact box is given
proc tie {kind x1 y1 x2 y2} {
    rect [expr {$kind eq "p" ? "hvpsd" : "hvnsd"}] [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    rect [expr {$kind eq "p" ? "hvpsc" : "hvnsc"}] $x1 $y1 $x2 $y2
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
    return [list $x0 $pitch [expr {$y + [lindex $pad 0]}] [expr {$y + [lindex $pad 1]}] $centres]
}

# dummy end fingers: gate pad tied to the outer column in metal2
proc tie_dummies {x0 pitch nf padtop} {
    set left $x0
    set right [expr {$x0 + $nf * $pitch}]
    rect metal2 [expr {$left - 0.1}] [expr {$padtop - 0.535}] [expr {$left + 0.53}] $padtop
    rect metal2 [expr {$right - 0.53}] [expr {$padtop - 0.535}] [expr {$right + 0.1}] $padtop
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

# MCSAL rows: Msel halves around the branch mirror. The four mirrors and the
# diode share one column, and the diode row sits at the centroid of the four
# mirror rows, so a gradient along the rows shifts all five alike and one
# across them moves the diode as much as the mean of the mirrors.
set xb_mirror 29.46
set xb_sel 32.74
set a0_x [expr {$xb_mirror + 1.34}]
set resistor_x {66.5 68.9 71.3 73.7}
set row_y {16.0 12.4 5.2 1.6}
set diode_y 8.8

foreach k {1 2 3 4} y $row_y {
    set a A$k
    fingers msel${k}a sg13_hv_nmos 0 $y 2 2 [alternate 12 VSS OUT] [repeat 12 $a]
    fingers mmir$k sg13_hv_nmos $xb_mirror $y 2 2 [list VSS $a] A0 bottom
    fingers msel${k}b sg13_hv_nmos $xb_sel $y 2 2 [alternate 13 VSS OUT] [repeat 13 $a]

    line VSS -1.9 63.98 [expr {$y + 0.36}] [expr {$y + 0.96}]
    line OUT 2.23 26.63 [expr {$y + 1.26}] [expr {$y + 1.96}]
    line OUT 34.97 63.93 [expr {$y + 1.26}] [expr {$y + 1.96}]
    line $a 31.69 32.29 [expr {$y + 1.26}] [expr {$y + 2.55}]
    set rx [expr {[lindex $resistor_x [expr {$k - 1}]] + 0.8}]
    line $a 0.3 $rx [expr {$y + 2.25}] [expr {$y + 2.55}]
    line A0 [expr {$a0_x - 0.5}] [expr {$a0_x + 0.5}] [expr {$y - 0.19}] [expr {$y + 0.11}]
}

fingers mdiode sg13_hv_nmos $xb_mirror $diode_y 2 2 {VSS A0} A0 bottom
line VSS -1.9 [expr {$xb_mirror + 0.45}] [expr {$diode_y + 0.36}] [expr {$diode_y + 0.96}]
line VSS [expr {$xb_mirror + 3.4}] 63.98 [expr {$diode_y + 0.36}] [expr {$diode_y + 0.96}]
line A0 [expr {$xb_mirror + 1.04}] [expr {$xb_mirror + 2.83}] [expr {$diode_y + 0.36}] [expr {$diode_y + 0.96}]
line A0 [expr {$a0_x - 0.5}] [expr {$a0_x + 0.5}] [expr {$diode_y - 0.19}] [expr {$diode_y + 0.11}]

# substrate ties: bars below and above the MCSAL array, and beside the diode
foreach y {0.5 19.3} {
    tie p 0.3 $y 63.7 [expr {$y + 0.3}]
    rect metal1 -1.95 $y 63.35 [expr {$y + 0.3}]
    stack -1.6 [expr {$y + 0.15}]
    stack 63.0 [expr {$y + 0.15}]
}
set y [expr {$diode_y + 0.51}]
set ym [expr {$y + 0.15}]
tie p 0.3 $y [expr {$xb_mirror - 1.2}] [expr {$y + 0.3}]
tie p [expr {$xb_mirror + 3.9}] $y 63.7 [expr {$y + 0.3}]
rect metal1 -1.95 $y 0.3 [expr {$y + 0.3}]
stack -1.6 $ym
foreach x {5 15 25 40 50 60} {
    via via1 $x $ym
    rect metal2 [expr {$x - 0.25}] [expr {$ym - 0.2}] [expr {$x + 0.25}] [expr {$ym + 0.2}]
    via via2 $x $ym
}
vertical VSS -1.6 0.45 19.65
vertical VSS 63.0 0.45 19.65

# clamps, one row above the MCSAL array
set clamp_y 20.6
set clamp_riser {7.5 21.5 34.0 47.5}
foreach k {1 2 3 4} {
    set x [expr {($k - 1) * 14.7}]
    fingers mclamp$k sg13_hv_nmos $x $clamp_y 2 1 [alternate 10 A$k VDD] [repeat 10 VCLAMP]
    line A$k [expr {$x - 0.15}] [expr {$x + 14.25}] [expr {$clamp_y + 1.26}] [expr {$clamp_y + 1.96}]
    set y_bus [expr {[lindex $row_y [expr {$k - 1}]] + 2.4}]
    vertical A$k [lindex $clamp_riser [expr {$k - 1}]] [expr {$y_bus - 0.25}] [expr {$clamp_y + 1.86}]
}
line VDD -3.3 58.2 [expr {$clamp_y + 0.36}] [expr {$clamp_y + 0.96}]
line VCLAMP -5.0 58.2 [expr {$clamp_y + 2.25}] [expr {$clamp_y + 2.55}]

# output source and tail: three rows, tail units in the middle of the middle row
set prow_y {24.3 28.1 31.9}
set prow_units {9 10 8}
foreach y $prow_y units $prow_units row {1 2 3} {
    set nf [expr {2 * $units + 2}]
    set nets VDD
    set drains {}
    for {set u 1} {$u <= $units} {incr u} {
        set drain [expr {($row == 2 && ($u == 5 || $u == 6)) ? "C" : "OUT"}]
        lappend nets VDD $drain
        lappend drains $drain
    }
    lappend nets VDD VDD
    set gates [concat VDD [repeat [expr {2 * $units}] VBP] VDD]
    lassign [fingers mout$row sg13_hv_pmos 0 $y 2 2 $nets $gates] x0 pitch padlow padtop
    tie_dummies $x0 $pitch $nf $padtop
    set width [expr {$x0 + $nf * $pitch + 0.77}]

    line VDD -3.3 $width [expr {$y + 0.75}] [expr {$y + 1.35}]
    set start 1
    for {set u 1} {$u <= $units} {incr u} {
        set net [lindex $drains [expr {$u - 1}]]
        if {$u < $units && [lindex $drains $u] eq $net} continue
        line $net [expr {$x0 + 2 * $start * $pitch - 0.3}] [expr {$x0 + 2 * $u * $pitch + 0.3}] [expr {$y + 1.65}] [expr {$y + 2.25}]
        set start [expr {$u + 1}]
    }
    line VBP -4.7 $width [expr {$y + 2.69}] [expr {$y + 2.99}]
}
vertical VBP -4.4 [expr {[lindex $prow_y 0] + 2.6}] [expr {[lindex $prow_y 2] + 3.1}]

# n-well tie between the output rows and the input array
tie n 1.0 35.7 48.0 36.0
rect metal1 -3.35 35.7 1.0 36.0
stack -3.0 35.85
vertical VDD -3.0 20.96 36.05
rect nwell 0 24.3 53.9 42.84

# input array: one row, units mirrored about the centre, dummy fingers at both ends
set cc_y 36.6
set unit_drain {A1 A2 A0 A3 A4 A4 A3 A0 A2 A1}
set unit_gate {G1 G2 FB G3 G4 G4 G3 FB G2 G1}
set nets {C C}
set gates C
foreach drain $unit_drain gate $unit_gate {
    lappend nets $drain C
    lappend gates $gate $gate
}
lappend nets C
lappend gates C
lassign [fingers min sg13_hv_pmos 0 $cc_y 5 1 $nets $gates] x0 pitch padlow padtop centres
tie_dummies $x0 $pitch 22 $padtop
set cc_right [expr {$x0 + 22 * $pitch + 0.3}]
foreach net {C A0 A1 A2 A3 A4} offset {0.8 1.6 2.4 3.2 4.0 4.8} {
    line $net [expr {$x0 - 0.3}] $cc_right [expr {$cc_y + $offset}] [expr {$cc_y + $offset + 0.4}]
    set cc_line($net) [expr {$cc_y + $offset + 0.2}]
}
foreach net {G1 G2 G3 G4 FB} offset {6.3 7.0 7.7 8.4 9.1} {
    line $net -5.0 $cc_right [expr {$cc_y + $offset}] [expr {$cc_y + $offset + 0.4}]
    set bus($net) [expr {$cc_y + $offset + 0.4}]
}
foreach net [lrange $gates 1 end-1] xc [lrange $centres 1 end-1] {
    riser $net $xc $padlow [expr {$bus($net) - 0.05}]
}

# verticals between the blocks
foreach k {1 2 3 4} x {2.0 9.0 14.5 28.0} {
    set y_bus [expr {[lindex $row_y [expr {$k - 1}]] + 2.4}]
    vertical A$k $x [expr {$y_bus - 0.25}] [expr {$cc_line(A$k) + 0.25}]
}
vertical A0 $a0_x [expr {[lindex $row_y 3] - 0.29}] [expr {$cc_line(A0) + 0.25}]
vertical C 26.95 [expr {[lindex $prow_y 1] + 1.7}] [expr {$cc_line(C) + 0.25}]
foreach x {4 11 18 25 37 44} {
    vertical OUT $x [expr {[lindex $row_y 3] + 1.36}] [expr {[lindex $prow_y 2] + 2.2}]
}
foreach x {51 58} {
    vertical OUT $x [expr {[lindex $row_y 3] + 1.36}] [expr {[lindex $row_y 0] + 1.86}]
}

# nulling resistors; odd ones have the capacitor end on top, even ones at the bottom
set resistor_y 0.4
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

# Miller capacitors in a 2x2 block over the arrays. Their bottom plates are
# OUT, which is also the MCSAL drains below, so they share one Metal5 sheet.
foreach name {cc1 cc2 cc3 cc4} x {19.3 19.3 -5.0 -5.0} y {23.3 -1.0 23.3 -1.0} {
    device $name cap_cmim $x $y w 23 l 23
}
rect metal5 -5.0 -1.0 43.5 47.5
foreach x {4 11 18 25 37} {
    foreach y {10.0 30.0} { via via4 $x $y }
}

# top plates to the resistors: right column by TopMetal1 tabs, left column by TopMetal2
lassign $z_at(1) xc yc
rect metal6 42.0 44.9 [expr {$xc + 0.82}] 46.54
lassign $z_at(2) xc yc
rect metal6 42.0 0.0 [expr {$xc + 0.82}] 1.64
foreach k {3 4} plate_y {45.5 1.2} wire_y {44.5 0.2} {
    lassign $z_at($k) xc yc
    via via6 17.0 $plate_y
    via via6 $xc $yc
    rect metal7 [expr {$xc - 1.1}] [expr {$yc - 1.1}] [expr {$xc + 1.1}] [expr {$yc + 1.1}]
    rect metal7 16.05 $wire_y [expr {$xc + 1.1}] [expr {$wire_y + 2.0}]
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

# flatten, label the ports, write GDS
select top cell
flatten dhomax_core
load dhomax_core
foreach {name layer x y} {
    VDD metal4 -3.0 30.0   VSS metal4 -1.6 10.0   OUT metal4 4.0 20.0
    VBP metal4 -4.4 29.0   VCLAMP metal3 -4.8 23.0
    G1 metal3 -4.8 43.1   G2 metal3 -4.8 43.8   G3 metal3 -4.8 44.5   G4 metal3 -4.8 45.2
    FB metal3 -4.8 45.9
} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}
gds write dhomax_core.gds
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "dhomax_core: %.2f x %.2f um, %.0f um2" [expr {$x2 - $x1}] [expr {$y2 - $y1}] [expr {($x2 - $x1) * ($y2 - $y1)}]]
quit -noprompt
