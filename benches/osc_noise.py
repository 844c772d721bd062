#!/usr/bin/env python3
# Phase noise of the free-running dco at its 525 MHz code, an estimate from impulse sensitivity
# and device noise, because ngspice has no periodic noise analysis and its devices are silent in
# transient. Runs standalone in the signoff command environment, or through estimate(env).
#   python3 benches/osc_noise.py [--code BAND,FINE,FFINE]
# --code skips the search for the 525 MHz code, for a caller that has measured it already.

import argparse
import math
import os
import re
import resource
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MEAS = os.path.join(ROOT, "build", "meas", "strobe-meas")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import dco  # noqa: E402

TARGET_MHZ = 525
SEARCH_BANDS = (15, 13)
FINE_POINTS = (0, 32, 63)
FFINE_MID = 32

# Transient. The kicks of both signs cancel the step's own pattern.
STEPS_PER_CYCLE = 80
SETTLE_CYCLES = 4
REFERENCE_CYCLES = 3

# Kicks at the grid phases of each node's own lobes, q a small share of the charge the node swings.
# Every node at a phase is kicked with +q in one cycle, then each with -q in a cycle of its own.
# A node is sensitive from the crossing of the stage before it until its own edge has passed, so a
# lobe runs from 1.5 grid steps before the one to 1.5 steps after the other. Outside its lobes a
# node's ISF is taken as zero.
GRID = 24
LOBE_MARGINS = (1.5, 1.5)
KICK_SHARE = 0.04
KICK_WIDTH_PS = 30.0
CAPACITANCE_HZ = 1e9

# Noise analysis
NOISE_FREQUENCIES = (1e5, 1e6, 1e7, 1e8)
BAND_HZ = (1e4, 12.5e6)

KIT_DEVICES = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}


class BenchError(Exception):
    pass


# TOOLS

def meas(*args):
    result = subprocess.run([MEAS, *args], capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"strobe-meas {' '.join(args)}: {result.stderr.strip()}")
    return result.stdout


def figures(text):
    values = {}
    for line in text.splitlines():
        key, equals, value = line.partition("=")
        if equals:
            values[key.strip()] = float(value)
    return values


def ngspice(folder, deck_text):
    with open(os.path.join(folder, "deck.cir"), "w") as handle:
        handle.write(deck_text)
    try:
        return dco.run_ngspice(os.path.basename(folder), folder, os.path.join(folder, "ngspice.log"))
    except dco.BenchError as error:
        raise BenchError(str(error))


def read_table(path):
    with open(path) as handle:
        names = handle.readline().split()
        rows = [[float(v) for v in line.split()] for line in handle if line.strip()]
    if not rows or any(len(row) != len(names) for row in rows):
        raise BenchError(f"{path}: not a table of {len(names)} columns")
    return names, rows


# CODE FOR THE TARGET

def points(env, codes, name):
    folder = os.path.join(env["dir"], name)
    os.makedirs(folder, exist_ok=True)
    out = os.path.join(folder, "points.csv")
    text = ";".join(f"{b},{f},{g}" for b, f, g in codes)
    with open(os.path.join(folder, "dco.log"), "w") as handle:
        result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "dco.py"), "--points", text,
                                 "--out", out], cwd=ROOT, env=dict(os.environ, SIGNOFF_DIR=folder),
                                stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"dco points failed, see {folder}/dco.log")
    periods = {}
    for line in open(out):
        fields = line.strip().split(",")
        if line.startswith("#") or fields[0] == "tier":
            continue
        periods[tuple(int(v) for v in fields[1:4])] = float(fields[4])
    missing = [code for code in codes if code not in periods]
    if missing:
        raise BenchError(f"dco points gave no period for {missing}")
    return periods


