#!/usr/bin/env python3
# Writes benches/loop_codes.csv from runs of the loop bench with the band-middle search (make loop-codes).
#   python3 benches/loop_codes.py [CORNER ...] [--collect]
# --collect reads the folders of an earlier make loop-codes under build/loop_codes instead of running again.

import argparse
import os
import re
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TABLE = os.path.join(ROOT, "benches", "loop_codes.csv")
OUT = os.path.join(ROOT, "build", "loop_codes")
N = 21
COLUMNS = ("corner", "n", "band", "sweep_fine", "deck_shift_ps", "decision_fb_ps", "decision_lead_ps")


def folder(corner):
    return os.path.join(OUT, corner, "spec", "loop", corner)


def run(corner):
    environ = dict(os.environ, LOOP_START="search", N=str(N),
                   SPICE_USERINIT_DIR=os.path.join(ROOT, "benches", "ngspice"))
    command = ["signoff", "sim", "signoff/pll.toml", "loop", "--corner", corner, "-j", "1",
               "--out", os.path.join(OUT, corner)]
    print(" ".join(command), flush=True)
    if subprocess.run(command, cwd=ROOT, env=environ).returncode != 0:
        sys.exit(f"loop codes: signoff sim failed at {corner}")


def figures(path):
    values = {}
    for line in open(path):
        match = re.match(r"(\w+) = (-?[0-9.]+)$", line.strip())
        if match:
            values[match.group(1)] = match.group(2)
    return values


def sweep_code(run_folder):
    """Band and fine code of the fine-fine sweep that the band-middle search kept."""
    if not os.path.isfile(os.path.join(run_folder, "points_bands", "points.csv")):
        sys.exit(f"loop codes: {run_folder} holds no band-middle search")
    kept = None
    for name in ("points_sweep", "points_sweep_again"):
        path = os.path.join(run_folder, name, "points.csv")
        if os.path.isfile(path):
            kept = path
    if kept is None:
        sys.exit(f"loop codes: {run_folder} holds no sweep")
    codes = set()
    for line in open(kept):
        if line.startswith(("#", "tier")):
            continue
        _, band, fine, ffine = line.strip().split(",")[:4]
        if int(ffine) != 32:
            codes.add((int(band), int(fine)))
    if len(codes) != 1:
        sys.exit(f"loop codes: {kept} holds fine-fine sweeps at {sorted(codes)}")
    return codes.pop()


def decision_start(run_folder):
    """fb edge of the decision deck and the middle of the last lead bracket of its bisection."""
    folder = os.path.join(run_folder, "decision")

    def printed(name):
        path = os.path.join(folder, f"{name}.log")
        found = [line.split()[1:] for line in open(path) if line.startswith("decision_deck ")] \
            if os.path.isfile(path) else []
        if len(found) != 1 or len(found[0]) != 3:
            sys.exit(f"loop codes: {path} printed no decision")
        return [float(value) for value in found[0]]

    fb_ps = printed("fb")[0] * 1e12
    late, early = [], []
    for trial in range(7):
        deck = os.path.join(folder, f"trial{trial}.sp")
        source = [line for line in open(deck) if line.startswith("vref_source ")]
        match = re.search(r"pwl\(0 ([0-9.]+) ([0-9.]+)p", source[0]) if len(source) == 1 else None
        if not match:
            sys.exit(f"loop codes: no ref edge in {deck}")
        high, edge_ps = float(match.group(1)), float(match.group(2)) + 25.0
        lead = round(edge_ps - fb_ps, 2)
        (early if printed(f"trial{trial}")[2] > high / 2 else late).append(lead)
    if not late or not early or max(late) >= min(early):
        sys.exit(f"loop codes: the trials in {folder} do not bracket a threshold")
    return f"{fb_ps:.4f}", f"{(max(late) + min(early)) / 2:.4f}"


def row(corner):
    run_folder = folder(corner)
    deck = os.path.join(run_folder, "open", "deck.sp")
    log = os.path.join(run_folder, "command.log")
    if not (os.path.isfile(deck) and os.path.isfile(log)):
        sys.exit(f"loop codes: {run_folder} holds no open run or no log")
    title = open(deck).readline()
    if f"corner {corner}, N = {N}" not in title:
        sys.exit(f"loop codes: {deck} is not a run at {corner} and N = {N}")
    values = figures(log)
    band, fine = sweep_code(run_folder)
    if values.get("band") != str(band) or "deck_shift_ps" not in values:
        sys.exit(f"loop codes: {log} disagrees with its sweep or printed no deck_shift_ps")
    stamp = time.strftime("%Y-%m-%d %H:%M", time.gmtime(os.path.getmtime(log)))
    return [corner, str(N), str(band), str(fine), values["deck_shift_ps"], *decision_start(run_folder)], stamp


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corners", nargs="*", default=["tt", "ss", "ff"])
    parser.add_argument("--collect", action="store_true")
    args = parser.parse_args()
    if not args.collect:
        for corner in args.corners:
            run(corner)
    rows, runs = [], []
    for corner in args.corners:
        values, stamp = row(corner)
        rows.append(",".join(values))
        runs.append(f"{corner} logged {stamp} UTC")
    lines = ["# Generated by benches/loop_codes.py (make loop-codes) from the sweep, deck shift and decision trials",
             f"# of signoff sim signoff/pll.toml loop --corner C with the band-middle search, N {N} (command logs: {', '.join(runs)}).",
             ",".join(COLUMNS), *rows]
    with open(TABLE, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"wrote {TABLE}")


if __name__ == "__main__":
    main()
