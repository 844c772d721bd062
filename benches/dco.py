#!/usr/bin/env python3
# Short runs for other benches, from the same signoff command environment:
#   python3 benches/dco.py --points BAND,FINE,FFINE[;BAND,FINE,FFINE...] --out FILE
# simulates the codes in one transient under $SIGNOFF_DIR/points and writes their rows (tier "point") to FILE.

import argparse
import os
import resource
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MEAS = os.path.join(ROOT, "build", "meas", "strobe-meas")
sys.path.insert(0, os.path.join(ROOT, "benches"))

BANDS = 16
FINE_LINES = 63
FFINE_LINES = 64
TARGETS_MHZ = (350, 525)

# Period guess at tt, used only to size windows, steps and enable gaps before anything is measured.
# Other corners scale it by process, temperature and overdrive, which gives 1.5 at ss and 0.7 at ff.
FASTEST_PS = 1000
CELL_PS = 315
FINE_SPAN_PS = 540
PROCESS_SCALE = {"tt": 1.0, "ss": 1.2, "ff": 0.85}
GUESS_MARGIN = 1.15

HOLD_CYCLES = 3
# The 350 MHz band's own bench finds its band from a few neighbours, not the whole band tier
PROBE_BANDS = 3
PROBE_ATTEMPTS = 3
SETTLE_CYCLES = 0.25

# Steps a cycle of band 15, so about 20, 19 and 14 ps at tt. A held period's error follows the step
# and not the band's own period, because it comes from the ring's edges: in band 13 at tt the
# fine-fine steps read 0.37 ps within 0.01 ps at 9.5 ps, 0.035 ps at 14 ps and 0.07 ps at 19 ps,
# and in band 10 they scattered by 2 ps at 28 ps (doc/failures/dco-bench-step.md).
FREQUENCY_STEPS = 50
FINE_STEPS = 52
FFINE_STEPS = 70

# The fine-fine span is read at the code where the loop settles for each N (the model bench's codes in
# benches/model_codes.csv) and at the lowest fine code at which the FLL hands over in the band for
# 525 MHz, with the fine-fine tier's step.
SPAN_LOW_FINE = 4


class BenchError(Exception):
    pass


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER",
             "SIGNOFF_PROCESS", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("missing environment: " + " ".join(missing))
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(os.environ[name]):
            raise BenchError(f"{name} names no file: {os.environ[name]}")
    if os.environ["SIGNOFF_PROCESS"] not in PROCESS_SCALE:
        raise BenchError(f"no period guess for process {os.environ['SIGNOFF_PROCESS']}")
    if not os.access(MEAS, os.X_OK):
        raise BenchError(f"{MEAS} is not built (make meas)")
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    scale = PROCESS_SCALE[os.environ["SIGNOFF_PROCESS"]] * (1 + 0.0017 * (temp - 27)) * 0.75 / (vdd - 0.45)
    return {
        "dir": os.environ["SIGNOFF_DIR"],
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "vdd": vdd,
        "corner": os.environ["SIGNOFF_CORNER"],
        "scale": scale,
    }


def guess_period_ps(env, band, fine):
    tt = FASTEST_PS + (BANDS - 1 - band) * CELL_PS + fine / FINE_LINES * FINE_SPAN_PS
    return GUESS_MARGIN * env["scale"] * tt


# CODE SCHEDULE

class Segment:
    """One code, held for hold_ps. A restart drops en for gap_ps and changes the code halfway."""

    def __init__(self, band, fine, ffine, hold_ps, gap_ps=0.0, period_ps=None):
        self.band, self.fine, self.ffine = band, fine, ffine
        self.hold_ps = hold_ps
        self.period_ps = hold_ps / HOLD_CYCLES if period_ps is None else period_ps
        self.gap_ps = gap_ps
        self.start_ps = 0.0
        self.change_ps = 0.0


def held(band, fine, ffine, period_ps):
    return Segment(band, fine, ffine, HOLD_CYCLES * period_ps, period_ps=period_ps)