def find_code(env):
    """The band whose period at fine 32, on a line through two measured bands, is nearest the target,
    then the fine code from that band's own sweep at three codes."""
    target = 1e6 / TARGET_MHZ
    fast, slow = SEARCH_BANDS
    measured = points(env, [(band, 32, FFINE_MID) for band in SEARCH_BANDS], "points_bands")
    per_band = (measured[(slow, 32, FFINE_MID)] - measured[(fast, 32, FFINE_MID)]) / (fast - slow)
    band = min(range(dco.BANDS), key=lambda b: abs(measured[(fast, 32, FFINE_MID)] + (fast - b) * per_band - target))

    for attempt in range(2):
        codes = [(band, fine, FFINE_MID) for fine in FINE_POINTS]
        measured.update(points(env, [c for c in codes if c not in measured], f"points_band{band}"))
        sweep = [(fine, measured[(band, fine, FFINE_MID)]) for fine in FINE_POINTS]
        if target < sweep[0][1] and band < dco.BANDS - 1 and attempt == 0:
            band += 1
        elif target > sweep[-1][1] and band > 0 and attempt == 0:
            band -= 1
        else:
            break
    for (f0, p0), (f1, p1) in zip(sweep, sweep[1:]):
        if p0 <= target <= p1:
            return band, round(f0 + (target - p0) / (p1 - p0) * (f1 - f0)), FFINE_MID
    raise BenchError(f"band {band} spans {sweep[0][1]:.1f} to {sweep[-1][1]:.1f} ps, not {target:.1f} ps")


# DECKS

def ring_nodes(band):
    """Core nodes in ring order: the NAND, four inverters, then the entry and output of the band's
    cell and the pass and output of every cell above it."""
    nodes = ["n0", "n1", "n2", "n3", "n4", f"xcell{band}.entry"]
    for cell in range(band, dco.BANDS):
        if cell > band:
            nodes.append(f"xcell{cell}.pass")
        nodes.append("loop" if cell == dco.BANDS - 1 else f"c{cell}")
    return nodes


def dco_netlist(env, code):
    """The dco bench's own deck up to its analysis, so code lines, load and supply match it."""
    segment = dco.Segment(*code, 1e6 / TARGET_MHZ)
    stop = dco.schedule([segment])
    text = dco.deck(env, "osc_noise", [segment], stop, 10.0, "unused.txt")
    cut = text.find(".options method=trap")
    if cut < 0:
        raise BenchError("the dco deck has no '.options method=trap' line to cut at")
    return text[:cut], segment.start_ps


def transient_deck(env, code, nodes, stop_ps, step_ps, kick_sources):
    netlist, _ = dco_netlist(env, code)
    probes = " ".join(f"v(xdco.{node})" for node in nodes)
    # The transients take KLU, which finds the same time points and Newton iterations as the default
    # solver here in less CPU. The noise deck keeps the default solver, because KLU breaks .noise.
    return netlist + "\n".join(kick_sources) + f"""
.options method=trap klu
.control
set num_threads=1
tran {step_ps:.4g}p {stop_ps:.6g}p 0 {step_ps:.4g}p
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata ring.txt {probes}
rusage traniter tranpoints trantime
quit
.endc
.end
"""


def kick_source(node, times_s, charges):
    """Triangle current pulses into the node, each carrying its charge."""
    width = KICK_WIDTH_PS * 1e-12
    corners = ["0 0"]
    for t, q in zip(times_s, charges):
        corners += [f"{t - width / 2:.9e} 0", f"{t:.9e} {2 * q / width:.6e}", f"{t + width / 2:.9e} 0"]
    name = re.sub(r"\W", "_", node)
    return f"ikick_{name} 0 xdco.{node} pwl({' '.join(corners)})"


# REFERENCE RUN

