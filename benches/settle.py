#!/usr/bin/env python3
"""Settling run of the split loop bench: pll_ctrl in ngspice through d_cosim, closed around the
behavioural oscillator, prescaler and phase detector, with the period taken from a dco table."""
import argparse
import bisect
import csv
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MEAS = ROOT / "build" / "meas" / "strobe-meas"
sys.path.insert(0, str(ROOT / "benches" / "cosim"))
import cosim_gen  # noqa: E402

REF_PERIOD_PS = 40000.0
RESET_RELEASE_NS = 110.0      # a quarter cycle after a falling ref edge
FIRST_REF_EDGE_NS = 20.0
# Rising ref edges from reset release to the first one after the restart pulse, less the open
# cycles: two for the reset synchroniser, then the override load, RESTART and one more. The run
# checks that the step follows the restart pulse, so a change of the sequence fails it.
EDGES_AROUND_OPEN = 5
HOLD_CYCLES = 24
# A step that ngspice rejects after the Icarus image has run past it loses edges, and the shim says so
LOG_MARKERS = ("time reversal", "Error", "error:", "aborted", "Timestep too small")
RUN_STATE = 5                 # state code of RUN in pll_ctrl


# DCO TABLE

def read_table(path):
    rows = {"band": [], "fine": [], "ffine": []}
    with open(path, newline="") as handle:
        reader = csv.DictReader(line for line in handle if not line.startswith("#"))
        need = {"tier", "band", "fine", "ffine", "period_ps", "duty_pct"}
        if reader.fieldnames is None or not need <= set(reader.fieldnames):
            raise SystemExit(f"{path}: header must hold {sorted(need)}")
        for line, row in enumerate(reader, start=2):
            try:
                tier = row["tier"].strip()
                point = (int(row["band"]), int(row["fine"]), int(row["ffine"]), float(row["period_ps"]))
            except (ValueError, AttributeError) as error:
                raise SystemExit(f"{path}:{line}: {error}")
            if tier not in rows:
                raise SystemExit(f"{path}:{line}: unknown tier {tier}")
            rows[tier].append(point)
    if not (rows["band"] or rows["fine"]) or not rows["ffine"]:
        raise SystemExit(f"{path}: needs band or fine rows, and ffine rows")
    return rows


def interpolate(points, x):
    points = sorted(points)
    xs = [p[0] for p in points]
    if len(points) == 1:
        return points[0][1]
    i = min(max(bisect.bisect_left(xs, x), 1), len(points) - 1)
    (x0, y0), (x1, y1) = points[i - 1], points[i]
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def build_grid(rows):
    """Period against band and fine count at the base fine-fine count, and the fine-fine shift.
    Only bands with two or more fine or band rows are built."""
    ffine_base = (rows["fine"] or rows["band"])[0][2]
    shift_band = min({r[0] for r in rows["ffine"]}, key=lambda b: abs(b - 12))
    shift_points = [(r[2], r[3]) for r in rows["ffine"] if r[0] == shift_band]
    if len(shift_points) < 2:
        raise SystemExit(f"table has fewer than two ffine points for band {shift_band}")
    shift_zero = interpolate(shift_points, ffine_base)
    shift = [interpolate(shift_points, g) - shift_zero for g in range(65)]

    grid = {}
    for band in range(16):
        fine_rows = [(r[1], r[3] - interpolate(shift_points, r[2]) + shift_zero)
                     for r in rows["fine"] if r[0] == band]
        band_rows = [(r[1], r[3] - interpolate(shift_points, r[2]) + shift_zero)
                     for r in rows["band"] if r[0] == band]
        points = fine_rows if len(fine_rows) >= 2 else band_rows
        if len(points) >= 2:
            grid[band] = [interpolate(points, f) for f in range(64)]
    if not grid:
        raise SystemExit("table has fewer than two fine points in every band")
    return grid, shift, set(grid)


