#!/usr/bin/env python3

import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def tuning(table, out):
    rows = [r for r in csv.DictReader(line for line in open(table) if not line.startswith("#"))]
    figure, (coarse, fine, ffine, duty) = plt.subplots(1, 4, figsize=(14, 3.4))

    # BANDS
    for code, label in (("0", "fine 0, fine-fine 64"), ("63", "fine 63, fine-fine 0")):
        points = sorted((int(r["band"]), 1e6 / float(r["period_ps"])) for r in rows
                        if r["tier"] == "band" and r["fine"] == code)
        coarse.plot(*zip(*points), marker="o", markersize=3, label=label)
    coarse.axhspan(332, 551, color="0.9")
    coarse.set_xlabel("band")
    coarse.set_ylabel("frequency (MHz)")
    coarse.legend(fontsize=7)

    # FINE AND FINE-FINE
    for axis, tier, key, label in ((fine, "fine", "fine", "fine code"), (ffine, "ffine", "ffine", "fine-fine count")):
        for band in sorted({r["band"] for r in rows if r["tier"] == tier}, key=int):
            points = sorted((int(r[key]), float(r["period_ps"])) for r in rows if r["tier"] == tier and r["band"] == band)
            held = next(r for r in rows if r["tier"] == tier and r["band"] == band)
            held_label = f"fine-fine {held['ffine']}" if tier == "fine" else f"fine {held['fine']}"
            axis.plot([c for c, _ in points], [t - points[0][1] for _, t in points],
                      marker=".", markersize=2, label=f"band {band}, {held_label}")
        axis.set_xlabel(label)
        axis.set_ylabel("period change from code 0 (ps)")
        axis.legend(fontsize=7)

    # DUTY OVER THE FINE TIER
    for band in sorted({r["band"] for r in rows if r["tier"] == "fine"}, key=int):
        points = sorted((int(r["fine"]), float(r["duty_pct"])) for r in rows if r["tier"] == "fine" and r["band"] == band)
        duty.plot(*zip(*points), marker=".", markersize=2, label=f"band {band}")
    duty.set_xlabel("fine code")
    duty.set_ylabel("dco duty (%)")
    duty.legend(fontsize=7)

    figure.tight_layout()
    figure.savefig(out, dpi=80)


def lock(run, out):
    """Settling run and closed transistor run of one loop bench corner, from its run folder."""
    with open(f"{run}/settle/ctrl_trace.txt") as handle:
        names = handle.readline().split()
        rows = [dict(zip(names, line.split())) for line in handle if line.strip()]
    with open(f"{run}/closed/errors.txt") as handle:
        errors = [float(line) for line in handle if line.strip()]
    with open(f"{run}/closed/judgement.txt") as handle:
        bound = float(next(line for line in handle if line.startswith("bound_ps")).split("=")[1])
    cycle = [int(r["cycle"]) for r in rows]
    figure, (code, state, closed) = plt.subplots(3, 1, figsize=(7, 6.2), gridspec_kw={"height_ratios": [2, 1, 2]})

    # SETTLING RUN
    # integral in fine-fine units, with each fine code worth R of them
    code.plot(cycle, [int(r["acc"]) / 64 for r in rows], linewidth=0.8, label="integral (fine-fine units)")
    twin = code.twinx()
    twin.step(cycle, [int(r["fine_code"]) for r in rows], where="post", color="C1", linewidth=0.8)
    twin.set_ylabel("fine code", color="C1")
    code.set_ylabel("integral")
    code.set_title("settling run, behavioural oscillator", fontsize=9)
    state.step(cycle, [int(r["stage"]) for r in rows], where="post", label="gain stage")
    state.step(cycle, [int(r["lock"]) for r in rows], where="post", label="lock")
    state.set_xlabel("reference cycle from reset release")
    state.legend(fontsize=7)

    # CLOSED TRANSISTOR RUN
    closed.plot(range(len(errors)), errors, marker="o", markersize=3)
    for level in (bound, -bound):
        closed.axhline(level, color="0.5", linestyle="--", linewidth=0.8)
    closed.axhline(0, color="0.8", linewidth=0.8)
    closed.set_xlabel("reference edge of the closed transistor run")
    closed.set_ylabel("ref - fb (ps)")
    closed.set_title("closed transistor run from the second acquisition stage, with its bound", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=80)


def main():
    if len(sys.argv) == 5 and sys.argv[1] == "lock":
        run, corner, out = sys.argv[2:]
        lock(run, f"{out}/lock_{corner}.png")
        return
    if len(sys.argv) != 3:
        sys.exit("usage: plots.py DCO_TABLE.csv OUT_DIR\n       plots.py lock LOOP_RUN_DIR CORNER OUT_DIR")
    table, out = sys.argv[1:]
    tuning(table, f"{out}/tuning_tt.png")


if __name__ == "__main__":
    main()
