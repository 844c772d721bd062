#!/usr/bin/env python3
# Unit tests of the loop bench's measurements and model inputs (python3 benches/loop_test.py).

import contextlib
import io
import math
import os
import sys
import tempfile
import unittest
from unittest import mock

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loop  # noqa: E402
import model  # noqa: E402


def write_ring(path, periods_ps, rise_ps=40.0):
    """Square wave on v(xtop.dco_out) with the given cycle lengths, high for the first half of each."""
    points = [(0.0, 0.0)]
    t = 1000.0
    for period in periods_ps:
        points += [(t, 0.0), (t + rise_ps, 1.2), (t + period / 2, 1.2), (t + period / 2 + rise_ps, 0.0)]
        t += period
    points.append((t, 0.0))
    points.append((t + rise_ps, 1.2))
    with open(path, "w") as handle:
        handle.write("time v(xtop.dco_out)\n")
        for time_ps, value in points:
            handle.write(f"{time_ps * 1e-12:.15e} {value:g}\n")
    return (t + 2 * rise_ps) * 1e-12


class RingPeriod(unittest.TestCase):
    def period(self, periods):
        with tempfile.TemporaryDirectory() as folder:
            wave = os.path.join(folder, "wave.txt")
            stop = write_ring(wave, periods)
            return loop.ring_period_ps(wave, 0.0, stop)

    def test_alternating_cycles_give_their_mean(self):
        # 1910 and 1897 ps in turn, an odd count of cycles either way round
        self.assertAlmostEqual(self.period([1910.0, 1897.0] * 10 + [1910.0]), 1903.5, places=2)
        self.assertAlmostEqual(self.period([1897.0, 1910.0] * 10 + [1897.0]), 1903.5, places=2)

    def test_even_count(self):
        self.assertAlmostEqual(self.period([1910.0, 1897.0] * 6), 1903.5, places=2)

    def test_steady_ring(self):
        self.assertAlmostEqual(self.period([950.0] * 15), 950.0, places=2)

    def test_too_few_edges_fail(self):
        with self.assertRaises(loop.BenchError):
            self.period([1900.0] * 6)


def write_divided(path, periods_ps, ck_from, ck_delay_ps=900.0, rise_ps=40.0):
    """v(xtop.dco_out) with the given cycle lengths and v(ck) rising ck_delay_ps after every second
    ring edge from edge ck_from, both on one time grid."""
    starts = [1000.0]
    for period in periods_ps:
        starts.append(starts[-1] + period)
    ck_rises = [starts[k] + ck_delay_ps for k in range(ck_from, len(starts), 2)]

    def square(t, rises, high_ps):
        level = 0.0
        for edge in rises:
            if edge <= t < edge + high_ps:
                level = min(1.2, 1.2 * (t - edge) / rise_ps)
            elif edge + high_ps <= t < edge + high_ps + rise_ps:
                level = 1.2 * (1 - (t - edge - high_ps) / rise_ps)
        return level

    times = sorted({t for edge in starts + ck_rises for t in (edge, edge + rise_ps, edge + 900.0, edge + 900.0 + rise_ps)})
    with open(path, "w") as handle:
        handle.write("time v(xtop.dco_out) v(ck)\n")
        for t in [0.0] + times + [times[-1] + 2000.0]:
            handle.write(f"{t * 1e-12:.15e} {square(t, starts, 900.0):g} {square(t, ck_rises, 1800.0):g}\n")
    return starts


