#!/usr/bin/env python3
"""Wide-metal spacing: the space beside a wide line over a long common run."""

import sys

import klayout.db as db

from layers import METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL2, check

# layer, name, width above which a line is wide (um), run above which the rule applies (um), space (um)
RULES = [
    (METAL1, "M1.e", 0.30, 1.0, 0.22),
    (METAL1, "M1.f", 10.0, 10.0, 0.60),
]
for number, layer in enumerate((METAL2, METAL3, METAL4, METAL5), start=2):
    RULES += [(layer, f"M{number}.e", 0.39, 1.0, 0.24), (layer, f"M{number}.f", 10.0, 10.0, 0.60)]
RULES += [(TOPMETAL2, "TM2.bR", 5.0, 50.0, 5.0)]


def markers(gds, layer, width, run, space):
    metal = gds.region(layer)
    if metal.is_empty():
        return []

    # Keep the parts wider than the limit: a line of exactly that width vanishes when shrunk by half of it
    half = gds.um(width / 2)
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return []

    pairs = metal.separation_check(wide, gds.um(space), False, db.Metrics.Euclidian, None, gds.um(run) + 1, None)
    return list(pairs.each())


def described(gds):
    return [f"{name} space under {space:g} um beside a line wider than {width:g} um: "
            f"{pair.bbox().to_dtype(gds.layout.dbu)}"
            for layer, name, width, run, space in RULES
            for pair in markers(gds, layer, width, run, space)]


def main(paths):
    return check("wide-metal", "wide_metal.py", paths, described)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