def schedule(segments):
    t = 1000.0
    for index, segment in enumerate(segments):
        if index == 0:
            segment.change_ps = 0.0
        elif segment.gap_ps > 0:
            segment.change_ps = t + segment.gap_ps / 2
            t += segment.gap_ps
        else:
            segment.change_ps = t
        segment.start_ps = t
        t += segment.hold_ps
    return t


def restart_gaps(env, segments):
    """en stays low for a slow cycle on each side of a band change, so no edge is left in the line."""
    for previous, segment in zip(segments, segments[1:]):
        if segment.band != previous.band:
            segment.gap_ps = 1.3 * max(guess_period_ps(env, previous.band, previous.fine),
                                       guess_period_ps(env, segment.band, segment.fine))


def pwl(events, vdd, edge_ps=50.0):
    points = [(0.0, events[0][1])]
    for change, value in events[1:]:
        if value != points[-1][1]:
            points.append((change, points[-1][1]))
            points.append((change + edge_ps, value))
    if len(points) == 1:
        return f"dc {points[0][1] * vdd:g}"
    return "pwl(" + " ".join(f"{t:.6g}p {v * vdd:g}" for t, v in points) + ")"


def en_events(segments):
    events = [(0.0, 0), (segments[0].start_ps, 1)]
    for segment in segments[1:]:
        if segment.gap_ps > 0:
            events += [(segment.start_ps - segment.gap_ps, 0), (segment.start_ps, 1)]
    return events


# DECK

LOAD = """
* OUTPUT LOAD
* 100 um of wire to the prescaler and the dcc
cwire out 0 15f
* clock gates of the three prescaler TSPC flops, summed into one inverter
xprescaler_p prescaler_in out supply supply sg13_lv_pmos w=3.9u l=0.13u ad=1.326p as=1.326p pd=8.48u ps=8.48u
xprescaler_n prescaler_in out 0 0 sg13_lv_nmos w=3.6u l=0.13u ad=1.224p as=1.224p pd=7.88u ps=7.88u
cprescaler_in prescaler_in 0 5f
* dcc input inverter, as drawn in the dcc
xdcc_p dcc_in out supply supply sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xdcc_n dcc_in out 0 0 sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
cdcc_in dcc_in 0 3f
"""


def code_levels(band, fine, ffine):
    """Line name and level (0 or 1) of every code line."""
    levels = {f"b{k}": int(band == k) for k in range(BANDS)}
    levels.update({f"f{k}": int(fine > k) for k in range(FINE_LINES)})
    levels.update({f"g{k}": int(ffine > k) for k in range(FFINE_LINES)})
    return levels


def circuit(env, title, en_source, line_sources):
    lines = [f"* dco {title}, corner {env['corner']}",
             f".include {env['header']}",
             f".include {env['netlist']}",
             "",
             "* SUPPLY",
             "vsupply supply 0 {vdd}",
             "",
             "* CODE LINES",
             f"ven en_drive 0 {en_source}",
             "ren en_drive en 2k"]
    for name, source in line_sources:
        lines.append(f"v{name} {name}_drive 0 {source}")
        lines.append(f"r{name} {name}_drive {name} 2k")

    # The supply net is not called vdd: ngspice 45 substitutes a parameter of that name
    # for a net past about the hundredth node of an instance line.
    ports = ["en"] + [f"b{k}" for k in range(BANDS)] + [f"f{k}" for k in range(FINE_LINES)] + \
        [f"g{k}" for k in range(FFINE_LINES)] + ["out", "supply", "0"]
    lines += ["", "* OSCILLATOR", "xdco"]
    lines += ["+ " + " ".join(ports[first:first + 16]) for first in range(0, len(ports), 16)]
    lines[-1] += " dco"
    # With en low the enable NAND holds n0 high and every other node follows, so the stopped ring has
    # one operating point. The nodeset starts Newton there, because from zero both gmin steppings fail
    # and source stepping takes five times the iterations at tt.
    lines.append(".nodeset v(xdco.n0)={vdd} v(xdco.n1)=0 v(xdco.n2)={vdd} v(xdco.n3)=0 v(xdco.n4)={vdd}")

    lines += [LOAD,
              # The looser absolute tolerances save a tenth of the Newton iterations and move a
              # fine-fine step by 0.02 ps at most
              ".options method=trap abstol=1e-10 vntol=1e-5"]
    return lines