class DividerFigures(unittest.TestCase):
    def figures(self, periods, ck_from, fb_edge):
        with tempfile.TemporaryDirectory() as folder:
            wave = os.path.join(folder, "wave.txt")
            starts = write_divided(wave, periods, ck_from)
            # fb follows its launching edge by 500 ps
            return loop.divider_figures(wave, 500e-12, (starts[fb_edge] + 500.0) * 1e-12)

    def test_longer_cycle_from_the_ck_edge(self):
        # CK rises from edges 0, 2, 4, ..., which launch the 1910 ps cycles
        alternation, rises = self.figures([1910.0, 1897.0] * 12, 0, 20)
        self.assertAlmostEqual(alternation, 13.0, places=3)
        self.assertTrue(rises)

    def test_shorter_cycle_from_the_ck_edge(self):
        alternation, rises = self.figures([1910.0, 1897.0] * 12, 1, 20)
        self.assertAlmostEqual(alternation, -13.0, places=3)
        self.assertFalse(rises)

    def test_fb_from_the_other_edge(self):
        alternation, rises = self.figures([1897.0, 1910.0] * 12, 0, 21)
        self.assertAlmostEqual(alternation, -13.0, places=3)
        self.assertFalse(rises)

    def test_ck_missing_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            wave = os.path.join(folder, "wave.txt")
            starts = write_divided(wave, [1900.0] * 20, 40)
            with self.assertRaises(loop.BenchError):
                loop.divider_figures(wave, 500e-12, (starts[18] + 500.0) * 1e-12)


class Threshold(unittest.TestCase):
    def test_midway_between_the_decisions(self):
        found, width = loop.threshold([(24.1, True), (4.8, False), (14.8, False), (19.6, True), (17.2, True)])
        self.assertAlmostEqual(found, 16.0, places=6)
        self.assertAlmostEqual(width, 2.4, places=6)

    def test_negative_threshold(self):
        found, _ = loop.threshold([(-4.0, True), (-12.0, False), (-8.5, False), (-6.0, True)])
        self.assertAlmostEqual(found, -7.25, places=6)

    def test_one_decision_only_fails(self):
        with self.assertRaises(loop.BenchError):
            loop.threshold([(10.0, True), (20.0, True)])
        with self.assertRaises(loop.BenchError):
            loop.threshold([(10.0, False), (20.0, False)])

    def test_crossed_decisions_fail(self):
        with self.assertRaises(loop.BenchError):
            loop.threshold([(10.0, True), (15.0, False)])


class ModelCount(unittest.TestCase):
    def rows(self, curve):
        return [(count, 1905.0 + curve(count)) for count in (17, 39, 47, 49)]

    def test_linear_deck(self):
        # 0.4 ps a unit, start 0.8 ps slow at base 33: the target lies 2 units up
        rows = self.rows(lambda g: -0.4 * (g - 33))
        self.assertAlmostEqual(loop.model_count(rows, 33, 1905.8, 1905.0), 35.0, places=6)

    def test_fast_start(self):
        rows = self.rows(lambda g: -0.4 * (g - 33))
        self.assertAlmostEqual(loop.model_count(rows, 33, 1904.6, 1905.0), 32.0, places=6)

    def test_curved_deck(self):
        # quadratic: from 33 to 35 the period falls 0.4 * 2 + 0.01 * 4 = 0.84 ps
        rows = self.rows(lambda g: -0.4 * (g - 33) - 0.01 * (g - 33) ** 2)
        self.assertAlmostEqual(loop.model_count(rows, 33, 1905.84, 1905.0), 35.0, places=6)

    def test_outside_the_rows_fails(self):
        rows = self.rows(lambda g: -0.4 * (g - 33))
        with self.assertRaises(loop.BenchError):
            loop.model_count(rows, 33, 1925.0, 1905.0)


class DeckRows(unittest.TestCase):
    def test_sorted(self):
        runs = [{"count": 47, "period_ps": 1901.3}, {"count": 17, "period_ps": 1913.1},
                {"count": 39, "period_ps": 1903.9}]
        self.assertEqual([c for c, _ in loop.deck_rows(ModelTable().tuning(), 36, runs)], [17, 39, 47])

    def test_rising_period_fails(self):
        runs = [{"count": 47, "period_ps": 1905.3}, {"count": 17, "period_ps": 1913.1},
                {"count": 39, "period_ps": 1903.9}]
        with self.assertRaises(loop.BenchError):
            loop.deck_rows(ModelTable().tuning(), 36, runs)

    def test_two_counts_fail(self):
        runs = [{"count": 47, "period_ps": 1901.3}, {"count": 17, "period_ps": 1913.1}]
        with self.assertRaises(loop.BenchError):
            loop.deck_rows(ModelTable().tuning(), 36, runs)


