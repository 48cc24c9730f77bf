"""SG13G2 drawing layers (GDS layer, datatype) and the reader shared by the rule scripts."""

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)


class Flat:
    """One GDS file, its top cell flattened, one merged region a layer on demand."""

    def __init__(self, path):
        self.layout = db.Layout()
        self.layout.read(str(path))
        tops = self.layout.top_cells()
        if len(tops) != 1:
            raise SystemExit(f"{path}: {len(tops)} top cells, expected one")
        self.top = tops[0]

    def region(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Region()
        region = db.Region(self.top.begin_shapes_rec(index))
        region.merge()
        return region

    def um(self, value):
        return int(round(value / self.layout.dbu))


def check(rule, usage, paths, find):
    """Run find(gds) on each GDS file, print each marker it returns and a count a file; 1 on any marker."""
    if not paths:
        raise SystemExit(f"usage: {usage} GDS...")
    total = 0
    for path in paths:
        gds = Flat(path)
        found = find(gds)
        for text in found:
            print(f"  {text}")
        print(f"{rule} {path} {gds.top.name} markers = {len(found)}")
        total += len(found)
    return 1 if total else 0
