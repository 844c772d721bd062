#!/usr/bin/env python3
# Unit tests of the clock bench: window judgement and placement, searches, midpoint, split of the error and code table (make clock-test).

import math
import os
import shutil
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


class Searches(unittest.TestCase):
    def test_two_duties(self):
        first = [(0, -1, 0), (0, 31, 1), (1, -1, 0), (1, 31, 1)]
        second = [(0, -1, 1), (0, -33, 0), (1, -1, 1)]
        self.assertEqual(clock.split_searches(first + second), [first, second])

    def test_one_search(self):
        trials = [(0, -1, 0), (0, 31, 1), (1, 31, 1), (1, 15, 0)]
        self.assertEqual(clock.split_searches(trials), [trials])

    def test_confirmed_flip_is_bracketed(self):
        # the bisection left 31 low after the step from -1, and the test again from 32 reads it high
        trials = [(0, -1, 0), (0, 31, 0), (0, 32, 1), (0, 31, 1), (0, 30, 1), (0, 29, 0),
                  (1, -1, 0), (1, 28, 0), (1, 29, 1)]
        self.assertEqual(clock.unbracketed(trials, [29, 28]), 0)
        self.assertEqual(clock.unbracketed(trials, [31, 28]), 1)


class Midpoint(unittest.TestCase):
    def test_half_codes_both_signs(self):
        # flips 24 and 21 lie at 24.5 and 21.5, whose midpoint 23 is a whole code
        self.assertEqual(clock.midpoint_code(24, 21), 23)
        self.assertEqual(clock.midpoint_code(21, 24), 23)
        # flips 24 and 22 put the midpoint at 23.5, which the half leg sets
        self.assertEqual(clock.midpoint_code(24, 22), 23.5)
        self.assertEqual(clock.midpoint_code(-24, -22), -22.5)
        self.assertEqual(clock.midpoint_code(-3, 2), 0)
        self.assertEqual(clock.midpoint_code(7, 7), 7.5)

    def test_code_tags(self):
        self.assertEqual(clock.code_tag(28), "28")
        self.assertEqual(clock.code_tag(28.5), "28p5")
        self.assertEqual(clock.code_tag(-3.5), "m3p5")


PERIOD = 1 / 525e6
EDGE = 20e-12


def square(times, rises, width, high=1.2):
    """A clock of linear 20 ps edges that rises at each time in rises and stays high for width."""
    wave = [0.0] * len(times)
    for rise in rises:
        for index, time in enumerate(times):
            if rise <= time < rise + width + EDGE:
                up = min(1.0, (time - rise) / EDGE)
                down = min(1.0, (rise + width + EDGE - time) / EDGE)
                wave[index] = max(wave[index], high * min(up, down))
    return wave


