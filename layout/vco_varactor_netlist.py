"""Extracted netlist of vco_varactor: Magic's wiring capacitance with the two svaricaps put back"""
import re
import sys
from collections import defaultdict

CELL = "vco_varactor"
VARICAP_CELL = "varicap"
VARICAP_MODEL = "sg13_hv_svaricap"
KEPT_MODELS = ("rhigh", "cap_cmim")
NAMED = ("VSS", "TP", "TN", "VTUNE", "VB", "GP", "GN", "RPM0", "RPM1", "RPM2", "RNM0", "RNM1", "RNM2")


def split(layout, flat, varicap):
    import klayout.db as db

    source = db.Layout()
    source.read(layout)
    alone = db.Layout()
    alone.dbu = source.dbu
    alone.create_cell(VARICAP_CELL).copy_tree(source.cell(VARICAP_CELL))
    alone.write(varicap)

    top = source.cell(CELL)
    top.flatten(True)
    for cell in list(source.each_cell()):
        if cell.cell_index() != top.cell_index():
            source.delete_cell(cell.cell_index())
    source.write(flat)


def read(path):
    ports, devices, capacitors = [], [], []
    for line in open(path):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            ports = words[2:]
        elif words[0][0] in "Xx":
            devices.append(words)
        elif words[0][0] in "Cc":
            capacitors.append((words[1], words[2], float(re.sub(r"f$", "", words[3])) * 1e-15))
    return ports, devices, capacitors


def model(words):
    return [word for word in words[1:] if "=" not in word][-1]


def varicap_nets(devices, capacitors):
    # Magic reads the cell's substrate taps as small pmos (drain and gate on a gate strip, source on the
    # tap, bulk on the well), which tells the nets apart. G1 is the lower strip of the cell.
    wells = {words[4] for words in devices}
    gates = {words[2] for words in devices}
    taps = {words[3] for words in devices}
    if len(wells) != 1 or len(gates) != 2 or len(taps) != 1:
        raise SystemExit(f"{VARICAP_CELL}: expected one well, two gates and one tap, found {wells} {gates} {taps}")

    def height(net):
        return int(re.match(r"a_n?\d+_(n?\d+)#", net).group(1).replace("n", "-"))

    lower, upper = sorted(gates, key=height)
    names = {lower: "GP", upper: "GN", wells.pop(): "VTUNE", taps.pop(): "VSS"}
    unknown = {net for a, b, _ in capacitors for net in (a, b)} - set(names)
    if unknown:
        raise SystemExit(f"{VARICAP_CELL}: nets of no known pin {sorted(unknown)}")
    return names


def resistor_bodies(ext):
    # Magic's .ext lists the substrate, the body and the two ends of each rhigh
    bodies = {}
    for line in open(ext):
        if line.startswith("device rsubckt rhigh "):
            _, body, first, second = re.findall(r'"([^"]*)"', line)[:4]
            bodies[body] = (first, second)
    return bodies


def merge(full, ext, alone, schematic, out):
    _, devices, capacitors = read(full)
    bodies = resistor_bodies(ext)
    _, alone_devices, alone_capacitors = read(alone)
    ports, schematic_devices, _ = read(schematic)
    varicaps = [words for words in schematic_devices if model(words) == VARICAP_MODEL]

    # Each resistor body is a net of its own here. The rhigh model holds the body's capacitance to the
    # substrate, so that comes off, but not what the body couples to other nets (its neighbours, the
    # gate strip, the tank plates), which goes half to each end as the model places its own.
    # Capacitance on any other unnamed net (the varicap's taps) belongs to its device.
    wiring = defaultdict(float)
    for a, b, value in capacitors:
        if "VSS" in (a, b) and (a in bodies or b in bodies):
            continue
        ends_a = bodies.get(a, (a,))
        ends_b = bodies.get(b, (b,))
        share = value / (len(ends_a) * len(ends_b))
        for end_a in ends_a:
            for end_b in ends_b:
                if end_a in NAMED and end_b in NAMED and end_a != end_b:
                    wiring[tuple(sorted((end_a, end_b)))] += share

    # What Magic finds inside one varicap cell (gate to well, finger to finger, gate to tap) is in the
    # kit's model, so it comes off once for each varicap.
    names = varicap_nets(alone_devices, alone_capacitors)
    for a, b, value in alone_capacitors:
        wiring[tuple(sorted((names[a], names[b])))] -= len(varicaps) * value

    kept = [words for words in devices if model(words) in KEPT_MODELS]
    lines = [f"* {CELL}: Magic's wiring with the svaricaps put back", f".subckt {CELL} {' '.join(ports)}"]
    lines += [" ".join(words) for words in varicaps + kept]
    total = 0.0
    for index, ((a, b), value) in enumerate(sorted(wiring.items())):
        # GP to GN is all inside the varicaps, and comes out a hair either side of zero
        if value > 1e-18:
            lines.append(f"CW{index} {a} {b} {value * 1e15:.5f}f")
            total += value
    lines += [".ends", ""]
    open(out, "w").write("\n".join(lines))
    print(f"{out}: {len(varicaps)} varicaps, {len(kept)} other devices, {total * 1e15:.1f} fF of wiring")


if __name__ == "__main__":
    {"split": split, "merge": merge}[sys.argv[1]](*sys.argv[2:])
