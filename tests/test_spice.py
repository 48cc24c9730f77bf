import tempfile
import unittest
from pathlib import Path

from tacit_tank.spice import Environment, SimulationError, instances_of

LIBRARY = """
.subckt pair A B W
XCV1 A W B 0 sg13_hv_svaricap w=9.74u
+ l=0.8u Nx=8
XR1 A W 0 rppd w=0.5u l=100u
.ends
.subckt macro A B W
XP A B W pair
XQ A B W pair
.ends
"""


class InstancesTest(unittest.TestCase):
    def test_nested_paths(self):
        paths = instances_of("sg13_hv_svaricap", "X1 a b w macro\nXV a b w pair", [LIBRARY])
        self.assertEqual(paths, ["x1.xp.xcv1", "x1.xq.xcv1", "xv.xcv1"])

    def test_parameters_are_not_the_subcircuit(self):
        paths = instances_of("sg13_hv_svaricap", "XV a b w pair m=1", [LIBRARY])
        self.assertEqual(paths, ["xv.xcv1"])

    def test_absent(self):
        self.assertEqual(instances_of("sg13_hv_svaricap", "XR a w 0 rppd w=1u", [LIBRARY]), [])


class DeckTest(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        (self.folder / "header.spice").write_text(".temp 85\n.param vdd=1.2\n")
        (self.folder / "cells.spice").write_text(LIBRARY)
        self.env = Environment(self.folder / "header.spice", self.folder / "cells.spice", self.folder)

    def test_diode_fixed_in_control_block(self):
        deck = self.env.deck("t", "XV a b w pair\n.control\nop\n.endc")
        lines = deck.splitlines()
        start = lines.index(".control")
        self.assertEqual(lines[start + 1], "altermod xv.xcv1:dsubw tlevc=1")
        self.assertEqual(lines[start + 2], "op")

    def test_varicap_without_control_block_fails(self):
        with self.assertRaises(SimulationError):
            self.env.deck("t", "XV a b w pair\n.op")


if __name__ == "__main__":
    unittest.main()