class Split(unittest.TestCase):
    # Each pair of delays is CK side then DQS side, in seconds, added stage by stage.
    def wave_file(self, skew, div2, ckbuf, tree):
        times = [step * 2e-12 for step in range(11000)]
        cycles = range(12)
        clkp = [0.2e-9 + k * PERIOD for k in cycles]
        clkn = [rise + PERIOD / 2 + skew for rise in clkp]
        ck = [clkp[k] for k in cycles if k % 2 == 0]
        dqs = [clkn[k] for k in cycles if k % 2 == 0]
        columns = {"v(clkp)": square(times, clkp, PERIOD / 2 - EDGE),
                   "v(clkn)": square(times, clkn, PERIOD / 2 - EDGE)}
        names = (("v(ck_int)", "v(dqs_int)"), ("v(ck)", "v(dqs90)"), ("v(xtree_ck.far)", "v(xtree_dqs.far)"))
        for (ck_name, dqs_name), (ck_delay, dqs_delay) in zip(names, (div2, ckbuf, tree)):
            ck = [rise + ck_delay for rise in ck]
            dqs = [rise + dqs_delay for rise in dqs]
            columns[ck_name] = square(times, ck, PERIOD - EDGE)
            columns[dqs_name] = square(times, dqs, PERIOD - EDGE)
        folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, folder)
        with open(os.path.join(folder, "wave"), "w") as handle:
            handle.write("time " + " ".join(columns) + "\n")
            for index, time in enumerate(times):
                handle.write(f"{time:.6e} " + " ".join(f"{columns[name][index]:.6f}" for name in columns) + "\n")
        return {"dir": folder, "vdd": 1.2}

    def check(self, skew, div2, ckbuf, tree, pair_mv):
        if not os.access(clock.MEAS, os.X_OK):
            self.skipTest("strobe-meas is not built (make meas)")
        env = self.wave_file(skew, div2, ckbuf, tree)
        figures = clock.split_figures(env, "wave", pair_mv)
        scale = 180 / PERIOD  # degrees of CK a second of delay
        detector = 90 * pair_mv / 1200
        self.assertAlmostEqual(figures["quad_detector_deg"], detector, places=6)
        self.assertAlmostEqual(figures["quad_skew_deg"], scale * skew - detector, delta=0.01)
        self.assertAlmostEqual(figures["quad_div2_deg"], scale * (div2[1] - div2[0]), delta=0.01)
        self.assertAlmostEqual(figures["quad_ckbuf_deg"], scale * (ckbuf[1] - ckbuf[0]), delta=0.01)
        self.assertAlmostEqual(figures["quad_tree_deg"], scale * (tree[1] - tree[0]), delta=0.01)

    def test_known_delays(self):
        self.check(10e-12, (60e-12, 55e-12), (200e-12, 203e-12), (340e-12, 333e-12), 12)

    def test_signs_swapped(self):
        self.check(-10e-12, (55e-12, 60e-12), (203e-12, 200e-12), (333e-12, 340e-12), -12)

    def test_missing_column(self):
        if not os.access(clock.MEAS, os.X_OK):
            self.skipTest("strobe-meas is not built (make meas)")
        env = self.wave_file(0, (60e-12, 60e-12), (200e-12, 200e-12), (340e-12, 340e-12))
        path = os.path.join(env["dir"], "wave")
        with open(path) as handle:
            text = handle.read().replace("v(dqs_int)", "v(dqs_other)")
        with open(path, "w") as handle:
            handle.write(text)
        with self.assertRaises(clock.BenchError):
            clock.split_figures(env, "wave", 0)

    def test_no_file(self):
        with self.assertRaises(clock.BenchError):
            clock.split_figures({"dir": tempfile.gettempdir(), "vdd": 1.2}, "no_such_clock_wave", 0)


class CodeTable(unittest.TestCase):
    HEADER = "# comment\ncorner,duty_pct,midpoint,slope_mv,pair_mv_trim0\n"

    def table(self, body):
        handle = tempfile.NamedTemporaryFile("w", suffix=".csv", delete=False)
        handle.write(self.HEADER + body)
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        clock.CODES = handle.name

    def test_row(self):
        self.table("tt,44,24.5,5.1,-150.2\nff,44,20.0,4.1,-98.5\ntt,56,-23.5,5.0,149.0\n")
        self.assertEqual(clock.nominal_code("tt", 44), {"midpoint": 24.5, "slope": 5.1, "pair_mv": -150.2})
        self.assertEqual(clock.nominal_code("ff", 44), {"midpoint": 20.0, "slope": 4.1, "pair_mv": -98.5})

    def test_missing_row(self):
        self.table("tt,44,24.5,5.1,-150.2\n")
        with self.assertRaises(clock.BenchError):
            clock.nominal_code("ss", 44)

    def test_repeated_row(self):
        self.table("tt,44,24.5,5.1,-150.2\ntt,44,25.5,5.1,-150.2\n")
        with self.assertRaises(clock.BenchError):
            clock.nominal_code("tt", 44)

    def test_garbled_value(self):
        self.table("tt,44,24.x,5.1,-150.2\n")
        with self.assertRaises(clock.BenchError):
            clock.nominal_code("tt", 44)

    def test_missing_pair_mean(self):
        self.table("tt,44,24.5,5.1\n")
        with self.assertRaises(clock.BenchError):
            clock.nominal_code("tt", 44)

    def test_slope_not_positive(self):
        self.table("tt,44,24.5,-5.1,-150.2\n")
        with self.assertRaises(clock.BenchError):
            clock.nominal_code("tt", 44)

    def test_no_file(self):
        clock.CODES = os.path.join(tempfile.gettempdir(), "no_such_clock_codes.csv")
        with self.assertRaises(clock.BenchError):
            clock.nominal_code("tt", 44)