class ModelTable(unittest.TestCase):
    def tuning(self):
        points = {(13, f, 32): 1900.0 + 7.0 * (f - 36) + 0.05 * (f - 36) ** 2 for f in range(33, 40)}
        points.update({(13, 36, g): 1900.0 - 0.3 * (g - 32) + 0.001 * (g - 32) ** 2 for g in loop.SWEEP_FFINE})
        return loop.Tuning(13, 36, points)

    def test_deck_rows_follow_the_fits(self):
        tuning = self.tuning()
        deck = [(17, 1913.1), (39, 1903.9), (47, 1901.3), (49, 1900.6)]
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "table.csv")
            tuning.model_table(path, 35, deck)
            with open(path) as handle:
                lines = [line.strip().split(",") for line in handle if not line.startswith(("#", "tier"))]
        rows = self.rows_of(lines)
        self.assertAlmostEqual(rows[("fine", 36, 32)], 1900.0, places=3)
        self.assertAlmostEqual(rows[("ffine", 36, 40)], 1900.0 - 0.3 * 8 + 0.001 * 64, places=3)
        written = [(int(line[3]), float(line[4])) for line in lines if line[0] == "deck"]
        self.assertEqual(written, deck)
        self.assertTrue(all(line[2] == "35" for line in lines if line[0] == "deck"))

    def test_deck_shift_stays_out_of_the_fine_tier(self):
        tuning = self.tuning()
        tuning.offset = -2.4
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "table.csv")
            tuning.model_table(path, 36, [(17, 1913.1), (39, 1903.9), (47, 1901.3)])
            with open(path) as handle:
                lines = [line.strip().split(",") for line in handle if not line.startswith(("#", "tier"))]
        rows = self.rows_of(lines)
        self.assertAlmostEqual(rows[("ffine", 36, 32)], rows[("fine", 36, 32)], places=4)
        self.assertAlmostEqual(rows[("fine", 36, 32)], 1900.0, places=3)

    def rows_of(self, lines):
        return {(row[0], int(row[2]), int(row[3])): float(row[4]) for row in lines if row[0] != "deck"}


class KickEnds(unittest.TestCase):
    """Kick-end runs on the synthetic tuning of ModelTable, which runs 0.3 ps faster a fine-fine unit."""

    OPENED = {"fb_ps": 66874.8, "cycles_to_fb": 26, "period_ps": 1900.0 - 0.3 * 3 + 0.001 * 9}

    def setUp(self):
        self.tuning = ModelTable().tuning()
        self.stops = []
        self.saved = loop.open_run

    def tearDown(self):
        loop.open_run = self.saved

    def test_stop_past_the_predicted_fb_edge(self):
        # 16 units below the open run's count 35 the ring runs 4.8 ps slower, 26 cycles to fb
        stop = loop.kick_stop_ps({"n": 21}, self.OPENED, self.tuning, 36, 19)
        period = self.tuning.period(36, 19)
        self.assertAlmostEqual(period - self.OPENED["period_ps"], 0.3 * 16 + 0.001 * (169 - 9), places=6)
        self.assertAlmostEqual(stop, 66874.8 + 26 * (period - self.OPENED["period_ps"]) + period, places=6)
        self.assertLess(stop, loop.open_stop_ps(21) - 3000.0)

    def test_stop_held_to_the_pair_stop(self):
        late = dict(self.OPENED, fb_ps=loop.open_stop_ps(21))
        self.assertEqual(loop.kick_stop_ps({"n": 21}, late, self.tuning, 36, 19), loop.open_stop_ps(21))

    def fake_runs(self, first_finds_fb):
        def run(env, name, tuning, fine, count, stop=None):
            self.stops.append(stop)
            if stop is not None and not first_finds_fb:
                raise loop.MissingEdge(f"{name}: no fb edge by {stop / 1000:.1f} ns")
            return {"count": count, "period_ps": 1905.0}
        loop.open_run = run

    def test_short_run_serves(self):
        self.fake_runs(True)
        end = loop.kick_end({"n": 21}, "kick_low", self.tuning, 36, 19, self.OPENED)
        self.assertEqual(end["count"], 19)
        self.assertEqual(len(self.stops), 1)
        self.assertIsNotNone(self.stops[0])

    def test_missing_fb_edge_runs_to_the_pair_stop(self):
        self.fake_runs(False)
        end = loop.kick_end({"n": 21}, "kick_low", self.tuning, 36, 19, self.OPENED)
        self.assertEqual(end["count"], 19)
        self.assertEqual(len(self.stops), 2)
        self.assertIsNone(self.stops[1])


