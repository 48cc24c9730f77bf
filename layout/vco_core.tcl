# vco_core: four isolated halves ABBA about the tank axis (x = 0), C1 and C2 above, decoupling below
source [file join [file dirname [info script]] kit.tcl]

# isolbox outer size, l along x and w along y (layout/core_extracted.py checks the schematic against these)
set box_l 9.70
set box_w 14.96
set box_gap 2.40
set nmos_w 10
set nmos_nf 4
# two devices a box, side by side, their guard rings sharing the middle bar
set nmos_step 3.06

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Length of a tap strip whose centred contact grid leaves 0.12 um of Activ at each end, since Magic puts the
# cuts on a 0.34 um pitch and a careless length leaves 0.04 um (Cnt.c wants 0.07).
proc fit {length} {
    set count [expr {int(($length - 0.06) / 0.34)}]
    return [expr {0.34 * $count + 0.06}]
}

# Via stack at (x, y) from metal `from` up to metal `to` (1..6, 6 = TopMetal1), one cut a level
proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        set upper [expr {$level + 1}]
        if {$upper == 6} {
            rect metal5 [expr {$x - 0.41}] [expr {$y - 0.41}] [expr {$x + 0.41}] [expr {$y + 0.41}]
            rect metal6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
            rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
        } else {
            rect metal$level [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
            rect metal$upper [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
            rect via$level [expr {$x - 0.105}] [expr {$y - 0.105}] [expr {$x + 0.105}] [expr {$y + 0.105}]
        }
    }
}

load vco_core -silent
tool box
kit_pcell isolbox box_core "l=${box_l}u w=${box_w}u"
load vco_core

# box lower-left corners: M1A M2A M2B M1B
set pitch [expr {$box_l + $box_gap}]
set row_left [expr {-2 * $box_l - 1.5 * $box_gap}]
set halves {M1A M2A M2B M1B}
set box_x {}
for {set index 0} {$index < 4} {incr index} {
    lappend box_x [expr {$row_left + $index * $pitch}]
}

# Each half: device origin 1.79 um inside the box corner puts the guard ring's Activ 0.59 um inside the
# box's NWell (nmosi.b). The source sits on the even stripes, the outer two included, and the drain on the odd.
# The source combs meet on spines at the row's ends (SP) and on the axis (SN), the drains on spines in the gaps.
set spine_sp [expr {-$row_left - 1.2}]
set spine_vdd [expr {$box_l + $box_gap - 0.5}]
set source_spine [list [list [expr {-$spine_sp - 1.0}] [expr {-$spine_sp}]] {-0.5 0.5} {-0.5 0.5} \
    [list $spine_sp [expr {$spine_sp + 1.0}]]]
set drain_spine [list [list [expr {-$spine_vdd - 1.0}] [expr {-$spine_vdd}]] \
    [list [expr {-$spine_vdd - 1.0}] [expr {-$spine_vdd}]] \
    [list $spine_vdd [expr {$spine_vdd + 1.0}]] [list $spine_vdd [expr {$spine_vdd + 1.0}]]]
set gate_x {}

