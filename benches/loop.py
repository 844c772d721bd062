#!/usr/bin/env python3
import math
import os
import resource
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MEAS = os.path.join(ROOT, "build", "meas", "strobe-meas")
MODEL = os.path.join(ROOT, "build", "model", "strobe-model")
COSIM = os.path.join(ROOT, "build", "cosim")
STDCELL = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                       "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")

REF_PS = 40000.0
FINE_LINES = 63
FFINE_LINES = 64
FFINE_MID = 32
FRAC_BITS = 6

# Oscillator sweep around the start code, one band. The fine span is about 1.6 coarse steps,
# which gives the first guess of the fine step. The band for 525 MHz is 13 at tt, 15 at ss and 11
# at ff, and the band for 350 MHz (N = 14) is 10, 13 and 7, so the slower bands are left out of
# the band run.
BAND_CANDIDATES = list(range(6, 16))
SWEEP_FINE = 3
SWEEP_FFINE = list(range(8, 57, 8))
FINE_SPAN_STEPS = 1.6

# Recorded starts from an earlier run of this bench with the band-middle search (benches/loop_codes.py):
# the band and sweep code, the deck's shift from the dco alone, and the decision deck's fb edge and
# threshold lead. They only place the sweep, the first open pair and the decision trials, which still
# run. LOOP_START=search ignores them, as the generator needs.
CODES = os.path.join(ROOT, "benches", "loop_codes.csv")
CODE_COLUMNS = ("corner", "n", "band", "sweep_fine", "deck_shift_ps", "decision_fb_ps", "decision_lead_ps")

# Deck slope: two open runs, this many fine-fine units either side of the start count
SLOPE_UNITS = 4

# Decision deck: the bbpd between the deck's own ref driver and prescaler output, its threshold
# found by bisection of the ref edge against the fb edge. The prescaler divides by 14 there,
# the shortest frame, because its fb edge comes from the same output flop at every N.
DECISION_N = 14
DECISION_RANGE_PS = (-20.0, 60.0)
DECISION_TRIALS = 7
# Levels that a recorded start skips; its bracket of 5 ps then takes two end trials and three more
DECISION_SKIPPED = 4
DECISION_HIGH_PS = 2000.0

# Closed transistor run. It starts at the second acquisition stage with the integral stepped by a
# few fine-fine units toward the middle of the window, so that no carry is due at the start.
CLOSED_CYCLES = 10
# The run ends past the last reference edge by more than the largest phase error it can judge
CLOSED_TAIL_PS = 2000.0
START_LEAD_PS = 20.0
START_STAGE = 2
STEP_UNITS = 3
TRACK_LOW = 16
TRACK_HIGH = 48
TRACK_STAGE = 4
KP = 1
M_LEN = 2
# The bound allows one fine-fine unit beyond the step, for the integral and the deck's own drift
DRIFT_MARGIN_UNITS = 1
HYSTERESIS_PS = 2.0
SETTLED_CYCLES = 6
FREE_FRAMES = 2

# Logic sequence under override: reset synchroniser, load, one open cycle, restart, two blank cycles.
# rstb must fall once, or Icarus never applies the asynchronous reset and the flops stay unknown.
# Until restart falls the reference only steps the sequencer, so its first edges come every 5 ns and
# the static part of the transient stays short. Restart falls on the last fast edge, which every
# open run checks.
RESET_FALL_PS = 300.0
RESET_RISE_PS = 1000.0
FAST_EDGES_PS = [2000.0 + 5000.0 * k for k in range(6)]
# The prescaler must see restart for at least 4 clk cycles, so the last fast edge, at which restart
# falls, waits this many ring cycles at the target. Held for 5 ns at N = 14 (under two cycles), the
# first frame came 3 cycles short and the settling run started 9.5 ns off.
RESTART_RING_CYCLES = 5
OPEN_CYCLES = 1
SETTLE_AFTER_ENABLE_PS = 5000.0
# The first fb edge comes about N + 1 oscillator cycles after restart falls
OPEN_EXTRA_CYCLES = 3

# Settling run length in reference cycles from reset release. The staged gain steps take the lock
# flag past cycle 100 at N = 21 (doc/failures/loop-lock-cycles.md), so the run is longer than the
# plan's 100 cycles. It is behavioural and costs under a minute.
SETTLE_CYCLES = 200
SETTLE_HOLD = 24

# Largest time step, under the 100 ps that the d_cosim bridges need
MAX_STEP_PS = 38.0

# Package and supply
R_PACKAGE = 0.5
L_PACKAGE = "1n"

# Supply current of pll_ctrl: 615 flops and about 3300 gates after a generic synthesis, taken as
# 10 fF a flop of clock pin, clock tree and internal clock nodes, and 10% of the gates at 4 fF.
# The ref domain switches about 7 pF at 25 MHz and the q4 domain about 0.64 pF at 131 MHz.
LOGIC_REF_SIDE_UM = 68.3
LOGIC_Q4_SIDE_UM = 20.7


class BenchError(Exception):
    pass


class MissingEdge(BenchError):
    pass


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("missing environment: " + " ".join(missing))
    for path in (MEAS, os.path.join(COSIM, "ctrl.inc"), os.path.join(COSIM, "settle.inc"), STDCELL):
        if not os.path.exists(path):
            raise BenchError(f"{path} is missing (make meas cosim)")
    n = int(os.environ.get("N", "21"))
    if not 14 <= n <= 21:
        raise BenchError(f"N = {n} is outside 14..21")
    return {
        "dir": os.environ["SIGNOFF_DIR"],
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "corner": os.environ["SIGNOFF_CORNER"],
        "n": n,
    }


def recorded_start(path, corner, n):
    """The recorded row for the corner and N, or None where there is none."""
    if not os.path.isfile(path):
        raise BenchError(f"{path} is missing")
    with open(path) as handle:
        lines = [line.strip() for line in handle if line.strip() and not line.startswith("#")]
    if not lines or tuple(lines[0].split(",")) != CODE_COLUMNS:
        raise BenchError(f"{path}: the header must be {','.join(CODE_COLUMNS)}")
    found = None
    for line in lines[1:]:
        fields = line.split(",")
        try:
            if len(fields) != len(CODE_COLUMNS):
                raise ValueError(f"{len(fields)} fields")
            row = {"corner": fields[0], "n": int(fields[1]), "band": int(fields[2]), "fine": int(fields[3]),
                   "shift_ps": float(fields[4]), "decision_fb_ps": float(fields[5]),
                   "decision_lead_ps": float(fields[6])}
        except ValueError as error:
            raise BenchError(f"{path}: cannot read '{line}' ({error})")
        if not (0 <= row["band"] < 16 and SWEEP_FINE <= row["fine"] <= FINE_LINES - SWEEP_FINE):
            raise BenchError(f"{path}: '{line}' is out of range")
        if (row["corner"], row["n"]) == (corner, n):
            if found:
                raise BenchError(f"{path}: two rows for {corner} at N = {n}")
            found = row
    return found


def children_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(command, cwd, log, env=None):
    """Runs a step to its end and returns its log and the CPU seconds of it and its children."""
    before = children_cpu_s()
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=handle, stderr=subprocess.STDOUT)
    cpu = children_cpu_s() - before
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command)} failed, see {log}")
    with open(log) as handle:
        return handle.read(), cpu


def meas(*args):
    result = subprocess.run([MEAS, *[str(a) for a in args]], capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"strobe-meas {' '.join(str(a) for a in args)}: {result.stderr.strip()}")
    return result.stdout


def figures(text):
    values = {}
    for line in text.splitlines():
        if "=" in line:
            name, value = line.split("=", 1)
            values[name.strip()] = float(value)
    return values


def edges(wave, column, start, stop, falling=False):
    args = ["edges", wave, column, "--from", start, "--to", stop]
    if falling:
        args.append("--falling")
    return [float(line) for line in meas(*args).split()]


# OSCILLATOR POINTS

def dco_points(env, codes, name):
    folder = os.path.join(env["dir"], name)
    os.makedirs(folder, exist_ok=True)
    out = os.path.join(folder, "points.csv")
    text = ";".join(f"{b},{f},{g}" for b, f, g in codes)
    child = dict(os.environ, SIGNOFF_DIR=folder)
    _, cpu = run([sys.executable, os.path.join(ROOT, "benches", "dco.py"), "--points", text, "--out", out],
                 ROOT, os.path.join(folder, "dco.log"), child)
    periods = {}
    with open(out) as handle:
        for line in handle:
            if line.startswith("#") or line.startswith("tier"):
                continue
            tier, band, fine, ffine, period, _ = line.strip().split(",")
            periods[(int(band), int(fine), int(ffine))] = float(period)
    missing = [code for code in codes if code not in periods]
    if missing:
        raise BenchError(f"dco points gave no period for {missing}")
    return periods, cpu