def deck(env, title, segments, stop_ps, step_ps, wave):
    vdd = env["vdd"]
    line_sources = []
    for name in code_levels(0, 0, 0):
        events = [(segment.change_ps, code_levels(segment.band, segment.fine, segment.ffine)[name])
                  for segment in segments]
        line_sources.append((name, pwl(events, vdd)))
    lines = circuit(env, title, pwl(en_events(segments), vdd), line_sources)
    lines += [".control",
              "set num_threads=1",
              f"tran {step_ps:.4g}p {stop_ps:.6g}p 0 {step_ps:.4g}p",
              "set wr_singlescale",
              "set wr_vecnames",
              "set numdgt=15",
              f"wrdata {wave} v(out)",
              "quit",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def run_ngspice(name, folder, log):
    """ngspice on deck.cir in folder, its output in log, whose text is returned. An exit code other than
    0 or an error in the log stops the bench."""
    with open(log, "w") as handle:
        code = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder,
                              stdout=handle, stderr=subprocess.STDOUT).returncode
    text = open(log, errors="replace").read()
    if code != 0:
        raise BenchError(f"{name}: ngspice exited with {code}, see {log}")
    for marker in ("Error", "error:", "Timestep too small", "singular matrix", "aborted"):
        if marker in text:
            raise BenchError(f"{name}: ngspice reported '{marker}', see {log}")
    return text


class Run:
    """One transient over a list of segments, in its own folder under $SIGNOFF_DIR."""

    def __init__(self, env, name, segments, step_ps):
        self.env, self.name, self.segments = env, name, segments
        self.folder = os.path.join(env["dir"], name)
        os.makedirs(self.folder, exist_ok=True)
        self.wave = os.path.join(self.folder, "out.txt")
        self.log = os.path.join(self.folder, "ngspice.log")
        stop_ps = schedule(segments)
        with open(os.path.join(self.folder, "deck.cir"), "w") as handle:
            handle.write(deck(env, name, segments, stop_ps, step_ps, self.wave))

    def simulate(self):
        run_ngspice(self.name, self.folder, self.log)
        if not os.path.isfile(self.wave):
            raise BenchError(f"{self.name}: no waveform written, see {self.log}")

    def measure(self, tier):
        """Edges in the first quarter cycle after a code change are left out, because the code
        lines are still moving and the edge in flight has seen both codes."""
        windows = os.path.join(self.folder, "segments.txt")
        with open(windows, "w") as handle:
            for segment in self.segments:
                start = segment.start_ps + SETTLE_CYCLES * segment.period_ps
                handle.write(f"{start * 1e-12:.9g} {(segment.start_ps + segment.hold_ps) * 1e-12:.9g}\n")
        lines = meas("dco-segments", self.wave, "v(out)", windows, "--level",
                     f"{self.env['vdd'] / 2:g}").splitlines()
        if len(lines) != len(self.segments):
            raise BenchError(f"{self.name}: {len(lines)} segment results for {len(self.segments)} codes")
        rows = []
        for segment, line in zip(self.segments, lines):
            fields = line.split()
            if len(fields) != 4:
                raise BenchError(f"{self.name}: unexpected segment output '{line}'")
            rows.append((tier, segment.band, segment.fine, segment.ffine, float(fields[1]) * 1e12,
                         float(fields[2])))
        return rows


# CODE CHANGES AT A FIXED PHASE
# The transient stops once a held code has given its edges, and the next change is placed a tenth
# of a period after the last output edge, where the changed lines are altered to a 50 ps ramp.
# In the 525 MHz band at tt, n4 settles 35 to 41 ps after an output edge and n0 moves again 550 ps
# after it, so the keepers and units are switched while their nodes rest, and every interval
# between the following output edges sees the new code alone. Four edges give a rising and a
# falling cycle.
# ngspice prints "Too many iterations without convergence" at the first stop. The transient goes on
# without rejected points, and the operating point before it needed gmin stepping.

