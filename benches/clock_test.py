#!/usr/bin/env python3
# Unit tests of the clock bench's window judgement, midpoint and code table (make clock-test).

import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import clock  # noqa: E402


class WindowEdges(unittest.TestCase):
    def test_inside(self):
        # window of 8 from start 20: codes 20 to 27, flips 21 to 26 are inside
        self.assertEqual(clock.window_edges([20, 20], [21, 26], 8), 0)
        self.assertEqual(clock.window_edges([-65, 10], [-64, 13], 8), 0)

    def test_low_end_either_chop(self):
        self.assertEqual(clock.window_edges([20, 12], [20, 14], 8), 1)
        self.assertEqual(clock.window_edges([20, 12], [23, 12], 8), 1)

    def test_high_end_either_chop(self):
        self.assertEqual(clock.window_edges([20, 12], [27, 14], 8), 1)
        self.assertEqual(clock.window_edges([20, 12], [23, 19], 8), 1)

    def test_both(self):
        self.assertEqual(clock.window_edges([20, 12], [20, 19], 8), 2)
        self.assertEqual(clock.window_edges([-65, -65], [62, -65], 128), 2)


class Midpoint(unittest.TestCase):
    def test_rounding_both_signs(self):
        # flips 24 and 21 lie at 24.5 and 21.5, whose midpoint 23 is a code
        self.assertEqual(clock.midpoint_code(24, 21), 23)
        self.assertEqual(clock.midpoint_code(21, 24), 23)
        # flips 24 and 22 put the midpoint at 23.5, which rounds up as the logic does
        self.assertEqual(clock.midpoint_code(24, 22), 24)
        self.assertEqual(clock.midpoint_code(-24, -22), -22)
        self.assertEqual(clock.midpoint_code(-3, 2), 0)


class CodeTable(unittest.TestCase):
    HEADER = "# comment\ncorner,duty_pct,midpoint,slope_mv\n"

    def table(self, body):
        handle = tempfile.NamedTemporaryFile("w", suffix=".csv", delete=False)
        handle.write(self.HEADER + body)
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        clock.CODES = handle.name

    def test_row(self):
        self.table("tt,44,24.5,5.1\nff,44,20.0,4.1\ntt,56,-23.5,5.0\n")
        self.assertEqual(clock.nominal_code("tt", 44), (24.5, 5.1))
        self.assertEqual(clock.nominal_code("ff", 44), (20.0, 4.1))

    def test_missing_row(self):
        self.table("tt,44,24.5,5.1\n")
        with self.assertRaises(clock.BenchError):
            clock.nominal_code("ss", 44)

    def test_repeated_row(self):
        self.table("tt,44,24.5,5.1\ntt,44,25.5,5.1\n")
        with self.assertRaises(clock.BenchError):
            clock.nominal_code("tt", 44)

    def test_garbled_value(self):
        self.table("tt,44,24.x,5.1\n")
        with self.assertRaises(clock.BenchError):
            clock.nominal_code("tt", 44)

    def test_slope_not_positive(self):
        self.table("tt,44,24.5,-5.1\n")
        with self.assertRaises(clock.BenchError):
            clock.nominal_code("tt", 44)

    def test_no_file(self):
        clock.CODES = os.path.join(tempfile.gettempdir(), "no_such_clock_codes.csv")
        with self.assertRaises(clock.BenchError):
            clock.nominal_code("tt", 44)


if __name__ == "__main__":
    unittest.main()
