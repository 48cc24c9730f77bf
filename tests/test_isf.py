import math
import unittest

import numpy as np

from tacit_tank.isf import (ISF_K, effective_rms, gamma, gamma_dc, gamma_rms, kick_train, node_step, phase_shift,
                            reference_cycle, resample, white_phase_noise, zero_crossings)
from tacit_tank.measure import MeasurementError
from tacit_tank.model import ModelError, kt, leeson

F0 = 2.44e9
STEP = 2e-12
STOP = 30e-9


def wave(phase_step=0.0, at=10e-9, amplitude=1.5, distortion=0.1, step=STEP, stop=STOP):
    """A distorted sine that gains phase_step (rad) at time at."""
    time = np.arange(0.0, stop, step)
    phase = 2 * math.pi * F0 * time + np.where(time >= at, phase_step, 0.0)
    return time, amplitude * (np.sin(phase) + distortion * np.sin(2 * phase + 0.4))


def lc_kick(charge, phase, capacitance=1e-12, peak=0.8, stop=STOP, step=STEP):
    """A lone LC tank, v = peak sin(w t), given charge at a phase of its cycle near 10 ns: exact response."""
    w = 2 * math.pi * F0
    at = round(10e-9 * F0) / F0 + phase / w
    time = np.arange(0.0, stop, step)
    before = peak * np.sin(w * time)
    # the step adds charge / C to v at the kick; v and dv/dt / w set the new amplitude and phase
    v = peak * math.sin(w * at) + charge / capacitance
    slope = peak * math.cos(w * at)
    after = math.hypot(v, slope) * np.sin(w * (time - at) + math.atan2(v, slope))
    return time, before, np.where(time >= at, after, before)


class Crossings(unittest.TestCase):
    def test_sine_crossings(self):
        time, value = wave(distortion=0.0)
        crossings, senses = zero_crossings(time, value, 5e-9, 6e-9)
        expected = np.arange(math.ceil(5e-9 * 2 * F0), math.floor(6e-9 * 2 * F0) + 1) / (2 * F0)
        self.assertEqual(len(crossings), len(expected))
        np.testing.assert_allclose(crossings, expected, atol=1e-17)
        self.assertTrue(np.all(senses[1:] == -senses[:-1]))

    def test_garbled(self):
        time, value = wave()
        with self.assertRaises(MeasurementError):
            zero_crossings(time, value[:-1], 5e-9, 6e-9)
        value = value.copy()
        value[2600] = np.nan
        with self.assertRaises(MeasurementError):
            zero_crossings(time, value, 5e-9, 6e-9)
        with self.assertRaises(MeasurementError):
            zero_crossings(time, wave()[1], 6e-9, 5e-9)
        with self.assertRaises(MeasurementError):
            zero_crossings(time, wave()[1], 5e-9, 40e-9)


class Shift(unittest.TestCase):
    def test_known_phase_step(self):
        # a step of +2 mrad brings the crossings earlier by 2 mrad / w
        reference = wave()
        for step in (2e-3, -2e-3, 0.05):
            with self.subTest(step=step):
                delay, drift = phase_shift(reference, wave(step), F0, 15e-9, 29e-9)
                self.assertAlmostEqual(delay / (-step / (2 * math.pi * F0)), 1.0, delta=1e-3)
                self.assertLess(abs(drift), 1e-3 * abs(delay))

    def test_shifted_grid(self):
        # the kicked run's samples need not fall where the reference's do
        reference = wave()
        time, value = wave(1e-3, step=1.7e-12)
        delay, _ = phase_shift(reference, (time, value), F0, 15e-9, 29e-9)
        self.assertAlmostEqual(delay * 2 * math.pi * F0 / -1e-3, 1.0, delta=0.01)

    def test_no_kick_no_shift(self):
        delay, drift = phase_shift(wave(), wave(), F0, 15e-9, 29e-9)
        self.assertEqual(delay, 0.0)
        self.assertEqual(drift, 0.0)

    def test_drift_is_reported(self):
        time, value = wave()
        chirp = np.sin(2 * math.pi * F0 * time * (1 + 1e-5))
        _, drift = phase_shift((time, np.sin(2 * math.pi * F0 * time)), (time, chirp), F0, 15e-9, 29e-9)
        self.assertGreater(abs(drift), 1e-15)

    def test_garbled(self):
        reference = wave()
        time, value = wave(1e-3)
        with self.assertRaises(MeasurementError):
            phase_shift(reference, (time, np.zeros_like(value)), F0, 15e-9, 29e-9)
        with self.assertRaises(MeasurementError):
            phase_shift(reference, (time[:-1], value), F0, 15e-9, 29e-9)
        with self.assertRaises(MeasurementError):
            phase_shift(reference, wave(math.pi), F0, 15e-9, 29e-9)
        with self.assertRaises(MeasurementError):
            phase_shift(reference, (time, value), 0.0, 15e-9, 29e-9)
        with self.assertRaises(MeasurementError):
            phase_shift(reference, (time, value), F0, 29e-9, 29.1e-9)