EDGES = 4
# Output edges left out after en rises, at the first code and after each restart, because the ring's
# first cycles from rest run short: fine 0 of band 15 at ss read 1.5 ps short and 0.034% high in duty
# with one edge left out, and 3, 5 and 9 edges gave the same period within 0.3 ps.
START_EDGES = 3
CHANGE_PHASE = 0.1     # of a period after the last output edge
STOP_MARGIN = 1 / 40   # of a period past the predicted last edge
WAIT_STOPS = 40


class Step:
    """One held code of a stepped run. A restart drops en across a band change, as the fixed schedule does."""

    def __init__(self, band, fine, ffine, guess_ps, restart=False, gap_ps=0.0):
        self.band, self.fine, self.ffine = band, fine, ffine
        self.guess_ps = guess_ps
        self.restart = restart
        self.gap_ps = gap_ps


def stepped(env, codes):
    """Steps for codes in order, with a restart at each band change."""
    steps = []
    for band, fine, ffine in codes:
        guess = guess_period_ps(env, band, fine) / GUESS_MARGIN
        if steps and band != steps[-1].band:
            previous = steps[-1]
            gap = 1.3 * max(guess_period_ps(env, previous.band, previous.fine), guess_period_ps(env, band, fine))
            steps.append(Step(band, fine, ffine, guess, True, gap))
        else:
            steps.append(Step(band, fine, ffine, guess))
    return steps


def ramp(name, old, new, at, vdd):
    """alter a line to a 50 ps ramp at the ngspice vector named by at"""
    return [f"let ramp_end = {at} + 50p",
            f"alter @v{name}[pwl] = [ 0 {old * vdd:g} $&{at} {old * vdd:g} $&ramp_end {new * vdd:g} ]"]


def wait_lines(index, need, first_stop, step_ps):
    """Stop until need output edges have come after t0, then keep the last one (last_edge) and the
    period of the last three (period). Once three edges are in, the next stop is predicted from the
    last edge of the same direction, so the duty does not move it. A stop too late to place the next
    change waits for one more edge.
    The stop takes "time >", because "time =" was once passed over and the transient ran to its end."""
    return [f"let need = {need}",
            "let count = 0",
            "let stops = 0",
            f"let stop_at = t0 + {first_stop}",
            "while count lt need",
            "  let stops = stops + 1",
            f"  if stops gt {WAIT_STOPS}",
            f"    echo dco_wait_failed {index}",
            "    quit",
            "  end",
            "  delete all",
            "  stop when time > $&stop_at",
            "  resume",
            "  let now = time[length(time) - 1]",
            f"  if now gt stop_at + {4 * step_ps:.4g}p",
            f"    echo dco_wait_failed {index}",
            "    quit",
            "  end",
            "  let high = v(out) ge level",
            "  let points = length(high)",
            "  let after = time ge t0",
            "  let toggles = abs(high[1,points-1] - high[0,points-2]) * after[1,points-1]",
            "  let count = floor(mean(toggles) * (points - 1) + 0.5)",
            "  if count gt 0",
            "    meas tran last_edge when v(out)=$&level cross=$&count td=$&t0",
            "  end",
            "  let period = estimate",
            "  if count ge 3",
            "    let back = count - 2",
            "    let prior = count - 1",
            "    meas tran back_edge when v(out)=$&level cross=$&back td=$&t0",
            "    meas tran prior_edge when v(out)=$&level cross=$&prior td=$&t0",
            "    let period = last_edge - back_edge",
            "  end",
            "  if count ge need",
            f"    if now gt last_edge + period * {CHANGE_PHASE - STOP_MARGIN / 2:g}",
            "      let need = count + 1",
            "    end",
            "  end",
            "  if count lt need",
            "    if count ge 3",
            "      let left = need - count",
            "      if left eq 2 * floor(left / 2)",
            f"        let stop_at = last_edge + (left / 2 + {STOP_MARGIN:g}) * period",
            "      else",
            f"        let stop_at = prior_edge + ((left + 1) / 2 + {STOP_MARGIN:g}) * period",
            "      end",
            "    else",
            "      let stop_at = stop_at + 0.4 * period",
            "    end",
            "  end",
            "end"]


