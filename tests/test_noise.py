import tempfile
import unittest
from pathlib import Path

import numpy as np

from tacit_tank.noise import split_by_prefix, analysis_kelvin, device_densities, device_path, read_raw, tuning_part
from tacit_tank.spice import SimulationError

RAW = """Title: * t
Date: Fri Dec 25 17:37:39  2026
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 4
No. Points: 2
Variables:
\t0\tfrequency\tfrequency
\t1\tonoise_n.x1.xr.nr1\tvoltage-density
\t2\tonoise_n.x1.xr.nr1_body thermal noise\tvoltage-density
\t3\tonoise_spectrum\tvoltage-density
Values:
 0\t1.000000e+03
\t3.000000e-09
\t3.000000e-09
\t3.000000e-09

 1\t1.000000e+06
\t4.000000e-09
\t4.000000e-09
\t4.000000e-09

"""


class RawTest(unittest.TestCase):
    def write(self, text):
        path = Path(tempfile.mkdtemp()) / "t.raw"
        path.write_text(text)
        return path

    def test_known_file(self):
        plot, names, table = read_raw(self.write(RAW))
        self.assertEqual(plot, "Noise Spectral Density Curves")
        self.assertEqual(names[2], "onoise_n.x1.xr.nr1_body thermal noise")
        np.testing.assert_allclose(table[:, 0], [1e3, 1e6])
        devices, total = device_densities(names, table)
        self.assertEqual(list(devices), ["n.x1.xr.nr1"])
        np.testing.assert_allclose(total, [9e-18, 16e-18])

    def test_truncated_file_raises(self):
        with self.assertRaises(SimulationError):
            read_raw(self.write(RAW[:-40]))

    def test_complex_file_raises(self):
        with self.assertRaises(SimulationError):
            read_raw(self.write(RAW.replace("Flags: real", "Flags: complex")))


class NamesTest(unittest.TestCase):
    def test_parts(self):
        self.assertEqual(tuning_part(device_path("rvt")), "source")
        self.assertEqual(tuning_part(device_path("n.x1.xvar.x2.nr1")), "gate_bias")
        self.assertEqual(tuning_part(device_path("r.x1.xvar.x4.r1")), "other")
        self.assertEqual(tuning_part(device_path("n.x1.xtail.xmpv.nsg13_lv_pmos")), "vb")

    def test_leg_parts(self):
        names = ["frequency", "onoise_n.xtailt.xmt1.nsg13_lv_nmos", "onoise_n.xtailt.xmt1.nsg13_lv_nmos_idid",
                 "onoise_n.xtailt.xrt.nr1", "onoise_n.xtailt.xrt.nr1_body", "onoise_n.xcoreh.xm3.nsg13_lv_nmos",
                 "onoise_n.xcoreh.xm3.nsg13_lv_nmos_idid", "onoise_spectrum"]
        table = np.array([[1e6, 3e-12, 3e-12, 4e-12, 4e-12, 1e-12, 1e-12, np.sqrt(26e-24)]])
        parts, total = split_by_prefix(names, table, {"own": ("xtailt.xmt1.", "xtailt.xms1."), "tail": ("xtailt.",)})
        self.assertAlmostEqual(parts["own"] / 9e-24, 1.0)
        self.assertAlmostEqual(parts["tail"] / 16e-24, 1.0)
        self.assertAlmostEqual(parts["other"] / 1e-24, 1.0)
        self.assertAlmostEqual(total / 26e-24, 1.0)

    def test_temperature(self):
        log = "Doing analysis at TEMP = 85.000000 and TNOM = 27.000000\n" * 2
        self.assertAlmostEqual(analysis_kelvin(log), 358.15)
        with self.assertRaises(SimulationError):
            analysis_kelvin(log + "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n")


if __name__ == "__main__":
    unittest.main()