class RecordedStart(unittest.TestCase):
    HEADER = "# generated\ncorner,n,band,sweep_fine,deck_shift_ps,decision_fb_ps,decision_lead_ps\n"

    def read(self, text, corner="ff", n=21):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "codes.csv")
            with open(path, "w") as handle:
                handle.write(text)
            return loop.recorded_start(path, corner, n)

    def test_row_of_the_corner(self):
        found = self.read(self.HEADER + "tt,21,13,36,7.95,30412.3,-3.1\nff,21,11,40,6.213,29876.5,-8.4\n")
        self.assertEqual((found["band"], found["fine"]), (11, 40))
        self.assertAlmostEqual(found["shift_ps"], 6.213, places=6)
        self.assertAlmostEqual(found["decision_fb_ps"], 29876.5, places=6)
        self.assertAlmostEqual(found["decision_lead_ps"], -8.4, places=6)

    def test_no_row_for_the_n(self):
        self.assertIsNone(self.read(self.HEADER + "ff,21,11,40,6.2,29876.5,-8.4\n", n=14))
        self.assertIsNone(self.read(self.HEADER, corner="ss"))

    def test_bad_rows_fail(self):
        for text in (self.HEADER + "ff,21,11,forty,6.2,1,1\n", self.HEADER + "ff,21,11,40,6.2,1\n",
                     self.HEADER + "ff,21,16,40,6.2,1,1\n", self.HEADER + "ff,21,11,62,6.2,1,1\n",
                     self.HEADER + "ff,21,11,40,6.2,29876.5,-8.4\nff,21,11,41,6.0,1,1\n", "corner,band\nff,11\n"):
            with self.assertRaises(loop.BenchError):
                self.read(text)

    def test_missing_file_fails(self):
        with self.assertRaises(loop.BenchError):
            loop.recorded_start("/nonexistent/loop_codes.csv", "ff", 21)

    def test_committed_table_reads(self):
        for corner in ("tt", "ss", "ff"):
            loop.recorded_start(loop.CODES, corner, 21)


