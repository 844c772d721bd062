#!/usr/bin/env python3
# Unit tests of the model bench's operating codes (recorded table, fallback to the probe, moved sweeps) and of its failing inputs (make model-test).

import contextlib
import io
import os
import shutil
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model  # noqa: E402
import model_codes  # noqa: E402


def ring_ps(band, fine, ffine):
    """A made-up dco: 300 ps a band, 8 ps a fine code, 0.3 ps a fine-fine count."""
    return 1000 + (15 - band) * 300 + (fine - 32) * 8 - (ffine - 32) * 0.3


class FakeRing:
    """Stands in for model.run: writes the rows that dco.py --points would write."""

    def __init__(self):
        self.runs = []

    def __call__(self, command, folder, log_name, env=None):
        codes = [tuple(int(v) for v in item.split(",")) for item in command[command.index("--points") + 1].split(";")]
        self.runs.append(codes)
        with open(command[command.index("--out") + 1], "w") as handle:
            handle.write("# made up\ntier,band,fine,ffine,period_ps,duty_pct\n")
            for code in codes:
                handle.write(f"point,{code[0]},{code[1]},{code[2]},{ring_ps(*code):.4f},50.000\n")
        return ""


class OperatingCodes(unittest.TestCase):
    # what the probe places on the made-up ring
    PLACED = {14: (9, 39), 15: (9, 15), 16: (10, 32), 17: (10, 14), 18: (11, 35),
              19: (11, 20), 20: (12, 44), 21: (12, 33)}

    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.saved = (model.run, model.CODES)
        self.ring = FakeRing()
        model.run = self.ring
        model.CODES = os.path.join(self.folder, "codes.csv")
        self.env = {"dir": self.folder, "corner": "tt", "search": "recorded"}

    def tearDown(self):
        model.run, model.CODES = self.saved
        shutil.rmtree(self.folder)

    def write_codes(self, codes, corner="tt"):
        with open(model.CODES, "w") as handle:
            handle.write("# made up\ncorner,n,band,fine\n")
            handle.write("".join(f"{corner},{n},{b},{f}\n" for n, (b, f) in sorted(codes.items())))

    def probe_runs(self):
        return sum(1 for codes in self.ring.runs if sorted(codes) == sorted(model.probe_codes()))

    def test_probe_places_codes(self):
        self.env["search"] = "probe"
        points, placed = model.dco_points(self.env)
        self.assertEqual(placed, self.PLACED)
        self.assertEqual(self.probe_runs(), 1)
        self.assertEqual(points.runs, 2)

    def test_recorded_codes_skip_the_probe(self):
        self.write_codes(self.PLACED)
        points, placed = model.dco_points(self.env)
        self.assertEqual(placed, self.PLACED)
        self.assertEqual(self.probe_runs(), 0)
        self.assertEqual(points.runs, 1)
        self.assertEqual(points.probes, {})

    def test_same_table_either_way(self):
        self.write_codes(self.PLACED)
        recorded, _ = model.dco_points(self.env)
        self.env["search"] = "probe"
        probed, _ = model.dco_points(self.env)
        self.assertEqual(recorded.periods, probed.periods)

    def test_missed_code_falls_back(self):
        codes = {**self.PLACED, 17: (10, 40)}
        self.write_codes(codes)
        points, placed = model.dco_points(self.env)
        self.assertEqual(self.probe_runs(), 1)
        self.assertEqual(placed, self.PLACED)
        self.assertIn((10, 14, 16), points.periods)

    def test_missing_corner_falls_back(self):
        self.write_codes(self.PLACED, corner="ss")
        _, placed = model.dco_points(self.env)
        self.assertEqual(self.probe_runs(), 1)
        self.assertEqual(placed, self.PLACED)

    def test_bad_tables_fail(self):
        for rows in ("tt,14,9\n", "tt,14,9,x\n", "tt,14,9,64\n", "tt,14,9,24\n",
                     "tt,14,9,24\n" * 2):
            with open(model.CODES, "w") as handle:
                handle.write("corner,n,band,fine\n" + rows)
            with self.assertRaises(model.BenchError):
                model.recorded_codes("tt")
        os.remove(model.CODES)
        with self.assertRaises(model.BenchError):
            model.recorded_codes("tt")

    def test_sweep_moves(self):
        periods = {code: ring_ps(*code) for n, (b, f) in self.PLACED.items()
                   for code in model.sweep_codes(b, f, model.FINE_HALF, model.FFINE_COUNTS)}
        self.assertEqual(model.misses(periods, self.PLACED), {})
        # N = 17 lies at fine 13.6: out of reach of a sweep from 16 to 18, within reach from 15 to 17
        for fine in (16, 17):
            periods.update({code: ring_ps(*code) for code in model.sweep_codes(10, fine, 1, (16, 48))})
        self.assertEqual(model.misses(periods, {17: (10, 17)}), {17: (10, 14)})
        self.assertEqual(model.misses(periods, {17: (10, 16)}), {})