def stepped_deck(env, title, steps, step_ps, wave):
    vdd = env["vdd"]
    levels = code_levels(steps[0].band, steps[0].fine, steps[0].ffine)
    start_ps = 1000.0
    en = pwl([(0.0, 0), (start_ps, 1)], vdd)
    lines = circuit(env, title, en, [(name, f"dc {level * vdd:g}") for name, level in levels.items()])
    # generous end, the run is stopped and written at its last edge
    stop_ps = start_ps + sum(4 * step.guess_ps + step.gap_ps for step in steps) * GUESS_MARGIN
    lines += [".control",
              "set num_threads=1",
              "save v(out)",
              f"let level = {vdd / 2:g}",
              f"stop when time > {start_ps / 2:g}p",
              f"tran {step_ps:.4g}p {stop_ps:.6g}p 0 {step_ps:.4g}p"]

    for index, step in enumerate(steps):
        lines.append(f"* CODE {index}: band {step.band} fine {step.fine} ffine {step.ffine}")
        new = code_levels(step.band, step.fine, step.ffine)
        changed = [(name, levels[name], new[name]) for name in levels if levels[name] != new[name]]
        levels = new
        if index == 0:
            lines += [f"let t0 = {start_ps:g}p", f"let estimate = {step.guess_ps:g}p"]
        else:
            lines.append(f"let change = last_edge + {CHANGE_PHASE:g} * period")
        if index > 0 and step.restart:
            # en low for a slow cycle on each side of the band change, so no edge is left in the line
            lines += ["let en_low = change + 50p",
                      f"let swap = change + {step.gap_ps / 2:g}p",
                      f"let en_up = change + {step.gap_ps:g}p",
                      "let en_high = en_up + 50p",
                      f"alter @ven[pwl] = [ 0 {vdd:g} $&change {vdd:g} $&en_low 0 $&en_up 0 $&en_high {vdd:g} ]",
                      f"echo dco_window {index - 1} $&window $&change"]
            for name, old, level in changed:
                lines += ramp(name, old, level, "swap", vdd)
            lines += ["let t0 = en_up", f"let estimate = {step.guess_ps:g}p"]
        elif index > 0:
            lines.append(f"echo dco_window {index - 1} $&window $&change")
            for name, old, level in changed:
                lines += ramp(name, old, level, "change", vdd)
            ratio = step.guess_ps / steps[index - 1].guess_ps
            lines += ["let t0 = change", f"let estimate = period * {ratio:.6g}"]

        if index == 0 or step.restart:
            skip = START_EDGES
            lines += wait_lines(index, EDGES + skip, "0.9 * estimate", step_ps)
            lines += [f"meas tran first_edge when v(out)=$&level cross={skip} td=$&t0",
                      f"meas tran second_edge when v(out)=$&level cross={skip + 1} td=$&t0",
                      "let window = (first_edge + second_edge) / 2"]
        else:
            # Within a tier the period moves by a step or two, so the first stop lands past the
            # fourth edge. Between the ends of a band it is only guessed.
            first = "1.2 * estimate" if abs(ratio - 1) > 0.02 else f"{2 - CHANGE_PHASE + STOP_MARGIN:g} * estimate"
            lines += wait_lines(index, EDGES, first, step_ps)
            lines.append("let window = t0")

    lines += [f"let change = last_edge + {CHANGE_PHASE:g} * period",
              f"echo dco_window {len(steps) - 1} $&window $&change",
              "set wr_singlescale",
              "set wr_vecnames",
              "set numdgt=15",
              f"wrdata {wave} v(out)",
              "rusage all",
              "quit",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


class SteppedRun(Run):
    """One transient whose code changes are placed from its own output edges."""

    def __init__(self, env, name, steps, step_ps):
        self.env, self.name, self.steps = env, name, steps
        self.folder = os.path.join(env["dir"], name)
        os.makedirs(self.folder, exist_ok=True)
        self.wave = os.path.join(self.folder, "out.txt")
        self.log = os.path.join(self.folder, "ngspice.log")
        with open(os.path.join(self.folder, "deck.cir"), "w") as handle:
            handle.write(stepped_deck(env, name, steps, step_ps, self.wave))

    def measure(self, tier):
        text = open(self.log, errors="replace").read()
        if "dco_wait_failed" in text:
            raise BenchError(f"{self.name}: a held code gave too few edges, see {self.log}")
        windows = {}
        for line in text.splitlines():
            fields = line.split()
            if fields[:1] != ["dco_window"]:
                continue
            if len(fields) != 4:
                raise BenchError(f"{self.name}: unexpected window line '{line}'")
            windows[int(fields[1])] = (float(fields[2]), float(fields[3]))
        if sorted(windows) != list(range(len(self.steps))):
            raise BenchError(f"{self.name}: {len(windows)} windows for {len(self.steps)} codes")
        path = os.path.join(self.folder, "segments.txt")
        with open(path, "w") as handle:
            for index in range(len(self.steps)):
                handle.write(f"{windows[index][0]:.9g} {windows[index][1]:.9g}\n")
        lines = meas("dco-segments", self.wave, "v(out)", path, "--level", f"{self.env['vdd'] / 2:g}",
                     "--every-edge").splitlines()
        if len(lines) != len(self.steps):
            raise BenchError(f"{self.name}: {len(lines)} segment results for {len(self.steps)} codes")
        rows = []
        for step, line in zip(self.steps, lines):
            fields = line.split()
            if len(fields) != 4:
                raise BenchError(f"{self.name}: unexpected segment output '{line}'")
            rows.append((tier, step.band, step.fine, step.ffine, float(fields[1]) * 1e12, float(fields[2])))
        return rows


def simulate_stepped(env, name, codes, step_ps, tier):
    """START_EDGES output edges are left out after en first rises and after each restart."""
    run = SteppedRun(env, name, stepped(env, codes), step_ps)
    run.simulate()
    return run.measure(tier)


def meas(*args):
    result = subprocess.run([MEAS, *args], capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"strobe-meas {' '.join(args)}: {result.stderr.strip()}")
    return result.stdout


def simulate(env, name, segments, step_ps, tier):
    run = Run(env, name, segments, step_ps)
    run.simulate()
    return run.measure(tier)


# TIERS

def band_tier(env):
    """Both ends of every band in one run, fastest first. Every band takes the step of band 15,
    because a period bias that changed with the band would show up as a coarse step."""
    return simulate_stepped(env, "band", band_ends(range(BANDS)), band_step_ps(env), "band")


def band_probe(env, target_mhz):
    """Both ends of a few bands around the guessed band of the target, with the band tier's step.
    The probe moves by its width while the target lies beyond its bands."""
    target = 1e6 / target_mhz
    centre = min(range(BANDS), key=lambda band: abs(guess_period_ps(env, band, FINE_LINES // 2) / GUESS_MARGIN
                                                    - target))
    for attempt in range(PROBE_ATTEMPTS):
        bands = range(max(centre - PROBE_BANDS // 2, 0), min(centre + PROBE_BANDS // 2, BANDS - 1) + 1)
        rows = simulate_stepped(env, f"probe{attempt}", band_ends(bands), band_step_ps(env), "band")
        if any(fast <= target <= slow for fast, slow in (band_range(rows, band) for band in bands)):
            return rows
        slowest = max(row[4] for row in rows)
        centre += -(PROBE_BANDS - 1) if target > slowest else PROBE_BANDS - 1
        if not 0 <= centre < BANDS:
            break
    raise BenchError(f"no probed band holds {target_mhz} MHz")


def band_ends(bands):
    """Fast and slow end of each band, fastest band first."""
    codes = []
    for band in reversed(bands):
        codes += [(band, 0, FFINE_LINES), (band, FINE_LINES, 0)]
    return codes


def band_step_ps(env):
    return edge_step_ps(env, FREQUENCY_STEPS)


def band_range(rows, band):
    fast = [row[4] for row in rows if row[1] == band and row[2] == 0]
    slow = [row[4] for row in rows if row[1] == band and row[2] == FINE_LINES]
    if len(fast) != 1 or len(slow) != 1:
        raise BenchError(f"band tier has no single fast and slow row for band {band}")
    return fast[0], slow[0]


def pick_band(rows, target_mhz):
    """The band whose range holds the target period nearest its middle."""
    target = 1e6 / target_mhz
    best = None
    for band in sorted({row[1] for row in rows}):
        fast, slow = band_range(rows, band)
        if fast <= target <= slow:
            distance = abs(target - (fast + slow) / 2) / (slow - fast)
            if best is None or distance < best[0]:
                best = (distance, band)
    if best is None:
        raise BenchError(f"no band of the band tier holds {target_mhz} MHz")
    return best[1]


def fine_tier(env, band):
    codes = [(band, fine, 32) for fine in range(FINE_LINES + 1)]
    return simulate_stepped(env, "fine", codes, edge_step_ps(env, FINE_STEPS), "fine")


def pick_fine(fine_rows, band, target_mhz):
    """The fine code whose period at the middle fine-fine count is nearest the target."""
    sweep = [(abs(row[4] - 1e6 / target_mhz), row[2], row[4]) for row in fine_rows if row[1] == band]
    if len(sweep) != FINE_LINES + 1:
        raise BenchError(f"fine tier holds {len(sweep)} codes at band {band}")
    _, fine, period = min(sweep)
    return fine, period


def ffine_tier(env, fine_rows, band, target_mhz):
    fine, _ = pick_fine(fine_rows, band, target_mhz)
    codes = [(band, fine, ffine) for ffine in range(FFINE_LINES + 1)]
    return simulate_stepped(env, "ffine", codes, edge_step_ps(env, FFINE_STEPS), "ffine"), fine


def settled_codes(corner):
    """Band and fine code of each N at the corner, from the model bench's recorded codes."""
    import model
    try:
        codes = model.recorded_codes(corner)
    except model.BenchError as error:
        raise BenchError(str(error))
    if codes is None:
        raise BenchError(f"{model.CODES} holds no codes for corner {corner}")
    return sorted(set(codes.values()))


def span_tier(env, band):
    """Fine-fine ends and the fine codes either side at every settled code and at the low fine code of
    the band for 525 MHz, in one run, fastest band first."""
    codes = set()
    for centre_band, centre in settled_codes(env["corner"]) + [(band, SPAN_LOW_FINE)]:
        codes |= {(centre_band, code, 32) for code in (centre - 1, centre, centre + 1) if 0 <= code <= FINE_LINES}
        codes |= {(centre_band, centre, 0), (centre_band, centre, FFINE_LINES)}
    codes = sorted(codes, key=lambda code: (-code[0], code[1], code[2]))
    return simulate_stepped(env, "span", codes, edge_step_ps(env, FFINE_STEPS), "span")


# STOPPED RING
# The fine-fine units drive n0 from loop beside the enable NAND, so a stop must hold with every unit
# on. Each run starts the ring, drops en after a few cycles and reads how far out still moves once a
# slow cycle has passed, at both ends of the band line.
STOP_CODES = ((BANDS - 1, 0, FFINE_LINES), (0, FINE_LINES, FFINE_LINES))
STOP_RUN_CYCLES = 3
STOP_HELD_CYCLES = 4


def stop_deck(env, title, code, step_ps):
    vdd = env["vdd"]
    period = guess_period_ps(env, code[0], code[1])
    start, low = 500.0, 500.0 + STOP_RUN_CYCLES * period
    stop = low + STOP_HELD_CYCLES * period
    en = pwl([(0.0, 0), (start, 1), (low, 0)], vdd)
    lines = circuit(env, title, en, [(name, f"dc {level * vdd:g}") for name, level in code_levels(*code).items()])
    lines += [".control",
              "set num_threads=1",
              f"tran {step_ps:.4g}p {stop:.6g}p 0 {step_ps:.4g}p",
              f"meas tran stop_low min v(out) from={low + period:.6g}p to={stop:.6g}p",
              f"meas tran stop_high max v(out) from={low + period:.6g}p to={stop:.6g}p",
              f"meas tran run_low min v(out) from={start + period:.6g}p to={low:.6g}p",
              f"meas tran run_high max v(out) from={start + period:.6g}p to={low:.6g}p",
              "quit",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def stop_tier(env):
    """Largest swing of out, in % of the supply, over the stopped part of each run. A run whose ring
    did not swing before the stop proves nothing and is an error."""
    swings = []
    for code in STOP_CODES:
        name = f"stop_b{code[0]}"
        folder = os.path.join(env["dir"], name)
        os.makedirs(folder, exist_ok=True)
        with open(os.path.join(folder, "deck.cir"), "w") as handle:
            handle.write(stop_deck(env, name, code, band_step_ps(env)))
        log = os.path.join(folder, "ngspice.log")
        text = run_ngspice(name, folder, log)
        values = {}
        for line in text.splitlines():
            fields = line.split()
            if len(fields) >= 3 and fields[1] == "=" and fields[0] in ("stop_low", "stop_high", "run_low", "run_high"):
                values[fields[0]] = float(fields[2])
        if len(values) != 4:
            raise BenchError(f"{name}: {len(values)} of 4 measurements in {log}")
        if values["run_high"] - values["run_low"] < 0.8 * env["vdd"]:
            raise BenchError(f"{name}: the ring did not run before the stop, see {log}")
        swings.append(100 * (values["stop_high"] - values["stop_low"]) / env["vdd"])
    return max(swings)


def edge_step_ps(env, steps):
    """A share of band 15's period at the corner. The step must follow the ring's edges, which scale
    with the corner as that period does, and not the period of the band under test."""
    return guess_period_ps(env, BANDS - 1, 0) / GUESS_MARGIN / steps


def write_table(path, env, title, rows):
    with open(path, "w") as handle:
        handle.write(f"# {title}, corner {env['corner']}\n")
        handle.write("tier,band,fine,ffine,period_ps,duty_pct\n")
        for tier, band, fine, ffine, period, duty in rows:
            handle.write(f"{tier},{band},{fine},{ffine},{period:.4f},{duty:.3f}\n")


def full_bench(env, target_mhz):
    if target_mhz == TARGETS_MHZ[-1]:
        band_rows = band_tier(env)
    else:
        band_rows = band_probe(env, target_mhz)
    band = pick_band(band_rows, target_mhz)
    fine_rows = fine_tier(env, band)
    ffine_rows, fine = ffine_tier(env, fine_rows, band, target_mhz)
    span_rows = span_tier(env, band) if target_mhz == TARGETS_MHZ[-1] else []

    table = os.path.join(env["dir"], "dco_table.csv")
    write_table(table, env, f"dco bench, {target_mhz} MHz band", band_rows + fine_rows + ffine_rows + span_rows)
    print(meas("dco-figures", table).strip())
    print(f"band = {band}")
    print(f"fine = {fine}")
    if target_mhz == TARGETS_MHZ[-1]:
        print(f"stopped_swing_pct = {stop_tier(env):.4g}")


def points_bench(env, text, out):
    codes = []
    for item in text.split(";"):
        fields = item.split(",")
        if len(fields) != 3 or not all(field.strip().isdigit() for field in fields):
            raise BenchError(f"point '{item}' is not BAND,FINE,FFINE")
        band, fine, ffine = (int(field) for field in fields)
        if not (band < BANDS and fine <= FINE_LINES and ffine <= FFINE_LINES):
            raise BenchError(f"point '{item}' is out of range")
        codes.append((band, fine, ffine))
    segments = [held(band, fine, ffine, guess_period_ps(env, band, fine)) for band, fine, ffine in codes]
    restart_gaps(env, segments)
    step = min(segment.period_ps for segment in segments) / GUESS_MARGIN / FREQUENCY_STEPS
    write_table(out, env, "dco bench, points", simulate(env, "points", segments, step, "point"))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--target", type=int, choices=TARGETS_MHZ, default=TARGETS_MHZ[-1])
    parser.add_argument("--points")
    parser.add_argument("--out")
    args = parser.parse_args()
    if bool(args.points) != bool(args.out):
        parser.error("--points and --out go together")
    try:
        env = environment()
        if args.points:
            points_bench(env, args.points, args.out)
            return 0
        full_bench(env, args.target)
    except BenchError as error:
        print(f"dco bench: {error}", file=sys.stderr)
        return 1
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