def quadratic(rows):
    """Least-squares quadratic through (code, period) rows, centred on their mean code."""
    centre = sum(x for x, _ in rows) / len(rows)
    sums = [sum((x - centre) ** k for x, _ in rows) for k in range(5)]
    moments = [sum(y * (x - centre) ** k for x, y in rows) for k in range(3)]
    matrix = [[sums[i + j] for j in range(3)] for i in range(3)]

    def determinant(m):
        return (m[0][0] * (m[1][1] * m[2][2] - m[1][2] * m[2][1])
                - m[0][1] * (m[1][0] * m[2][2] - m[1][2] * m[2][0])
                + m[0][2] * (m[1][0] * m[2][1] - m[1][1] * m[2][0]))

    whole = determinant(matrix)
    coefficients = []
    for column in range(3):
        replaced = [[moments[i] if j == column else matrix[i][j] for j in range(3)] for i in range(3)]
        coefficients.append(determinant(replaced) / whole)
    return lambda x: sum(c * (x - centre) ** k for k, c in enumerate(coefficients))


class Tuning:
    """Period of one band around the start code: least-squares quadratics through the fine sweep at
    the middle fine-fine count and through the fine-fine sweep at the start fine code, taken as
    separable. A single point of the redesigned dco wanders by up to 2 ps at ff, more than a step of
    four fine-fine units, so the sweeps are fitted rather than joined point to point."""

    def __init__(self, band, start_fine, points):
        self.band = band
        self.start_fine = start_fine
        self.fine_rows = sorted((f, p) for (b, f, g), p in points.items() if g == FFINE_MID)
        self.ffine_rows = sorted((g, p) for (b, f, g), p in points.items() if f == start_fine)
        self.fine_fit = quadratic(self.fine_rows)
        self.ffine_fit = quadratic(self.ffine_rows)
        self.offset = 0.0
        for rows, fit, name, sign in ((self.fine_rows, self.fine_fit, "fine", 1),
                                      (self.ffine_rows, self.ffine_fit, "fine-fine", -1)):
            codes = [rows[0][0] + (rows[-1][0] - rows[0][0]) * k / 64 for k in range(65)]
            if any(sign * (fit(b) - fit(a)) <= 0 for a, b in zip(codes, codes[1:])):
                raise BenchError(f"band {band}: the fit to the {name} sweep is not monotonic")

    def period(self, fine, ffine):
        return self.fine_fit(fine) + self.ffine_fit(ffine) - self.ffine_fit(FFINE_MID) + self.offset

    def count(self, fine, target_ps):
        """Fractional fine-fine count that gives the target at this fine code."""
        low, high = 0.0, float(FFINE_LINES)
        for _ in range(50):
            middle = (low + high) / 2
            if self.period(fine, middle) > target_ps:
                low = middle
            else:
                high = middle
        return (low + high) / 2

    def code(self, target_ps):
        """Fine code next to the fine-fine sweep whose count for the target lies nearest the middle of
        the tracking window, and that count."""
        codes = [f for f in range(self.start_fine - 1, self.start_fine + 2)
                 if self.fine_rows[0][0] <= f <= self.fine_rows[-1][0]]
        fine = min(codes, key=lambda f: abs(self.count(f, target_ps) - FFINE_MID))
        ffine = self.count(fine, target_ps)
        if not SLOPE_UNITS <= ffine <= FFINE_LINES - SLOPE_UNITS:
            raise BenchError(f"band {self.band}: fine-fine count {ffine:.2f} at fine {fine} leaves the sweep")
        return fine, ffine

    def fine_step_ps(self):
        return (self.fine_fit(self.start_fine + 1) - self.fine_fit(self.start_fine - 1)) / 2

    def unit_ps(self, ffine):
        return (self.ffine_fit(ffine - SLOPE_UNITS) - self.ffine_fit(ffine + SLOPE_UNITS)) / (2 * SLOPE_UNITS)

    def carry(self, ffine):
        """R, held to the 4 to 48 units that the logic uses. A smaller R than the true step ratio leaves
        a residue but never moves the period the wrong way at a carry."""
        return min(max(round(self.fine_step_ps() / self.unit_ps(ffine)), 4), 48)

    def model_table(self, path, fine, rows):
        """The fits for the loop model, and the deck's own periods at the given (count, period) rows,
        which the model fits in place of the fine-fine sweep. The model shifts the whole table to the
        deck's period itself."""
        with open(path, "w") as handle:
            handle.write(f"# band {self.band}, fits to the loop bench's sweeps, and the whole deck's own "
                         f"periods at fine {fine}\n")
            handle.write("tier,band,fine,ffine,period_ps,duty_pct\n")
            for code in range(self.fine_rows[0][0], self.fine_rows[-1][0] + 1):
                handle.write(f"fine,{self.band},{code},{FFINE_MID},{self.fine_fit(code):.4f},50\n")
            # The fine-fine rows leave out the deck's shift, so that the one at the middle count is the
            # fine row at the sweep's code, which the model averages with it.
            for ffine in range(FFINE_LINES + 1):
                period = self.fine_fit(self.start_fine) + self.ffine_fit(ffine) - self.ffine_fit(FFINE_MID)
                handle.write(f"ffine,{self.band},{self.start_fine},{ffine},{period:.4f},50\n")
            for count, period in rows:
                handle.write(f"deck,{self.band},{fine},{count},{period:.4f},50\n")

    def table(self, path):
        with open(path, "w") as handle:
            handle.write(f"# band {self.band}, fits to the loop bench's sweeps, shifted by {self.offset:.3f} ps "
                         "to the open transistor run\n")
            handle.write("tier,band,fine,ffine,period_ps,duty_pct\n")
            for fine in range(self.fine_rows[0][0], self.fine_rows[-1][0] + 1):
                handle.write(f"fine,{self.band},{fine},{FFINE_MID},{self.period(fine, FFINE_MID):.4f},50\n")
            for ffine in range(FFINE_LINES + 1):
                handle.write(f"ffine,{self.band},{self.start_fine},{ffine},{self.period(self.start_fine, ffine):.4f},50\n")


def fine_sweep(env, band, start, name):
    codes = [(band, f, FFINE_MID) for f in range(start - SWEEP_FINE, start + SWEEP_FINE + 1)]
    codes += [(band, start, g) for g in SWEEP_FFINE if g != FFINE_MID]
    points, cpu = dco_points(env, codes, name)
    return Tuning(band, start, points), cpu


def covers(tuning, target_ps):
    """Whether the fine sweep at the middle fine-fine count spans the target period."""
    periods = [period for _, period in tuning.fine_rows]
    return min(periods) <= target_ps <= max(periods)


def band_search(env, target_ps):
    """Band middles first, then the fine and fine-fine sweeps around the first guess in the chosen band.
    The second run needs the band and the guess, so the points take two runs."""
    candidates = BAND_CANDIDATES
    middles, cpu_bands = dco_points(env, [(b, 32, FFINE_MID) for b in candidates], "points_bands")
    band = min(candidates, key=lambda b: abs(middles[(b, 32, FFINE_MID)] - target_ps))
    slowest, fastest = candidates[0], candidates[-1]
    coarse = (middles[(slowest, 32, FFINE_MID)] - middles[(fastest, 32, FFINE_MID)]) / (fastest - slowest)
    guess = 32 + (target_ps - middles[(band, 32, FFINE_MID)]) / (FINE_SPAN_STEPS * coarse / FINE_LINES)
    start = min(max(round(guess), SWEEP_FINE), FINE_LINES - SWEEP_FINE)
    tuning, cpu_sweep = fine_sweep(env, band, start, "points_sweep")
    return tuning, cpu_bands + cpu_sweep