class Balance(unittest.TestCase):
    def settle(self, crossing, slope, start, nominal_slope=6.0):
        """Runs balance_next against pair means on a line through crossing, as the bench does."""
        pairs = {}
        code = start
        while code is not None:
            self.assertLess(len(pairs), clock.BALANCE_RUNS)
            pairs[code] = slope * (code - crossing)
            code = clock.balance_next(pairs, nominal_slope)
        return clock.balance_trim(pairs), len(pairs)

    def test_crossing_from_either_side(self):
        for crossing in (27.3, 27.9, -12.6, 35.01):
            for start in (28, 20, 40, -5):
                trim, _ = self.settle(crossing, 6.0, start)
                self.assertEqual(trim, math.ceil(crossing) - 0.5)

    def test_slope_unlike_the_nominal(self):
        for slope in (3.0, 12.0):
            trim, runs = self.settle(35.4, slope, 28)
            self.assertEqual(trim, 35.5)
            self.assertLessEqual(runs, 4)

    def test_zero_reads_high(self):
        self.assertEqual(self.settle(30.0, 6.0, 28)[0], 29.5)

    def test_bracketed(self):
        self.assertIsNone(clock.balance_next({28: -1.0, 29: 2.0}, 6.0))
        self.assertEqual(clock.balance_trim({28: -1.0, 29: 2.0}), 28.5)
        self.assertEqual(clock.balance_trim({-3: -0.5, -2: 0.0}), -2.5)

    def test_next_stays_inside_the_bracket(self):
        self.assertEqual(clock.balance_next({20: -30.0, 30: 30.0}, 6.0), 25)
        self.assertEqual(clock.balance_next({20: -1.0, 30: 59.0}, 6.0), 21)
        self.assertEqual(clock.balance_next({20: -59.0, 30: 1.0}, 6.0), 29)

    def test_no_crossing_in_range(self):
        with self.assertRaises(clock.BenchError):
            clock.balance_next({60: -30.0}, 6.0)
        with self.assertRaises(clock.BenchError):
            clock.balance_next({-60: 30.0}, 6.0)

    def test_no_high_above_the_low(self):
        with self.assertRaises(clock.BenchError):
            clock.balance_trim({28: -1.0, 30: 2.0})
        with self.assertRaises(clock.BenchError):
            clock.balance_trim({28: 1.0, 29: 2.0})


class WindowPlacement(unittest.TestCase):
    # 4 mV a code, so 8 mV of pair mean moves the window by 2 codes and 8 mV of offset by 1
    NOMINAL = {"midpoint": 26.5, "slope": 4.0, "pair_mv": -150.0}

    def start(self, offset_mv, pair_mv, midpoint=26.5):
        return clock.window_start(dict(self.NOMINAL, midpoint=midpoint), offset_mv, pair_mv)

    def centred(self, centre):
        return math.floor(centre - (1 << clock.WINDOW_BITS) / 2 + 0.5)

    def test_nominal_sample(self):
        self.assertEqual(self.start(0, -150.0), self.centred(26.5))

    def test_pair_means_both_signs(self):
        self.assertEqual(self.start(0, -142.0), self.centred(26.5) - 2)
        self.assertEqual(self.start(0, -158.0), self.centred(26.5) + 2)

    def test_offset_both_signs(self):
        self.assertEqual(self.start(8, -150.0), self.centred(26.5) + 1)
        self.assertEqual(self.start(-8, -150.0), self.centred(26.5) - 1)

    def test_offset_against_pair(self):
        self.assertEqual(self.start(16, -142.0), self.centred(26.5))
        self.assertEqual(self.start(-16, -158.0), self.centred(26.5))

    def test_negative_midpoint(self):
        self.assertEqual(self.start(-8, -146.0, midpoint=-20.5), self.centred(-22.5))

    def test_clamped_to_the_code_range(self):
        self.assertEqual(self.start(0, -150.0, midpoint=70), 64 - (1 << clock.WINDOW_BITS))
        self.assertEqual(self.start(0, -150.0, midpoint=-70), -65)


if __name__ == "__main__":
    unittest.main()
