# vco_bank: 31 switched cap_cmim units in one row, bits interleaved about the centre, a dummy unit at each end

source [file join [file dirname [info script]] kit.tcl]

set pitch 6.0
set columns 33
set center 16

# y of every row, um, switch gate centre at 0
set cp_y 5.525
set cn_y -10.075
set pull_x 4.8
set pull_p_y 1.6
set pull_n_y -0.9
set island_y -7.35
set tn_via_y -14.1

# channel lines: VSS first, then B4 .. B0
set lines {VSS B4 B3 B2 B1 B0}
proc line_y {net} {
    global lines
    return [expr {-3.4 - 0.6 * [lsearch $lines $net]}]
}

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc put {cell instance x y {orient 0}} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell $orient child 0 0
    identify $instance
    select clear
}

# via stack from metal1 up to metal5, with metal patches large enough for the area rules
proc stack {x y {top 4}} {
    foreach layer {metal1 metal2 metal3 metal4} {
        rect $layer [expr {$x - 0.2}] [expr {$y - 0.225}] [expr {$x + 0.2}] [expr {$y + 0.225}]
    }
    for {set level 1} {$level <= $top} {incr level} {
        square via$level $x $y 0.15
    }
}

# bit of the unit at signed offset d from the centre: B0 in the middle, B1 at 8, B2 at 4 and 12,
# B3 at 2, 6, 10 and 14, B4 at every odd offset
proc bit_at {offset} {
    set d [expr {abs($offset)}]
    if {$d == 0} {return 0}
    set bit 4
    while {$d % 2 == 0} {
        set d [expr {$d / 2}]
        incr bit -1
    }
    return $bit
}

# devices
set pull [magic::gencell_makecell sg13g2::sg13_lv_nmos w 0.3 l 0.5 nf 1 topc 0 viasrc 0 viadrn 0 viagate 0]
set cap [magic::gencell_makecell sg13g2::cap_cmim w 2.95 l 2.95]
set switch [magic::gencell_makecell sg13g2::sg13_lv_nmos w 5 l 0.13 nf 1 topc 0 viasrc 0 viadrn 0 viagate 0]

load vco_bank
tool box

# one unit a column
proc unit {column net} {
    global pitch cap switch pull cp_y cn_y pull_x pull_p_y pull_n_y island_y tn_via_y
    set x0 [expr {$column * $pitch}]
    set xs [expr {$x0 + 2.0}]
    set xc [expr {$x0 + 2.3}]
    set xd [expr {$x0 + 5.0}]
    set tag [expr {$net eq "dummy" ? "D$column" : "$net\_$column"}]

    put $cap CP$tag $xc $cp_y
    put $cap CN$tag $xc $cn_y
    put $switch M$tag $xs 0

    # drain across to the pull-downs' drains and up to the CP bottom plate
    rect metal1 [expr {$xs - 0.385}] 2.5 [expr {$xs - 0.125}] 2.8
    rect metal1 [expr {$xs - 0.385}] 2.75 [expr {$xd + 0.5}] 3.15
    stack [expr {$x0 + 3.2}] 2.95
    rect metal5 [expr {$x0 + 2.95}] 2.7 [expr {$x0 + 3.45}] [expr {$cp_y - 1.9}]

    # source down to the CN top plate
    set xn [expr {$xs + 0.3}]
    if {$net eq "dummy"} {
        rect metal1 [expr {$xs + 0.125}] -2.1 [expr {$xd + 0.5}] -1.7
    } else {
        rect metal1 [expr {$xs + 0.125}] -2.1 [expr {$xn + 0.2}] -1.7
    }
    square metal1 $xn -1.9 0.2
    square metal2 $xn -1.9 0.225
    square via1 $xn -1.9 0.15
    square via2 $xn -1.9 0.15
    rect metal3 [expr {$xn - 0.15}] [expr {$island_y - 0.225}] [expr {$xn + 0.15}] -1.675
    square metal4 $xn $island_y 0.225
    square via3 $xn $island_y 0.15
    square via4 $xn $island_y 0.15
    square via5 $xn $island_y 0.31
    rect metal6 [expr {$xn - 0.82}] [expr {$cn_y + 1.175}] [expr {$xn + 0.82}] [expr {$island_y + 0.82}]

    # substrate tie beside the switch
    set yv [line_y VSS]
    rect ptap [expr {$x0 + 0.45}] [expr {$yv - 0.25}] [expr {$x0 + 0.95}] [expr {$yv + 0.25}]
    square ptapc [expr {$x0 + 0.7}] $yv 0.15
    rect metal1 [expr {$x0 + 0.5}] [expr {$yv - 0.2}] [expr {$x0 + 0.9}] [expr {$yv + 0.2}]
    square via1 [expr {$x0 + 0.7}] $yv 0.15

    # gate down to its line, VSS for a dummy
    set gate_net [expr {$net eq "dummy" ? "VSS" : $net}]
    set yg [line_y $gate_net]
    rect metal1 [expr {$xs - 0.1}] [expr {$yg - 0.2}] [expr {$xs + 0.1}] -2.6
    rect metal1 [expr {$xs - 0.17}] [expr {$yg - 0.2}] [expr {$xs + 0.17}] [expr {$yg + 0.2}]
    square via1 $xs $yg 0.15

    if {$net ne "dummy"} {
        # pull-downs on the bit, gate pads facing each other so one Metal1 line joins them
        set xp [expr {$x0 + $pull_x}]
        put $pull PP$tag $xp $pull_p_y
        put $pull PN$tag $xp $pull_n_y 180
        rect metal1 [expr {$xp - 0.1}] $pull_n_y [expr {$xp + 0.1}] [expr {$pull_p_y - 0.195}]
        rect metal1 [expr {$xp - 0.1}] [expr {$yg - 0.2}] [expr {$xp + 0.1}] $pull_n_y
        rect metal1 [expr {$xp - 0.17}] [expr {$yg - 0.2}] [expr {$xp + 0.17}] [expr {$yg + 0.2}]
        square via1 $xp $yg 0.15

        # sources down to the VSS line
        rect metal1 [expr {$xp - 0.77}] [expr {$yv - 0.2}] [expr {$xp - 0.47}] [expr {$pull_p_y + 0.175}]
        rect metal1 [expr {$xp - 0.82}] [expr {$yv - 0.2}] [expr {$xp - 0.42}] [expr {$yv + 0.2}]
        square via1 [expr {$xp - 0.62}] $yv 0.15

        # drains up to SP and down to SN, which crosses in Metal2
        rect metal1 [expr {$xp + 0.31}] [expr {$pull_p_y + 0.015}] [expr {$xp + 0.57}] 2.8
        rect metal1 [expr {$xp + 0.31}] -1.9 [expr {$xp + 0.57}] [expr {$pull_n_y - 0.015}]
        rect metal1 [expr {$xp + 0.3}] -2.1 [expr {$xp + 0.7}] -1.7
        square via1 [expr {$xp + 0.5}] -1.9 0.15
        rect metal2 [expr {$xn - 0.225}] -2.05 [expr {$xp + 0.7}] -1.75
    }

    if {$net eq "dummy"} {
        # Every dummy device is shorted to VSS, so LVS drops it and it adds nothing to TP or TN.
        rect metal1 [expr {$x0 + 0.5}] 2.75 [expr {$xs - 0.385}] 3.15
        rect metal1 [expr {$x0 + 0.5}] [expr {$yv - 0.2}] [expr {$x0 + 0.9}] 3.15
        rect metal1 [expr {$x0 + 4.2}] [expr {$yv - 0.2}] [expr {$x0 + 4.6}] -1.7
        square via1 [expr {$x0 + 4.4}] $yv 0.15
        rect metal5 [expr {$x0 + 2.85}] 2.45 [expr {$x0 + 3.55}] 3.5
        square via5 [expr {$x0 + 3.2}] 2.82 0.31
        rect metal6 [expr {$xc - 1.275}] 2.15 [expr {$x0 + 3.85}] [expr {$cp_y + 1.275}]
        rect metal5 [expr {$xc - 0.35}] [expr {$tn_via_y - 0.35}] [expr {$xc + 0.35}] [expr {$cn_y - 2.0}]
        square via5 $xc $tn_via_y 0.31
        rect metal6 [expr {$xs - 0.52}] [expr {$tn_via_y - 0.63}] [expr {$xs + 1.12}] [expr {$island_y + 0.82}]
    }
}