def sweep(env, target_ps, recorded=None):
    """Fine and fine-fine sweeps of the band for the target, from the recorded start where there is one
    and it spans the target, else from the band-middle search. Returns the fits, their CPU seconds and
    whether the recorded start served."""
    cpu = 0.0
    tuning, from_record = None, False
    if recorded:
        band, start = recorded["band"], recorded["fine"]
        tuning, cpu = fine_sweep(env, band, start, "points_recorded")
        if not covers(tuning, target_ps):
            print(f"sweep_start: fell back to the band-middle search, {target_ps:.1f} ps lies outside "
                  f"band {band} at fine {start - SWEEP_FINE} to {start + SWEEP_FINE}")
            tuning = None
        else:
            from_record = True
    if tuning is None:
        tuning, cpu_search = band_search(env, target_ps)
        cpu += cpu_search

    # The fine-fine sweep serves the fine codes next to its own. A first guess that missed by more
    # is moved once and measured again. From a recorded start it aims at the period that the dco
    # alone runs where the deck runs at the target, because the deck's shift can exceed a fine step.
    aim = target_ps - (recorded["shift_ps"] if from_record else 0.0)
    start = tuning.start_fine
    best = min(range(start - SWEEP_FINE, start + SWEEP_FINE + 1),
               key=lambda f: abs(tuning.period(f, FFINE_MID) - aim))
    if abs(best - start) > 1:
        start = min(max(best, SWEEP_FINE), FINE_LINES - SWEEP_FINE)
        tuning, cpu_again = fine_sweep(env, tuning.band, start, "points_sweep_again")
        cpu += cpu_again
    return tuning, cpu, from_record


# TRANSISTOR DECK

def registers(fields):
    command = [sys.executable, os.path.join(ROOT, "benches", "cosim", "cosim_gen.py"), "params"]
    command += [f"{name}={value}" for name, value in fields.items()]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"register fields: {(result.stderr or result.stdout).strip()}")
    return result.stdout


def ctrl_inputs():
    """Input nets of the logic in the cosim include, to wire ck_mon where the logic has it."""
    sys.path.insert(0, os.path.join(ROOT, "benches", "cosim"))
    import cosim_gen
    return set(cosim_gen.CTRL_INPUTS)


def ref_source(edges_ps, vdd, stop_ps):
    """Rising reference edges at the given times. The kit inverter after the source inverts it."""
    points = [(0.0, vdd)]
    for index, edge in enumerate(edges_ps):
        following = edges_ps[index + 1] if index + 1 < len(edges_ps) else edge + REF_PS
        high = min(REF_PS / 2, (following - edge) / 2)
        for t, v in ((edge - 25, vdd), (edge + 25, 0.0), (edge + high - 25, 0.0), (edge + high + 25, vdd)):
            if points[-1][0] < t < stop_ps:
                points.append((t, v))
    return "pwl(" + " ".join(f"{t:.3f}p {v:g}" for t, v in points) + ")"