foreach half $halves x0 $box_x source $source_spine drain $drain_spine {
    place box_core XB$half $x0 0

    # box ring tap (VDD) on all four sides, cut rows kept apart at the corners
    set x1 [expr {$x0 + 0.305}]
    set x2 [expr {$x0 + $box_l - 0.305}]
    set across [fit [expr {$box_l - 0.61}]]
    set along [fit [expr {$box_w - 2.0}]]
    foreach {y1 y2} [list 0.305 0.745 [expr {$box_w - 0.745}] [expr {$box_w - 0.305}]] {
        rect metal1 $x1 $y1 $x2 $y2
        set start [expr {($x1 + $x2 - $across) / 2}]
        rect nsc $start $y1 [expr {$start + $across}] $y2
    }
    foreach {xa xb} [list $x1 [expr {$x1 + 0.44}] [expr {$x2 - 0.44}] $x2] {
        rect metal1 $xa 0.305 $xb [expr {$box_w - 0.305}]
        set start [expr {($box_w - $along) / 2}]
        rect nsc $xa $start $xb [expr {$start + $along}]
    }
    set ox [expr {$x0 + 1.79}]
    set oy 1.79
    foreach device {1 2} {
        set dx [expr {$ox + ($device - 1) * $nmos_step}]
        box values ${dx}um ${oy}um ${dx}um ${oy}um
        magic::gencell sg13g2::sg13_lv_nmos X$half$device w $nmos_w l 0.13 nf $nmos_nf guard 1 set_y_to_guard 0.32 m 1

        # gate bars in Metal1 inside each ring, top and bottom
        rect metal1 [expr {$dx + 0.55}] [expr {$oy + 0.365}] [expr {$dx + 2.51}] [expr {$oy + 0.575}]
        rect metal1 [expr {$dx + 0.55}] [expr {$oy + 10.805}] [expr {$dx + 2.51}] [expr {$oy + 11.015}]

        # outer source stripes to the guard ring, which taps the p-well
        rect metal1 [expr {$dx + 0.08}] [expr {$oy + 0.76}] [expr {$dx + 0.38}] [expr {$oy + 10.62}]
        rect metal1 [expr {$dx + 2.68}] [expr {$oy + 0.76}] [expr {$dx + 2.98}] [expr {$oy + 10.62}]
    }
    # Metal2 gate bars across both devices, over the shared ring bar, and the gate's way out at the top
    set gate_end [expr {$ox + $nmos_step + 2.395}]
    rect metal2 [expr {$ox + 0.665}] [expr {$oy + 0.325}] $gate_end [expr {$oy + 0.615}]
    rect metal2 [expr {$ox + 0.665}] [expr {$oy + 10.765}] $gate_end [expr {$oy + 11.055}]
    lappend gate_x [expr {$ox + $nmos_step}]

    # source and drain combs in Metal3, alternate straps
    set source_left [expr {[lindex $source 0] < $ox}]
    for {set strap 0} {$strap < 8} {incr strap} {
        set y1 [expr {$oy + 0.9 + 1.2 * $strap}]
        set y2 [expr {$y1 + 0.8}]
        if {$strap % 2 == 0} {
            set stripes {0 2 4}
            if {$source_left} {
                rect metal3 [lindex $source 0] $y1 [expr {$ox + $nmos_step + 2.96}] $y2
            } else {
                rect metal3 [expr {$ox + 0.1}] $y1 [lindex $source 1] $y2
            }
        } else {
            set stripes {1 3}
            if {$source_left} {
                rect metal3 [expr {$ox + 0.1}] $y1 [lindex $drain 1] $y2
                set ring_x [expr {$x0 + $box_l - 0.525}]
            } else {
                rect metal3 [lindex $drain 0] $y1 [expr {$ox + $nmos_step + 2.96}] $y2
                set ring_x [expr {$x0 + 0.525}]
            }
            # box ring to VDD under the drain strap
            stack $ring_x [expr {$y1 + 0.4}] 1 3
        }
        foreach device {0 1} {
            foreach stripe $stripes {
                set cx [expr {$ox + $device * $nmos_step + 0.51 + 0.51 * $stripe}]
                rect via2 [expr {$cx - 0.1}] [expr {$y1 + 0.095}] [expr {$cx + 0.1}] [expr {$y2 - 0.095}]
            }
        }
    }
}

# spines
set strap_bottom [expr {1.79 + 0.9}]
set strap_top [expr {1.79 + 0.9 + 1.2 * 7 + 0.8}]
set sp_bus {18.6 19.6}
rect metal3 [expr {-$spine_sp - 1.0}] $strap_bottom [expr {-$spine_sp}] [lindex $sp_bus 1]
rect metal3 $spine_sp $strap_bottom [expr {$spine_sp + 1.0}] [lindex $sp_bus 1]
rect metal3 -0.5 $strap_bottom 0.5 20.8
rect metal3 [expr {-$spine_vdd - 1.0}] -2.4 [expr {-$spine_vdd}] $strap_top
rect metal3 $spine_vdd -2.4 [expr {$spine_vdd + 1.0}] $strap_top

