#!/usr/bin/env python3
"""LU.b: every part of an N+ area outside a well within 20 um of a substrate tie."""

import math
import sys

import klayout.db as db

from layers import ACTIV, CONT, NSD_BLOCK, NWELL, PSD, PWELL_BLOCK, check

LIMIT_UM = 20.0
SIDES = 64


def disc(radius):
    # Inscribed polygon: every vertex at the radius, so the reach is never overstated
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / SIDES)),
                       round(radius * math.sin(2 * math.pi * k / SIDES))) for k in range(SIDES)]
    return db.Polygon(points)


def markers(gds):
    activ = gds.region(ACTIV)
    outside = gds.region(NWELL) + gds.region(PWELL_BLOCK)

    n_plus = activ - gds.region(PSD) - gds.region(NSD_BLOCK)
    n_plus_in_substrate = n_plus - outside

    # A tie is contacted P+ Activ outside any n-well
    p_plus = activ & gds.region(PSD)
    ties = (p_plus - outside).interacting(gds.region(CONT))

    reach = ties.minkowski_sum(disc(gds.um(LIMIT_UM))) if not ties.is_empty() else db.Region()
    return n_plus_in_substrate - reach


def described(gds):
    return [f"N+ beyond {LIMIT_UM:g} um of a tie: {polygon.bbox().to_dtype(gds.layout.dbu)}"
            for polygon in markers(gds).each()]


def main(paths):
    return check("LU.b", "lu_b.py", paths, described)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