def transistor_deck(env, name, fields, ref_edges_ps, stop_ps, power_window=None, probes=()):
    vdd = env["vdd"]
    folder = os.path.join(env["dir"], name)
    os.makedirs(folder, exist_ok=True)
    wave = os.path.join(folder, "wave.txt")
    monitor = []
    if "ckmon" in ctrl_inputs():
        monitor = ["* CK MONITOR INPUT OF THE LOGIC", "vckmon ck ckmon 0", ""]
    lines = [
        f"* loop bench {name}, corner {env['corner']}, N = {env['n']}",
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {os.path.join(ROOT, 'benches', 'phy_load.sp')}",
        f".include {os.path.join(ROOT, 'circuits', 'pll_top.sp')}",
        f".include {os.path.join(COSIM, 'ctrl.inc')}",
        registers(fields),
        "* SUPPLY THROUGH THE PACKAGE",
        "* The PHY tree loads sit on the bench supply, so the supply power is the IP's own.",
        "vsupply supply 0 {vdd}",
        f"rpackage supply package {R_PACKAGE}",
        f"lpackage package avdd {L_PACKAGE}",
        "vbench bench 0 {vdd}",
        "",
        "* LOGIC SUPPLY CURRENT",
        "xlogic_ref logic_ref ref avdd 0 sg13g2_buf_8",
        f"xlogic_ref_load logic_ref 0 cap_cmim w={LOGIC_REF_SIDE_UM}u l={LOGIC_REF_SIDE_UM}u",
        "xlogic_q4 logic_q4 q4 avdd 0 sg13g2_buf_2",
        f"xlogic_q4_load logic_q4 0 cap_cmim w={LOGIC_Q4_SIDE_UM}u l={LOGIC_Q4_SIDE_UM}u",
        "",
        "* REFERENCE, 25 MHz through a kit inverter",
        f"vref_source ref_source 0 {ref_source(ref_edges_ps, vdd, stop_ps)}",
        "rref_source ref_source ref_drive 200",
        "xref_driver ref ref_drive bench 0 sg13g2_inv_4",
        "",
        "* RESET",
        f"vrstb rstb 0 pwl(0 {vdd:g} {RESET_FALL_PS:.0f}p {vdd:g} {RESET_FALL_PS + 50:.0f}p 0 "
        f"{RESET_RISE_PS:.0f}p 0 {RESET_RISE_PS + 50:.0f}p {vdd:g})",
        "",
        *monitor,
        "* PLL",
        "xtop ref en " + " ".join(f"b{i}" for i in range(16)),
        "+ " + " ".join(f"f{i}" for i in range(63)),
        "+ " + " ".join(f"g{i}" for i in range(64)),
        "+ p0 p1 p2 s0 s1 cal restart " + " ".join(f"t{i}" for i in range(7)),
        "+ th chop early q4 fb dec ck dqs90 avdd 0 pll_top",
        # With en low the ring has this one state, given here to help the operating point converge
        ".nodeset v(xtop.xdco.n0)={vdd} v(xtop.xdco.n1)=0 v(xtop.xdco.n2)={vdd} v(xtop.xdco.n3)=0 "
        "v(xtop.xdco.n4)={vdd}",
        "xload_ck ck bench 0 phy_load",
        "xload_dqs dqs90 bench 0 phy_load",
        "",
        ".control",
        "set num_threads=1",
        # ngspice drops trtol to 1 when XSPICE devices are present, which doubles the run time; the
        # open and closed runs share this setting, so the deck's own period stays consistent.
        "set xtrtol=7",
        "set wr_singlescale",
        "set wr_vecnames",
        # A disabled tri-state unit leaves its inner nodes to leakage, and the deck's operating point
        # fails every gmin and source step without a shunt from each node to ground. 1 TOhm was
        # enough at tt, but at ff on the trimmed keepers both solvers failed with it, and 1 GOhm
        # (1.3 nA a node at most) finds the point with either. KLU solves the deck about 1.4 times
        # faster than the default solver.
        "option method=trap rshunt=1e9" + ("" if env.get("sparse") else " klu"),
        f"tran 2p {stop_ps:.0f}p 0 {MAX_STEP_PS:.0f}p",
        "let fine_code = (" + "+".join(f"v(f{i})" for i in range(FINE_LINES)) + f")/{vdd:g}",
        "let ffine_code = (" + "+".join(f"v(g{i})" for i in range(FFINE_LINES)) + f")/{vdd:g}",
        f"wrdata {wave} v(ref) v(fb) v(early) v(q4) v(en) v(restart) v(lock) v(xtop.dco_out) v(ck) v(dqs90) "
        "v(ref_source) i(vsupply) fine_code ffine_code" + "".join(f" {probe}" for probe in probes),
        *([f"meas tran supply_current avg i(vsupply) from={power_window[0]:.0f}p to={power_window[1]:.0f}p"]
          if power_window else []),
        "rusage traniter tranpoints",
        ".endc",
        ".end",
    ]
    deck = os.path.join(folder, "deck.sp")
    with open(deck, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    try:
        log, cpu = run(["ngspice", "-b", deck], folder, os.path.join(folder, "ngspice.log"))
    except BenchError:
        # Where KLU finds no operating point, every deck of the corner goes to the default solver, so
        # the runs that are compared still match.
        with open(os.path.join(folder, "ngspice.log"), errors="replace") as handle:
            failed_op = "operating point could not be simulated" in handle.read()
        if env.get("sparse") or not failed_op:
            raise
        env["sparse"] = True
        print("sparse_solver = 1", flush=True)
        return transistor_deck(env, name, fields, ref_edges_ps, stop_ps, power_window, probes)
    for bad in ("Error", "error:", "aborted", "Timestep too small", "time reversal"):
        if bad in log:
            raise BenchError(f"{name}: ngspice reported '{bad}', see {folder}/ngspice.log")
    env.setdefault("counts", {})[name] = solver_counts(log)
    return wave, log, cpu


def solver_counts(log):
    """Transient time points and Newton iterations from ngspice's rusage, or None where it printed none."""
    found = {}
    for line in log.splitlines():
        for key, name in (("Transient timepoints =", "points"), ("Transient iterations =", "iterations")):
            if line.strip().startswith(key):
                found[name] = int(float(line.split("=")[1]))
    return (found["points"], found["iterations"]) if len(found) == 2 else None


def print_counts(env, step, prefixes):
    """Summed time points and iterations of the step's decks, whose names start with the prefixes."""
    chosen = [value for name, value in env.get("counts", {}).items() if name.startswith(prefixes)]
    if not chosen or None in chosen:
        print(f"{step}: ngspice printed no time points or iterations for some deck")
        return
    print(f"{step}_time_points = {sum(points for points, _ in chosen)}")
    print(f"{step}_iterations = {sum(iterations for _, iterations in chosen)}")


def base_fields(env, tuning, fine, ffine_count):
    return {
        "n": env["n"],
        "ovr_en": 1,
        "ovr_band": tuning.band,
        "ovr_fine": fine,
        "ovr_ffine": ffine_count,
        "r_carry": tuning.carry(ffine_count),
        "open_cycles": OPEN_CYCLES,
        # The duty trim search steps the dcc during acquisition and moved the ring's period by about
        # 1.5 ps within the closed run at tt, against the 1.2 ps of the step itself, so the loop
        # decks hold the trim at its reset code.
        "trim_en": 0,
    }


def periodic_edges(first_ps, stop_ps):
    count = int((stop_ps - first_ps) / REF_PS) + 1
    return [first_ps + k * REF_PS for k in range(count)]


def reference(startup_ps, after_restart_ps, stop_ps):
    return startup_ps + periodic_edges(after_restart_ps, stop_ps)


def ring_period_ps(wave, start_s, stop_s):
    """Mean period over an even number of cycles. In the whole deck the divide-by-2 loads the ring
    differently in its two states, so its cycles alternate by about 13 ps at tt."""
    dco = edges(wave, "v(xtop.dco_out)", start_s, stop_s)
    if len(dco) < 9:
        raise BenchError(f"fewer than 9 oscillator edges in {start_s * 1e9:.1f} to {stop_s * 1e9:.1f} ns")
    cycles = (len(dco) - 1) // 2 * 2
    return (dco[cycles] - dco[0]) / cycles * 1e12


def divider_figures(wave, start_s, fb_s):
    """Divide-by-2 seen on the ring: the cycle launched by an edge that CK rises from, less the other
    cycles, and whether CK rises from the edge that launches fb. Each CK edge belongs to the last
    ring edge before it, which holds while the clock path is shorter than a cycle."""
    dco = edges(wave, "v(xtop.dco_out)", start_s, fb_s)
    ck = edges(wave, "v(ck)", start_s, fb_s + 5e-9)
    if len(dco) < 9:
        raise BenchError(f"fewer than 9 oscillator edges in {start_s * 1e9:.1f} to {fb_s * 1e9:.1f} ns")
    launches = set()
    for rise in ck:
        before = [index for index, t in enumerate(dco) if t < rise]
        if before:
            launches.add(before[-1])
    # the last ring edge before fb may launch a CK edge that lies past the window of dco edges
    inside = sorted(index for index in launches if index < len(dco) - 1)
    if len(inside) < 3 or any(b - a != 2 for a, b in zip(inside, inside[1:])):
        raise BenchError(f"CK does not rise from every second ring edge in {start_s * 1e9:.1f} to "
                         f"{fb_s * 1e9:.1f} ns")
    periods = [(b - a) * 1e12 for a, b in zip(dco, dco[1:])]
    rising = [p for index, p in enumerate(periods) if (index - inside[0]) % 2 == 0]
    other = [p for index, p in enumerate(periods) if (index - inside[0]) % 2 == 1]
    launch = len(dco) - 1
    return sum(rising) / len(rising) - sum(other) / len(other), (launch - inside[0]) % 2 == 0


# OPEN TRANSISTOR RUNS

def startup_edges(n):
    held = max(FAST_EDGES_PS[-1] - FAST_EDGES_PS[-2], RESTART_RING_CYCLES * REF_PS / n)
    return FAST_EDGES_PS[:-1] + [FAST_EDGES_PS[-2] + held]


def open_stop_ps(n):
    return startup_edges(n)[-1] + (n + OPEN_EXTRA_CYCLES) * REF_PS / n


def open_run(env, name, tuning, fine, ffine_count, stop=None):
    """Holds the code through reset, load, one open cycle and restart, to time the deck's own
    oscillator and its first fb edge. The first decision acts after the second fb edge."""
    startup = startup_edges(env["n"])
    stop = stop or open_stop_ps(env["n"])
    fields = base_fields(env, tuning, fine, ffine_count)
    wave, _, cpu = transistor_deck(env, name, fields, reference(startup, startup[-1] + REF_PS, stop), stop)
    return dict(open_figures(wave, name, stop, startup), cpu_s=cpu, count=ffine_count)


def kick_stop_ps(env, opened, tuning, fine, count):
    """End of a kick-end run, one ring cycle past the first fb edge that the open run predicts at the
    count, as the closed run places its reference."""
    period = tuning.period(fine, count)
    predicted = opened["fb_ps"] + opened["cycles_to_fb"] * (period - opened["period_ps"])
    return min(predicted + period, open_stop_ps(env["n"]))


def kick_end(env, name, tuning, fine, count, opened):
    """Open run at a kick end, stopped just past its first fb edge, so that its period is taken over
    the same window as the pair's. Where the edge has not come by then, the run is made again to the
    pair's stop."""
    stop = kick_stop_ps(env, opened, tuning, fine, count)
    try:
        return open_run(env, name, tuning, fine, count, stop)
    except MissingEdge as error:
        print(f"kick_end: fell back to the pair's stop, {error}")
    return open_run(env, name, tuning, fine, count)


def open_figures(wave, name, stop, startup):
    stop_s = stop * 1e-12
    restart_fall = edges(wave, "v(restart)", 0, stop_s, falling=True)[0]
    if not startup[-1] < restart_fall * 1e12 < startup[-1] + 1000:
        raise BenchError(f"{name}: restart fell at {restart_fall * 1e9:.2f} ns, off the logic's start-up sequence")
    fb = edges(wave, "v(fb)", restart_fall, stop_s)
    if not fb:
        raise MissingEdge(f"{name}: no fb edge by {stop / 1000:.1f} ns")
    en = edges(wave, "v(en)", 0, stop_s)[0]
    period = ring_period_ps(wave, en + SETTLE_AFTER_ENABLE_PS * 1e-12, fb[0])
    alternation, ck_rises = divider_figures(wave, en + SETTLE_AFTER_ENABLE_PS * 1e-12, fb[0])
    dco = edges(wave, "v(xtop.dco_out)", 0, stop_s)
    cycles_to_fb = sum(1 for t in dco if en < t <= fb[0])
    latency = sum(1 for t in dco if restart_fall < t <= fb[0])
    out_delay = (fb[0] - max(t for t in dco if t <= fb[0])) * 1e12
    q4 = edges(wave, "v(q4)", restart_fall, fb[0])
    q4_delay = sum(t - max(d for d in dco if d <= t) for t in q4) / len(q4) * 1e12
    source = edges(wave, "v(ref_source)", 0, stop_s, falling=True)
    ref = edges(wave, "v(ref)", 0, stop_s)
    chain = sum(r - s for r, s in zip(ref, source)) / min(len(ref), len(source)) * 1e12
    return {"period_ps": period, "fb_ps": fb[0] * 1e12, "cycles_to_fb": cycles_to_fb, "chain_ps": chain,
            "latency": latency, "out_delay_ps": out_delay, "q4_delay_ps": q4_delay,
            "alternation_ps": alternation, "ck_rises_at_fb": ck_rises}


def pair_kept(settled_count, centre):
    """Whether a pair serves: its settled count lies within 12 units of its centre and at least 4 units
    inside the tracking window."""
    near = abs(settled_count - centre) <= 3 * SLOPE_UNITS
    inside = TRACK_LOW + SLOPE_UNITS <= settled_count <= TRACK_HIGH - SLOPE_UNITS
    return near and inside


def open_pair(env, tuning, fine, centre, target_ps, tag=""):
    """Two open runs alike, SLOPE_UNITS either side of the centre count, for the deck's own unit and
    the count at which it runs at the target period."""
    low, high = centre - SLOPE_UNITS, centre + SLOPE_UNITS
    lower = open_run(env, "open" + tag, tuning, fine, low)
    upper = open_run(env, "open_high" + tag, tuning, fine, high)
    unit_ps = (lower["period_ps"] - upper["period_ps"]) / (high - low)
    if unit_ps <= 0:
        raise BenchError(f"the deck's period rose from {lower['period_ps']:.3f} to "
                         f"{upper['period_ps']:.3f} ps with more fine-fine units")
    settled = low + (lower["period_ps"] - target_ps) / unit_ps
    return {"fine": fine, "low": low, "high": high, "lower": lower, "upper": upper, "unit_ps": unit_ps,
            "settled_count": settled, "cpu_s": lower["cpu_s"] + upper["cpu_s"]}


# DECISION DECK

def decision_deck(env, folder, name, period_ps, ref_edge_ps):
    """The bbpd with the ref driver and loads of the loop deck, and fb from the prescaler, clocked
    through a kit inverter at the ring's period. Returns the first fb edge after restart, the ref
    edge and the decision, or the fb edge alone when ref_edge_ps is None."""
    vdd = env["vdd"]
    p, s = DECISION_N >> 2, DECISION_N & 3
    restart_fall_ps = 3000.0
    stop = (restart_fall_ps + (DECISION_N + 3) * period_ps if ref_edge_ps is None
            else ref_edge_ps + DECISION_HIGH_PS + 1000.0)
    ref = "0" if ref_edge_ps is None else (
        f"pwl(0 {vdd:g} {ref_edge_ps - 25:.3f}p {vdd:g} {ref_edge_ps + 25:.3f}p 0 "
        f"{ref_edge_ps + DECISION_HIGH_PS - 25:.3f}p 0 {ref_edge_ps + DECISION_HIGH_PS + 25:.3f}p {vdd:g})")
    lines = [
        f"* loop bench decision deck {name}, corner {env['corner']}",
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {STDCELL}",
        # The package and decoupling are left out. A trial deck with the package and 105 pF of MIM
        # moved the threshold at tt by under 0.1 ps.
        "vsupply avdd 0 {vdd}",
        "vbench bench 0 {vdd}",
        "",
        "* RING OUTPUT, through a kit inverter into the wire load of pll_top",
        f"vclock_source clock_source 0 pulse({vdd:g} 0 1n 50p 50p {period_ps / 2 - 50:.3f}p {period_ps:.3f}p)",
        "rclock_source clock_source clock_drive 200",
        "xclock_driver dco_out clock_drive avdd 0 sg13g2_inv_4",
        "cw_dco_out dco_out 0 15f",
        "",
        "* CODE LINES, held as the logic holds them",
        f"vp0 p0 0 {vdd * (p & 1):g}",
        f"vp1 p1 0 {vdd * (p >> 1 & 1):g}",
        f"vp2 p2 0 {vdd * (p >> 2 & 1):g}",
        f"vs0 s0 0 {vdd * (s & 1):g}",
        f"vs1 s1 0 {vdd * (s >> 1 & 1):g}",
        "vcal cal 0 0",
        f"vrestart restart 0 pwl(0 {vdd:g} {restart_fall_ps - 25:.0f}p {vdd:g} {restart_fall_ps + 25:.0f}p 0)",
        "vtrim trim 0 0",
        "vchop chop 0 0",
        "",
        "* REFERENCE, as in the loop deck, and the logic's load on it",
        f"vref_source ref_source 0 {ref if ref_edge_ps is not None else vdd}",
        "rref_source ref_source ref_drive 200",
        "xref_driver ref ref_drive bench 0 sg13g2_inv_4",
        "xlogic_ref logic_ref ref avdd 0 sg13g2_buf_8",
        f"xlogic_ref_load logic_ref 0 cap_cmim w={LOGIC_REF_SIDE_UM}u l={LOGIC_REF_SIDE_UM}u",
        "",
        "* BLOCKS ON ref AND fb",
        "xprescaler dco_out p0 p1 p2 s0 s1 cal restart q4 fb avdd 0 prescaler",
        "cw_fb fb 0 7.5f",
        "xbbpd ref fb early avdd 0 bbpd",
        "xdcc dco_out trim trim trim trim trim trim trim trim chop ref clkp clkn dec avdd 0 dcc",
        "cw_clkp clkp 0 4.5f",
        "cw_clkn clkn 0 4.5f",
        "",
        ".control",
        "set num_threads=1",
        "option method=trap rshunt=1e9 klu",
        f"tran 2p {stop:.0f}p 0 {MAX_STEP_PS:.0f}p",
        "let fb_edge = -1",
        "let ref_edge = -1",
        "let decision = -1",
        f"meas tran fb_edge when v(fb)={vdd / 2:g} rise=1 td={restart_fall_ps:.0f}p",
        *([f"meas tran ref_edge when v(ref)={vdd / 2:g} rise=1 td={restart_fall_ps:.0f}p",
           f"meas tran decision find v(early) at={stop - 100:.0f}p"] if ref_edge_ps is not None else []),
        "echo decision_deck $&fb_edge $&ref_edge $&decision",
        "rusage traniter tranpoints",
        ".endc",
        ".end",
    ]
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    log, cpu = run(["ngspice", "-b", deck], folder, os.path.join(folder, f"{name}.log"))
    env.setdefault("counts", {})[f"decision_{name}"] = solver_counts(log)
    found = [line.split()[1:] for line in log.splitlines() if line.startswith("decision_deck ")]
    if len(found) != 1 or len(found[0]) != 3:
        raise BenchError(f"decision deck {name} printed no result, see {folder}/{name}.log")
    fb_s, ref_s, decision = (float(v) for v in found[0])
    if fb_s <= 0 or (ref_edge_ps is not None and (ref_s <= 0 or decision < -0.5)):
        raise BenchError(f"decision deck {name}: a measure failed, see {folder}/{name}.log")
    if ref_edge_ps is not None and 0.1 * vdd < decision < 0.9 * vdd:
        raise BenchError(f"decision deck {name}: early sits at {decision:.2f} V, between the levels")
    return fb_s * 1e12, ref_s * 1e12, decision > vdd / 2, cpu


def threshold(trials):
    """Phase error at which the bbpd turns from late to early, from (error, early) trials: midway
    between the largest error decided late and the smallest decided early, which must lie above it."""
    late = [e for e, early in trials if not early]
    early = [e for e, early in trials if early]
    if not late or not early:
        raise BenchError("the decision trials did not find both decisions")
    if max(late) >= min(early):
        raise BenchError(f"the bbpd decided late at {max(late):.2f} ps and early at {min(early):.2f} ps")
    return (max(late) + min(early)) / 2, min(early) - max(late)


def bisect_decisions(decide, low, high, levels, ends=False):
    """Bisects the ref lead between low and high in the given number of levels, with decide(name, lead)
    giving (error, early). With ends, both ends are decided first, and None is returned unless the
    lower end is late and the upper one early."""
    trials = []
    if ends:
        for name, lead in (("end_low", low), ("end_high", high)):
            trials.append(decide(name, lead))
        if trials[0][1] or not trials[1][1]:
            return None
    for trial in range(levels):
        lead = (low + high) / 2
        error, early = decide(f"trial{trial}", lead)
        trials.append((error, early))
        if early:
            high = lead
        else:
            low = lead
    return trials


def recorded_bracket(lead_ps):
    """The bracket of the full bisection, DECISION_SKIPPED levels down, that holds the recorded lead."""
    low, high = DECISION_RANGE_PS
    span = (high - low) / 2 ** DECISION_SKIPPED
    index = min(max(math.floor((lead_ps - low) / span), 0), 2 ** DECISION_SKIPPED - 1)
    return low + index * span, low + (index + 1) * span


def decision_offset(env, period_ps, recorded=None):
    """The bbpd's threshold with the deck's own ref and fb edges. The bbpd bench drives both pins
    alike, but in the deck ref comes from a kit inverter in about 25 ps and fb from the prescaler's
    flop in about 65 ps (20 to 80%), and the slower input's buffers switch later."""
    folder = os.path.join(env["dir"], "decision")
    os.makedirs(folder, exist_ok=True)
    cpu = 0.0

    def decide(name, lead):
        nonlocal cpu
        fb_trial_ps, ref_ps, early, used = decision_deck(env, folder, name, period_ps, fb_ps + lead)
        cpu += used
        return ref_ps - fb_trial_ps, early

    # The recorded fb edge and lead start the bisection DECISION_SKIPPED levels down. Its bracket
    # is a bracket of the full bisection, so both end on the same pair of trials.
    trials = None
    if recorded:
        fb_ps = recorded["decision_fb_ps"]
        low, high = recorded_bracket(recorded["decision_lead_ps"])
        trials = bisect_decisions(decide, low, high, DECISION_TRIALS - DECISION_SKIPPED, ends=True)
        from_record = trials is not None
        if not from_record:
            print(f"decision_start: fell back to the whole bisection, the recorded bracket {low:g} to "
                  f"{high:g} ps does not hold the threshold")
    else:
        print("decision_start: the whole bisection, no recorded start")
    if trials is None:
        from_record = False
        fb_ps, _, _, used = decision_deck(env, folder, "fb", period_ps, None)
        cpu += used
        trials = bisect_decisions(decide, *DECISION_RANGE_PS, DECISION_TRIALS)
    found, width = threshold(trials)
    return {"offset_ps": found, "bracket_ps": width, "trials": trials, "cpu_s": cpu, "recorded": from_record}


# SETTLING RUN

def settle_run(env, tuning, target_ps, opened, window):
    """Behavioural settling run from the acquisition state, on the sweeps shifted to the deck."""
    folder = os.path.join(env["dir"], "settle")
    os.makedirs(folder, exist_ok=True)
    table = os.path.join(folder, "table.csv")
    tuning.table(table)
    fine, ffine = tuning.code(target_ps)
    command = [sys.executable, os.path.join(ROOT, "benches", "settle.py"), "--table", table,
               "--n", str(env["n"]), "--band", str(tuning.band), "--fine", str(fine),
               "--ffine", f"{ffine:.4f}", "--r-carry", str(tuning.carry(ffine)),
               "--latency", str(opened["latency"]), "--out-delay-ps", f"{opened['out_delay_ps']:.1f}",
               "--vdd", f"{env['vdd']:g}", "--offset-pct", "1", "--ref-offset-ps", "200",
               "--cycles", str(SETTLE_CYCLES), "--hold", str(SETTLE_HOLD), "--dir", folder,
               "--set", f"track_low={window[0]}", f"track_high={window[1]}"]
    text, cpu = run(command, ROOT, os.path.join(folder, "settle.log"))
    values = figures(text)
    for name in ("lock_cycle", "held", "complete", "cycles"):
        if name not in values:
            raise BenchError(f"settling run printed no {name}")
    values["cpu_s"] = cpu
    return values


# CLOSED TRANSISTOR RUN

def stage_kick_units(stage):
    return min(16, KP << (2 * (TRACK_STAGE - stage)))


def closed_run(env, tuning, fine, start_count, opened, predicted_fb_ps, window, startup):
    """Transistor run from the second acquisition stage, with the reference placed just after the
    predicted fb edge."""
    aligned = predicted_fb_ps + START_LEAD_PS - opened["chain_ps"]
    stop = aligned + REF_PS * (CLOSED_CYCLES + 1) + CLOSED_TAIL_PS
    ref = reference(startup, aligned, stop)
    whole = math.floor(start_count)
    fields = base_fields(env, tuning, fine, whole)
    fields.update({"ovr_stage": START_STAGE, "kp": KP, "m_len": M_LEN,
                   "track_low": window[0], "track_high": window[1],
                   "ovr_frac": min(int((start_count - whole) * 2 ** FRAC_BITS), 2 ** FRAC_BITS - 1)})
    settled = (stop - SETTLED_CYCLES * REF_PS, stop)
    wave, log, cpu = transistor_deck(env, "closed", fields, ref, stop, settled, probes=(f"v(g{FFINE_LINES - 1})",))

    start_s, stop_s = (aligned + REF_PS / 2) * 1e-12, stop * 1e-12
    counted = figures(meas("count", wave, "v(ref)", "v(xtop.dco_out)", "--from", start_s, "--to", stop_s))
    divided = figures(meas("count", wave, "v(fb)", "v(xtop.dco_out)", "--from", start_s, "--to", stop_s))
    spur = figures(meas("spur", wave, "v(ck)", "--fref", 25e6, "--from", settled[0] * 1e-12, "--to", stop_s))

    # phase error at each reference edge, from the first one that the closed loop sees
    ref_edges = edges(wave, "v(ref)", (aligned - 1000) * 1e-12, stop_s)
    fb_edges = edges(wave, "v(fb)", (aligned - 5000) * 1e-12, stop_s)
    errors = [(r - min(fb_edges, key=lambda f: abs(f - r))) * 1e12 for r in ref_edges]
    folder = os.path.join(env["dir"], "closed")
    with open(os.path.join(folder, "errors.txt"), "w") as handle:
        handle.write("\n".join(f"{e:.3f}" for e in errors) + "\n")
    frames = closed_frames(wave, ref_edges, (aligned - 1000) * 1e-12, stop_s, env["vdd"])

    power = None
    for line in log.splitlines():
        if line.strip().startswith("supply_current"):
            power = -float(line.split("=")[1].split()[0]) * env["vdd"] * 1e3
    if power is None:
        raise BenchError("closed run: the supply current was not measured")
    return {"count_min": counted["count_min"], "count_max": counted["count_max"],
            "fb_min": divided["count_min"], "fb_max": divided["count_max"],
            "errors": errors, "errors_file": os.path.join(folder, "errors.txt"), "frames": frames,
            "spur": spur, "power_mw": power, "cpu_s": cpu}


def closed_frames(wave, ref_edges, start_s, stop_s, vdd):
    """Decision and fine-fine kick of every reference edge but the last, whose frame the run cuts."""
    rows = []
    for line in meas("lock", "frames", wave, "--from", start_s, "--to", stop_s, "--vdd", vdd).splitlines():
        fields = line.split()
        if len(fields) != 4:
            raise BenchError(f"closed run frames: cannot read '{line}'")
        rows.append({"ref_s": float(fields[0]), "early": int(fields[1]), "base": int(fields[2]),
                     "kick_units": int(fields[3])})
    if len(rows) != len(ref_edges) - 1 or any(abs(row["ref_s"] - r) > 1e-15 for row, r in zip(rows, ref_edges)):
        raise BenchError(f"closed run: {len(rows)} frames for {len(ref_edges)} reference edges")
    return rows


def kick_phase_ps(units, unit_ps):
    """Designed phase kick of a stage: its units at the deck's unit for the kick's M_LEN q4 cycles."""
    return 4 * M_LEN * units * unit_ps


def judgement_edges(errors, frames, kick_ps_of):
    """Rows of `lock closed`: each edge's error, its decision and the kick of the frame after it. The
    first decision to act is the one at the second fb edge, and a kick lowers the count when the
    decision before it was early."""
    if len(frames) != len(errors) - 1:
        raise BenchError(f"{len(frames)} frames for {len(errors)} phase errors")
    for k, frame in enumerate(frames[:FREE_FRAMES]):
        if frame["kick_units"] != 0:
            raise BenchError(f"frame {k} kicked {frame['kick_units']} units before any decision acted")
    rows = []
    for k, frame in enumerate(frames):
        units = frame["kick_units"]
        if k > 0 and units != 0 and (units < 0) != (frames[k - 1]["early"] == 1):
            raise BenchError(f"frame {k} kicked {units} units against the decision "
                             f"{'early' if frames[k - 1]['early'] else 'late'} before it")
        rows.append((errors[k], frame["early"], kick_ps_of(abs(units)) if units else 0.0))
    return rows + [(errors[-1], None, None)]


def write_judgement_edges(path, rows):
    with open(path, "w") as handle:
        for error, early, kick in rows:
            handle.write(f"{error:.3f}\n" if early is None else f"{error:.3f} {early} {kick:.4f}\n")


# MODEL FROM THE CLOSED RUN'S START

def deck_rows(tuning, fine, runs):
    """(count, period) of the deck's own open runs, checked to fall as the count rises."""
    rows = sorted((run["count"], run["period_ps"]) for run in runs)
    if len({count for count, _ in rows}) < 3:
        raise BenchError("the model needs the deck's period at three counts or more")
    for (a, pa), (b, pb) in zip(rows, rows[1:]):
        if not pb < pa:
            raise BenchError(f"band {tuning.band}, fine {fine}: the deck ran at {pa:.3f} ps at count {a} "
                             f"and {pb:.3f} ps at count {b}")
    return rows


def model_count(rows, base, start_period_ps, target_ps):
    """Count at which the least-squares quadratic through the deck rows, the curve that the model
    fits to them, runs at the target, given that it runs at the start period at the base count."""
    fit = quadratic(rows)
    aim = fit(base) - (start_period_ps - target_ps)
    low, high = rows[0][0], rows[-1][0]
    if not fit(high) <= aim <= fit(low):
        raise BenchError(f"the deck's start period {start_period_ps:.3f} ps puts the model outside counts "
                         f"{low} to {high}")
    for _ in range(60):
        middle = (low + high) / 2
        if fit(middle) > aim:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def model_inputs(env, tuning, fine, pair, start_count, target_ps, recorded=None):
    """What the model takes from the deck besides the pair: the bbpd bench's aperture and delay, the
    bbpd's threshold in the decision deck, and two open runs at the ends of the kick from the base."""
    sys.path.insert(0, os.path.join(ROOT, "benches"))
    import model as model_bench
    folder = os.path.join(env["dir"], "model")
    os.makedirs(folder, exist_ok=True)
    before = children_cpu_s()
    try:
        bbpd = model_bench.bbpd_figures(dict(env, dir=folder))
    except model_bench.BenchError as error:
        raise BenchError(f"bbpd figures: {error}")
    decided = decision_offset(env, target_ps, recorded)

    # The kick moves the count 16 units from the base, past the pair's 8, where the dco-alone fit
    # strays from the deck by up to 20% (benches/loop.md), so the deck is run at both ends.
    # A window of 12 to 20 cycles moves their periods by up to 0.7 ps and step_error_pct by up to 22
    # points (Loop bench, section Kick ends), so only the cycles past the first fb edge are left out.
    base = math.floor(start_count)
    kick = stage_kick_units(START_STAGE)
    ends = [kick_end(env, f"kick_{name}", tuning, fine, count, pair["lower"])
            for name, count in (("low", max(base - kick, 0)), ("high", min(base + kick, FFINE_LINES)))]

    opened = pair["lower"]
    phases = {run["ck_rises_at_fb"] for run in (pair["lower"], pair["upper"], *ends)}
    if len(phases) != 1:
        raise BenchError("the open runs disagree on the divide-by-2 state at the first fb edge")
    return {
        "blocks": {"fb_delay_ps": opened["out_delay_ps"], "q4_delay_ps": opened["q4_delay_ps"],
                   "latency_extra": opened["latency"] - env["n"], **bbpd,
                   "bbpd_offset_ps": decided["offset_ps"]},
        "bbpd_bench_offset_ps": bbpd["bbpd_offset_ps"],
        "decision": decided,
        "rows": deck_rows(tuning, fine, [pair["lower"], pair["upper"], *ends]),
        "alternation_ps": (pair["lower"]["alternation_ps"] + pair["upper"]["alternation_ps"]) / 2,
        "ck_rises_at_fb": phases.pop(),
        "base": base,
        "cpu_s": children_cpu_s() - before,
        "decision_cpu_s": decided["cpu_s"],
        "kick_cpu_s": sum(end["cpu_s"] for end in ends),
    }


def model_run(env, closed, tuning, fine, start_count, target_ps, inputs):
    """The loop model from the closed transistor run's start, on the deck's own figures, and its
    phase-error trajectory against the deck's."""
    if not os.access(MODEL, os.X_OK):
        raise BenchError(f"{MODEL} is not built (make model-build)")
    folder = os.path.join(env["dir"], "model")
    os.makedirs(folder, exist_ok=True)
    figures_file = os.path.join(folder, "figures.txt")
    with open(figures_file, "w") as handle:
        handle.write("".join(f"{name} = {value:.4f}\n" for name, value in inputs["blocks"].items()))
    table = os.path.join(folder, "table.csv")
    tuning.model_table(table, fine, inputs["rows"])
    errors = closed["errors"]

    # The deck holds the whole start count until the first decision acts after the second fb edge,
    # so its first two frames give its own period there. The open pair predicts it to about 0.3 ps,
    # which is 15 ps of phase a frame, so the model starts from the closed run's own drift.
    drift_ps = (errors[FREE_FRAMES] - errors[0]) / FREE_FRAMES
    start_period_ps = target_ps - drift_ps / env["n"]
    settled_count = model_count(inputs["rows"], inputs["base"], start_period_ps, target_ps)
    command = [MODEL, "step", "--table", table,
               "--figures", figures_file, "--n", str(env["n"]), "--band", str(tuning.band), "--fine", str(fine),
               "--ffine", f"{settled_count:.4f}", "--stage", str(START_STAGE),
               "--step-units", f"{start_count - settled_count:.4f}", "--ref-offset-ps", f"{errors[0]:.2f}",
               "--cycles", str(len(errors) - 1), "--deck-period-ps", f"{target_ps:.4f}",
               "--divider-alternation-ps", f"{inputs['alternation_ps']:.3f}",
               "--ck-rises-at-fb", "1" if inputs["ck_rises_at_fb"] else "0"]
    text, _ = run(command, folder, os.path.join(folder, "model.log"))
    trajectory = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[0] == "cycle" and fields[2] == "error_ps":
            trajectory[int(fields[1])] = float(fields[3])
    if sorted(trajectory) != list(range(len(errors))):
        raise BenchError(f"the model printed cycles {sorted(trajectory)}, see {folder}/model.log")
    model_file = os.path.join(folder, "errors.txt")
    with open(model_file, "w") as handle:
        handle.write("".join(f"{trajectory[k]:.3f}\n" for k in range(len(errors))))
    compared = figures(meas("lock", "compare", closed["errors_file"], model_file,
                            "--hysteresis-ps", HYSTERESIS_PS))
    compared["trajectory"] = [trajectory[k] for k in range(len(errors))]
    compared["settled_count"] = settled_count
    return compared


def deck_runs(env, target_ps):
    """Oscillator points, open pair, settling run and closed transistor run, with their figures
    printed. Returns what the model comparison takes from them."""
    # oscillator points on the dco alone
    recorded = None
    if os.environ.get("LOOP_START") == "search":
        print("sweep_start: band-middle search, as LOOP_START asks")
    else:
        recorded = recorded_start(CODES, env["corner"], env["n"])
        if recorded is None:
            print(f"sweep_start: fell back to the band-middle search, no recorded start for N {env['n']} "
                  f"at {env['corner']}")
    tuning, cpu_points, from_record = sweep(env, target_ps, recorded)
    print(f"start_recorded = {1 if from_record else 0}")
    print(f"sweep_band = {tuning.band}")
    print(f"sweep_fine = {tuning.start_fine}")

    # The whole deck runs a little off the dco alone (package drop, real loads), so the first pair
    # is centred on the sweep shifted by the recorded deck shift where the recorded start served.
    expected_shift = recorded["shift_ps"] if from_record else 0.0
    tuning.offset = expected_shift
    try:
        fine, ffine = tuning.code(target_ps)
    except BenchError as error:
        if not expected_shift:
            raise
        print(f"first_pair: fell back to the dco's own code, the recorded shift gives no code ({error})")
        expected_shift = tuning.offset = 0.0
        fine, ffine = tuning.code(target_ps)
    print(f"expected_shift_ps = {expected_shift:.3f}")
    print(f"band = {tuning.band}")
    print(f"fine = {fine}")
    print(f"fine_step_ps = {tuning.fine_step_ps():.3f}")
    print(f"finefine_unit_ps = {tuning.unit_ps(ffine):.4f}")
    print(f"r_carry = {tuning.carry(ffine)}")
    print(f"points_cpu_s = {cpu_points:.1f}")

    # The deck's unit and settled count come from two open runs alike around that code. Where its
    # count lands near a window edge or far from the pair, the pair is run again at the code that
    # the sweep shifted by the first pair gives.
    centre = round(ffine)
    pair = open_pair(env, tuning, fine, centre, target_ps)
    cpu_open = pair["cpu_s"]
    tuning.offset = 0.0
    tuning.offset = pair["lower"]["period_ps"] - tuning.period(fine, pair["low"])
    print(f"first_pair = fine {fine}, counts {pair['low']} and {pair['high']}, "
          f"settled count {pair['settled_count']:.3f}")
    second = not pair_kept(pair["settled_count"], centre)
    print(f"second_pair = {1 if second else 0}")
    if second:
        print(f"second_pair: fell back to a second pair, the first settles at count "
              f"{pair['settled_count']:.2f} against its centre {centre}")
        fine, moved_count = tuning.code(target_ps)
        pair = open_pair(env, tuning, fine, round(moved_count), target_ps, "_again")
        cpu_open += pair["cpu_s"]
        tuning.offset += pair["lower"]["period_ps"] - tuning.period(fine, pair["low"])
    opened, low, unit_ps = pair["lower"], pair["low"], pair["unit_ps"]
    settled_count = pair["settled_count"]
    print(f"deck_fine = {fine}")
    print(f"open_period_ps = {opened['period_ps']:.3f}")
    print(f"slope_periods_ps = {opened['period_ps']:.3f} at {low}, "
          f"{pair['upper']['period_ps']:.3f} at {pair['high']}")
    print(f"deck_unit_ps = {unit_ps:.4f}")
    print(f"deck_shift_ps = {tuning.offset:.3f}")
    print(f"settled_count = {settled_count:.3f}")
    print(f"open_cpu_s = {cpu_open:.1f}")
    print_counts(env, "open", ("open",))
    if not 1 <= settled_count <= FFINE_LINES - 1:
        raise BenchError(f"the deck settles at fine-fine count {settled_count:.2f}, outside 1..63")

    # behavioural settling run on the shifted sweeps
    # Where the fine step exceeds the tracking window, the target can fall between the windows of
    # two fine codes. The window is then widened just enough to hold the settled count.
    window = (min(TRACK_LOW, math.floor(settled_count) - 1), max(TRACK_HIGH, math.ceil(settled_count) + 1))
    print(f"track_window = {window[0]} to {window[1]}")

    settled = settle_run(env, tuning, target_ps, opened, window)
    print(f"settle_lock_cycle = {settled['lock_cycle']:g}")
    print(f"settle_cycles = {settled['cycles']:g}")
    print(f"settle_complete = {settled['complete']:g}")
    print(f"settle_held = {settled['held']:g}")
    print(f"settle_cpu_s = {settled['cpu_s']:.1f}")

    # closed transistor run from the second acquisition stage with a frequency step
    step = STEP_UNITS if settled_count < FFINE_MID else -STEP_UNITS
    start_count = settled_count + step
    if not window[0] <= start_count <= window[1]:
        raise BenchError(f"the closed run would start at fine-fine count {start_count:.2f}, outside the window")

    # The fraction is dithered only once the filter runs, so the ring holds the whole count
    # up to the first fb edge.
    change_ps = -(math.floor(start_count) - low) * unit_ps
    predicted = opened["fb_ps"] + opened["cycles_to_fb"] * change_ps
    closed = closed_run(env, tuning, fine, start_count, opened, predicted, window, startup_edges(env["n"]))
    # The kick spans 16 graded units, so it is taken from the sweep either side of the start base.
    kick = stage_kick_units(START_STAGE)
    base = math.floor(start_count)
    kick_ps = 4 * M_LEN * (tuning.period(fine, max(base - kick, 0))
                           - tuning.period(fine, min(base + kick, FFINE_LINES))) / 2
    drift_ps = env["n"] * (abs(start_count - settled_count) + DRIFT_MARGIN_UNITS) * unit_ps
    # The fit takes each kick at its designed size, so that its gain shows how far the deck departs from it
    rows = judgement_edges(closed["errors"], closed["frames"], lambda units: kick_phase_ps(units, unit_ps))
    edges_file = os.path.join(env["dir"], "closed", "edges.txt")
    write_judgement_edges(edges_file, rows)
    verdict = meas("lock", "closed", edges_file, "--kick-ps", f"{kick_ps:.4f}",
                   "--drift-ps", f"{drift_ps:.4f}", "--hysteresis-ps", HYSTERESIS_PS)
    with open(os.path.join(env["dir"], "closed", "judgement.txt"), "w") as handle:
        handle.write(verdict)
    judged = figures(verdict)
    errors = closed["errors"]
    print("closed run phase errors, ps: " + " ".join(f"{e:.1f}" for e in errors))
    print(f"step_units = {start_count - settled_count:.2f}")
    print(f"kick_ps = {kick_ps:.1f}")
    print(f"count_min = {closed['count_min']:g}")
    print(f"count_max = {closed['count_max']:g}")
    print(f"dco_per_fb_min = {closed['fb_min']:g}")
    print(f"dco_per_fb_max = {closed['fb_max']:g}")
    print(f"first_error_ps = {errors[0]:.1f}")
    print(f"last_error_ps = {errors[-1]:.1f}")
    print(f"sign_changes = {judged['sign_changes']:g}")
    print(f"swing_ps = {judged['swing_ps']:.1f}")
    print(f"bound_ps = {judged['bound_ps']:.1f}")
    print(f"bound_margin_ps = {judged['bound_ps'] - judged['swing_ps']:.1f}")
    print("closed run decisions, early: " + " ".join(str(frame["early"]) for frame in closed["frames"]))
    print("closed run kicks, units: " + " ".join(f"{frame['kick_units']:+d}" for frame in closed["frames"]))
    print(f"gain = {judged['gain']:.3f}")
    print(f"fit_drift_ps = {judged['fit_drift_ps']:.1f}")
    print(f"drift_last_ps = {judged['drift_last_ps']:.1f}")
    print(f"kick_last_ps = {judged['kick_last_ps']:.1f}")
    print(f"correction_last_ps = {judged['correction_last_ps']:.1f}")
    print(f"last_stage_edges = {judged['last_stage_edges']:g}")
    print(f"closed_locked = {judged['locked']:g}")
    print(f"closed_cpu_s = {closed['cpu_s']:.1f}")
    print_counts(env, "closed", ("closed",))

    right_count = (closed["count_min"] == closed["count_max"] == env["n"]
                   and closed["fb_min"] == closed["fb_max"] == env["n"])
    locked = settled["held"] == 1 and right_count and judged["locked"] == 1
    print("figures: locked from the settling run (behavioural oscillator and dividers on the deck's own "
          "period and slope) and the closed transistor run; spur, sub-spur and power from the last "
          f"{SETTLED_CYCLES} reference cycles of the closed transistor run")
    print(f"locked = {1 if locked else 0}")
    print(f"spur_dbc = {closed['spur']['spur_dbc']:.1f}")
    print(f"subspur_dbc = {closed['spur']['subspur_dbc']:.1f}")
    print(f"power_mw = {closed['power_mw']:.2f}")
    return {"tuning": tuning, "fine": fine, "pair": pair, "start_count": start_count, "recorded": recorded,
            "closed": closed}


def model_comparison(env, deck, target_ps):
    """The loop model from the closed run's start. Returns False, with step_error_pct withheld, where
    a model input or the model fails."""
    tuning, fine, pair, start_count = deck["tuning"], deck["fine"], deck["pair"], deck["start_count"]

    try:
        inputs = model_inputs(env, tuning, fine, pair, start_count, target_ps, deck["recorded"])
        print(f"bbpd_bench_offset_ps = {inputs['bbpd_bench_offset_ps']:.2f}")
        print("decision trials, error ps and early: " + " ".join(
            f"{e:.1f}:{1 if early else 0}" for e, early in inputs["decision"]["trials"]))
        print(f"decision_recorded = {1 if inputs['decision']['recorded'] else 0}")
        print(f"decision_offset_ps = {inputs['decision']['offset_ps']:.2f}")
        print(f"decision_bracket_ps = {inputs['decision']['bracket_ps']:.2f}")
        print("deck_periods_ps = " + ", ".join(f"{p:.3f} at {c}" for c, p in inputs["rows"]))
        fit = quadratic(inputs["rows"])
        base, kick = inputs["base"], stage_kick_units(START_STAGE)
        print(f"deck_kick_slower_ps = {fit(base - kick) - fit(base):.3f}")
        print(f"deck_kick_faster_ps = {fit(base) - fit(base + kick):.3f}")
        print(f"divider_alternation_ps = {inputs['alternation_ps']:.2f}")
        print(f"ck_rises_at_fb = {1 if inputs['ck_rises_at_fb'] else 0}")
        print(f"model_inputs_cpu_s = {inputs['cpu_s']:.1f}")
        print(f"decision_cpu_s = {inputs['decision_cpu_s']:.1f}")
        print(f"kick_ends_cpu_s = {inputs['kick_cpu_s']:.1f}")
        print_counts(env, "decision", ("decision_",))
        print_counts(env, "kick_ends", ("kick_",))
        compared = model_run(env, deck["closed"], tuning, fine, start_count, target_ps, inputs)
    except BenchError as error:
        print(f"model comparison not made: {error}")
        print(f"loop bench: model comparison not made: {error}", file=sys.stderr)
        return False

    print("model run phase errors, ps: " + " ".join(f"{e:.1f}" for e in compared["trajectory"]))
    print(f"model_settled_count = {compared['settled_count']:.3f}")
    print(f"limit_cycle_window = {compared['window']:g}")
    print(f"step_response_ps = {compared['response_ps']:.1f}")
    print("figures: step_error_pct from the loop model against the closed transistor run, each phase "
          "error averaged over one limit-cycle period of the deck and taken against its own last window")
    print(f"step_error_pct = {compared['step_error_pct']:.1f}")
    return True


def main():
    try:
        env = environment()
        target_ps = REF_PS / env["n"]
        deck = deck_runs(env, target_ps)
        if not model_comparison(env, deck, target_ps):
            return 1
    except BenchError as error:
        print(f"loop bench: {error}", file=sys.stderr)
        return 1
    finally:
        print(f"cpu_s = {children_cpu_s():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
