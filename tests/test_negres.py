import unittest

import numpy as np

from tacit_tank.negres import AnalysisError, crossings, half_devices, series_feedback

CORE = """
.subckt vco_core VDD VSS TP TN SP SN
XM1A VDD TP SP PW1A sg13_lv_nmos w=80u l=0.13u ng=8
XB1A PW1A VDD VSS isolbox l=14.77u w=8.68u
XT1A SP PW1A ptap1 R=150 w=0.78e-6 l=0.78e-6
XM2A VDD TN SN PW2A sg13_lv_nmos w=80u l=0.13u ng=8
XB2A PW2A VDD VSS isolbox l=14.77u w=8.68u
XT2A SN PW2A ptap1 R=150 w=0.78e-6 l=0.78e-6
XC1P TP SP cap_cmim w=24u l=24u
XC2P SP VSS cap_cmim w=27u l=27u
XC2N SN VSS cap_cmim w=27u l=27u
XCDEC0 VDD VSS cap_cmim w=30u l=30u
XCWTP TP VSS cparasitic C=25f
.ends
"""


def colpitts(w, c1, c2, gm, gds=1e-9):
    """y matrix of an ideal transistor (C1 gate to source, gm, gds), gate and drain against source."""
    y = np.zeros((len(w), 2, 2), complex)
    y[:, 0, 0] = 1j * w * c1
    y[:, 1, 0] = gm
    y[:, 1, 1] = gds
    return y, 1 / (1j * w * c2)


class SeriesFeedback(unittest.TestCase):
    def test_negative_resistance(self):
        # Z = 1/(jwC1) + 1/(jwC2) - gm/(w^2 C1 C2)
        w = 2 * np.pi * np.array([2.0e9, 2.44e9])
        c1, c2, gm = 1.0e-12, 1.2e-12, 30e-3
        z = series_feedback(*colpitts(w, c1, c2, gm))
        np.testing.assert_allclose(z.real, -gm / (w ** 2 * c1 * c2), rtol=1e-4)
        np.testing.assert_allclose(z.imag, -(1 / c1 + 1 / c2) / w, rtol=1e-4)

    def test_conductance_ceiling(self):
        # at x = gm / (w (C1 + C2)) = 1 the parallel conductance is -w Cs / 2
        w = np.array([2 * np.pi * 2.44e9])
        c1 = c2 = 1.0e-12
        gm = w[0] * (c1 + c2)
        y = 1 / series_feedback(*colpitts(w, c1, c2, gm))
        self.assertAlmostEqual(y.real[0] / (w[0] * c1 * c2 / (c1 + c2) / 2), -1.0, places=4)

    def test_doubled_gm(self):
        w = np.array([2 * np.pi * 2.44e9])
        single = series_feedback(*colpitts(w, 1e-12, 1e-12, 10e-3))
        double = series_feedback(*colpitts(w, 1e-12, 1e-12, 20e-3))
        self.assertAlmostEqual(double.real[0] / single.real[0], 2.0, places=4)

    def test_swapped_sign(self):
        w = np.array([2 * np.pi * 2.44e9])
        self.assertGreater(series_feedback(*colpitts(w, 1e-12, 1e-12, -10e-3)).real[0], 0)


class Crossings(unittest.TestCase):
    def test_known_resonance(self):
        freq = np.linspace(2.0e9, 3.0e9, 1001)
        w = 2 * np.pi * freq
        load = 1e-3 + 1j * (w * 1.4e-12 - 1 / (w * 3e-9))
        core = -2.5e-3 + 0j * w
        (at, ratio), = crossings(freq, core, load)
        self.assertAlmostEqual(at / 1e9, 1 / (2 * np.pi * np.sqrt(3e-9 * 1.4e-12)) / 1e9, places=3)
        self.assertAlmostEqual(ratio, 2.5, places=6)

    def test_lossless_load_fails(self):
        freq = np.linspace(2.0e9, 3.0e9, 101)
        w = 2 * np.pi * freq
        load = 1j * (w * 1.4e-12 - 1 / (w * 3e-9))
        with self.assertRaises(AnalysisError):
            crossings(freq, -1e-3 + 0j * w, load)


class HalfDevices(unittest.TestCase):
    def test_isolated_half(self):
        transistor, feedback = half_devices(CORE)
        names = [line.split()[0] for line in transistor]
        self.assertEqual(names, ["XM1A_HALF", "XB1A_HALF", "XT1A_HALF", "XC1P_HALF", "XCWTP_HALF"])
        self.assertIn("XM1A_HALF DD TP ST PW1A_HALF sg13_lv_nmos", transistor[0])
        self.assertIn("XB1A_HALF PW1A_HALF DD BB isolbox", transistor[1])
        self.assertIn("XT1A_HALF ST PW1A_HALF ptap1 R=150", transistor[2])
        self.assertEqual(feedback, ["XC2P_HALF SF 0 cap_cmim w=27u l=27u"])

    def test_other_half_left_out(self):
        text = "\n".join(half_devices(CORE)[0] + half_devices(CORE)[1])
        for name in ("XM2A", "XB2A", "XC2N", "XCDEC0"):
            self.assertNotIn(name, text)

    def test_missing_core(self):
        with self.assertRaises(AnalysisError):
            half_devices(CORE.replace("vco_core", "vco_other"))

    def test_missing_feedback(self):
        with self.assertRaises(AnalysisError):
            half_devices(CORE.replace("XC2P SP VSS", "XC2P SP TP"))


if __name__ == "__main__":
    unittest.main()
