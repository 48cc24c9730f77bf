import tempfile
import unittest
from pathlib import Path

import numpy as np

from tacit_tank.noise import analysis_kelvin, crossing, device_densities, device_path, read_raw, tuning_part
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


class CrossingTest(unittest.TestCase):
    def test_one_over_f(self):
        frequencies = np.logspace(3, 8, 51)
        self.assertAlmostEqual(crossing(frequencies, 1.7e7 / frequencies) / 1.7e7, 1.0, places=9)

    def test_white_only(self):
        self.assertIsNone(crossing([1e3, 1e6], [0.5, 0.1]))

    def test_garbled_input_raises(self):
        for frequencies, ratio in (([1e6, 1e3], [2.0, 0.5]), ([1e3, 1e6], [2.0, -1.0]),
                                   ([1e3, 1e6], [2.0]), ([1e3, 1e6], [4.0, 2.0])):
            with self.assertRaises(ValueError):
                crossing(frequencies, ratio)


class NamesTest(unittest.TestCase):
    def test_parts(self):
        self.assertEqual(tuning_part(device_path("rvt")), "source")
        self.assertEqual(tuning_part(device_path("n.x1.xvar.x2.nr1")), "gate_bias")
        self.assertEqual(tuning_part(device_path("r.x1.xvar.x4.r1")), "other")
        self.assertEqual(tuning_part(device_path("n.x1.xtail.xmpv.nsg13_lv_pmos")), "vb")

    def test_temperature(self):
        log = "Doing analysis at TEMP = 85.000000 and TNOM = 27.000000\n" * 2
        self.assertAlmostEqual(analysis_kelvin(log), 358.15)
        with self.assertRaises(SimulationError):
            analysis_kelvin(log + "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n")


if __name__ == "__main__":
    unittest.main()
