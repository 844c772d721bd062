#!/usr/bin/env python3
# Writes benches/loop_codes.csv from runs of the loop bench with the band-middle search (make loop-codes).
#   python3 benches/loop_codes.py [CORNER ...] [--collect]
# --collect reads the folders of an earlier make loop-codes under build/loop_codes instead of running again.
# The rows of the corners not named stay as committed.

import os
import re
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import recorded  # noqa: E402
TABLE = os.path.join(ROOT, "benches", "loop_codes.csv")
OUT = os.path.join(ROOT, "build", "loop_codes")
N = 21
COLUMNS = ("corner", "n", "band", "sweep_fine", "deck_shift_ps", "decision_fb_ps", "decision_lead_ps")


def folder(corner):
    return os.path.join(OUT, corner, "spec", "loop", corner)


def run(corner):
    recorded.signoff_sim("loop", corner, os.path.join(OUT, corner), {"LOOP_START": "search", "N": str(N)})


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
    values = recorded.printed_figures(log)
    band, fine = sweep_code(run_folder)
    if values.get("band") != str(band) or "deck_shift_ps" not in values:
        sys.exit(f"loop codes: {log} disagrees with its sweep or printed no deck_shift_ps")
    stamp = time.strftime("%Y-%m-%d %H:%M", time.gmtime(os.path.getmtime(log)))
    return [corner, str(N), str(band), str(fine), values["deck_shift_ps"], *decision_start(run_folder)], stamp


def kept_rows(chosen):
    """Rows and log stamps of the committed table for the corners that are not run again."""
    if not os.path.isfile(TABLE):
        return {}
    text = open(TABLE).read()
    stamps = dict(re.findall(r"(\w+) logged ([0-9-]+ [0-9:]+) UTC", text))
    kept = {}
    for line in text.splitlines():
        fields = line.split(",")
        if line.startswith("#") or fields[0] in chosen or tuple(fields) == COLUMNS or not line.strip():
            continue
        if fields[0] not in stamps:
            sys.exit(f"loop codes: {TABLE} names no run for its {fields[0]} row")
        kept[fields[0]] = (line, stamps[fields[0]])
    return kept


def main():
    chosen = recorded.corners(run)
    found = kept_rows(chosen)
    for corner in chosen:
        values, stamp = row(corner)
        found[corner] = (",".join(values), stamp)
    order = sorted(found, key=recorded.corner_order)
    rows = [found[corner][0] for corner in order]
    runs = [f"{corner} logged {found[corner][1]} UTC" for corner in order]
    lines = ["# Generated by benches/loop_codes.py (make loop-codes) from the sweep, deck shift and decision trials",
             f"# of signoff sim signoff/pll.toml loop --corner C with the band-middle search, N {N} (command logs: {', '.join(runs)}).",
             ",".join(COLUMNS), *rows]
    with open(TABLE, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"wrote {TABLE}")


if __name__ == "__main__":
    main()
