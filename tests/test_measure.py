import unittest

import numpy as np

from tacit_tank.measure import MeasurementError, frequency, period, settling_time, sideband_levels, swing


def sine(f=2.44e9, amplitude=0.3, stop=40e-9, step=5e-12, phase=0.3):
    time = np.arange(0.0, stop, step)
    return time, amplitude * np.sin(2 * np.pi * f * time + phase)


def growing(edge=1e-9, tau=8e-9, final=0.35, f=2.44e9, stop=200e-9, step=5e-12):
    time = np.arange(0.0, stop, step)
    envelope = np.where(time < edge, 1e-3, final - (final - 1e-3) * np.exp(-(time - edge) / tau))
    return time, envelope * np.sin(2 * np.pi * f * time)


class Period(unittest.TestCase):
    def test_known_frequency(self):
        time, value = sine()
        self.assertAlmostEqual(frequency(time, value) / 1e6, 2440.0, delta=0.05)
        self.assertAlmostEqual(period(time, value), 1 / 2.44e9, delta=1e-15)

    def test_half_frequency(self):
        time, value = sine(f=1.22e9, stop=80e-9)
        self.assertAlmostEqual(frequency(time, value) / 1e6, 1220.0, delta=0.05)

    def test_offset_signal(self):
        time, value = sine()
        self.assertAlmostEqual(frequency(time, value + 1.2) / 1e6, 2440.0, delta=0.05)

    def test_too_few_cycles(self):
        time, value = sine(stop=5e-9)
        with self.assertRaises(MeasurementError):
            frequency(time, value)

    def test_garbled(self):
        time, value = sine()
        value[100] = np.nan
        with self.assertRaises(MeasurementError):
            frequency(time, value)
        with self.assertRaises(MeasurementError):
            frequency(time[::-1], value)
        with self.assertRaises(MeasurementError):
            frequency(time, value[:-1])
        with self.assertRaises(MeasurementError):
            frequency([], [])


class Swing(unittest.TestCase):
    def test_peak_to_peak(self):
        time, value = sine(amplitude=0.3)
        self.assertAlmostEqual(swing(time, value), 0.6, delta=0.003)

    def test_doubled(self):
        time, value = sine(amplitude=0.6)
        self.assertAlmostEqual(swing(time, value), 1.2, delta=0.006)

    def test_flat(self):
        time = np.arange(0.0, 40e-9, 5e-12)
        with self.assertRaises(MeasurementError):
            swing(time, np.zeros_like(time))

    def test_over_reference_cycles(self):
        # an output 20 mVpp on a 0.1 V offset never crosses zero, yet reads as 20 mVpp over the tank's cycles
        time, tank = sine(amplitude=0.3)
        out = 0.1 + tank / 30.0
        self.assertAlmostEqual(swing(time, out, reference=tank), 0.02, delta=0.0002)
        with self.assertRaises(MeasurementError):
            swing(time, out)

    def test_reference_same_as_own(self):
        time, value = sine(amplitude=0.3)
        self.assertAlmostEqual(swing(time, value, reference=value), swing(time, value), places=12)


class Settling(unittest.TestCase):
    def test_known_t90(self):
        # 90% of the envelope after ln(10) time constants
        time, value = growing(tau=8e-9)
        expected = 8e-9 * np.log((0.35 - 1e-3) / (0.1 * 0.35))
        self.assertAlmostEqual(settling_time(time, value, 1e-9), expected, delta=0.5e-9)

    def test_slower_growth(self):
        time, value = growing(tau=16e-9, stop=400e-9)
        expected = 16e-9 * np.log((0.35 - 1e-3) / (0.1 * 0.35))
        self.assertAlmostEqual(settling_time(time, value, 1e-9), expected, delta=0.5e-9)

    def test_edge_moves_result(self):
        time, value = growing(edge=10e-9)
        early = settling_time(time, value, 1e-9)
        late = settling_time(time, value, 10e-9)
        self.assertAlmostEqual(early - late, 9e-9, delta=1e-12)

    def test_not_settled(self):
        time, value = growing(tau=60e-9, stop=100e-9)
        with self.assertRaises(MeasurementError):
            settling_time(time, value, 1e-9)


if __name__ == "__main__":
    unittest.main()


class Sidebands(unittest.TestCase):
    @staticmethod
    def modulated(beta, am=0.0, fc=2.4381e9, fm=10e6, stop=1.05e-6, step=3e-12):
        time = np.arange(0.0, stop, step)
        phase = 2 * np.pi * fc * time + beta * np.sin(2 * np.pi * fm * time)
        return time, 1.5 * np.sin(phase) * (1 + am * np.cos(2 * np.pi * fm * time))

    def test_known_phase_modulation(self):
        # beta = 0.02 rad puts each first sideband at 20 log10(0.01) = -40 dBc
        time, value = self.modulated(0.02)
        carrier, lower, upper = sideband_levels(time, value, 10e6, 40e-9)
        self.assertAlmostEqual(carrier / 1e6, 2438.0, delta=1.0)
        self.assertAlmostEqual(lower, -40.0, delta=0.05)
        self.assertAlmostEqual(upper, -40.0, delta=0.05)

    def test_double_deviation_is_six_db_up(self):
        time, value = self.modulated(0.04)
        _, lower, upper = sideband_levels(time, value, 10e6, 40e-9)
        self.assertAlmostEqual(lower, -33.98, delta=0.05)
        self.assertAlmostEqual(upper, -33.98, delta=0.05)

    def test_amplitude_modulation_drops_out(self):
        time, value = self.modulated(0.02, am=0.1)
        _, lower, upper = sideband_levels(time, value, 10e6, 40e-9)
        self.assertAlmostEqual(lower, -40.0, delta=0.05)
        self.assertAlmostEqual(upper, -40.0, delta=0.05)

    def test_pure_carrier_floor(self):
        time, value = self.modulated(0.0)
        _, lower, upper = sideband_levels(time, value, 10e6, 40e-9)
        self.assertLess(max(lower, upper), -90.0)

    def test_too_short_or_garbled(self):
        time, value = self.modulated(0.02, stop=0.3e-6)
        with self.assertRaises(MeasurementError):
            sideband_levels(time, value, 10e6, 40e-9)
        time, value = self.modulated(0.02)
        value[1000] = np.nan
        with self.assertRaises(MeasurementError):
            sideband_levels(time, value, 10e6, 40e-9)
        with self.assertRaises(MeasurementError):
            sideband_levels(time, np.zeros_like(time), 10e6, 40e-9)