def reference_run(env, code, nodes, period_ps):
    folder = os.path.join(env["dir"], "reference")
    os.makedirs(folder, exist_ok=True)
    _, start_ps = dco_netlist(env, code)
    stop_ps = start_ps + (SETTLE_CYCLES + REFERENCE_CYCLES + 0.5) * period_ps
    step_ps = period_ps / STEPS_PER_CYCLE
    ngspice(folder, transient_deck(env, code, nodes, stop_ps, step_ps, []))
    wave = os.path.join(folder, "ring.txt")

    # Free-running grid of the whole ring, then the last whole cycle from the first node's rising edge
    begin = (start_ps + SETTLE_CYCLES * period_ps) * 1e-12
    end = stop_ps * 1e-12
    window_end = end - period_ps * 1e-12
    grid = figures(meas("ring-period", wave, "--from", f"{begin:.9g}", "--to", f"{window_end:.9g}",
                        "--level", f"{env['vdd'] / 2:g}"))
    period = grid["period_s"]
    origin = grid["origin_s"]
    while origin + 2.3 * period <= end:
        origin += period
    crossings = {}
    for node in nodes:
        for falling in (False, True):
            args = ["edges", wave, f"v(xdco.{node})", "--from", f"{origin - 0.01 * period:.9g}", "--to",
                    f"{origin + 0.99 * period:.9g}", "--level", f"{env['vdd'] / 2:g}"]
            edges = meas(*(args + (["--falling"] if falling else []))).split()
            if len(edges) != 1:
                raise BenchError(f"{node} has {len(edges)} {'falling' if falling else 'rising'} crossings "
                                 "in the last reference cycle")
            crossings[(node, falling)] = (float(edges[0]) - origin) / period
    return wave, period, origin, (begin, window_end), crossings, step_ps


# KICK RUN

def kick_plan(nodes, crossings):
    """Grid phases in each node's lobes, each weighted by the grid step."""
    plan = []
    for position, node in enumerate(nodes):
        before = nodes[position - 1]
        indices = set()
        for falling in (False, True):
            own = crossings[(node, falling)] * GRID
            lead = (own - crossings[(before, not falling)] * GRID) % GRID
            first = math.ceil(own - lead - LOBE_MARGINS[0])
            indices |= {index % GRID for index in range(first, math.floor(own + LOBE_MARGINS[1]) + 1)}
        plan += [(index, node) for index in sorted(indices)]
    return sorted(plan)


def kick_run(env, code, nodes, period, origin, plan, step_ps, capacitance):
    folder = os.path.join(env["dir"], "kicks")
    os.makedirs(folder, exist_ok=True)
    times = {node: [] for node in nodes}
    charges = {node: [] for node in nodes}
    rows = []
    kicked_cycles = 0
    cycle = 2
    last = origin
    for index in sorted({index for index, _ in plan}):
        kicked = [node for i, node in plan if i == index]
        for negative in [None] + kicked:
            t = origin + (cycle + index / GRID) * period
            while t - last < 0.9999 * period:
                cycle += 1
                t = origin + (cycle + index / GRID) * period
            for node in kicked:
                charge = KICK_SHARE * capacitance[node] * env["vdd"] * (-1 if node == negative else 1)
                times[node].append(t)
                charges[node].append(charge)
                rows.append(f"{node},{t:.12e},{charge:.6e},{1 / GRID:.9g}")
            last = t
            kicked_cycles += 1
    with open(os.path.join(folder, "kicks.csv"), "w") as handle:
        handle.write("node,time_s,charge_c,weight\n" + "\n".join(rows) + "\n")

    stop_ps = (last + 1.7 * period) * 1e12
    sources = [kick_source(node, times[node], charges[node]) for node in nodes if times[node]]
    ngspice(folder, transient_deck(env, code, nodes, stop_ps, step_ps, sources))
    return os.path.join(folder, "ring.txt"), os.path.join(folder, "kicks.csv"), len(rows), kicked_cycles


# DEVICES BEHIND EACH NODE

def subcircuits(path):
    logical = []
    for raw in open(path):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and logical:
            logical[-1] += " " + line[1:]
        else:
            logical.append(line)

    cells = {}
    name = None
    for line in logical:
        words = line.split()
        if words[0].lower() == ".subckt":
            name = words[1]
            cells[name] = {"ports": [w for w in words[2:] if "=" not in w], "lines": []}
        elif words[0].lower() == ".ends":
            name = None
        elif name:
            cells[name]["lines"].append(line)
    return cells


