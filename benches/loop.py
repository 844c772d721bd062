#!/usr/bin/env python3
# Closed-loop bench, split form: oscillator points, an open transistor run, the behavioural
# settling run, then reference cycles on transistors started in lock.
#   signoff runs it with every block in cell; N comes from the environment (default 21).

import math
import os
import resource
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MEAS = os.path.join(ROOT, "build", "meas", "strobe-meas")
COSIM = os.path.join(ROOT, "build", "cosim")
STDCELL = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                       "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")

REF_PS = 40000.0
FINE_LINES = 63
FFINE_LINES = 64
FFINE_MID = 32
FRAC_BITS = 6

# Closed cycles on transistors and the reference lead kept at the start of them
CLOSED_CYCLES = 10
START_LEAD_PS = 20.0

# Logic sequence under override: reset synchroniser, load, one open cycle, restart, two blank cycles.
# rstb must fall once, or Icarus never applies the asynchronous reset and the flops stay unknown.
# Until restart falls the reference only steps the sequencer, so its first six edges come fast and the
# static part of the transient stays short.
RESET_FALL_PS = 300.0
RESET_RISE_PS = 1000.0
STARTUP_EDGES_PS = [2000.0, 7000.0, 12000.0, 17000.0, 27000.0, 37000.0]
OPEN_CYCLES = 1

# Settling run length in reference cycles from reset release. The staged gain steps take the lock
# flag past cycle 100 at N = 21 (doc/failures/loop-lock-cycles.md), so the run is longer than the
# plan's 100 cycles. It is behavioural and costs under a minute.
SETTLE_CYCLES = 200

# Largest time step, about 60 a cycle at 525 MHz and under the 100 ps that the d_cosim bridges need
MAX_STEP_PS = 30.0

# Package and supply
R_PACKAGE = 0.5
L_PACKAGE = "1n"


class BenchError(Exception):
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


def run(command, cwd, log):
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command)} failed, see {log}")
    with open(log) as handle:
        return handle.read()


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
    with open(os.path.join(folder, "dco.log"), "w") as handle:
        result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "dco.py"),
                                 "--points", text, "--out", out],
                                cwd=ROOT, env=child, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"dco points failed, see {folder}/dco.log")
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
    return periods


class Tuning:
    """Linear period model of one band around its middle codes."""

    def __init__(self, band, points):
        self.band = band
        self.mid = points[(band, 32, FFINE_MID)]
        self.fine_ps = (points[(band, 63, FFINE_MID)] - points[(band, 0, FFINE_MID)]) / 63
        self.ffine_ps = (points[(band, 32, 64)] - points[(band, 32, 0)]) / 64
        if self.fine_ps <= 0 or self.ffine_ps >= 0:
            raise BenchError(f"band {band}: fine {self.fine_ps:.3f} ps and fine-fine {self.ffine_ps:.4f} ps "
                             "a step move the period the wrong way")
        self.offset = 0.0

    def period(self, fine, ffine):
        return self.mid + self.offset + (fine - 32) * self.fine_ps + (ffine - FFINE_MID) * self.ffine_ps

    def code(self, target_ps):
        """Fine code and fractional fine-fine count that give the target, with the count near its middle."""
        fine = round(32 + (target_ps - self.mid - self.offset) / self.fine_ps)
        fine = min(max(fine, 0), FINE_LINES)
        ffine = FFINE_MID + (target_ps - self.period(fine, FFINE_MID)) / self.ffine_ps
        if not 16 <= ffine <= 48:
            raise BenchError(f"band {self.band}: fine-fine count {ffine:.2f} leaves 16..48 at fine {fine}")
        return fine, ffine

    def carry(self):
        return round(self.fine_ps / -self.ffine_ps)


def choose_band(env, target_ps):
    candidates = list(range(8, 16))
    points = dco_points(env, [(b, 32, FFINE_MID) for b in candidates], "points_bands")
    band = min(candidates, key=lambda b: abs(points[(b, 32, FFINE_MID)] - target_ps))
    codes = [(band, 32, FFINE_MID), (band, 0, FFINE_MID), (band, 63, FFINE_MID), (band, 32, 0), (band, 32, 64)]
    return Tuning(band, dco_points(env, codes, "points_tiers"))


# TRANSISTOR DECK