# units: position 0 and 32 are dummies, the bits spread symmetrically about column 16
for {set column 0} {$column < $columns} {incr column} {
    if {$column == 0 || $column == $columns - 1} {
        unit $column dummy
        continue
    }
    set bit [bit_at [expr {$column - $center}]]
    unit $column B$bit
}

# TP joins the top plates of CP in TopMetal1 and TN the bottom plates of CN in Metal5, plate to plate.
# Separate TopMetal1 rails above and below the array added 8 fF to the floor at tt.
for {set column 1} {$column < $columns - 2} {incr column} {
    set x1 [expr {$column * $pitch + 3.4}]
    set x2 [expr {($column + 1) * $pitch + 1.2}]
    rect metal6 $x1 [expr {$cp_y - 0.82}] $x2 [expr {$cp_y + 0.82}]
    rect metal5 [expr {$x1 + 0.9}] [expr {$cn_y - 0.5}] [expr {$x2 - 0.9}] [expr {$cn_y + 0.5}]
}

# channel lines and VSS around the array
set end [expr {$columns * $pitch}]
foreach net $lines {
    set y [line_y $net]
    set x1 [expr {$net eq "VSS" ? -1.5 : -0.8}]
    set x2 [expr {$net eq "VSS" ? $end + 1.5 : $end}]
    rect metal2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}
rect metal1 -1.5 [expr {[line_y VSS] - 0.2}] -1.0 1.0
square via1 -1.25 [line_y VSS] 0.15

# ports
proc port_label {net layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $net c $layer
    port make
}
port_label VSS metal1 -1.5 -1.0 -1.0 1.0
foreach net {B4 B3 B2 B1 B0} {
    set y [line_y $net]
    port_label $net metal2 -0.8 [expr {$y - 0.15}] -0.3 [expr {$y + 0.15}]
}
port_label TP metal6 [expr {$pitch + 3.4}] [expr {$cp_y - 0.82}] [expr {$pitch + 5.0}] [expr {$cp_y + 0.82}]
port_label TN metal5 [expr {$pitch + 4.3}] [expr {$cn_y - 0.5}] [expr {$pitch + 5.0}] [expr {$cn_y + 0.5}]
port_label VDD metal2 -3.5 -0.5 -2.5 0.5

select top cell
puts "vco_bank bbox [select bbox]"
select clear
drc check
drc catchup
drc count total
writeall force
gds write vco_bank.gds
quit -noprompt
