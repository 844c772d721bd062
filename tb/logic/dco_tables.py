#!/usr/bin/env python3
# Writes the oscillator table and block figures that the logic bench reads at one corner:
#   python3 tb/logic/dco_tables.py --corner tt
# It runs the transistor dco, prescaler and bbpd through the model bench's own measurements, one
# ngspice at a time, with a corner header made from the specification's corner list.

import argparse
import hashlib
import importlib.util
import os
import resource
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
OUT = os.path.join(ROOT, "tests", "cases", "logic")
MODELS = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice"

BANDS = 16
REF_PS = 40000.0
N_LOW, N_HIGH = 14, 21

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
"""


def netlist_hash():
    """sha256 of the dco netlist without its comments and blank lines, so that a note does not stale
    the tables. tb/run.sh takes the same hash."""
    with open(os.path.join(ROOT, "circuits", "dco.sp")) as handle:
        lines = [line.split(";", 1)[0].rstrip() for line in handle]
    kept = [line for line in lines if line.strip() and not line.lstrip().startswith("*")]
    return hashlib.sha256("".join(line + "\n" for line in kept).encode()).hexdigest()


def load_model_bench():
    spec = importlib.util.spec_from_file_location("model_bench", os.path.join(ROOT, "benches", "model.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def corner_of(name):
    with open(os.path.join(ROOT, "signoff", "pll.limits.toml"), "rb") as handle:
        limits = tomllib.load(handle)
    for corner in limits.get("corner", []):
        if corner["name"] == name:
            return corner
    raise SystemExit(f"no corner {name} in signoff/pll.limits.toml")


def header(corner, models):
    extreme = {"tt": "typ"}.get(corner["process"])
    passive = {kind: corner.get(kind, extreme) for kind in ("res", "cap", "hbt")}
    lines = [f"* {corner['name']}",
             f".lib {models}/models/cornerMOSlv.lib mos_{corner['process']}",
             f".lib {models}/models/cornerMOShv.lib mos_{corner['process']}",
             f".lib {models}/models/cornerRES.lib res_{passive['res']}",
             f".lib {models}/models/cornerCAP.lib cap_{passive['cap']}",
             f".lib {models}/models/cornerHBT.lib hbt_{passive['hbt']}",
             f".lib {models}/models/cornerDIO.lib dio_{corner['process']}",
             f".include {models}/models/sg13g2_bondpad.lib",
             ".option seed=1",
             f".temp {corner['temp']}",
             f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n"


def band_codes(band):
    # the base at fine-fine 32 and the fine-fine sweep at fine 32
    return [(band, 0, 32), (band, 32, 32), (band, 63, 32), (band, 32, 64)]


def measure(bench, env, name, codes):
    """One points run in its own folder. A folder that already holds every code is read again,
    so an interrupted table can be finished."""
    folder = os.path.join(env["dir"], name)
    out = os.path.join(folder, "points.csv")
    if not os.path.isfile(out):
        os.makedirs(folder, exist_ok=True)
        text = ";".join(f"{b},{f},{g}" for b, f, g in codes)
        bench.run([sys.executable, os.path.join(ROOT, "benches", "dco.py"), "--points", text, "--out", out],
                  folder, "dco.log", dict(os.environ, SIGNOFF_DIR=folder))
    periods = {}
    with open(out) as handle:
        for line in handle:
            if line.startswith("#") or line.startswith("tier"):
                continue
            fields = line.strip().split(",")
            periods[(int(fields[1]), int(fields[2]), int(fields[3]))] = float(fields[4])
    missing = [code for code in codes if code not in periods]
    if missing:
        raise SystemExit(f"{out} holds no period for {missing}")
    return periods


def operating_band(periods, target_ps):
    """The band whose fine range holds the target nearest its middle."""
    best = None
    for band in range(BANDS):
        fast, slow = periods[(band, 0, 32)], periods[(band, 63, 32)]
        if fast <= target_ps <= slow:
            distance = abs(target_ps - (fast + slow) / 2) / (slow - fast)
            if best is None or distance < best[0]:
                best = (distance, band)
    return None if best is None else best[1]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", required=True)
    parser.add_argument("--fine-every", type=int, default=1, help="fine codes measured in the band of N = 21")
    parser.add_argument("--work", default=os.path.join(ROOT, "build", "logic_tables"))
    args = parser.parse_args()

    corner = corner_of(args.corner)
    dco_hash = netlist_hash()
    work = os.path.join(args.work, args.corner)
    os.makedirs(work, exist_ok=True)
    models = os.path.expandvars(MODELS)
    with open(os.path.join(work, "header.spice"), "w") as handle:
        handle.write(header(corner, models))
    with open(os.path.join(work, "cells.spice"), "w") as handle:
        for cell in ("dco", "prescaler", "bbpd"):
            handle.write(f".include {os.path.join(ROOT, 'circuits', cell + '.sp')}\n")
    with open(os.path.join(work, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
        for library in ("mosvar", "psp103", "psp103_nqs", "r3_cmc"):
            handle.write(f"osdi {models}/osdi/{library}.osdi\n")

    # The kit's models load through the .spiceinit in HOME.
    os.environ.update({"HOME": work, "SIGNOFF_DIR": work, "SIGNOFF_CORNER": args.corner,
                       "SIGNOFF_PROCESS": corner["process"], "SIGNOFF_VDD": str(corner["vdd"]),
                       "SIGNOFF_TEMP": str(corner["temp"]), "DCO_JOBS": "1",
                       "SIGNOFF_HEADER": os.path.join(work, "header.spice"),
                       "SIGNOFF_NETLIST": os.path.join(work, "cells.spice")})
    bench = load_model_bench()
    env = {"dir": work, "header": os.path.join(work, "header.spice"),
           "netlist": os.path.join(work, "cells.spice"), "vdd": float(corner["vdd"]),
           "corner": args.corner}
    periods = {}

    # EVERY BAND
    # One run a band, so that each takes the time step of its own period. A run's step moves
    # every period in it by up to 1%, so every band is measured with the same steps a cycle.
    for band in range(BANDS):
        periods.update(measure(bench, env, f"band_{band:02d}", band_codes(band)))

    # OPERATING BANDS
    # Every fine code of the band for N = 21 (or every --fine-every), which holds the largest and
    # smallest keeper steps that a locked drift must carry across, and every fourth code of the
    # band for N = 14. Each
    # run holds fine code 0 again, so it takes the same step as the band's own run and replaces it.
    wide = operating_band(periods, REF_PS / N_HIGH)
    narrow = operating_band(periods, REF_PS / N_LOW)
    if wide is None or narrow is None:
        raise SystemExit("no band holds the target of N = 14 or N = 21")
    fines = sorted(set(range(0, 64, args.fine_every)) | {63})
    codes = [(wide, fine, 32) for fine in fines] + [(wide, 32, count) for count in (0, 16, 48, 64)]
    sweeps = {wide: measure(bench, env, f"sweep_{wide:02d}", codes)}
    if narrow != wide:
        codes = [(narrow, fine, 32) for fine in list(range(0, 64, 4)) + [63]] + [(narrow, 32, 0), (narrow, 32, 64)]
        sweeps[narrow] = measure(bench, env, f"sweep_{narrow:02d}", codes)
    for band, sweep in sweeps.items():
        periods = {code: period for code, period in periods.items() if code[0] != band}
        periods.update(sweep)

    saved = os.path.join(work, "blocks.txt")
    if os.path.isfile(saved):
        with open(saved) as handle:
            blocks = bench.figures(handle.read())
    else:
        blocks = bench.prescaler_figures(env, REF_PS / N_HIGH)
        blocks.update(bench.bbpd_figures(env))
        with open(saved, "w") as handle:
            handle.writelines(f"{name} = {value!r}\n" for name, value in blocks.items())

    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    command = f"python3 tb/logic/dco_tables.py --corner {args.corner}"
    if args.fine_every != 1:
        command += f" --fine-every {args.fine_every}"

    # The tables name the netlist they were measured on, so the bench can refuse a stale one.
    if netlist_hash() != dco_hash:
        raise SystemExit("circuits/dco.sp changed during the run")
    source = f"circuits/dco.sp sha256 {dco_hash}"

    os.makedirs(OUT, exist_ok=True)
    with open(os.path.join(OUT, f"dco_{args.corner}.csv"), "w") as handle:
        handle.write(f"# Generated by {command} from {source}: transistor dco points, one run a band, "
                     f"fine codes {fines[1] - fines[0]} apart in band {wide} and 4 apart in band {narrow}\n")
        handle.write("tier,band,fine,ffine,period_ps,duty_pct\n")
        for (band, fine, ffine), period in sorted(periods.items()):
            handle.write(f"point,{band},{fine},{ffine},{period:.4f},50\n")
    with open(os.path.join(OUT, f"figures_{args.corner}.txt"), "w") as handle:
        handle.write(f"# Generated by {command} from {source}: transistor prescaler at N = 21 and bbpd flip search\n")
        for name, value in blocks.items():
            handle.write(f"{name} = {value:.4f}\n")
    print(f"band_n21 = {wide}")
    print(f"band_n14 = {narrow}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