def linear_table(path):
    """A plain table until the oscillator bench writes the real one."""
    def period(band, fine, ffine):
        return 1905.0 + (12 - band) * 250.0 + (fine - 32) * 6.0 - (ffine - 32) * 0.35

    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["tier", "band", "fine", "ffine", "period_ps", "duty_pct"])
        for band in range(16):
            for fine in (0, 63):
                writer.writerow(["band", band, fine, 32, f"{period(band, fine, 32):.3f}", "50.0"])
        for band in (8, 12):
            for fine in range(64):
                writer.writerow(["fine", band, fine, 32, f"{period(band, fine, 32):.3f}", "50.0"])
            for ffine in range(65):
                writer.writerow(["ffine", band, 32, ffine, f"{period(band, 32, ffine):.3f}", "50.0"])


def codes_for(grid, shift, bands, target):
    """Band whose fine range holds the target nearest its middle, then fine, then fine-fine near 32."""
    best = None
    for band in sorted(bands):
        low, high = min(grid[band]), max(grid[band])
        if low <= target <= high:
            margin = min(target - low, high - target)
            if best is None or margin > best[0]:
                best = (margin, band)
    if best is None:
        raise SystemExit(f"no band reaches {target:.2f} ps")
    band = best[1]
    fine = min(range(64), key=lambda f: abs(grid[band][f] + shift[32] - target))
    ffine = min(range(16, 49), key=lambda g: abs(grid[band][fine] + shift[g] - target))
    return band, fine, ffine


# DECK

def ref_source(cycles, step_edge, step_ps):
    points = ["0 0"]
    for k in range(cycles + 8):
        rise = FIRST_REF_EDGE_NS * 1e3 + k * REF_PERIOD_PS + (step_ps if k >= step_edge else 0.0)
        fall = rise + REF_PERIOD_PS / 2
        points += [f"{rise:.1f}p 0", f"{rise + 50:.1f}p {{vdd}}", f"{fall:.1f}p {{vdd}}", f"{fall + 50:.1f}p 0"]
    lines = ["vref ref_src 0 pwl("]
    lines += [f"+ {p}" for p in points]
    lines.append("+ )")
    return lines


