"""Tests of the benches' shared entry point."""

import contextlib
import io
import unittest

from tacit_tank.bench import EXPECTED, run


def failing(error):
    def main():
        raise error
    return main


class RunTest(unittest.TestCase):
    def test_known_failure_exits_one(self):
        for kind in EXPECTED:
            stderr = io.StringIO()
            with self.subTest(kind=kind.__name__), contextlib.redirect_stderr(stderr):
                with self.assertRaises(SystemExit) as raised:
                    run("probe", failing(kind("no data written")))
                self.assertEqual(raised.exception.code, 1)
                self.assertEqual(stderr.getvalue(), "probe: no data written\n")

    def test_unknown_failure_is_not_swallowed(self):
        with self.assertRaises(ZeroDivisionError):
            run("probe", failing(ZeroDivisionError("slip")))

    def test_clean_run_returns(self):
        printed = []
        run("probe", lambda: printed.append("figure"))
        self.assertEqual(printed, ["figure"])


if __name__ == "__main__":
    unittest.main()