def flatten(cells, cell, path, nets, devices):
    """Kit devices under one instance: (path, type, drain, source), nets named as ngspice names them."""
    for line in cells[cell]["lines"]:
        words = [w for w in line.split() if "=" not in w]
        if not words[0].lower().startswith("x"):
            continue
        child = words[-1]
        here = f"{path}.{words[0]}"
        ends = [nets.get(w, f"{path}.{w}") for w in words[1:-1]]
        if child in KIT_DEVICES:
            devices.append((here, child, ends[0], ends[2]))
        elif child in cells:
            flatten(cells, child, here, dict(zip(cells[child]["ports"], ends)), devices)


def home_nodes(env, nodes):
    """The ring node that each device's channel current reaches through nets that are not held."""
    cells = subcircuits(env["netlist"])
    if "dco" not in cells:
        raise BenchError(f"{env['netlist']} holds no dco subcircuit")
    ports = cells["dco"]["ports"]
    outside = {"vdd": "supply", "vss": "0"}
    devices = []
    flatten(cells, "dco", "xdco", {port: outside.get(port, port) for port in ports}, devices)

    held = {f"xdco.{node}": node for node in nodes}
    rails = {"supply", "0"}
    by_net = {}
    for device in devices:
        for net in device[2:]:
            by_net.setdefault(net, []).append(device)

    homes = {}
    for device in devices:
        seen = set()
        frontier = [device[2], device[3]]
        found = []
        while frontier:
            net = frontier.pop()
            if net in seen or net in rails:
                continue
            seen.add(net)
            if net in held:
                found.append(held[net])
                continue
            for other in by_net.get(net, []):
                frontier += [other[2], other[3]]
        if found:
            # the drain's node first
            homes[device[0]] = (held.get(device[2], found[0]), KIT_DEVICES[device[1]], device[1])
    if not homes:
        raise BenchError("no kit device reaches a core node")
    return homes


# NOISE AT THE BIAS POINTS

def bias_points(wave, nodes, period, origin, indices):
    names, rows = read_table(wave)
    columns = [names.index(f"v(xdco.{node})") for node in nodes]
    times = [row[0] for row in rows]
    points = {}
    for index in indices:
        t = origin + index / GRID * period
        k = next(i for i in range(1, len(times)) if times[i] >= t)
        fraction = (t - times[k - 1]) / (times[k] - times[k - 1])
        points[index] = [rows[k - 1][c] + fraction * (rows[k][c] - rows[k - 1][c]) for c in columns]
    return points


def noise_deck(env, code, nodes, biases):
    """Every core node held at its voltage of the cycle. The output sums the hold currents, so each
    device shows the noise current it drives into its own node."""
    netlist, _ = dco_netlist(env, code)
    netlist = re.sub(r"^ven en_drive 0 .*$", "ven en_drive 0 dc {vdd}", netlist, flags=re.M)
    netlist = re.sub(r"^\.nodeset .*$", "", netlist, flags=re.M)
    lines = []
    for k, node in enumerate(nodes):
        lines.append(f"vhold{k} xdco.{node} 0 dc 0" + (" ac 1" if k == 0 else ""))
        lines.append(f"hsense{k} sense{k + 1} {f'sense{k}' if k else '0'} vhold{k} 1")
    # Without the shunt the off units leave their feet floating, and every operating point needs gmin steps
    control = [".options method=trap noopiter rshunt=1e9", ".control", "set num_threads=1", "set filetype=ascii"]

    # Capacitance of each node at the first bias point, from its own admittance
    first = min(biases)
    control += [f"alter vhold{k} dc = {v:.6f}" for k, v in enumerate(biases[first])]
    for k in range(len(nodes)):
        control += [f"alter @vhold{j}[acmag] = {1 if j == k else 0}" for j in range(len(nodes))]
        control += [f"ac lin 1 {CAPACITANCE_HZ:g} {CAPACITANCE_HZ:g}",
                    f"let capacitance{k} = -imag(i(vhold{k})) / (2 * pi * {CAPACITANCE_HZ:g})",
                    f"print capacitance{k}",
                    "destroy all"]
    control += [f"alter @vhold{j}[acmag] = {1 if j == 0 else 0}" for j in range(len(nodes))]

    low, high = NOISE_FREQUENCIES[0], NOISE_FREQUENCIES[-1]
    for index, voltages in sorted(biases.items()):
        control += [f"alter vhold{k} dc = {v:.6f}" for k, v in enumerate(voltages)]
        control += [f"noise v(sense{len(nodes)}) vhold0 dec 1 {low:g} {high:g} 1",
                    "setplot previous",
                    f"write noise{index}.raw",
                    "destroy all"]
    control += ["rusage totiter", "quit", ".endc", ".end"]
    return netlist + "\n".join(lines) + "\n" + "\n".join(control) + "\n"


