import math
import unittest

from tacit_tank.measure import MeasurementError
from tacit_tank.tuning import tuning_figures


def line(f06=2440.0, slope=130.0):
    return {vtune: f06 + slope * (vtune - 0.6) for vtune in (0.2, 0.4, 0.6, 0.8, 1.0)}


class KnownAnswer(unittest.TestCase):
    def test_straight_line(self):
        figures = tuning_figures(line(), 0.6)
        self.assertAlmostEqual(figures["reach_up_mhz"], 52.0)
        self.assertAlmostEqual(figures["reach_down_mhz"], 52.0)
        self.assertAlmostEqual(figures["kvco_peak_mhz_per_v"], 130.0)

    def test_doubled_slope(self):
        self.assertAlmostEqual(tuning_figures(line(slope=260.0), 0.6)["kvco_peak_mhz_per_v"], 260.0)

    def test_uneven_reach(self):
        # 20 MHz more above 0.6 V than below it
        points = line()
        points[1.0] += 20.0
        figures = tuning_figures(points, 0.6)
        self.assertAlmostEqual(figures["reach_up_mhz"], 72.0)
        self.assertAlmostEqual(figures["reach_down_mhz"], 52.0)
        self.assertAlmostEqual(figures["kvco_peak_mhz_per_v"], 230.0)

    def test_steep_step_in_both_orders(self):
        # the steepest step is found whether it lies below or above the trim point
        for steep in ((0.2, 0.4), (0.8, 1.0)):
            points = line()
            low, high = steep
            shift = 30.0 if low > 0.6 else -30.0
            points[high if low > 0.6 else low] += shift
            self.assertAlmostEqual(tuning_figures(points, 0.6)["kvco_peak_mhz_per_v"], 280.0)

    def test_falling_tuning(self):
        # a port that lowers f gives negative reach and the same peak slope
        figures = tuning_figures(line(slope=-130.0), 0.6)
        self.assertAlmostEqual(figures["reach_up_mhz"], -52.0)
        self.assertAlmostEqual(figures["kvco_peak_mhz_per_v"], 130.0)


class BadInput(unittest.TestCase):
    def test_missing_trim_point(self):
        points = line()
        del points[0.6]
        with self.assertRaises(MeasurementError):
            tuning_figures(points, 0.6)

    def test_trim_point_at_an_end(self):
        with self.assertRaises(MeasurementError):
            tuning_figures(line(), 1.0)

    def test_garbled_frequency(self):
        for bad in (math.nan, -1.0, "2440", None):
            points = line()
            points[0.8] = bad
            with self.assertRaises(MeasurementError):
                tuning_figures(points, 0.6)


if __name__ == "__main__":
    unittest.main()
