# vco_varactor: the svaricap pair on the tank axis, coupling units and gate bias mirrored beside it

source [file join [file dirname [info script]] kit.tcl]

kit_pcell SVaricap varicap {w=9.74u l=0.8u Nx=8}
kit_pcell cmim coupling {w=30u l=30u}
kit_pcell rhigh bias {w=0.5u l=70u b=0}

load vco_varactor
tool box

# Boxes in um. A pair paints the box given (TP side) and its mirror image about x = 0 (TN side).
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pair {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
}

# Metal pads and cuts from metal $low up to metal $high, centred on x y
proc stack {x y low high} {
    for {set level $low} {$level <= $high} {incr level} {
        set half [expr {$level == 6 ? 1.0 : ($level == 5 ? 0.65 : 0.5)}]
        rect metal$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    for {set level $low} {$level < $high} {incr level} {
        set half [expr {$level == 5 ? 0.45 : 0.25}]
        rect via$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

proc net_label {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
}

proc port_label {name layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make $index
    select clear
}

# Varicaps on the axis
# Turned so that G1 (GP) faces the TP side and G2 (GN) the TN side. XCV2 is XCV1 upside down, so both
# well contacts face outwards and each gate strip has the same neighbours.
set varicap_width 12.01
set varicap_height 17.85
set varicap_left [expr {-$varicap_width / 2}]
set xcv2_bottom 29.45
set xcv1_bottom [expr {$xcv2_bottom + $varicap_height + 3.0}]
set xcv1_top [expr {$xcv1_bottom + $varicap_height}]
# Magic's box of this cell starts 0.03 um right of its GDS box
place varicap XCV1 [expr {$varicap_left - 0.03}] $xcv1_bottom 90
place varicap XCV2 [expr {$varicap_left - 0.03}] $xcv2_bottom 270h

# Coupling units
# Three 30 um units a side in a column; the bottom plates (Metal5) merge into one sheet on TP or TN.
set cap_pitch 33.2
set cap_left -45.7
foreach index {0 1 2} {
    set y [expr {$index * $cap_pitch}]
    place coupling XCCP$index $cap_left $y
    place coupling XCCN$index [expr {-$cap_left - 31.2}] $y
}
pair metal5 $cap_left 31.2 -14.5 33.2
pair metal5 $cap_left 64.4 -14.5 66.4

# Top plates (TopMetal1) joined along the inner edge of the column
pair metal6 -17.6 1.11 -15.61 96.49

# Bias resistors
# Magic's box of the rhigh cell is its poly, 0.2 um in from the GDS box at the sides and 0.18 um at the ends.
# Four bodies a side in series, XRP0 next to the varicaps and XRP3 outermost, so that both chain ends
# (GP and VB) come out at the top.
proc place_resistor {instance x y} {
    place bias $instance [expr {$x + 0.2}] [expr {$y + 0.18}]
}
set resistor_bottom 13.2
set resistor_pitch 1.6
set resistor_inner -8.4
foreach index {0 1 2 3} {
    set x [expr {$resistor_inner - $index * $resistor_pitch}]
    place_resistor XRP$index $x $resistor_bottom
    place_resistor XRN$index [expr {-$x - 0.9}] $resistor_bottom
}
set contact_low [expr {$resistor_bottom + 0.2}]
set contact_high [expr {$resistor_bottom + 70.76}]

# Metal1 of a resistor's end contacts, from its GDS box
proc contact_left {index} {
    global resistor_inner resistor_pitch
    return [expr {$resistor_inner - $index * $resistor_pitch + 0.22}]
}

proc contact_right {index} {
    return [expr {[contact_left $index] + 0.46}]
}

# Gate nets
# G1 strip of both varicaps, up to the top of XRP0 and into the coupling plates through a stack
# Over the varicaps the bar is the gate strip itself, so that no wide Metal1 faces the fingers.
pair metal1 -5.375 $xcv2_bottom -5.115 $xcv1_top
pair metal1 -5.615 $xcv1_top -5.115 87.0
pair metal1 [contact_left 0] [expr {$contact_high - 0.04}] -5.115 [expr {$contact_high + 0.3}]
stack -5.5 86.0 1 6
stack 5.5 86.0 1 6
pair metal6 -17.6 85.0 -4.5 87.0

# Resistor midpoints, XRP0 to XRP1 and XRP2 to XRP3 at the bottom, XRP1 to XRP2 at the top
pair metal1 [contact_left 1] [expr {$contact_low - 0.1}] [contact_right 0] [expr {$contact_low + 0.36}]
pair metal1 [contact_left 2] [expr {$contact_high - 0.04}] [contact_right 1] [expr {$contact_high + 0.3}]
pair metal1 [contact_left 3] [expr {$contact_low - 0.1}] [contact_right 2] [expr {$contact_low + 0.36}]

# VB bus
set vb_x [expr {([contact_left 3] + [contact_right 3]) / 2}]
pair metal1 [contact_left 3] $contact_high [contact_right 3] 90.6
stack $vb_x 90.2 1 2
stack [expr {-$vb_x}] 90.2 1 2
rect metal2 $vb_x 89.8 [expr {-$vb_x}] 90.6

# VTUNE on the axis in Metal2, from both well contacts to the lower edge
rect metal1 -0.25 [expr {$xcv1_top - 0.6}] 0.25 [expr {$xcv1_top + 1.0}]
stack 0 [expr {$xcv1_top + 0.75}] 1 2
rect metal1 -0.25 [expr {$xcv2_bottom - 1.0}] 0.25 [expr {$xcv2_bottom + 0.6}]
stack 0 [expr {$xcv2_bottom - 0.75}] 1 2
rect metal2 -0.25 -1.7 0.25 [expr {$xcv1_top + 0.75}]

# Substrate ring
set ring_x 47.2
rect psd -$ring_x -1.7 $ring_x -0.7
rect psd -$ring_x 98.3 $ring_x 99.3
rect psd -$ring_x -1.7 [expr {-$ring_x + 1.0}] 99.3
rect psd [expr {$ring_x - 1.0}] -1.7 $ring_x 99.3
rect psc [expr {-$ring_x + 0.2}] -1.5 [expr {$ring_x - 0.2}] -0.9
rect psc [expr {-$ring_x + 0.2}] 98.5 [expr {$ring_x - 0.2}] 99.1
rect psc [expr {-$ring_x + 0.2}] -1.5 [expr {-$ring_x + 0.8}] 99.1
rect psc [expr {$ring_x - 0.8}] -1.5 [expr {$ring_x - 0.2}] 99.1

# Ports
port_label VSS metal1 [expr {-$ring_x + 0.2}] 40.0 [expr {-$ring_x + 0.8}] 41.0 1
port_label TP metal5 -45.2 31.7 -44.2 32.7 2
port_label TN metal5 44.2 31.7 45.2 32.7 3
port_label VTUNE metal2 -0.25 -1.7 0.25 -1.2 4
port_label VB metal2 -0.5 89.8 0.5 90.6 5

# Inner nets, named for the extraction
net_label GP metal1 -5.615 80.0 -5.115 81.0
net_label GN metal1 5.115 80.0 5.615 81.0
foreach index {0 1 2} {
    set left [expr {[contact_right [expr {$index + 1}]] + 0.2}]
    set low [expr {$index == 1 ? $contact_high - 0.04 : $contact_low - 0.1}]
    set high [expr {$index == 1 ? $contact_high + 0.3 : $contact_low + 0.36}]
    net_label RPM$index metal1 $left $low [expr {$left + 0.5}] $high
    net_label RNM$index metal1 [expr {-$left - 0.5}] $low [expr {-$left}] $high
}
select top cell
writeall force
gds write vco_varactor.gds
quit -noprompt