class Gamma(unittest.TestCase):
    def test_lone_tank(self):
        # a lone LC tank: Gamma = cos of the phase after the rising zero crossing, exactly
        capacitance, peak, charge = 1e-12, 0.8, 2e-15
        phases = 2 * math.pi * np.arange(16) / 16
        values = []
        for phase in phases:
            time, before, after = lc_kick(charge, phase)
            delay, _ = phase_shift((time, before), (time, after), F0, 15e-9, 29e-9)
            values.append(gamma(delay, F0, capacitance * peak, charge))
        np.testing.assert_allclose(values, np.cos(phases), atol=0.01)
        self.assertAlmostEqual(gamma_rms(phases, values), math.sqrt(0.5), delta=0.005)
        self.assertAlmostEqual(gamma_dc(phases, values), 0.0, delta=0.005)

    def test_sign_and_scale(self):
        # 1 fs early after 1 fC into 1 pC of swing
        self.assertAlmostEqual(gamma(-1e-15, F0, 1e-12, 1e-15), 2 * math.pi * F0 * 1e-15 * 1000, places=9)
        self.assertLess(gamma(1e-15, F0, 1e-12, 1e-15), 0)
        self.assertLess(gamma(-1e-15, F0, 1e-12, -1e-15), 0)

    def test_missing_input(self):
        for arguments in ((1e-15, F0, 1e-12, 0.0), (1e-15, 0.0, 1e-12, 1e-15), (1e-15, F0, 0.0, 1e-15),
                          (float("nan"), F0, 1e-12, 1e-15), (None, F0, 1e-12, 1e-15)):
            with self.subTest(arguments=arguments), self.assertRaises((MeasurementError, TypeError)):
                gamma(*arguments)


class Moments(unittest.TestCase):
    phases = 2 * math.pi * np.arange(16) / 16

    def test_known_moments(self):
        values = 0.3 + 0.5 * np.sin(self.phases + 0.2)
        self.assertAlmostEqual(gamma_dc(self.phases, values), 0.3, places=12)
        self.assertAlmostEqual(gamma_rms(self.phases, values), math.sqrt(0.09 + 0.125), places=12)

    def test_modulated(self):
        values = np.cos(self.phases)
        self.assertAlmostEqual(effective_rms(self.phases, values, np.ones(16)), math.sqrt(0.5), places=12)
        # noise in the first half cycle only: half of cos^2 is left, so rms^2 = 1/4
        gate = (np.arange(16) < 8).astype(float)
        self.assertAlmostEqual(effective_rms(self.phases, values, gate), 0.5, places=12)

    def test_resample(self):
        values = 0.2 + np.cos(self.phases) - 0.3 * np.sin(3 * self.phases)
        fine = 2 * math.pi * np.arange(64) / 64
        np.testing.assert_allclose(resample(self.phases, values, 64), 0.2 + np.cos(fine) - 0.3 * np.sin(3 * fine),
                                   atol=1e-12)

    def test_garbled(self):
        values = np.cos(self.phases)
        with self.assertRaises(MeasurementError):
            gamma_rms(self.phases[:-1], values)
        with self.assertRaises(MeasurementError):
            gamma_rms(np.delete(self.phases, 3), np.delete(values, 3))
        with self.assertRaises(MeasurementError):
            gamma_dc(self.phases, np.where(self.phases > 3, np.nan, values))
        with self.assertRaises(MeasurementError):
            gamma_rms([], [])
        with self.assertRaises(MeasurementError):
            effective_rms(self.phases, values, -np.ones(16))