# substrate ties: a strip under the row and one in every gap between boxes
set tie_half [expr {[fit 127.0] / 2}]
rect psc -$tie_half -0.68 $tie_half -0.24
foreach gap {-1 0 1} {
    set cx [expr {$gap * ($box_l + $box_gap)}]
    set length [fit [expr {$box_w - 0.2}]]
    rect psc [expr {$cx - 0.22}] 0.1 [expr {$cx + 0.22}] [expr {0.1 + $length}]
    rect metal1 [expr {$cx - 0.22}] -0.4 [expr {$cx + 0.22}] 0.3
}

# gate buses in Metal4 above the row: TN nearer, TP outside it, SP outside both
set tn_bus {15.4 16.2}
set tp_bus {16.8 17.6}
set riser_x 14.0
foreach half $halves x $gate_x {
    if {[string match M1* $half]} {set bus $tp_bus} else {set bus $tn_bus}
    set y [expr {([lindex $bus 0] + [lindex $bus 1]) / 2}]
    rect metal2 [expr {$x - 0.2}] [expr {1.79 + 10.9}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    stack $x $y 2 4
}
rect metal4 [expr {[lindex $gate_x 0] - 0.4}] [lindex $tp_bus 0] [expr {[lindex $gate_x 3] + 0.4}] [lindex $tp_bus 1]
rect metal4 [expr {[lindex $gate_x 1] - 0.4}] [lindex $tn_bus 0] [expr {$riser_x + 0.5}] [lindex $tn_bus 1]
rect metal4 [expr {-$spine_sp - 1.0}] [lindex $sp_bus 0] [expr {$spine_sp + 1.0}] [lindex $sp_bus 1]
stack [expr {-$spine_sp - 0.5}] 19.1 3 4
stack [expr {$spine_sp + 0.5}] 19.1 3 4

# C1 and C2 of both sides, mirrored about the axis
set c1_size 23.70
set c2_size 26.66
set cap_y 21.0
set c1_edge 1.0
set c1_cell [expr {$c1_size + 1.2}]
set c2_cell [expr {$c2_size + 1.2}]
set c2_edge [expr {$c1_edge + $c1_cell + 4.0}]
foreach {name x} [list C1P [expr {-$c1_edge - $c1_cell}] C1N $c1_edge] {
    box values ${x}um ${cap_y}um ${x}um ${cap_y}um
    magic::gencell sg13g2::cap_cmim X$name w $c1_size l $c1_size
}
foreach {name x} [list C2P [expr {-$c2_edge - $c2_cell}] C2N $c2_edge] {
    box values ${x}um ${cap_y}um ${x}um ${cap_y}um
    magic::gencell sg13g2::cap_cmim X$name w $c2_size l $c2_size
}

# TP and TN risers from the buses to the C1 top plates
foreach sign {-1 1} bus [list $tp_bus $tn_bus] {
    set x [expr {$sign * $riser_x}]
    stack $x [expr {([lindex $bus 0] + [lindex $bus 1]) / 2}] 4 5
    rect metal5 [expr {$x - 0.4}] [lindex $bus 0] [expr {$x + 0.4}] 20.3
    stack $x 19.9 5 6
    rect metal6 [expr {$x - 1.0}] 19.08 [expr {$x + 1.0}] 22.6
}

# SP and SN to the C1 bottom plates
stack -1.6 19.1 4 5
rect metal5 -2.2 18.7 -1.0 21.2
rect metal4 -0.5 20.0 2.2 20.8
stack 0 20.4 3 4
stack 1.6 20.4 4 5
rect metal5 1.0 20.0 2.2 21.2

# C1 bottom plates to the C2 top plates
foreach sign {-1 1} {
    set plate [expr {$sign * ($c1_edge + $c1_cell)}]
    set outer [expr {$sign * ($c2_edge - 0.78)}]
    rect metal5 [expr {min($plate, $outer)}] 30.0 [expr {max($plate, $outer)}] 34.0
    set x [expr {$sign * ($c1_edge + $c1_cell + 1.91)}]
    stack $x 31.0 5 6
    stack $x 33.0 5 6
    set inner [expr {$sign * ($c1_edge + $c1_cell + 1.09)}]
    set far [expr {$sign * ($c2_edge + 1.7)}]
    rect metal6 [expr {min($inner, $far)}] 30.0 [expr {max($inner, $far)}] 34.0
}

# decoupling, two rows of four under the row, bottom plates merged into one VSS plate
set dec_size 30.0
set dec_cell [expr {$dec_size + 1.2}]
set dec_space 0.6
set dec_top -4.0
set dec_left [expr {-2 * $dec_cell - 1.5 * $dec_space}]
set index 0
for {set row 0} {$row < 2} {incr row} {
    set y [expr {$dec_top - ($row + 1) * $dec_cell - $row * $dec_space}]
    for {set column 0} {$column < 4} {incr column} {
        set x [expr {$dec_left + $column * ($dec_cell + $dec_space)}]
        box values ${x}um ${y}um ${x}um ${y}um
        magic::gencell sg13g2::cap_cmim XCDEC$index w $dec_size l $dec_size
        incr index
        if {$column < 3} {
            set gap_x [expr {$x + $dec_cell}]
            rect metal5 $gap_x $y [expr {$gap_x + $dec_space}] [expr {$y + $dec_cell}]
            rect metal6 [expr {$gap_x - 1.0}] [expr {$y + 13.6}] [expr {$gap_x + $dec_space + 1.0}] [expr {$y + 17.6}]
        }
        if {$row == 1} {
            rect metal6 [expr {$x + 13.6}] [expr {$y + $dec_cell - 1.0}] [expr {$x + 17.6}] [expr {$y + $dec_cell + $dec_space + 1.0}]
        }
    }
}
rect metal5 $dec_left [expr {$dec_top - $dec_cell - $dec_space}] [expr {-$dec_left}] [expr {$dec_top - $dec_cell}]

# VDD from the drain spines to the decoupling top plates
foreach sign {-1 1} {
    set x [expr {$sign * ($spine_vdd + 0.5)}]
    stack $x -1.8 3 6
    rect metal6 [expr {$x - 1.0}] -5.2 [expr {$x + 1.0}] -0.98
}

# VSS: tie strip to the decoupling plate, and the C2 bottom plates down to it
foreach x {-55.0 -30.0 -5.5 5.5 30.0 55.0} {
    stack $x -0.46 1 5
    rect metal5 [expr {$x - 0.4}] $dec_top [expr {$x + 0.4}] -0.05
}
foreach sign {-1 1} {
    set x1 [expr {$sign * 51.0}]
    set x2 [expr {$sign * 59.0}]
    rect metal5 [expr {min($x1, $x2)}] $dec_top [expr {max($x1, $x2)}] $cap_y
}

# ports, each on a patch of the top cell's own metal
proc port_label {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}
port_label VDD metal6 [expr {$spine_vdd - 0.5}] -4.0 [expr {$spine_vdd + 1.5}] -2.0
port_label VSS metal5 -59.0 5.0 -51.0 7.0
port_label TP metal6 [expr {-$riser_x - 1.0}] 19.08 [expr {-$riser_x + 1.0}] 20.72
port_label TN metal6 [expr {$riser_x - 1.0}] 19.08 [expr {$riser_x + 1.0}] 20.72
port_label SP metal4 -19.0 18.6 -17.0 19.6
port_label SN metal4 1.0 20.0 2.2 20.8

select top cell
puts "vco_core bbox [box values]"
writeall force
gds write vco_core.gds
quit -noprompt
