#!/usr/bin/env python3
# Unit tests of the clock bench's window judgement, midpoint and code table (make clock-test).

import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import clock  # noqa: E402


def trial_lines(chop, decisions):
    return [f"trial chop {chop} code {code} dec {dec}" for code, dec in decisions]


class Bracketing(unittest.TestCase):
    # window from 20: trials 24, 22, 23 in chop 0 and 24, 26, 25 in chop 1
    INSIDE = trial_lines(0, [(24, 1), (22, 0), (23, 1)]) + trial_lines(1, [(24, 0), (26, 1), (25, 0)])

    def judge(self, lines, flips):
        return clock.unbracketed(clock.parse_trials(lines), flips)

    def test_inside(self):
        self.assertEqual(self.judge(self.INSIDE, [22, 25]), 0)

    def test_wrong_flip_either_chop(self):
        self.assertEqual(self.judge(self.INSIDE, [23, 25]), 1)
        self.assertEqual(self.judge(self.INSIDE, [22, 24]), 1)

    def test_top_of_window_unresolved(self):
        lines = trial_lines(0, [(24, 0), (26, 0), (27, 0)]) + trial_lines(1, [(24, 0), (26, 1), (25, 0)])
        self.assertEqual(self.judge(lines, [27, 25]), 1)

    def test_bottom_of_window_unresolved(self):
        lines = trial_lines(0, [(24, 1), (22, 0), (23, 1)]) + trial_lines(1, [(24, 1), (22, 1), (21, 1)])
        self.assertEqual(self.judge(lines, [22, 20]), 1)

    def test_followed_past_both_ends(self):
        lines = (trial_lines(0, [(24, 0), (26, 0), (27, 0), (28, 0), (29, 1)]) +
                 trial_lines(1, [(24, 1), (22, 1), (21, 1), (20, 1), (19, 0)]))
        self.assertEqual(self.judge(lines, [28, 19]), 0)
        self.assertEqual(self.judge(lines[:4] + lines[5:], [28, 19]), 1)

    def test_both_unresolved(self):
        lines = trial_lines(0, [(24, 0), (26, 0), (27, 0)]) + trial_lines(1, [(24, 1), (22, 1), (21, 1)])
        self.assertEqual(self.judge(lines, [27, 20]), 2)

    def test_last_decision_counts(self):
        lines = self.INSIDE + trial_lines(0, [(23, 0)])
        self.assertEqual(self.judge(lines, [22, 25]), 1)

    def test_garbled_line(self):
        for line in ("trial chop 0 code 24", "trial chop 0 code x dec 1", "trial chip 0 code 24 dec 1"):
            with self.assertRaises(clock.BenchError):
                clock.parse_trials([line])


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
