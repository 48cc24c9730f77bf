import math
import unittest

import numpy as np

from benches.noise import peak_kvco
from tacit_tank.measure import MeasurementError, fundamental
from tacit_tank.model import (Admittances, Blocks, Model, ModelError, dbc, driven, kt, leeson, noise_factor,
                              flicker_corner, modulation_term, resonance)

L_COIL = 6e-9
G_COIL = 1e-3
C_FIXED = 0.5e-12
C_CORE = 0.2e-12


def synthetic(core_g=lambda amplitude: -2e-3 + 1e-3 * amplitude, varactor_c=lambda vtune: 0.0):
    """A tank with an ideal coil, a fixed bank and a core whose conductance falls linearly with swing."""
    freq = np.linspace(2.0e9, 3.0e9, 101)
    w = 2 * math.pi * freq
    coil = Admittances(freq, G_COIL + 1 / (1j * w * L_COIL))
    bank = {16: Admittances(freq, 1j * w * C_FIXED)}
    drive = np.array([2.3e9, 2.6e9])
    amplitudes = np.linspace(0.2, 2.0, 10)
    core = np.array([[complex(core_g(a), 2 * math.pi * f * C_CORE) for a in amplitudes] for f in drive])
    flat = np.zeros((2, len(amplitudes)), complex)
    varactor = {vtune: np.array([[complex(0, 2 * math.pi * f * varactor_c(vtune)) for _ in amplitudes]
                                 for f in drive]) for vtune in (0.2, 0.6, 1.0)}
    return Blocks(coil, bank, drive, amplitudes, core, flat, varactor)


class Resonance(unittest.TestCase):
    def test_known_tank(self):
        self.assertAlmostEqual(resonance(6e-9, 0.7e-12) / 1e6, 2455.8, delta=0.1)

    def test_steady_state_of_a_known_tank(self):
        f_hz, amplitude = Model(synthetic()).steady_state(16, 0.6)
        # -2 mS + 1 mS/V A + 1 mS of coil loss is zero at 1 V
        self.assertAlmostEqual(amplitude, 1.0, delta=1e-3)
        self.assertAlmostEqual(f_hz, resonance(L_COIL, C_FIXED + C_CORE), delta=2e4)

    def test_no_start_up(self):
        with self.assertRaises(ModelError):
            Model(synthetic(core_g=lambda amplitude: -0.5e-3)).steady_state(16, 0.6)

    def test_swing_past_the_runs(self):
        with self.assertRaises(ModelError):
            Model(synthetic(core_g=lambda amplitude: -5e-3)).steady_state(16, 0.6)

    def test_missing_code(self):
        with self.assertRaises(ModelError):
            Model(synthetic()).frequency(3, 0.6)

    def test_varactor_between_runs(self):
        model = Model(synthetic(varactor_c=lambda vtune: 0.1e-12 * vtune))
        value = model.varactor(0.4, 2.45e9, 1.0)
        self.assertAlmostEqual(value.imag / (2 * math.pi * 2.45e9), 0.04e-12, delta=1e-17)
        with self.assertRaises(ModelError):
            model.varactor(1.2, 2.45e9, 1.0)


class Driven(unittest.TestCase):
    def test_interpolation(self):
        drive = np.array([2.0e9, 3.0e9])
        amplitudes = np.array([0.0, 1.0])
        # C = 1 pF + 1 pF/V at 2 GHz and 2 pF + 1 pF/V at 3 GHz; G = -1 mS at A = 0, 0 at 1 V
        capacitance = np.array([[1e-12, 2e-12], [2e-12, 3e-12]])
        table = np.array([[complex(g, 2 * math.pi * f * c) for g, c in zip((-1e-3, 0.0), row)]
                          for f, row in zip(drive, capacitance)])
        value = driven(table, drive, amplitudes, 2.5e9, 0.5)
        self.assertAlmostEqual(value.real, -0.5e-3, delta=1e-9)
        self.assertAlmostEqual(value.imag / (2 * math.pi * 2.5e9), 2e-12, delta=1e-17)
        with self.assertRaises(ModelError):
            driven(table, drive, amplitudes, 2.5e9, 1.5)

    def test_band(self):
        freq = np.linspace(2e9, 3e9, 3)
        with self.assertRaises(ModelError):
            Admittances(freq, np.ones(3, complex)).at(3.5e9)


