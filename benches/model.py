#!/usr/bin/env python3
import argparse
import csv
import math
import os
import resource
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "build", "model", "strobe-model")
MEAS = os.path.join(ROOT, "build", "meas", "strobe-meas")
OSC_NOISE = os.path.join(ROOT, "benches", "osc_noise.py")
CODES = os.path.join(ROOT, "benches", "model_codes.csv")

REF_PS = 40000.0
N_LOW, N_HIGH = 14, 21
JITTER_N = 21
# Seeded starts a N, each with its own reference phase and noise. The lock time at ss turns on the
# phase: four starts a N passed a row that 40 more missed, and 64 a N passed where about one start
# in 4,000 missed. A start costs about 20 ms of CPU, so the 32,768 starts take about 11 minutes.
SEEDS = 4096
PHASES_MIN = 4096

# Oscillator points. Each N gets a fine sweep around its own code and fine-fine counts at that code,
# and the 525 MHz code, where jitter is read, gets two more fine-fine counts. The codes come from
# benches/model_codes.csv. Where they miss, three probe bands place every target period, and the fine
# slope is taken in the middle one, as the keepers add the same delay in every band.
PROBE_BANDS = (7, 11, 15)
PROBE_FINE = (16, 48)
FINE_HALF = 1
FINE_HALF_525 = 1
FFINE_COUNTS = (16, 48)
FFINE_COUNTS_525 = (16, 24, 40, 48)

# Prescaler deck at the 525 MHz period: P = 5, S = 1, restart released half a clock cycle after an edge
PRESCALER_CYCLES_HELD = 8
PRESCALER_FRAMES = 2
STEPS_A_CYCLE = 50


class BenchError(Exception):
    pass


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("missing environment: " + " ".join(missing))
    for path in (MODEL, MEAS, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]):
        if not os.path.exists(path):
            raise BenchError(f"{path} is missing (make meas model-build)")
    search = os.environ.get("MODEL_SEARCH", "recorded")
    if search not in ("recorded", "probe"):
        raise BenchError(f"MODEL_SEARCH is '{search}', not recorded or probe")
    return {
        "dir": os.environ["SIGNOFF_DIR"],
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "corner": os.environ["SIGNOFF_CORNER"],
        "search": search,
    }


def figures(text):
    values = {}
    for line in text.splitlines():
        name, equal, value = line.partition("=")
        if equal:
            try:
                values[name.strip()] = float(value)
            except ValueError:
                pass
    return values


def run(command, folder, log_name, env=None, echo=False):
    log = os.path.join(folder, log_name)
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=ROOT, env=env, stdout=handle, stderr=subprocess.STDOUT)
    text = open(log, errors="replace").read()
    if echo:
        print(text.strip())
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command[:2])} failed, see {log}")
    return text


# OSCILLATOR POINTS

class Points:
    """dco points in runs of benches/dco.py. The time step of a run follows its fastest code and biases
    every period in it by up to 1%, so a later run repeats the fastest code of the first kept run
    (the pace code) to take the same step, and the probe run is left out of the table."""

    def __init__(self, env):
        self.env = env
        self.periods = {}
        self.duties = {}
        self.probes = {}
        self.runs = 0
        self.pace = None

    def measure(self, codes, keep=True):
        codes = sorted(set(codes) - set(self.periods), key=lambda c: (-c[0], c[1], c[2]))
        if not codes:
            return {}
        if keep and self.pace is None:
            self.pace = codes[0]
        elif keep and self.pace not in codes:
            codes.insert(0, self.pace)
        self.runs += 1
        folder = os.path.join(self.env["dir"], f"points_{self.runs}")
        os.makedirs(folder, exist_ok=True)
        out = os.path.join(folder, "points.csv")
        text = ";".join(f"{b},{f},{g}" for b, f, g in codes)
        run([sys.executable, os.path.join(ROOT, "benches", "dco.py"), "--points", text, "--out", out],
            folder, "dco.log", dict(os.environ, SIGNOFF_DIR=folder))
        measured = {}
        with open(out) as handle:
            for line in handle:
                if line.startswith("#") or line.startswith("tier"):
                    continue
                fields = line.strip().split(",")
                code = (int(fields[1]), int(fields[2]), int(fields[3]))
                measured[code] = float(fields[4])
                self.duties.setdefault(code, float(fields[5]))
        missing = [code for code in codes if code not in measured]
        if missing:
            raise BenchError(f"dco points gave no period for {missing}")
        if keep:
            for code, period in measured.items():
                self.periods.setdefault(code, period)
        return measured

    def write(self, path):
        with open(path, "w") as handle:
            handle.write(f"# dco points of the model bench, corner {self.env['corner']}\n")
            handle.write("tier,band,fine,ffine,period_ps,duty_pct\n")
            for (band, fine, ffine), period in sorted(self.periods.items()):
                handle.write(f"point,{band},{fine},{ffine},{period:.4f},{self.duties[(band, fine, ffine)]:.3f}\n")
            # the model places the bands that only the searches visit from these
            for (band, fine, ffine), period in sorted(self.probes.items()):
                handle.write(f"probe,{band},{fine},{ffine},{period:.4f},{self.duties[(band, fine, ffine)]:.3f}\n")


