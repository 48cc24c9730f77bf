# Shared by the cell scripts: kit PCells from KLayout, read into Magic with their own layers

set kit_klayout [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech klayout]
set kit_pcell_script [file join [file dirname [info script]] pcell.py]

# Write one PCell variant with KLayout and read it as a read-only cell. KLayout's PCells keep the layers
# that the kit's DRC and LVS expect (EXTBlock and nSD of the resistors, Recog.diode of the isolbox), which
# Magic's own generators leave out.
proc kit_pcell {device name params} {
    global kit_klayout kit_pcell_script
    if {![file exists $name.gds]} {
        exec env KLAYOUT_PATH=$kit_klayout klayout -zz -r $kit_pcell_script \
            -rd device=$device -rd cell=$name -rd out=$name.gds -rd params=$params
    }
    gds readonly true
    gds read $name.gds
    return $name
}

# Place a cell with the lower-left corner of its bounding box at x y (um), after an optional transform
# (h, v, 90, 180, 270, ...)
proc place {cell instance x y {orient ""}} {
    box values ${x}um ${y}um ${x}um ${y}um
    if {$orient eq ""} {
        getcell $cell child ll
    } else {
        getcell $cell child ll $orient
    }
    identify $instance
    select cell $instance
    box values {*}[select bbox]
    move to ${x}um ${y}um
    select clear
}