class GeneratorKeepsRows(unittest.TestCase):
    TABLE = ("# Generated by benches/loop_codes.py (make loop-codes) from the sweep\n"
             "# of signoff sim ... N 21 (command logs: tt logged 2026-12-21 12:53 UTC, ff logged 2026-12-21 13:04 UTC).\n"
             "corner,n,band,sweep_fine,deck_shift_ps,decision_fb_ps,decision_lead_ps\n"
             "tt,21,13,37,-1.650,22564.4000,-16.5650\nff,21,11,44,-12.425,22394.4000,-15.9350\n")

    def kept(self, text, chosen):
        import loop_codes
        saved = loop_codes.TABLE
        with tempfile.TemporaryDirectory() as folder:
            loop_codes.TABLE = os.path.join(folder, "loop_codes.csv")
            with open(loop_codes.TABLE, "w") as handle:
                handle.write(text)
            try:
                return loop_codes.kept_rows(chosen)
            finally:
                loop_codes.TABLE = saved

    def test_other_corners_stay(self):
        kept = self.kept(self.TABLE, ["ss"])
        self.assertEqual(sorted(kept), ["ff", "tt"])
        self.assertEqual(kept["ff"], ("ff,21,11,44,-12.425,22394.4000,-15.9350", "2026-12-21 13:04"))

    def test_named_corner_is_replaced(self):
        self.assertEqual(sorted(self.kept(self.TABLE, ["tt", "ss"])), ["ff"])

    def test_row_without_its_run_fails(self):
        with self.assertRaises(SystemExit):
            self.kept(self.TABLE + "ss,21,15,47,4.187,1,1\n", ["tt"])


class StartJudgements(unittest.TestCase):
    def test_sweep_covers_the_target(self):
        tuning = ModelTable().tuning()
        self.assertTrue(loop.covers(tuning, 1905.0))
        self.assertTrue(loop.covers(tuning, 1879.5))
        self.assertFalse(loop.covers(tuning, 1930.0))
        self.assertFalse(loop.covers(tuning, 1870.0))

    def test_pair_kept(self):
        self.assertTrue(loop.pair_kept(31.4, 31))
        self.assertTrue(loop.pair_kept(22.0, 30))
        self.assertFalse(loop.pair_kept(17.5, 30))
        self.assertFalse(loop.pair_kept(45.0, 44))
        self.assertFalse(loop.pair_kept(38.5, 26))


class SweepStart(unittest.TestCase):
    """The sweep on a synthetic dco: 120 ps a band, 3.05 ps a fine code, 0.3 ps a fine-fine unit."""

    def setUp(self):
        self.runs = []
        self.saved = loop.dco_points

        def points(env, codes, name):
            self.runs.append(name)
            return {code: self.period(*code) for code in codes}, 10.0
        loop.dco_points = points

    def tearDown(self):
        loop.dco_points = self.saved

    @staticmethod
    def period(band, fine, ffine):
        return 3500.0 - 120.0 * band + 3.05 * (fine - 31) - 0.3 * (ffine - 32)

    def test_recorded_start_serves(self):
        tuning, cpu, from_record = loop.sweep({}, 1904.8, {"band": 13, "fine": 20, "shift_ps": 0.0})
        self.assertTrue(from_record)
        self.assertEqual((tuning.band, tuning.start_fine), (13, 20))
        self.assertEqual(self.runs, ["points_recorded"])
        self.assertEqual(cpu, 10.0)

    def test_recorded_start_moves_once(self):
        tuning, _, from_record = loop.sweep({}, 1904.8, {"band": 13, "fine": 22, "shift_ps": 0.0})
        self.assertTrue(from_record)
        self.assertEqual(tuning.start_fine, 19)
        self.assertEqual(self.runs, ["points_recorded", "points_sweep_again"])

    def test_recorded_shift_sets_the_aim(self):
        # the deck runs 6 ps slow, so the dco alone must run at 1898.8 ps, near fine 17
        tuning, _, _ = loop.sweep({}, 1904.8, {"band": 13, "fine": 17, "shift_ps": 6.0})
        self.assertEqual(tuning.start_fine, 17)
        self.assertEqual(self.runs, ["points_recorded"])
        tuning, _, _ = loop.sweep({}, 1904.8, {"band": 13, "fine": 17, "shift_ps": 0.0})
        self.assertEqual(tuning.start_fine, 19)

    def test_target_outside_falls_back(self):
        tuning, cpu, from_record = loop.sweep({}, 1904.8, {"band": 12, "fine": 20, "shift_ps": 6.0})
        self.assertFalse(from_record)
        self.assertEqual(self.runs[:3], ["points_recorded", "points_bands", "points_sweep"])
        self.assertEqual((tuning.band, tuning.start_fine), (13, 19))
        self.assertGreaterEqual(cpu, 30.0)

    def test_no_record_searches(self):
        tuning, _, from_record = loop.sweep({}, 1904.8)
        self.assertFalse(from_record)
        self.assertEqual((tuning.band, tuning.start_fine), (13, 19))
        self.assertEqual(self.runs[:2], ["points_bands", "points_sweep"])