def quadratic(points):
    """Quadratic through three (x, y) points, as a function."""
    (x0, y0), (x1, y1), (x2, y2) = points

    def value(x):
        return (y0 * (x - x1) * (x - x2) / ((x0 - x1) * (x0 - x2))
                + y1 * (x - x0) * (x - x2) / ((x1 - x0) * (x1 - x2))
                + y2 * (x - x0) * (x - x1) / ((x2 - x0) * (x2 - x1)))
    return value


def probe_codes():
    middle = PROBE_BANDS[1]
    return [(middle, f, 32) for f in PROBE_FINE] + [(b, 32, 32) for b in PROBE_BANDS if b != middle]


def operating_codes(probe):
    """Band and fine code for each N, placed from the probe points."""
    middle = PROBE_BANDS[1]
    low, high = (probe[(middle, f, 32)] for f in PROBE_FINE)
    fine_ps = (high - low) / (PROBE_FINE[1] - PROBE_FINE[0])
    at_32 = {b: probe[(b, 32, 32)] for b in PROBE_BANDS if b != middle}
    at_32[middle] = low + (32 - PROBE_FINE[0]) * fine_ps
    mid = quadratic(sorted(at_32.items()))
    codes = {}
    for n in range(N_LOW, N_HIGH + 1):
        target = REF_PS / n
        band = min(range(16), key=lambda b: abs(mid(b) - target))
        codes[n] = (band, min(max(round(32 + (target - mid(band)) / fine_ps), 0), 63))
    return codes


def recorded_codes(corner):
    """Band and fine code for each N from benches/model_codes.csv, or None for a corner that the file
    does not hold."""
    if not os.path.isfile(CODES):
        raise BenchError(f"{CODES} is missing (make model-codes)")
    with open(CODES) as handle:
        rows = [row for row in csv.DictReader(line for line in handle if not line.startswith("#"))
                if row.get("corner") == corner]
    codes = {}
    for row in rows:
        try:
            n, band, fine = int(row["n"]), int(row["band"]), int(row["fine"])
        except (KeyError, TypeError, ValueError) as error:
            raise BenchError(f"{CODES}: unreadable row for corner {corner}: {error}")
        if n in codes or not (N_LOW <= n <= N_HIGH and 0 <= band < 16 and 0 <= fine <= 63):
            raise BenchError(f"{CODES}: bad row for corner {corner} at N = {n}")
        codes[n] = (band, fine)
    if codes and set(codes) != set(range(N_LOW, N_HIGH + 1)):
        raise BenchError(f"{CODES} holds N = {sorted(codes)} for corner {corner}")
    return codes or None


def probe_search(points):
    points.probes = points.measure(probe_codes(), keep=False)
    return operating_codes(points.probes)


def sweep_codes(band, fine, half, counts):
    fines = [f for f in range(fine - half, fine + half + 1) if 0 <= f <= 63]
    return [(band, f, 32) for f in fines] + [(band, fine, g) for g in counts]


