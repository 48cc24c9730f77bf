"""Known answers of the project's own rule scripts, on tiny layouts drawn here."""

import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

RULES = Path(__file__).resolve().parent.parent / "rules"


def draw(folder, name, shapes):
    """shapes: (layer, datatype, x1, y1, x2, y2) in um"""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for layer, datatype, x1, y1, x2, y2 in shapes:
        top.shapes(layout.layer(layer, datatype)).insert(db.DBox(x1, y1, x2, y2))
    path = Path(folder) / f"{name}.gds"
    layout.write(str(path))
    return path


def run(script, path):
    result = subprocess.run([sys.executable, str(RULES / script), str(path)], capture_output=True, text=True)
    found = re.findall(r"markers = (\d+)", result.stdout)
    if len(found) != 1:
        raise AssertionError(f"{script}: no marker count in\n{result.stdout}{result.stderr}")
    return result.returncode, int(found[0])


def tie(x, y):
    return [(1, 0, x, y, x + 1, y + 1), (14, 0, x - 0.1, y - 0.1, x + 1.1, y + 1.1),
            (6, 0, x + 0.42, y + 0.42, x + 0.58, y + 0.58)]


N_PLUS = [(1, 0, 0, 0, 2, 2)]


class LatchUp(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def test_tie_25um_away_is_marked(self):
        path = draw(self.folder.name, "far", N_PLUS + tie(27, 0))
        self.assertEqual(run("lu_b.py", path), (1, 1))

    def test_tie_10um_away_passes(self):
        path = draw(self.folder.name, "near", N_PLUS + tie(12, 0))
        self.assertEqual(run("lu_b.py", path), (0, 0))

    def test_far_end_of_long_area_is_marked(self):
        # the kit's deck passes an area that touches the tie's reach anywhere; every part must be in reach
        path = draw(self.folder.name, "long", [(1, 0, 0, 0, 40, 2)] + tie(-3, 0))
        self.assertEqual(run("lu_b.py", path), (1, 1))

    def test_n_plus_in_nwell_needs_no_tie(self):
        path = draw(self.folder.name, "nwell", N_PLUS + [(31, 0, -1, -1, 3, 3)])
        self.assertEqual(run("lu_b.py", path), (0, 0))

    def test_tie_without_contact_is_no_tie(self):
        path = draw(self.folder.name, "open", N_PLUS + tie(12, 0)[:2])
        self.assertEqual(run("lu_b.py", path), (1, 1))


class WideMetal(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def test_metal2_neighbour_at_0u2_is_marked(self):
        path = draw(self.folder.name, "m2", [(10, 0, 0, 0, 2, 10), (10, 0, 2.2, 0, 2.4, 10)])
        self.assertEqual(run("wide_metal.py", path), (1, 1))

    def test_metal2_neighbour_at_0u24_passes(self):
        path = draw(self.folder.name, "m2ok", [(10, 0, 0, 0, 2, 10), (10, 0, 2.24, 0, 2.44, 10)])
        self.assertEqual(run("wide_metal.py", path), (0, 0))

    def test_short_run_is_not_judged(self):
        path = draw(self.folder.name, "m2short", [(10, 0, 0, 0, 2, 10), (10, 0, 2.22, 0, 2.42, 0.9)])
        self.assertEqual(run("wide_metal.py", path), (0, 0))

    def test_narrow_lines_at_minimum_space_pass(self):
        path = draw(self.folder.name, "m2narrow", [(10, 0, 0, 0, 0.39, 10), (10, 0, 0.6, 0, 0.8, 10)])
        self.assertEqual(run("wide_metal.py", path), (0, 0))

    def test_metal1_beside_wide_line(self):
        path = draw(self.folder.name, "m1", [(8, 0, 0, 0, 0.5, 5), (8, 0, 0.7, 0, 0.9, 5)])
        self.assertEqual(run("wide_metal.py", path), (1, 1))

    def test_very_wide_metal3_needs_0u6(self):
        path = draw(self.folder.name, "m3", [(30, 0, 0, 0, 12, 12), (30, 0, 12.4, 0, 13, 12)])
        self.assertEqual(run("wide_metal.py", path), (1, 1))

    def test_topmetal2_needs_5um_beside_wide_line(self):
        path = draw(self.folder.name, "tm2", [(134, 0, 0, 0, 6, 60), (134, 0, 10, 0, 12, 60)])
        self.assertEqual(run("wide_metal.py", path), (1, 1))

    def test_lone_wide_line_passes(self):
        path = draw(self.folder.name, "lone", [(10, 0, 0, 0, 5, 20), (8, 0, 0, 0, 12, 12)])
        self.assertEqual(run("wide_metal.py", path), (0, 0))


if __name__ == "__main__":
    unittest.main()
