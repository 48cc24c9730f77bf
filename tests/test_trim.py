import unittest

from tacit_tank.trim import TrimError, simulated, stepped_trim, trim, trimmed_code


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


def banks():
    # straight steps, steps that shrink with code as a tank's do, and banks off either end
    for f0 in (2400.0, 2440.5, 2511.0, 2577.0, 2580.0, 2619.9, 2800.0):
        yield lambda code, f0=f0: f0 - 9.0 * code
        yield lambda code, f0=f0: f0 / (1 + 0.0064 * code) ** 0.5


class SteppedSearch(unittest.TestCase):
    def test_same_code_as_trim_from_every_start(self):
        for bank in banks():
            expected = trim(bank)
            for start in range(32):
                result = trimmed_code(bank, start)
                self.assertEqual(result.code, expected.code)
                self.assertAlmostEqual(result.f_mhz, expected.f_mhz)
                self.assertEqual(result.passed, expected.passed)

    def test_closer_code_both_orders(self):
        table = {code: 2600.0 - 10.0 * code for code in range(32)}
        table[16], table[17] = 2441.0, 2436.0
        self.assertEqual(trimmed_code(table.get, 20).code, 16)
        table[16], table[17] = 2444.0, 2439.0
        self.assertEqual(trimmed_code(table.get, 12).code, 17)

    def test_good_guess_counts_less(self):
        calls = []

        def counted(code):
            calls.append(code)
            return 2580.0 - 9.0 * code

        self.assertEqual(trimmed_code(counted, 15).code, 16)
        # 2445 at 15 and 2436 at 16, then the verify of 16
        self.assertEqual(calls, [15, 16, 16])

    def test_rising_step_fails(self):
        table = {code: 2600.0 - 10.0 * code for code in range(32)}
        table[17] = table[16] + 1.0
        with self.assertRaises(TrimError):
            trimmed_code(table.get, 16)
        with self.assertRaises(TrimError):
            trimmed_code(lambda code: 2300.0 + 9.0 * code, 10)

    def test_bad_readings(self):
        for bad in [None, "2440 MHz", float("nan"), -2440.0]:
            with self.assertRaises(TrimError):
                trimmed_code(lambda code, bad=bad: bad, 16)
        with self.assertRaises(TrimError):
            trimmed_code(lambda code: "" if code == 15 else 2580.0 - 9.0 * code, 16)

    def test_start_out_of_range(self):
        for start in (-1, 32):
            with self.assertRaises(TrimError):
                trimmed_code(bank(), start)


class StepsFromTheLine(unittest.TestCase):
    def tank(self, f16, step):
        # (2440 / f)^2 a straight line in code, through f16 at code 16
        return lambda code: 2440.0 / ((2440.0 / f16) ** 2 + step * (code - 16)) ** 0.5

    def test_same_code_as_trim(self):
        for f16 in (2300.0, 2378.0, 2436.0, 2438.2, 2443.9, 2502.2, 2540.0, 2700.0):
            for step in (0.0035, 0.0049, 0.0064, 0.0090):
                bank = self.tank(f16, step)
                counter = simulated(bank)
                self.assertEqual(stepped_trim(counter).code, trim(bank).code, (f16, step))
                self.assertEqual(stepped_trim(counter).f_mhz, trim(bank).f_mhz)

    def test_straight_banks(self):
        for bank in banks():
            self.assertEqual(stepped_trim(simulated(bank)).code, trim(bank).code)

    def test_counts(self):
        # the fast corner's bank: 2502.2 MHz at code 16 and a step 0.77 of the nominal one
        counter = simulated(self.tank(2502.2, 0.0049))
        result = stepped_trim(counter)
        self.assertEqual(result.code, trim(self.tank(2502.2, 0.0049)).code)
        self.assertLessEqual(len(counter.counts), 4)
        # near target at code 16: two counts
        counter = simulated(self.tank(2438.0, 0.0064))
        self.assertEqual(stepped_trim(counter).code, 16)
        self.assertEqual(sorted(counter.counts), [15, 16])

    def test_rising_bank_fails(self):
        with self.assertRaises(TrimError):
            stepped_trim(simulated(lambda code: 2300.0 + 9.0 * code))

    def test_bad_readings(self):
        for bad in [None, "2440 MHz", float("nan"), 0.0]:
            with self.assertRaises(TrimError):
                stepped_trim(simulated(lambda code, bad=bad: bad))


if __name__ == "__main__":
    unittest.main()