def measure_sweeps(points, placed):
    wanted = []
    for n, (band, fine) in placed.items():
        wide = n == JITTER_N
        wanted += sweep_codes(band, fine, FINE_HALF_525 if wide else FINE_HALF,
                              FFINE_COUNTS_525 if wide else FFINE_COUNTS)
    points.measure(wanted)


def misses(periods, placed):
    """N whose sweep does not reach its target, each with the code that the sweep's own slope puts
    the target at. The model reaches one code past a sweep on its slope, with the fine-fine count
    anywhere in 16 to 48."""
    moved = {}
    for n, (band, fine) in placed.items():
        target = REF_PS / n
        fines = sorted(f for b, f, g in periods if b == band and g == 32 and abs(f - fine) <= FINE_HALF)
        step = (periods[(band, fines[-1], 32)] - periods[(band, fines[0], 32)]) / (len(fines) - 1)
        half_span = (periods[(band, fine, 16)] - periods[(band, fine, 48)]) / 2
        lowest = periods[(band, fines[0], 32)] - step - half_span
        highest = periods[(band, fines[-1], 32)] + step + half_span
        if not lowest <= target <= highest:
            moved[n] = (band, min(max(round(fine + (target - periods[(band, fine, 32)]) / step), 0), 63))
    return moved


def show(title, placed):
    print(title + ": " + ", ".join(f"N {n} band {b} fine {f}" for n, (b, f) in sorted(placed.items())))


def dco_points(env):
    points = Points(env)
    recorded = recorded_codes(env["corner"]) if env["search"] == "recorded" else None
    if recorded:
        placed = dict(recorded)
        show("recorded operating codes", placed)
    else:
        if env["search"] == "recorded":
            print(f"no recorded operating codes for corner {env['corner']}, fell back to the probe search")
        placed = probe_search(points)
        show("operating codes from the probe", placed)
    measure_sweeps(points, placed)

    # A recorded code whose sweep misses its target is placed by the probe instead
    missed = misses(points.periods, placed) if recorded else {}
    if missed:
        print(f"recorded codes miss N = {' '.join(str(n) for n in sorted(missed))}, fell back to the probe search")
        probed = probe_search(points)
        placed.update({n: probed[n] for n in missed})
        show("operating codes from the probe", {n: placed[n] for n in missed})
        measure_sweeps(points, {n: placed[n] for n in missed})

    # A sweep that still misses moves in one more run
    moved = misses(points.periods, placed)
    again = []
    for n, (band, fine) in moved.items():
        again += sweep_codes(band, fine, FINE_HALF, FFINE_COUNTS)
    points.measure(again)
    placed.update(moved)
    if moved:
        show("moved operating codes", moved)
    return points, placed


# PRESCALER