class PhaseNoise(unittest.TestCase):
    def test_leeson_known_answer(self):
        # 2 kT / 1 mW at 25 C with (2440 / (2 x 10 x 1))^2 + 1 = 14885
        self.assertAlmostEqual(dbc(leeson(1.0, 25.0, 1e-3, 2.44e9, 10.0, 1e6)), -129.12, delta=0.01)

    def test_leeson_scales(self):
        base = leeson(2.0, 25.0, 1e-3, 2.44e9, 10.0, 1e6)
        self.assertAlmostEqual(leeson(4.0, 25.0, 1e-3, 2.44e9, 10.0, 1e6) / base, 2.0, places=9)
        self.assertAlmostEqual(leeson(2.0, 25.0, 2e-3, 2.44e9, 10.0, 1e6) / base, 0.5, places=9)
        self.assertAlmostEqual(leeson(2.0, 25.0, 1e-3, 2.44e9, 10.0, 1e6, flicker_hz=1e6) / base, 2.0, places=9)

    def test_modulation_term_of_a_resistor(self):
        # 10 kOhm at 300 K on a 350 MHz/V port is about -110 dBc/Hz at 1 MHz
        density = 4 * kt(300 - 273.15) * 1e4
        self.assertAlmostEqual(dbc(modulation_term(350e6, density, 1e6)), -109.94, delta=0.01)
        self.assertAlmostEqual(modulation_term(350e6, density, 2e6) / modulation_term(350e6, density, 1e6), 0.25)

    def test_modulation_term_of_a_current(self):
        # 1 pA/sqrt(Hz) on a 10 MHz/mA port: 1e10^2 x 1e-24 / (2 x 1e12) = 5e-17, -163.0 dBc/Hz
        self.assertAlmostEqual(dbc(modulation_term(1e10, 1e-24, 1e6)), -163.01, delta=0.01)
        self.assertEqual(modulation_term(-1e10, 1e-24, 1e6), modulation_term(1e10, 1e-24, 1e6))

    def test_flicker_corner(self):
        # low-frequency terms equal to the white one at 1 MHz put the corner at 1 MHz, Leeson's factor 2
        self.assertAlmostEqual(flicker_corner(1e-13, 1e-13, 1e6), 1e6)
        self.assertAlmostEqual(flicker_corner(1e-13, 2.5e-14, 1e6), 2.5e5)
        white = leeson(2.0, 25.0, 1e-3, 2.44e9, 10.0, 1e6)
        corner = flicker_corner(white, 3 * white, 1e6)
        self.assertAlmostEqual(leeson(2.0, 25.0, 1e-3, 2.44e9, 10.0, 1e6, corner) / white, 4.0, places=9)
        with self.assertRaises(ModelError):
            flicker_corner(0.0, 1e-13, 1e6)
        with self.assertRaises(ModelError):
            flicker_corner(1e-13, -1e-13, 1e6)

    def test_noise_factor(self):
        self.assertAlmostEqual(noise_factor(4 * kt(25.0) * 1e-3, 25.0, 1e-3), 2.0, places=9)
        self.assertAlmostEqual(noise_factor(4 * kt(25.0) * 1e-3, 25.0, 2e-3), 1.5, places=9)

    def test_garbled(self):
        with self.assertRaises(ModelError):
            leeson(2.0, 25.0, 0.0, 2.44e9, 10.0, 1e6)
        with self.assertRaises(ModelError):
            modulation_term(150e6, -1e-18, 1e6)
        with self.assertRaises(ModelError):
            noise_factor(1e-23, 25.0, 0.0)
        with self.assertRaises(ModelError):
            dbc(0.0)


class Fundamental(unittest.TestCase):
    def test_known_sine(self):
        f_hz = 2.44e9
        time = np.arange(0, 10 / f_hz, 1 / (f_hz * 200))
        value = 0.7 * np.cos(2 * math.pi * f_hz * time + 0.4) + 0.1 * np.cos(2 * math.pi * 2 * f_hz * time) + 1.2
        c = fundamental(time, value, f_hz, time[-1] - 4 / f_hz)
        self.assertAlmostEqual(abs(c), 0.7, delta=2e-3)
        self.assertAlmostEqual(np.angle(c), 0.4, delta=1e-2)

    def test_too_short(self):
        time = np.linspace(0, 0.3e-9, 100)
        with self.assertRaises(MeasurementError):
            fundamental(time, np.sin(2e10 * time), 2.44e9, 0.0)

    def test_garbled(self):
        time = np.linspace(0, 4e-9, 2000)
        value = np.sin(2 * math.pi * 2.44e9 * time)
        value[10] = np.nan
        with self.assertRaises(MeasurementError):
            fundamental(time, value, 2.44e9, 0.0)


class Kvco(unittest.TestCase):
    class Line:
        def __init__(self, slopes):
            self.slopes = slopes

        def frequency(self, code, vtune):
            volts = np.round(np.arange(0.2, 1.01, 0.1), 1)
            steps = np.concatenate([[0.0], np.cumsum(np.array(self.slopes) * 0.1)])
            return 2.4e9 + float(np.interp(vtune, volts, steps))

    def test_peak_in_both_orders(self):
        slopes = [100e6, 120e6, 150e6, 130e6, 110e6, 100e6, 90e6, 80e6]
        kvco, at = peak_kvco(self.Line(slopes), 16)
        self.assertAlmostEqual(kvco / 1e6, 150, delta=1e-3)
        self.assertAlmostEqual(at, 0.45, delta=1e-9)
        kvco, at = peak_kvco(self.Line(list(reversed(slopes))), 16)
        self.assertAlmostEqual(kvco / 1e6, 150, delta=1e-3)
        self.assertAlmostEqual(at, 0.75, delta=1e-9)

    def test_falling_curve(self):
        kvco, _ = peak_kvco(self.Line([-100e6] * 8), 16)
        self.assertAlmostEqual(kvco / 1e6, 100, delta=1e-3)


if __name__ == "__main__":
    unittest.main()