def deck(args, step_edge, stop_ns):
    lines = ["abbey-strobe settling run, behavioural oscillator and dividers", f".param vdd={args.vdd}",
             f".include {ROOT / 'build/cosim/settle.inc'}", ""]
    lines.append("* STIMULUS")
    lines += ref_source(args.cycles, step_edge, args.ref_offset_ps)
    lines += [
        "rref ref_src ref 2k",
        # rstb falls once so that Icarus applies the asynchronous reset in the q4 domain, whose clock
        # is stopped during reset
        f"vrstb rstb_src 0 pwl(0 {{vdd}} 5n {{vdd}} 5.05n 0 {RESET_RELEASE_NS:.2f}n 0 {RESET_RELEASE_NS + 0.05:.2f}n {{vdd}})",
        "rrstb rstb_src rstb 2k",
        "vdec dec 0 0",
        "",
        # No capacitance on these nets: a time step that ngspice rejects after the Icarus image
        # has run past it loses edges (time reversal in the shim).
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 10p {stop_ns:.1f}n 0 50p",
        "wrdata settle.txt v(ref) v(fb) v(lock) v(early) v(q4) v(restart)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# RESULTS

def read_trace(path):
    with open(path) as handle:
        header = handle.readline().split()
        rows = [dict(zip(header, map(int, line.split()))) for line in handle if line.strip()]
    if not rows:
        raise SystemExit(f"{path}: no cycles traced")
    return rows


def read_waves(path):
    with open(path) as handle:
        names = handle.readline().split()
        data = [list(map(float, line.split())) for line in handle if line.strip()]
    if not data or any(len(row) != len(names) for row in data):
        raise SystemExit(f"{path}: garbled waveform file")
    return names, data


def crossings(names, data, column, level, falling=False):
    index = names.index(column)
    edges = []
    for before, after in zip(data, data[1:]):
        if (before[index] > level >= after[index]) if falling else (before[index] < level <= after[index]):
            t = before[0] + (after[0] - before[0]) * (level - before[index]) / (after[index] - before[index])
            edges.append(t)
    return edges


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", help="dco table (tier,band,fine,ffine,period_ps,duty_pct)")
    parser.add_argument("--linear", action="store_true", help="use the plain linear table")
    parser.add_argument("--n", type=int, default=21, help="divide ratio")
    parser.add_argument("--band", type=int, help="settled band, found from the table when left out")
    parser.add_argument("--fine", type=int, help="settled fine count")
    parser.add_argument("--ffine", type=float, help="settled fine-fine count, a fraction allowed")
    parser.add_argument("--r-carry", type=int, help="R, the fine step in fine-fine units")
    parser.add_argument("--offset-pct", type=float, default=1.0, help="start period above the settled one")
    parser.add_argument("--ref-offset-ps", type=float, default=200.0, help="ref step at the first decision")
    parser.add_argument("--cycles", type=int, default=100, help="reference cycles after reset release")
    parser.add_argument("--hold", type=int, default=HOLD_CYCLES, help="cycles that lock must hold, to the end")
    parser.add_argument("--track", action="store_true", help="start in tracking at the given codes")
    parser.add_argument("--frac", type=int, default=0, help="integral fraction for --track, 64ths")
    parser.add_argument("--latency", type=int, default=0, help="restart to first fb edge, clk cycles (0 for N)")
    parser.add_argument("--out-delay-ps", type=float, default=60.0, help="prescaler clk to fb and q4")
    parser.add_argument("--pd-delay-ps", type=float, default=80.0, help="ref to early")
    parser.add_argument("--vdd", type=float, default=1.2, help="logic supply of the bridges")
    parser.add_argument("--set", nargs="*", default=[], metavar="FIELD=VALUE", help="register fields")
    parser.add_argument("--dir", required=True, help="run folder")
    args = parser.parse_args()

    run = Path(args.dir).resolve()
    run.mkdir(parents=True, exist_ok=True)
    if not (ROOT / "build/cosim/settle.inc").exists():
        raise SystemExit("build/cosim/settle.inc missing: run benches/cosim/build.sh")
    if not MEAS.exists():
        raise SystemExit(f"{MEAS} missing: run make meas")

    # table and codes
    if args.linear:
        table = run / "dco_linear.csv"
        linear_table(table)
    elif args.table:
        table = Path(args.table)
    else:
        raise SystemExit("give --table or --linear")
    grid, shift, bands = build_grid(read_table(table))
    target = REF_PERIOD_PS / args.n
    if args.band is None or args.fine is None or args.ffine is None:
        band, fine, ffine = codes_for(grid, shift, bands, target)
    else:
        band, fine, ffine = args.band, args.fine, args.ffine
    start_target = grid[band][fine] + interpolate(list(enumerate(shift)), ffine)
    start_target *= 1.0 + args.offset_pct / 100.0
    start_fine = min(range(64), key=lambda f: abs(grid[band][f] + shift[32] - start_target))
    start_ffine = min(range(16, 49), key=lambda g: abs(grid[band][start_fine] + shift[g] - start_target))

    if band not in bands:
        raise SystemExit(f"the table holds no fine points for band {band}")

    # The image reads every band. Under override the band never changes, so a band left out of the
    # table takes the nearest measured band's row.
    with open(run / "dco_grid.txt", "w") as handle:
        for row in range(16):
            band_row = grid[min(bands, key=lambda b: abs(b - row))]
            handle.write("\n".join(f"{value:.4f}" for value in band_row) + "\n")
        handle.write("\n".join(f"{value:.4f}" for value in shift) + "\n")
    latency = args.latency if args.latency else args.n
    # Held for 4 clk cycles or more, restart gives a first frame of N cycles, or N + 1 or N + 2 where
    # it falls just before a clk edge. A shorter frame comes from a deck whose restart was too short
    # to hold the prescaler, and it would start this run several ns off the reference.
    if not args.n <= latency <= args.n + 2:
        raise SystemExit(f"restart latency {latency} at N = {args.n}: the first frame must take N to N + 2 cycles")
    (run / "behav.txt").write_text(f"{latency} {args.out_delay_ps} {args.pd_delay_ps}\n")

    fields = {"n": args.n, "ovr_en": 1, "ovr_band": band, "ovr_fine": start_fine, "ovr_ffine": start_ffine,
              "ovr_track": int(args.track), "ovr_frac": args.frac,
              "m_acq": min(4, args.n // 4 - 1)}
    if args.r_carry is not None:
        fields["r_carry"] = args.r_carry
    for item in args.set:
        key, value = item.split("=", 1)
        fields[key] = int(value)
    open_cycles = fields.get("open_cycles", 4)
    first_edge = int((RESET_RELEASE_NS - FIRST_REF_EDGE_NS) * 1e3 // REF_PERIOD_PS) + 1
    step_edge = first_edge + EDGES_AROUND_OPEN + open_cycles
    stop_ns = RESET_RELEASE_NS + args.cycles * REF_PERIOD_PS * 1e-3

    registers = cosim_gen.values(fields)
    (run / "regs.txt").write_text(" ".join(str(registers[name]) for name, _, _ in cosim_gen.REGISTERS) + "\n")
    (run / "settle.cir").write_text(deck(args, step_edge, stop_ns))
    for stale in ("settle.txt", "ctrl_trace.txt"):
        (run / stale).unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", "settle.cir"], cwd=run, capture_output=True, text=True)
    (run / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not (run / "settle.txt").exists():
        print(result.stdout[-3000:], result.stderr[-3000:])
        raise SystemExit("ngspice failed")
    for marker in LOG_MARKERS:
        if marker in result.stdout + result.stderr:
            raise SystemExit(f"ngspice reported '{marker}', see {run / 'ngspice.log'}")

    # the ref step must land on the first edge after restart falls
    names, data = read_waves(run / "settle.txt")
    level = args.vdd / 2
    restart_fall = crossings(names, data, "v(restart)", level, falling=True)
    ref_edges = crossings(names, data, "v(ref)", level)
    if not restart_fall:
        raise SystemExit("no restart pulse")
    after = [t for t in ref_edges if t > restart_fall[0]]
    expected = (FIRST_REF_EDGE_NS * 1e3 + step_edge * REF_PERIOD_PS + args.ref_offset_ps) * 1e-12
    if not after or abs(after[0] - expected) > 100e-12:
        raise SystemExit("the ref step does not follow the restart pulse")
    trace = read_trace(run / "ctrl_trace.txt")
    if any(abs(b["time_fs"] - a["time_fs"] - REF_PERIOD_PS * 1000) > 1000000 for a, b in zip(trace, trace[1:])):
        raise SystemExit("the logic missed a ref edge")

    # phase of fb against the stepped ref edge, as the image saw it
    following = [row for row in trace if row["time_fs"] > after[0] * 1e15 + REF_PERIOD_PS * 500]
    if not following:
        raise SystemExit("run ends at the ref step")
    phase_ps = following[0]["phase_fs"] / 1000.0
    if phase_ps > REF_PERIOD_PS / 2:
        phase_ps -= REF_PERIOD_PS
    scan = subprocess.run([str(MEAS), "lock", "settle", str(run / "ctrl_trace.txt"), "--cycles", str(args.cycles),
                           "--hold", str(args.hold), "--ref-period", f"{REF_PERIOD_PS * 1e-12:g}"],
                          capture_output=True, text=True)
    if scan.returncode != 0:
        raise SystemExit(f"strobe-meas lock settle: {scan.stderr.strip()}")
    last = trace[-1]
    base = last["acc"] >> 6

    # first decision under the filter and the integral step it caused
    running = [row for row in trace if row["state"] == RUN_STATE]
    if len(running) < 2:
        raise SystemExit("the filter never ran")
    first_step = running[1]["drift"] - running[0]["drift"]

    print(f"start_fine = {start_fine}")
    print(f"start_ffine = {start_ffine}")
    print(f"initial_phase_ps = {phase_ps:.1f}")
    print(scan.stdout.strip())
    print(f"band = {band}")
    print(f"fine = {last['fine_code']}")
    print(f"ffine = {min(max(base, 0), 64)}")
    print(f"integral = {last['acc'] / 64:.4f}")
    print(f"stage = {last['stage']}")
    print(f"first_early = {running[1]['early']}")
    print(f"first_step_lsb = {first_step}")


if __name__ == "__main__":
    main()