class LockCodes(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.saved = (model_codes.OUT, model.CODES)
        model_codes.OUT = self.folder
        model.CODES = os.path.join(self.folder, "codes.csv")
        os.makedirs(model_codes.run_folder("ff"))

    def tearDown(self):
        model_codes.OUT, model.CODES = self.saved
        shutil.rmtree(self.folder)

    def write_log(self, lines):
        with open(os.path.join(model_codes.run_folder("ff"), "command.log"), "w") as handle:
            handle.write("unlocked_runs = 0\n" + "".join(line + "\n" for line in lines))

    def test_codes_at_lock(self):
        lines = []
        for n in range(model.N_LOW, model.N_HIGH + 1):
            fines = " ".join(str(n + seed % 2) for seed in range(model.SEEDS))
            lines += [f"lock_bands_n{n}: " + " ".join(["7"] * model.SEEDS), f"lock_fines_n{n}: {fines}"]
        self.write_log(lines)
        runs, unlocked = model_codes.lock_codes("ff")
        self.assertEqual(unlocked, 0)
        self.assertEqual(runs[14][:4], [(7, 14), (7, 15), (7, 14), (7, 15)])
        self.assertEqual(model_codes.lock_code(runs[14]), (7, 14))
        self.assertEqual(model_codes.lock_code([(8, 20), (8, 21), (8, 21), (8, 22)]), (8, 21))

    def test_apart_or_unlocked_runs(self):
        self.assertIsNone(model_codes.lock_code([(7, 14), (8, 50), (7, 14), (7, 14)]))
        self.assertIsNone(model_codes.lock_code([(-1, -1)] * 4))

    def test_short_log_fails(self):
        self.write_log(["lock_bands_n14: 7 7 7 7", "lock_fines_n14: 14 14 14 14"])
        with self.assertRaises(SystemExit):
            model_codes.lock_codes("ff")

    def test_other_corners_kept(self):
        with open(model.CODES, "w") as handle:
            handle.write("# made up\ncorner,n,band,fine\ntt,14,10,35\nff,14,6,14\n")
        self.assertEqual(model_codes.file_rows(), {"tt": ["tt,14,10,35"], "ff": ["ff,14,6,14"]})


class ModelInputs(unittest.TestCase):
    """The bench fails when an input of the model is missing or failed, and keeps what it printed."""

    NOISE = "pn_white_dbc_hz2 = 16.2407\npn_flicker_dbc_hz3 = 78.1068\nfreq_mhz = 525.16\n"

    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.saved = {name: getattr(model, name) for name in
                      ("environment", "dco_points", "prescaler_figures", "bbpd_figures", "run", "OSC_NOISE")}
        self.env = {"dir": self.folder, "corner": "tt", "search": "recorded"}
        self.noise_text = self.NOISE
        self.noise_fails = False
        self.commands = []
        model.environment = lambda: self.env
        model.dco_points = self.fake_points
        model.prescaler_figures = lambda env, period: {"fb_delay_ps": 557.5685, "q4_delay_ps": 168.8881,
                                                       "latency_extra": 1}
        model.bbpd_figures = lambda env: {"bbpd_offset_ps": 0.3, "bbpd_aperture_ps": 0.1, "clk_to_early_ps": 60.0}
        model.run = self.fake_run
        model.OSC_NOISE = os.path.join(self.folder, "osc_noise.py")
        open(model.OSC_NOISE, "w").close()
        self.argv = sys.argv
        sys.argv = ["model.py"]

    def tearDown(self):
        for name, value in self.saved.items():
            setattr(model, name, value)
        sys.argv = self.argv
        shutil.rmtree(self.folder)

    def fake_points(self, env):
        points = model.Points(env)
        points.periods = {(12, 33, 32): 1905.0}
        points.duties = {(12, 33, 32): 50.0}
        return points, {n: (12, 33) for n in range(model.N_LOW, model.N_HIGH + 1)}

    def fake_run(self, command, folder, log_name, env=None, echo=False):
        self.commands.append(command)
        if command[1] == model.OSC_NOISE:
            if self.noise_fails:
                raise model.BenchError("osc_noise.py failed")
            return self.noise_text
        text = f"lock_runs = {8 * model.SEEDS}\nlock_phases = {model.SEEDS}\nlock_time_us = 14.890\nbandwidth_mhz = 2.216\n"
        if echo:
            print(text.strip())
        return text

    def bench(self):
        """Exit code, printed lines and the model's command line, if it ran."""
        with contextlib.redirect_stdout(io.StringIO()) as out, contextlib.redirect_stderr(io.StringIO()):
            code = model.main()
        ran = [c for c in self.commands if c[0] == model.MODEL]
        return code, out.getvalue(), ran[0] if ran else None

    def test_every_input(self):
        code, out, command = self.bench()
        self.assertEqual(code, 0)
        self.assertEqual(command[command.index("--pn-white") + 1], "16.2407")
        self.assertEqual(command[command.index("--pn-flicker") + 1], "78.1068")
        self.assertIn("lock_time_us = 14.890", out)
        self.assertIn("lock_time_phases_us = 14.890", out)

    def test_phases_lock_time(self):
        least = model.PHASES_MIN
        self.assertEqual(least, 4096)
        self.assertEqual(model.phases_lock_time({"lock_runs": 8 * least, "lock_phases": least, "lock_time_us": 19.9}), 19.9)
        self.assertEqual(model.phases_lock_time({"lock_runs": 8 * least, "lock_phases": least, "lock_time_us": 20.3}), 20.3)
        self.assertIsNone(model.phases_lock_time({"lock_runs": 8 * (least - 1), "lock_phases": least - 1,
                                                  "lock_time_us": 19.9}))
        self.assertIsNone(model.phases_lock_time({"lock_runs": 8 * least - 1, "lock_phases": least, "lock_time_us": 19.9}))
        self.assertIsNone(model.phases_lock_time({"lock_runs": 8 * least, "lock_phases": least}))
        self.assertIsNone(model.phases_lock_time({"lock_time_us": 19.9}))

    def test_estimate_removed(self):
        os.remove(model.OSC_NOISE)
        code, out, command = self.bench()
        self.assertEqual(code, 1)
        self.assertIsNone(command)
        self.assertIn("fb_delay_ps = 557.5685", out)
        self.assertNotIn("lock_time_us", out)

    def test_estimate_failed(self):
        self.noise_fails = True
        code, _, command = self.bench()
        self.assertEqual(code, 1)
        self.assertIsNone(command)

    def test_estimate_short_or_not_a_number(self):
        for text in ("pn_white_dbc_hz2 = 16.2407\nfreq_mhz = 525.16\n",
                     self.NOISE.replace("78.1068", "nan"), ""):
            self.commands = []
            self.noise_text = text
            code, _, command = self.bench()
            self.assertEqual(code, 1, text)
            self.assertIsNone(command)

    def test_estimate_from_command_line(self):
        os.remove(model.OSC_NOISE)
        sys.argv = ["model.py", "--pn-white", "16.5", "--pn-flicker", "80"]
        code, _, command = self.bench()
        self.assertEqual(code, 0)
        self.assertEqual(command[command.index("--pn-white") + 1], "16.5")

    def test_block_run_failed(self):
        def failed(env, period):
            raise model.BenchError("prescaler deck: restart did not fall once")
        model.prescaler_figures = failed
        code, out, command = self.bench()
        self.assertEqual(code, 1)
        self.assertIsNone(command)
        self.assertIn("dco_points = 1", out)

    def test_model_failed(self):
        model.run = self.saved["run"]
        script = "print('lock_time_us = 14.890'); raise SystemExit(2)"
        with contextlib.redirect_stdout(io.StringIO()) as out:
            with self.assertRaises(model.BenchError):
                model.run([sys.executable, "-c", script], self.folder, "model.log", echo=True)
        self.assertIn("lock_time_us = 14.890", out.getvalue())

if __name__ == "__main__":
    unittest.main(buffer=True)
