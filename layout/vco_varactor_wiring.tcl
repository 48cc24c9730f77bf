# Magic's extraction of vco_varactor and of one varicap cell alone, for layout/vco_varactor_netlist.py

crashbackups stop
drc off
gds read vco_varactor_flat.gds
gds read varicap.gds

proc extract_flat {cell out} {
    load $cell
    select top cell
    extract do local
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    extract no resistance
    extract do aliases
    extract all
    ext2spice -o $out
}

extract_flat varicap varicap_alone.spice
extract_flat vco_varactor vco_varactor_full.spice
quit -noprompt