class DecisionStart(unittest.TestCase):
    """A bbpd that turns early above the given lead, with the ref chain adding 7.3 ps to the error."""

    def decider(self, turn_ps, names):
        def decide(name, lead):
            names.append(name)
            return lead + 7.3, lead > turn_ps
        return decide

    def both(self, turn_ps, recorded_ps):
        whole, narrow = [], []
        full = loop.bisect_decisions(self.decider(turn_ps, whole), *loop.DECISION_RANGE_PS, loop.DECISION_TRIALS)
        low, high = loop.recorded_bracket(recorded_ps)
        started = loop.bisect_decisions(self.decider(turn_ps, narrow), low, high,
                                        loop.DECISION_TRIALS - loop.DECISION_SKIPPED, ends=True)
        return full, started, whole, narrow

    def test_recorded_start_gives_the_same_threshold(self):
        for turn in (-18.9, -8.41, 0.2, 3.9, 8.55, 14.99, 15.01, 37.3, 58.9):
            full, started, _, narrow = self.both(turn, turn)
            self.assertEqual(loop.threshold(started), loop.threshold(full), turn)
            self.assertEqual(len(narrow), 5)

    def test_stale_record_misses(self):
        _, started, _, narrow = self.both(8.55, 16.0)
        self.assertIsNone(started)
        self.assertEqual(narrow, ["end_low", "end_high"])

    def test_bracket_on_the_grid(self):
        self.assertEqual(loop.recorded_bracket(11.2), (10.0, 15.0))
        self.assertEqual(loop.recorded_bracket(-25.0), (-20.0, -15.0))
        self.assertEqual(loop.recorded_bracket(60.0), (55.0, 60.0))


def write_frames(path, plan, vdd=1.2):
    """Closed-run wave: reference edges every 40 ns from 10 ns, each edge's decision from 20 ns past it,
    its base count from the edge and its kick from 10 to 25 ns, the dither line on in every other
    7.6 ns slot. plan holds (early, base, kick) for each edge."""
    with open(path, "w") as handle:
        handle.write("time v(ref) v(early) ffine_code v(g63)\n")
        for i in range(int((10 + 40 * len(plan) + 25) / 0.25) + 1):
            t = i * 0.25
            k = math.floor((t - 10) / 40)
            into = t - 10 - 40 * k
            inside = 0 <= k < len(plan)
            ref = vdd if 0 <= k <= len(plan) and into < 20 else 0.0
            early = 0.0
            if inside:
                early = plan[k][0] * vdd if into >= 20 else (plan[k - 1][0] * vdd if k > 0 else 0.0)
            count = plan[k][1] + (plan[k][2] if 10 <= into < 25 else 0) if inside else 30
            dither = vdd if int(t / 7.6) % 2 else 0.0
            handle.write(f"{t * 1e-9:.6e} {ref:g} {early:g} {count + dither / vdd:g} {dither:g}\n")


