import unittest

from tacit_tank.trim import TrimError, simulated, trim


def bank(f0=2580.0, step=9.0):
    return lambda code: f0 - step * code


class KnownAnswer(unittest.TestCase):
    def test_best_code(self):
        # 2580 - 9 code: code 15 gives 2445, code 16 gives 2436, so 16 is closer
        result = trim(bank())
        self.assertEqual(result.code, 16)
        self.assertAlmostEqual(result.error_mhz, 4.0)
        self.assertTrue(result.passed)

    def test_off_by_one(self):
        # 2442 at code 15 and 2433 at code 16: the lower neighbour wins
        result = trim(bank(2577.0))
        self.assertEqual(result.code, 15)
        self.assertAlmostEqual(result.f_mhz, 2442.0)

    def test_every_best_code(self):
        for best in range(32):
            f0 = 2440.0 + 9.0 * best + 1.0
            self.assertEqual(trim(bank(f0)).code, best)

    def test_halved_step(self):
        # a factor of two in step moves the answer from 8 to 16
        self.assertEqual(trim(bank(2512.0, 9.0)).code, 8)
        self.assertEqual(trim(bank(2512.0, 4.5)).code, 16)

    def test_reading_count(self):
        calls = []

        def counted(code):
            calls.append(code)
            return 2580.0 - 9.0 * code

        trim(counted)
        self.assertLessEqual(len(calls), 8)

    def test_out_of_range(self):
        low = trim(bank(2400.0))
        self.assertEqual(low.code, 0)
        self.assertFalse(low.passed)
        high = trim(bank(2800.0))
        self.assertEqual(high.code, 31)
        self.assertFalse(high.passed)


class CloserCode(unittest.TestCase):
    def test_unequal_both_orders(self):
        table = {code: 2600.0 - 10.0 * code for code in range(32)}
        table[16], table[17] = 2441.0, 2436.0
        self.assertEqual(trim(table.get).code, 16)
        table[16], table[17] = 2444.0, 2439.0
        self.assertEqual(trim(table.get).code, 17)

    def test_swapped_direction(self):
        # a bank that raises f with code must not trim silently
        with self.assertRaises(TrimError):
            trim(lambda code: 2300.0 + 9.0 * code)


class BadReadings(unittest.TestCase):
    def test_missing(self):
        with self.assertRaises(TrimError):
            trim(lambda code: None)

    def test_garbled(self):
        for bad in ["2440 MHz", float("nan"), float("inf"), -2440.0, 0.0]:
            with self.assertRaises(TrimError):
                trim(lambda code, bad=bad: bad)

    def test_one_bad_code(self):
        def reading(code):
            return "" if code == 16 else 2580.0 - 9.0 * code

        with self.assertRaises(TrimError):
            trim(reading)

    def test_unstable_verify(self):
        readings = {}

        def drifting(code):
            readings[code] = readings.get(code, 0) + 1
            return 2580.0 - 9.0 * code + 3.0 * (readings[code] - 1)

        with self.assertRaises(TrimError):
            trim(drifting)


class SimulatedCounter(unittest.TestCase):
    def test_each_code_run_once(self):
        calls = []

        def run(code):
            calls.append(code)
            return 2580.0 - 9.0 * code

        counter = simulated(run)
        result = trim(counter)
        self.assertEqual(result.code, 16)
        self.assertEqual(len(calls), len(set(calls)))
        self.assertEqual(sorted(counter.counts), sorted(calls))
        self.assertIn(16, calls)

    def test_bad_run_still_fails(self):
        with self.assertRaises(TrimError):
            trim(simulated(lambda code: float("nan")))


if __name__ == "__main__":
    unittest.main()