def prescaler_deck(env, folder, period_ps, wave):
    vdd = env["vdd"]
    release_ps = (PRESCALER_CYCLES_HELD + 0.5) * period_ps + 100
    stop_ps = release_ps + ((PRESCALER_FRAMES + 1) * 21 + 4) * period_ps

    def pwl(name, level, change_ps=None, after=None):
        if change_ps is None:
            return f"v{name} {name}_src 0 {level * vdd:g}\nr{name} {name}_src {name} 2k"
        return (f"v{name} {name}_src 0 pwl(0 {level * vdd:g} {change_ps:.1f}p {level * vdd:g} "
                f"{change_ps + 50:.1f}p {after * vdd:g})\nr{name} {name}_src {name} 2k")

    step = period_ps / STEPS_A_CYCLE
    lines = [
        f"* model bench, prescaler delays at the 525 MHz period, corner {env['corner']}",
        f".include {env['header']}",
        f".include {env['netlist']}",
        "",
        ".subckt bench_inv a y vdd vss wn=0.5u wp=1u",
        "xn y a vss vss sg13_lv_nmos w={wn} l=0.13u ad={wn*0.34u} as={wn*0.34u} pd={2*(wn+0.34u)} ps={2*(wn+0.34u)}",
        "xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ad={wp*0.34u} as={wp*0.34u} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)}",
        ".ends bench_inv",
        "",
        "vdd vdd 0 {vdd}",
        "",
        "* CLOCK",
        "* A stand-in for the dco output buffer drives clk, with the dco output wire and the dcc input inverter.",
        f"vclk clk_src 0 pulse(0 {vdd:g} 100p 50p 50p {period_ps / 2 - 50:.2f}p {period_ps:.2f}p)",
        "rclk clk_src clk_drive 2k",
        "xdrive1 clk_drive clk_mid vdd 0 bench_inv",
        "xdrive2 clk_mid clk vdd 0 bench_inv wn=1u wp=2u",
        "cclk_wire clk 0 15f",
        "xdcc_in clk dcc_in vdd 0 bench_inv",
        "cdcc_in dcc_in 0 1f",
        "",
        "* CONTROL LINES, N = 21",
        pwl("p0", 1), pwl("p1", 0), pwl("p2", 1), pwl("s0", 1), pwl("s1", 0),
        pwl("cal", 1, 4 * period_ps, 0),
        pwl("restart", 1, release_ps, 0),
        "",
        "xdut clk p0 p1 p2 s0 s1 cal restart q4 fb vdd 0 prescaler",
        "",
        "* LOADS",
        "cfb_wire fb 0 7.5f",
        "xbbpd_in fb bbpd_in vdd 0 bench_inv",
        "cbbpd_in bbpd_in 0 1f",
        "cq4 q4 0 10.3f",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option method=trap",
        f"tran {step:.3f}p {stop_ps:.1f}p 0 {step:.3f}p",
        f"wrdata {wave} v(clk) v(fb) v(q4) v(restart)",
        "rusage traniter tranpoints trantime",
        ".endc",
        ".end",
    ]
    with open(os.path.join(folder, "prescaler.sp"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def edges(wave, column, level, falling=False):
    command = [MEAS, "edges", wave, column, "--level", f"{level:g}"]
    if falling:
        command.append("--falling")
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"strobe-meas edges {column}: {result.stderr.strip()}")
    return [float(v) * 1e12 for v in result.stdout.split()]


def prescaler_figures(env, period_ps):
    folder = os.path.join(env["dir"], "prescaler")
    os.makedirs(folder, exist_ok=True)
    wave = os.path.join(folder, "prescaler.txt")
    prescaler_deck(env, folder, period_ps, wave)
    log = run(["ngspice", "-b", os.path.join(folder, "prescaler.sp")], folder, "ngspice.log")
    for bad in ("Error", "error:", "Timestep too small", "aborted"):
        if bad in log:
            raise BenchError(f"prescaler deck: ngspice reported '{bad}', see {folder}/ngspice.log")
    level = env["vdd"] / 2
    clk = edges(wave, "v(clk)", level)
    fb = edges(wave, "v(fb)", level)
    q4 = edges(wave, "v(q4)", level)
    release = edges(wave, "v(restart)", level, falling=True)
    if len(release) != 1:
        raise BenchError("prescaler deck: restart did not fall once")
    after = [t for t in fb if t > release[0]]
    if len(after) < PRESCALER_FRAMES + 1:
        raise BenchError(f"prescaler deck: {len(after)} fb edges after restart")

    def delay(edge):
        before = [t for t in clk if t < edge]
        if not before:
            raise BenchError("prescaler deck: an output edge before the first clk edge")
        return edge - before[-1]

    latency = sum(1 for t in clk if release[0] < t < after[0])
    counts = [sum(1 for t in clk if a < t <= b) for a, b in zip(after, after[1:])]
    if any(c != 21 for c in counts):
        raise BenchError(f"prescaler deck: fb periods of {counts} clk cycles at N = 21")
    q4_after = [t for t in q4 if t > after[0]]
    return {
        "fb_delay_ps": sum(delay(t) for t in after) / len(after),
        "q4_delay_ps": sum(delay(t) for t in q4_after) / len(q4_after),
        "latency_extra": latency - 21,
    }


# BBPD

# One short cycle a trial with ref high for 2 ns, as in the bbpd bench but with fewer bisection steps:
# the offset to 0.08 ps and each edge of the aperture to 0.08 ps.
BBPD_DECK = """model bench, bbpd offset and aperture
.include {header}
.include {netlist}

.param delay=0
vdd vdd 0 {{vdd}}

* INPUTS
* Both pins are driven alike, with 50 ps edges through 2 kOhm. delay is how far fb leads ref.
vref ref_src 0 pulse(0 {{vdd}} {{2n-25p}} 50p 50p {{2n-50p}} 40n)
rref ref_src ref 2k
vfb fb_src 0 pulse(0 {{vdd}} {{2n-25p-delay}} 50p 50p {{3n-50p}} 40n)
rfb fb_src fb 2k

xdut ref fb early vdd 0 bbpd
cearly early 0 9f

.control
set num_threads=1
set half = {half}

* Ends of the range. early keeps its power-up level until the falling ref edge, so the delay to early
* is read from whichever end changes it.
foreach end -10e-12 10e-12
  alterparam delay=$end
  reset
  tran 1p 5.6n 0 5p
  let value = -1
  let tfall = -1
  let tout = -1
  meas tran value find v(early) at=5.5n
  meas tran tfall when v(ref)=$half fall=1
  meas tran tout when v(early)=$half cross=1 td=$&tfall
  echo end $end $&value $&tfall $&tout
end

* offset
set low = -10e-12
set high = 10e-12
repeat 8
  let mid = ($low + $high) / 2
  set mid = "$&mid"
  alterparam delay=$mid
  reset
  tran 1p 5.6n 0 5p
  let value = -1
  meas tran value find v(early) at=5.5n
  if value < -0.5
    echo trial failed
    quit 1
  end
  if value > $half
    set high = $mid
  else
    set low = $mid
  end
end
let offset = ($low + $high) / 2
set offset = "$&offset"
echo offset $offset

* aperture, each side of the offset
foreach side -1 1
  set near = $offset
  let far = $offset + $side * 5e-12
  set far = "$&far"
  repeat 6
    let mid = ($near + $far) / 2
    set mid = "$&mid"
    alterparam delay=$mid
    reset
    tran 1p 3n 0 5p
    let tshut = -1
    let vref = -1
    let vfb = -1
    meas tran tshut when v(xdut.refd)=$half rise=1
    meas tran vref find v(xdut.reffirst) at=$&tshut
    meas tran vfb find v(xdut.fbfirst) at=$&tshut
    if tshut < 0 | vref < -0.5 | vfb < -0.5
      echo trial failed
      quit 1
    end
    if abs(vref - vfb) > $half
      set far = $mid
    else
      set near = $mid
    end
  end
  echo resolved $side $far
end
rusage traniter tranpoints trantime
.endc
.end
"""


def bbpd_figures(env):
    folder = os.path.join(env["dir"], "bbpd")
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, "flip.sp")
    with open(deck, "w") as handle:
        handle.write(BBPD_DECK.format(header=env["header"], netlist=env["netlist"], half=env["vdd"] / 2))
    log = run(["ngspice", "-b", deck], folder, "ngspice.log")
    # One end may leave early where it powered up, so its delay measure fails and is passed over.
    errors = [line for line in log.splitlines() if "rror" in line and "measure  tout" not in line]
    if "trial failed" in log or errors:
        raise BenchError(f"bbpd deck failed, see {folder}/ngspice.log")
    found, delays = {}, []
    for line in log.splitlines():
        fields = line.split()
        if fields and fields[0] == "end":
            lead, value, fall, out = (float(v) for v in fields[1:5])
            if value < -0.5 or (lead > 0) != (value > env["vdd"] / 2):
                raise BenchError(f"bbpd deck: wrong decision with fb {lead * 1e12:g} ps ahead")
            if fall > 0 and out > fall:
                delays.append(out - fall)
            found[f"end{lead > 0}"] = True
        elif fields and fields[0] in ("offset", "resolved"):
            found[fields[0] if fields[0] != "resolved" else f"resolved{fields[1]}"] = [float(v) for v in fields[1:]]
    if set(found) != {"endTrue", "endFalse", "offset", "resolved-1", "resolved1"} or not delays:
        raise BenchError(f"bbpd deck printed {sorted(found)} and {len(delays)} delays, see {folder}/ngspice.log")
    return {
        "bbpd_offset_ps": found["offset"][0] * 1e12,
        "bbpd_aperture_ps": (found["resolved1"][1] - found["resolved-1"][1]) * 1e12,
        "clk_to_early_ps": max(delays) * 1e12,
    }