class ClosedFrames(unittest.TestCase):
    """The closed run's decisions and kicks read from its wave by strobe-meas."""

    plan = [(1, 30, 0), (1, 30, 0), (1, 29, -16), (0, 29, -16), (0, 30, 16), (1, 30, 16), (1, 30, -4)]

    def read(self, plan):
        with tempfile.TemporaryDirectory() as folder:
            wave = os.path.join(folder, "wave.txt")
            write_frames(wave, plan)
            ref_edges = loop.edges(wave, "v(ref)", 5e-9, 1e-6)
            return loop.closed_frames(wave, ref_edges, 5e-9, 1e-6, 1.2)

    def test_frames(self):
        frames = self.read(self.plan)
        self.assertEqual([(f["early"], f["base"], f["kick_units"]) for f in frames], self.plan)

    def test_rows_from_the_wave(self):
        frames = self.read(self.plan)
        errors = [18.6, 42.1, 42.8, 22.6, -15.2, -36.1, 33.9, 104.6]
        rows = loop.judgement_edges(errors, frames, lambda units: units * 3.4375)
        self.assertEqual([kick for _, _, kick in rows[:-1]], [0.0, 0.0, 55.0, 55.0, 55.0, 55.0, 13.75])

    def test_undecided_frame_fails(self):
        plan = list(self.plan)
        with tempfile.TemporaryDirectory() as folder:
            wave = os.path.join(folder, "wave.txt")
            write_frames(wave, plan)
            with open(wave) as handle:
                lines = handle.readlines()
            # v(early) held at half the supply from 70 to 90 ns
            for i in range(1 + 280, 1 + 360):
                fields = lines[i].split()
                fields[2] = "0.6"
                lines[i] = " ".join(fields) + "\n"
            with open(wave, "w") as handle:
                handle.writelines(lines)
            ref_edges = loop.edges(wave, "v(ref)", 5e-9, 1e-6)
            with self.assertRaises(loop.BenchError):
                loop.closed_frames(wave, ref_edges, 5e-9, 1e-6, 1.2)

    def test_edges_must_match(self):
        with tempfile.TemporaryDirectory() as folder:
            wave = os.path.join(folder, "wave.txt")
            write_frames(wave, self.plan)
            ref_edges = loop.edges(wave, "v(ref)", 5e-9, 1e-6)
            with self.assertRaises(loop.BenchError):
                loop.closed_frames(wave, ref_edges[:-1], 5e-9, 1e-6, 1.2)


class JudgementEdges(unittest.TestCase):
    """Rows of the closed run's judgement from its errors and frames."""

    def frames(self, early, kicks):
        return [{"ref_s": 1e-7 + 4e-8 * k, "early": e, "base": 30, "kick_units": u}
                for k, (e, u) in enumerate(zip(early, kicks))]

    def test_rows(self):
        rows = loop.judgement_edges([16.4, 49.3, 60.5, 47.9, -7.5], self.frames([1, 1, 1, 0], [0, 0, -16, -4]),
                                    lambda units: units * 3.0)
        self.assertEqual(rows, [(16.4, 1, 0.0), (49.3, 1, 0.0), (60.5, 1, 48.0), (47.9, 0, 12.0), (-7.5, None, None)])

    def test_late_decision_raises_the_count(self):
        rows = loop.judgement_edges([-30.0, -20.0, -12.0, -5.0], self.frames([0, 0, 0], [0, 0, 16]), lambda units: 48.5)
        self.assertEqual(rows[2], (-12.0, 0, 48.5))

    def test_kick_against_the_decision_fails(self):
        with self.assertRaises(loop.BenchError):
            loop.judgement_edges([16.4, 49.3, 60.5, 40.0], self.frames([1, 1, 1], [0, 0, 16]), lambda units: 48.5)
        with self.assertRaises(loop.BenchError):
            loop.judgement_edges([-16.4, -49.3, -60.5, -40.0], self.frames([0, 0, 0], [0, 0, -16]), lambda units: 48.5)

    def test_kick_before_any_decision_fails(self):
        for kicks in ([-16, 0, -16], [0, -16, -16]):
            with self.assertRaises(loop.BenchError):
                loop.judgement_edges([16.4, 49.3, 60.5, 40.0], self.frames([1, 1, 1], kicks), lambda units: 48.5)

    def test_frames_must_match_the_errors(self):
        with self.assertRaises(loop.BenchError):
            loop.judgement_edges([16.4, 49.3, 60.5, 47.9], self.frames([1, 1], [0, -16]), lambda units: 48.5)

    def test_written_rows(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "edges.txt")
            loop.write_judgement_edges(path, [(16.4, 1, 0.0), (49.3, 1, 48.5), (-7.5, None, None)])
            with open(path) as handle:
                self.assertEqual(handle.read(), "16.400 1 0.0000\n49.300 1 48.5000\n-7.500\n")