class Noise(unittest.TestCase):
    def test_lone_tank_is_leeson(self):
        # a lone LC tank, loss its only noise: Gamma a sine (rms^2 = 1/2) gives Leeson's white term at F = 1
        temp, resistance, capacitance, peak, offset = 25.0, 300.0, 1.4e-12, 0.8, 1e6
        f0 = 1 / (2 * math.pi * math.sqrt(3e-9 * capacitance))
        quality = 2 * math.pi * f0 * resistance * capacitance
        power = peak ** 2 / (2 * resistance)
        isf = white_phase_noise(math.sqrt(0.5), 4 * kt(temp) / resistance, capacitance * peak, offset)
        white = leeson(1.0, temp, power, f0, quality, offset) - 2 * kt(temp) / power
        self.assertAlmostEqual(isf / white, 1.0, places=9)
        self.assertEqual(ISF_K, 2.0)

    def test_scaling(self):
        base = white_phase_noise(0.5, 1e-22, 1e-12, 1e6)
        self.assertAlmostEqual(white_phase_noise(1.0, 1e-22, 1e-12, 1e6) / base, 4.0)
        self.assertAlmostEqual(white_phase_noise(0.5, 1e-22, 1e-12, 2e6) / base, 0.25)

    def test_bad_input(self):
        for arguments in ((0.5, 1e-22, 0.0, 1e6), (0.5, 1e-22, 1e-12, 0.0), (0.5, -1e-22, 1e-12, 1e6),
                          (float("nan"), 1e-22, 1e-12, 1e6)):
            with self.subTest(arguments=arguments), self.assertRaises(ModelError):
                white_phase_noise(*arguments)


class Steps(unittest.TestCase):
    def test_node_step(self):
        time = np.arange(0.0, 1e-9, 2e-12)
        self.assertAlmostEqual(node_step((time, time * 0), (time, np.where(time > 0.5e-9, 2e-3, 0)), 0.6e-9), 2e-3)
        with self.assertRaises(MeasurementError):
            node_step((time, time * 0), (time, time * 0), 2e-9)

    def test_train(self):
        line = kick_train("x1.tp", [1e-9, 2e-9], [3e-15, 0.0])
        self.assertTrue(line.startswith("IISFx1tp 0 x1.tp pwl("))
        # 3 fC over 2 ps flat plus two 1 ps edges is 1 mA, centred on 1 ns
        self.assertIn("998.0000p 0 999.0000p 0.001 1001.0000p 0.001 1002.0000p 0 ", line)
        with self.assertRaises(ValueError):
            kick_train("x1.tp", [1e-9], [1e-15, 2e-15])


class Settled(unittest.TestCase):
    def test_reference_cycle(self):
        time, value = wave(distortion=0.0)
        cycle = reference_cycle(time, value, 16e-9)
        self.assertAlmostEqual(cycle.period * F0, 1.0, delta=1e-5)
        self.assertAlmostEqual(math.sin(2 * math.pi * F0 * cycle.start), 0.0, delta=1e-3)
        self.assertGreaterEqual(cycle.start, 16e-9)
        self.assertLess(cycle.start, 16e-9 + 1 / F0)

    def test_growing_swing_fails(self):
        time, value = wave(distortion=0.0)
        with self.assertRaises(MeasurementError):
            reference_cycle(time, value * (1 + time / 30e-9), 16e-9)


if __name__ == "__main__":
    unittest.main()