# PHASE NOISE

def phase_noise(env, args, code):
    # A noiseless ring's lock time and transfer say nothing about the loop, so no estimate fails the bench
    if args.pn_white is not None and args.pn_flicker is not None:
        return args.pn_white, args.pn_flicker, "command line"
    if not os.path.exists(OSC_NOISE):
        raise BenchError(f"no phase-noise estimate, {OSC_NOISE} is missing")
    folder = os.path.join(env["dir"], "osc_noise")
    os.makedirs(folder, exist_ok=True)
    command = [sys.executable, OSC_NOISE, "--code", ",".join(str(c) for c in code)]
    values = figures(run(command, folder, "osc_noise.log", dict(os.environ, SIGNOFF_DIR=folder)))
    for name in ("pn_white_dbc_hz2", "pn_flicker_dbc_hz3", "freq_mhz"):
        if name not in values or not math.isfinite(values[name]):
            raise BenchError(f"osc_noise.py printed no {name}, see {folder}/osc_noise.log")
    return (values["pn_white_dbc_hz2"], values["pn_flicker_dbc_hz3"],
            f"benches/osc_noise.py at band {code[0]}, fine {code[1]}, fine-fine {code[2]}, "
            f"{values['freq_mhz']:.2f} MHz")


def phases_lock_time(values):
    """The worst lock time for the project's row, None unless every N ran at least PHASES_MIN phases and
    every run held lock."""
    phases = values.get("lock_phases", 0)
    if phases < PHASES_MIN or values.get("lock_runs") != phases * (N_HIGH - N_LOW + 1):
        return None
    return values.get("lock_time_us")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--pn-white", type=float, help="L(f) f^2 of the 1/f^2 part, dBc Hz^2")
    parser.add_argument("--pn-flicker", type=float, help="L(f) f^3 of the 1/f^3 part, dBc Hz^3")
    args = parser.parse_args()
    if (args.pn_white is None) != (args.pn_flicker is None):
        parser.error("--pn-white and --pn-flicker go together")
    try:
        env = environment()
        points, placed = dco_points(env)
        table = os.path.join(env["dir"], "model_table.csv")
        points.write(table)
        print(f"dco_points = {len(points.periods)}")
        print(f"dco_point_runs = {points.runs}")

        blocks = prescaler_figures(env, REF_PS / JITTER_N)
        blocks.update(bbpd_figures(env))
        corner_file = os.path.join(env["dir"], "model_figures.txt")
        with open(corner_file, "w") as handle:
            for name, value in blocks.items():
                handle.write(f"{name} = {value:.4f}\n")
                print(f"{name} = {value:.4f}")

        command = [MODEL, "figures", "--table", table, "--figures", corner_file,
                   "--n-low", str(N_LOW), "--n-high", str(N_HIGH), "--seeds", str(SEEDS)]
        white, flicker, source = phase_noise(env, args, (*placed[JITTER_N], 32))
        command += ["--pn-white", f"{white:g}", "--pn-flicker", f"{flicker:g}"]
        print(f"pn_white_dbc_hz2 = {white:g}")
        print(f"pn_flicker_dbc_hz3 = {flicker:g}")
        print(f"phase noise from {source}")
        values = figures(run(command, env["dir"], "model.log", echo=True))
        worst = phases_lock_time(values)
        if worst is None:
            print(f"lock_time_phases_us is not printed: {values.get('lock_phases', 0):g} phases a N of at least "
                  f"{PHASES_MIN}, or a run did not hold lock")
        else:
            print(f"lock_time_phases_us = {worst:.3f}")
    except (BenchError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    finally:
        own = resource.getrusage(resource.RUSAGE_SELF)
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"cpu_s = {own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