def registers(fields):
    command = [sys.executable, os.path.join(ROOT, "benches", "cosim", "cosim_gen.py"), "params"]
    command += [f"{name}={value}" for name, value in fields.items()]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"register fields: {result.stderr.strip()}")
    return result.stdout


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


def transistor_deck(env, name, fields, ref_edges_ps, stop_ps, power_window=None):
    vdd = env["vdd"]
    folder = os.path.join(env["dir"], name)
    os.makedirs(folder, exist_ok=True)
    wave = os.path.join(folder, "wave.txt")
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
        "* REFERENCE, 25 MHz through a kit inverter",
        f"vref_source ref_source 0 {ref_source(ref_edges_ps, vdd, stop_ps)}",
        "rref_source ref_source ref_drive 200",
        "xref_driver ref ref_drive bench 0 sg13g2_inv_4",
        "",
        "* RESET",
        f"vrstb rstb 0 pwl(0 {vdd:g} {RESET_FALL_PS:.0f}p {vdd:g} {RESET_FALL_PS + 50:.0f}p 0 "
        f"{RESET_RISE_PS:.0f}p 0 {RESET_RISE_PS + 50:.0f}p {vdd:g})",
        "",
        "* PLL",
        "xtop ref en " + " ".join(f"b{i}" for i in range(16)),
        "+ " + " ".join(f"f{i}" for i in range(63)),
        "+ " + " ".join(f"g{i}" for i in range(64)),
        "+ p0 p1 p2 s0 s1 cal restart " + " ".join(f"t{i}" for i in range(7)),
        "+ chop early q4 fb dec ck dqs90 avdd 0 pll_top",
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
        "option method=trap",
        f"tran 2p {stop_ps:.0f}p 0 {MAX_STEP_PS:.0f}p",
        f"wrdata {wave} v(ref) v(fb) v(early) v(q4) v(en) v(restart) v(lock) v(xtop.dco_out) v(ck) v(dqs90) "
        "v(ref_source) i(vsupply)",
        *([f"meas tran supply_current avg i(vsupply) from={power_window[0]:.0f}p to={power_window[1]:.0f}p"]
          if power_window else []),
        "rusage all",
        ".endc",
        ".end",
    ]
    deck = os.path.join(folder, "deck.sp")
    with open(deck, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    log = run(["ngspice", "-b", deck], folder, os.path.join(folder, "ngspice.log"))
    for bad in ("Error", "error:", "aborted", "Timestep too small"):
        if bad in log:
            raise BenchError(f"{name}: ngspice reported '{bad}', see {folder}/ngspice.log")
    return wave, log


def cpu_seconds(log):
    for line in log.splitlines():
        if line.startswith("Total elapsed time"):
            return float(line.split("=")[1].split()[0])
    raise BenchError("ngspice printed no elapsed time")


def base_fields(env, tuning, fine, ffine):
    whole = math.floor(ffine)
    return {
        "n": env["n"],
        "ovr_en": 1,
        "ovr_track": 1,
        "ovr_band": tuning.band,
        "ovr_fine": fine,
        "ovr_ffine": whole,
        "ovr_frac": min(int((ffine - whole) * 2 ** FRAC_BITS), 2 ** FRAC_BITS - 1),
        "r_carry": tuning.carry(),
        "open_cycles": OPEN_CYCLES,
    }


def periodic_edges(first_ps, stop_ps):
    count = int((stop_ps - first_ps) / REF_PS) + 1
    return [first_ps + k * REF_PS for k in range(count)]


def reference(after_restart_ps, stop_ps):
    return STARTUP_EDGES_PS + periodic_edges(after_restart_ps, stop_ps)


# MAIN STEPS

def open_run(env, tuning, fine, ffine):
    """Holds the code through the open and blank cycles, to time the deck's own oscillator and fb."""
    stop = STARTUP_EDGES_PS[-1] + REF_PS * 2.3
    fields = base_fields(env, tuning, fine, ffine)
    wave, log = transistor_deck(env, "open", fields, reference(STARTUP_EDGES_PS[-1] + REF_PS, stop), stop)
    stop_s = stop * 1e-12
    restart_fall = edges(wave, "v(restart)", 0, stop_s, falling=True)[0]
    fb = edges(wave, "v(fb)", restart_fall, stop_s)
    if len(fb) < 2:
        raise BenchError("open run: fewer than two fb edges after restart")
    dco = edges(wave, "v(xtop.dco_out)", 0, stop_s)
    en = edges(wave, "v(en)", 0, stop_s)[0]
    # The first decision acts after the second fb edge, so time the ring before it.
    window = [t for t in dco if en + 5e-9 <= t <= fb[1]]
    period = (window[-1] - window[0]) / (len(window) - 1) * 1e12
    cycles_to_fb = sum(1 for t in dco if en < t <= fb[0])
    latency = sum(1 for t in dco if restart_fall < t <= fb[0])
    out_delay = (fb[0] - max(t for t in dco if t <= fb[0])) * 1e12
    source = edges(wave, "v(ref_source)", 0, stop_s, falling=True)
    ref = edges(wave, "v(ref)", 0, stop_s)
    chain = sum(r - s for r, s in zip(ref, source)) / min(len(ref), len(source)) * 1e12
    return {"period_ps": period, "fb_ps": [t * 1e12 for t in fb], "cycles_to_fb": cycles_to_fb,
            "chain_ps": chain, "restart_ps": restart_fall * 1e12,
            "latency": latency, "out_delay_ps": out_delay, "cpu_s": cpu_seconds(log)}


def settle_run(env, tuning, target_ps, opened):
    """Behavioural settling run from the acquisition state, on the deck's own period table."""
    folder = os.path.join(env["dir"], "settle")
    os.makedirs(folder, exist_ok=True)
    table = os.path.join(folder, "table.csv")
    with open(table, "w") as handle:
        handle.write(f"# linear table of band {tuning.band}, shifted to the open transistor run\n")
        handle.write("tier,band,fine,ffine,period_ps,duty_pct\n")
        for fine in (0, 63):
            for ffine in (0, 64):
                handle.write(f"point,{tuning.band},{fine},{ffine},{tuning.period(fine, ffine):.4f},50\n")
    fine, ffine = tuning.code(target_ps)
    command = [sys.executable, os.path.join(ROOT, "benches", "settle.py"), "--table", table,
               "--n", str(env["n"]), "--band", str(tuning.band), "--fine", str(fine),
               "--ffine", f"{ffine:.4f}", "--r-carry", str(tuning.carry()),
               "--latency", str(opened["latency"]), "--out-delay-ps", f"{opened['out_delay_ps']:.1f}",
               "--vdd", f"{env['vdd']:g}",
               "--offset-pct", "1", "--ref-offset-ps", "200", "--cycles", str(SETTLE_CYCLES), "--dir", folder]
    text = run(command, ROOT, os.path.join(folder, "settle.log"))
    values = figures(text)
    for name in ("lock_cycle", "held"):
        if name not in values:
            raise BenchError(f"settling run printed no {name}")
    return values


def closed_run(env, tuning, fine, ffine, opened, predicted_fb_ps):
    """Transistor run started in lock: the reference is placed on the predicted fb edges."""
    aligned = predicted_fb_ps + START_LEAD_PS - opened["chain_ps"]
    stop = aligned + REF_PS * (CLOSED_CYCLES + 2.5)
    ref = reference(aligned, stop)
    fields = base_fields(env, tuning, fine, ffine)
    start = aligned + REF_PS / 2
    wave, log = transistor_deck(env, "closed", fields, ref, stop, (start, stop))

    start_s, stop_s = start * 1e-12, stop * 1e-12
    counted = figures(meas("count", wave, "v(ref)", "v(xtop.dco_out)", "--from", start_s, "--to", stop_s))
    divided = figures(meas("count", wave, "v(fb)", "v(xtop.dco_out)", "--from", start_s, "--to", stop_s))
    spur = figures(meas("spur", wave, "v(ck)", "--fref", 25e6, "--from", start_s, "--to", stop_s))

    # phase error at each reference edge from the loop's first decision on
    ref_edges = edges(wave, "v(ref)", (aligned - 1000) * 1e-12, stop_s)
    fb_edges = edges(wave, "v(fb)", (aligned - 5000) * 1e-12, stop_s)
    errors = [(r - min(fb_edges, key=lambda f: abs(f - r))) * 1e12 for r in ref_edges]
    print("closed run phase errors, ps: " + " ".join(f"{e:.1f}" for e in errors))
    turns = sum(1 for a, b in zip(errors, errors[1:]) if (a > 0) != (b > 0))

    power = None
    for line in log.splitlines():
        if line.strip().startswith("supply_current"):
            power = -float(line.split("=")[1].split()[0]) * env["vdd"] * 1e3
    if power is None:
        raise BenchError("closed run: the supply current was not measured")
    return {"count_min": counted["count_min"], "count_max": counted["count_max"],
            "fb_min": divided["count_min"], "fb_max": divided["count_max"],
            "errors": errors, "turns": turns, "spur": spur, "power_mw": power,
            "cycles": len(ref_edges), "cpu_s": cpu_seconds(log)}


def main():
    try:
        env = environment()
        target_ps = REF_PS / env["n"]

        # oscillator points on the dco alone
        tuning = choose_band(env, target_ps)
        fine, ffine = tuning.code(target_ps)
        print(f"band = {tuning.band}")
        print(f"fine_step_ps = {tuning.fine_ps:.3f}")
        print(f"finefine_unit_ps = {-tuning.ffine_ps:.4f}")
        print(f"r_carry = {tuning.carry()}")

        # open transistor run: the deck's own period
        opened = open_run(env, tuning, fine, ffine)
        tuning.offset = opened["period_ps"] - tuning.period(fine, math.floor(ffine))
        print(f"open_period_ps = {opened['period_ps']:.3f}")
        print(f"deck_shift_ps = {tuning.offset:.3f}")
        print(f"open_cpu_s = {opened['cpu_s']:.1f}")

        # behavioural settling run on the shifted table
        settled = settle_run(env, tuning, target_ps, opened)
        print(f"settle_lock_cycle = {settled['lock_cycle']:g}")
        print(f"settle_held = {settled['held']:g}")

        # transistor run started in lock at the corrected code
        fine2, ffine2 = tuning.code(target_ps)
        change_ps = tuning.period(fine2, math.floor(ffine2)) - tuning.period(fine, math.floor(ffine))
        predicted = opened["fb_ps"][0] + opened["cycles_to_fb"] * change_ps
        closed = closed_run(env, tuning, fine2, ffine2, opened, predicted)
        errors = closed["errors"]
        print(f"count_min = {closed['count_min']:g}")
        print(f"count_max = {closed['count_max']:g}")
        print(f"dco_per_fb_min = {closed['fb_min']:g}")
        print(f"dco_per_fb_max = {closed['fb_max']:g}")
        print(f"first_error_ps = {errors[0]:.1f}")
        print(f"last_error_ps = {errors[-1]:.1f}")
        print(f"max_error_ps = {max(abs(e) for e in errors):.1f}")
        print(f"error_turns = {closed['turns']}")
        print(f"closed_cpu_s = {closed['cpu_s']:.1f}")
        print(f"cpu_per_ref_cycle_s = {closed['cpu_s'] / (CLOSED_CYCLES + 4):.1f}")

        right_count = (closed["count_min"] == closed["count_max"] == env["n"]
                       and closed["fb_min"] == closed["fb_max"] == env["n"])

        # The phase error must stay bounded and either swing about zero, or drift ever more slowly
        # back toward it as the integral acts. A correction of the wrong sign does neither.
        rates = [b - a for a, b in zip(errors, errors[1:])]
        mean_index = (len(rates) - 1) / 2
        slope = (sum((k - mean_index) * r for k, r in enumerate(rates))
                 / sum((k - mean_index) ** 2 for k in range(len(rates))))
        mean_error = sum(errors) / len(errors)
        print(f"mean_error_ps = {mean_error:.1f}")
        print(f"rate_slope_ps = {slope:.2f}")
        bounded = max(abs(e) for e in errors) < 4 * START_LEAD_PS + 100
        right_sign = bounded and (closed["turns"] >= 2 or mean_error * slope < 0)
        locked = settled["held"] == 1 and settled["lock_cycle"] >= 0 and right_count and right_sign
        print("figures: locked from the settling run (behavioural oscillator and dividers on the deck's own "
              "period) and the closed transistor run; spur, sub-spur and power from the closed transistor run")
        print(f"locked = {1 if locked else 0}")
        print(f"spur_dbc = {closed['spur']['spur_dbc']:.1f}")
        print(f"subspur_dbc = {closed['spur']['subspur_dbc']:.1f}")
        print(f"power_mw = {closed['power_mw']:.2f}")
    except BenchError as error:
        print(f"loop bench: {error}", file=sys.stderr)
        return 1
    finally:
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
