#!/usr/bin/env python3
"""vco_core's extracted netlist with its isolboxes: Magic's extraction of the drawn core (which has no box
device), with the schematic's boxes and p-well taps put back. Magic puts every finger's bulk on its source,
since the guard ring ties the two, so we move each half's fingers onto its p-well node as in the schematic.
The halves are alike, so which fingers go to A and which to B does not matter.

The same box lines also go into the core's start-up bench for vco_core_nobox, whose netlist has none.

    core_extracted.py EXTRACTED SCHEMATIC OUT
    core_extracted.py --bench DECK SCHEMATIC OUT
"""

import re
import sys
from pathlib import Path

LAYOUT = Path(__file__).with_name("vco_core.tcl")
PORTS = "VDD VSS TP TN SP SN"
WELLS = {"SP": ["PW1A", "PW1B"], "SN": ["PW2A", "PW2B"]}
FINGERS_PER_HALF = 8


def subckt_lines(path):
    text = Path(path).read_text()
    found = re.search(rf"^\.subckt vco_core {PORTS}\s*\n(.*?)^\.ends", text, re.M | re.S | re.I)
    if not found:
        raise SystemExit(f"{path}: no vco_core subckt with ports {PORTS}")
    return found.group(1).splitlines()


def drawn_box():
    script = LAYOUT.read_text()
    size = []
    for name in ("box_l", "box_w"):
        found = re.search(rf"^set {name} ([0-9.]+)\s*$", script, re.M)
        if not found:
            raise SystemExit(f"{LAYOUT}: no '{name}'")
        size.append(float(found.group(1)))
    return size


def schematic_wells(path):
    """The schematic's isolbox and p-well tap lines, after checking the boxes against the layout script."""
    box_l, box_w = drawn_box()
    lines = []
    for line in subckt_lines(path):
        fields = line.split()
        if len(fields) > 4 and (fields[3] == "ptap1" or fields[4] == "isolbox"):
            if fields[4] == "isolbox":
                size = dict(field.split("=") for field in fields[5:])
                if abs(float(size["l"].rstrip("u")) - box_l) > 1e-6 or abs(float(size["w"].rstrip("u")) - box_w) > 1e-6:
                    raise SystemExit(f"{path}: {fields[0]} is l={size['l']} w={size['w']}, "
                                     f"drawn l={box_l}u w={box_w}u")
            lines.append(line)
    if len(lines) != 8:
        raise SystemExit(f"{path}: {len(lines)} isolbox and ptap1 lines, expected 8")
    return lines


def main(extracted, schematic, target):
    counts = {well: 0 for pair in WELLS.values() for well in pair}
    body = []
    for line in subckt_lines(extracted):
        fields = line.split()
        if len(fields) > 5 and fields[5] == "sg13_lv_nmos" and fields[4] in WELLS:
            pair = WELLS[fields[4]]
            well = pair[(counts[pair[0]] + counts[pair[1]]) % 2]
            counts[well] += 1
            fields[0] = "XM" + fields[0][1:]
            fields[4] = well
            line = " ".join(fields)
        body.append(line)
    if set(counts.values()) != {FINGERS_PER_HALF}:
        raise SystemExit(f"{extracted}: fingers on each p-well {counts}, expected {FINGERS_PER_HALF}")

    lines = ["* vco_core, extracted by Magic, with the schematic's isolboxes and p-well taps",
             f".subckt vco_core {PORTS}", *body, *schematic_wells(schematic), ".ends vco_core"]
    Path(target).write_text("\n".join(lines) + "\n")


def bench(deck, schematic, target):
    """The deck with the boxes and taps at its top level, on the core's source nodes."""
    text = Path(deck).read_text()
    wells = [" ".join("0" if net == "VSS" else net for net in line.split()) for line in schematic_wells(schematic)]
    block = "\n".join(["* the isolboxes and p-well taps that the core's netlist leaves out, from the schematic",
                        *wells, ""])
    if "\n.control" not in text:
        raise SystemExit(f"{deck}: no .control section")
    Path(target).write_text(text.replace("\n.control", "\n" + block + "\n.control", 1))


if __name__ == "__main__":
    if sys.argv[1:2] == ["--bench"]:
        bench(*sys.argv[2:])
    else:
        main(*sys.argv[1:])
