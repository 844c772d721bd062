#!/usr/bin/env python3
# Unit tests of the loop bench's ring period and model table (python3 benches/loop_test.py).

import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loop  # noqa: E402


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


class ModelTable(unittest.TestCase):
    def tuning(self):
        points = {(13, f, 32): 1900.0 + 7.0 * (f - 36) + 0.05 * (f - 36) ** 2 for f in range(33, 40)}
        points.update({(13, 36, g): 1900.0 - 0.3 * (g - 32) + 0.001 * (g - 32) ** 2 for g in loop.SWEEP_FFINE})
        return loop.Tuning(13, 36, points)

    def rows(self, path):
        with open(path) as handle:
            lines = [line.strip().split(",") for line in handle if not line.startswith(("#", "tier"))]
        return {(row[0], int(row[2]), int(row[3])): float(row[4]) for row in lines}

    def test_deck_unit_sets_the_slope(self):
        tuning = self.tuning()
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "table.csv")
            scale = tuning.model_table(path, 28.0, 0.45)
            rows = self.rows(path)
        unit = (rows[("ffine", 36, 24)] - rows[("ffine", 36, 32)]) / 8
        self.assertGreater(scale, 1.4)
        self.assertAlmostEqual(unit, 0.45, places=3)
        self.assertAlmostEqual(rows[("ffine", 36, 32)], rows[("fine", 36, 32)], places=3)

    def test_smaller_deck_unit(self):
        tuning = self.tuning()
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "table.csv")
            scale = tuning.model_table(path, 28.0, 0.15)
            rows = self.rows(path)
        self.assertLess(scale, 0.6)
        self.assertLess(rows[("ffine", 36, 0)] - rows[("ffine", 36, 64)], 0.2 * 64)


if __name__ == "__main__":
    unittest.main()