def read_raw(path):
    """Device totals of an ascii rawfile of the noise spectrum: {vector: [density at each frequency]}."""
    text = open(path).read()
    head, _, values = text.partition("Values:")
    names = re.findall(r"^\s*\d+\s+(\S+)\s+\S+", head.split("\nVariables:")[1], flags=re.M)
    numbers = [float(v) for v in re.findall(r"[-+]?\d\.\d+e[-+]\d+", values)]
    points = len(numbers) // len(names)
    if points != len(NOISE_FREQUENCIES) or len(numbers) != points * len(names):
        raise BenchError(f"{path}: {len(numbers)} values for {len(names)} vectors")
    return {name: [numbers[p * len(names) + i] for p in range(points)] for i, name in enumerate(names)}


def white_and_flicker(density):
    """S(f) = W + K/f through the lowest and highest frequency, and the fit's error at the others."""
    power = [d * d for d in density]
    f = NOISE_FREQUENCIES
    flicker = (power[0] - power[-1]) / (1 / f[0] - 1 / f[-1])
    white = power[-1] - flicker / f[-1]
    error = max(abs(white + flicker / f[i] - power[i]) for i in range(1, len(f) - 1))
    return white, flicker, error


def noise_run(env, code, nodes, biases, homes):
    folder = os.path.join(env["dir"], "noise")
    os.makedirs(folder, exist_ok=True)
    log = ngspice(folder, noise_deck(env, code, nodes, biases))
    if "KLU" in log:
        raise BenchError("ngspice chose KLU, which breaks .noise")
    capacitance = {}
    for k, node in enumerate(nodes):
        found = re.findall(rf"^capacitance{k} = (\S+)", log, flags=re.M)
        if len(found) != 1 or not float(found[0]) > 0:
            raise BenchError(f"no capacitance of {node} in {folder}/ngspice.log")
        capacitance[node] = float(found[0])

    # Fit error against the largest device of the same bias point
    samples = {}
    worst_fit = 0.0
    for index in biases:
        vectors = read_raw(os.path.join(folder, f"noise{index}.raw"))
        errors = []
        for device, (node, kind, model) in homes.items():
            name = f"onoise_n.{device}.n{model}"
            if name not in vectors:
                raise BenchError(f"noise{index}.raw has no vector {name}")
            white, flicker, fit = white_and_flicker(vectors[name])
            errors.append((fit, vectors[name][0] ** 2))
            samples[(index, device)] = (node, kind, max(white, 0.0), max(flicker, 0.0))
        largest = max(power for _, power in errors)
        worst_fit = max([worst_fit] + [fit / largest for fit, _ in errors])
    return samples, worst_fit, capacitance


# ESTIMATE