class ModelInputFailure(unittest.TestCase):
    """The bench after its closed run, with each model input run failing in turn."""

    def main(self, *patches):
        deck = {"tuning": None, "fine": 36, "pair": {"lower": {}, "upper": {}}, "start_count": 26.7,
                "recorded": None, "closed": {"errors": [10.0, -10.0]}}
        printed, complained = io.StringIO(), io.StringIO()
        with tempfile.TemporaryDirectory() as folder, contextlib.ExitStack() as stack:
            env = {"dir": folder, "n": 21, "corner": "tt", "vdd": 1.2}
            stack.enter_context(mock.patch.object(loop, "environment", return_value=env))
            stack.enter_context(mock.patch.object(loop, "deck_runs", return_value=deck))
            for patch in patches:
                stack.enter_context(patch)
            stack.enter_context(contextlib.redirect_stdout(printed))
            stack.enter_context(contextlib.redirect_stderr(complained))
            status = loop.main()
        return status, printed.getvalue(), complained.getvalue()

    def test_failed_bbpd_run_fails_the_bench(self):
        status, printed, complained = self.main(
            mock.patch.object(model, "bbpd_figures", side_effect=model.BenchError("bbpd deck failed")))
        self.assertEqual(status, 1)
        self.assertIn("model comparison not made: bbpd figures: bbpd deck failed", printed)
        self.assertIn("model comparison not made", complained)
        self.assertNotIn("step_error_pct", printed)
        self.assertIn("cpu_s = ", printed)

    def test_failed_decision_run_fails_the_bench(self):
        bbpd = {"bbpd_offset_ps": 1.05, "bbpd_aperture_ps": 2.0, "clk_to_early_ps": 40.0}
        status, printed, _ = self.main(
            mock.patch.object(model, "bbpd_figures", return_value=bbpd),
            mock.patch.object(loop, "decision_offset", side_effect=loop.BenchError("decision deck trial3: no fb edge")))
        self.assertEqual(status, 1)
        self.assertIn("model comparison not made: decision deck trial3", printed)
        self.assertNotIn("step_error_pct", printed)

    def test_missing_model_input_fails_the_bench(self):
        status, printed, _ = self.main(
            mock.patch.object(loop, "model_inputs", side_effect=loop.BenchError("kick_low: no fb edge by 68.9 ns")))
        self.assertEqual(status, 1)
        self.assertNotIn("step_error_pct", printed)

    def test_comparison_made_passes(self):
        inputs = {"bbpd_bench_offset_ps": 1.05, "decision": {"trials": [(11.4, False), (22.5, True)],
                                                             "recorded": True, "offset_ps": 15.85, "bracket_ps": 0.5},
                  "rows": [(10, 1912.0), (22, 1905.0), (30, 1901.0), (42, 1895.0)], "base": 26,
                  "alternation_ps": 16.1, "ck_rises_at_fb": False, "cpu_s": 500.0, "decision_cpu_s": 100.0,
                  "kick_cpu_s": 300.0}
        compared = {"trajectory": [10.0, -10.0], "settled_count": 26.1, "window": 4, "response_ps": 70.0,
                    "step_error_pct": 12.5}
        status, printed, _ = self.main(mock.patch.object(loop, "model_inputs", return_value=inputs),
                                       mock.patch.object(loop, "model_run", return_value=compared))
        self.assertEqual(status, 0)
        self.assertIn("step_error_pct = 12.5", printed)


if __name__ == "__main__":
    unittest.main()