def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER",
             "SIGNOFF_PROCESS", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("missing environment: " + " ".join(missing))
    if not os.access(MEAS, os.X_OK):
        raise BenchError(f"{MEAS} is not built (make meas)")
    try:
        env = dco.environment()
    except dco.BenchError as error:
        raise BenchError(str(error))
    return env


def estimate(env, folder=None, code=None):
    """Runs the estimate under folder (default env["dir"]) and returns its figures. env is what
    environment() gives, which other benches can call in the same command environment. Without a
    code the estimate searches for the 525 MHz code first."""
    env = dict(env, dir=folder or env["dir"])
    os.makedirs(env["dir"], exist_ok=True)
    if code is None:
        code = find_code(env)
    nodes = ring_nodes(code[0])
    guess_ps = 1e6 / TARGET_MHZ
    wave, period, origin, window, crossings, step_ps = reference_run(env, code, nodes, guess_ps)

    plan = kick_plan(nodes, crossings)
    homes = home_nodes(env, nodes)
    indices = sorted({index for index, _ in plan})
    samples, worst_fit, capacitance = noise_run(env, code, nodes, bias_points(wave, nodes, period, origin, indices),
                                                homes)

    kicked, kicks, count, kicked_cycles = kick_run(env, code, nodes, period, origin, plan, step_ps, capacitance)
    isf_path = os.path.join(env["dir"], "isf.csv")
    isf = figures(meas("isf", kicked, kicks, isf_path, "--from", f"{window[0]:.9g}", "--to",
                       f"{window[1]:.9g}", "--level", f"{env['vdd'] / 2:g}"))

    # Noise rows at the phases the kicks actually fell on
    by_point = {}
    for (index, device), (home, kind, white, flicker) in samples.items():
        by_point.setdefault((index, home), []).append(f"{device},{kind},{white:.6e},{flicker:.6e}")
    rows = []
    for line in open(isf_path).read().splitlines()[1:]:
        node, phase = line.split(",")[0], float(line.split(",")[1])
        if abs(phase * GRID - round(phase * GRID)) > 0.25:
            raise BenchError(f"{node}: kick phase {phase:.4f} is off the grid")
        rows += [f"{node},{phase:.9f},{row}" for row in by_point.get((round(phase * GRID) % GRID, node), [])]
    noise_path = os.path.join(env["dir"], "noise.csv")
    with open(noise_path, "w") as handle:
        handle.write("node,phase,device,type,white_a2_hz,flicker_a2\n" + "\n".join(rows) + "\n")

    result = figures(meas("phase-noise", isf_path, noise_path, "--carrier", f"{1 / isf['period_s']:.9g}",
                          "--low", f"{BAND_HZ[0]:g}", "--high", f"{BAND_HZ[1]:g}"))
    result.update({
        "band": code[0], "fine": code[1], "ffine": code[2],
        "freq_mhz": 1e-6 / isf["period_s"],
        "kicks": count,
        "kicked_cycles": kicked_cycles,
        "isf_peak_rad_per_c": isf["isf_peak_rad_per_c"],
        "noise_points": len(indices),
        "noise_fit_error_pct": 100 * worst_fit,
        "node_capacitance_min_ff": 1e15 * min(capacitance.values()),
        "node_capacitance_max_ff": 1e15 * max(capacitance.values()),
    })
    return result


def parse_code(text):
    fields = text.split(",")
    if len(fields) != 3 or not all(field.strip().isdigit() for field in fields):
        raise BenchError(f"code '{text}' is not BAND,FINE,FFINE")
    band, fine, ffine = (int(field) for field in fields)
    if not (band < dco.BANDS and fine <= dco.FINE_LINES and ffine <= dco.FFINE_LINES):
        raise BenchError(f"code '{text}' is out of range")
    return band, fine, ffine


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--code", help="BAND,FINE,FFINE of the 525 MHz code, in place of the search")
    args = parser.parse_args()
    try:
        code = parse_code(args.code) if args.code else None
        result = estimate(environment(), code=code)
    except BenchError as error:
        print(f"osc_noise bench: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
