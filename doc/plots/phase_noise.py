#!/usr/bin/env python3
# Writes phase_noise_tt.png from the figures that benches/osc_noise.py prints.
#   python3 doc/plots/phase_noise.py FIGURES.txt OUT.png "RUN"

import math
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

BAND_HZ = (1e4, 12.5e6)


def read_figures(path):
    values = {}
    for line in open(path):
        key, equals, value = line.partition("=")
        if equals:
            values[key.strip()] = float(value)
    return values


def level(white_db, flicker_db, offsets):
    return [10 * math.log10(10 ** (white_db / 10) / f ** 2 + 10 ** (flicker_db / 10) / f ** 3)
            for f in offsets]


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: phase_noise.py FIGURES.txt OUT.png RUN")
    figures = read_figures(sys.argv[1])
    offsets = [10 ** (3 + k / 20) for k in range(101)]
    off = -400.0

    figure, axis = plt.subplots(figsize=(6, 3.6))
    axis.axvspan(*BAND_HZ, color="0.92", label="10 kHz to 12.5 MHz")

    # TOTAL AND EACH SOURCE
    axis.semilogx(offsets, level(figures["pn_white_dbc_hz2"], figures["pn_flicker_dbc_hz3"], offsets),
                  color="black", linewidth=2, label="total")
    styles = {"nmos": "tab:blue", "pmos": "tab:red"}
    for kind, color in styles.items():
        white = figures.get(f"pn_white_{kind}_dbc_hz2")
        flicker = figures.get(f"pn_flicker_{kind}_dbc_hz3")
        if white is None or flicker is None:
            continue
        axis.semilogx(offsets, level(white, off, offsets), color=color, linestyle="--", label=f"{kind} white")
        axis.semilogx(offsets, level(off, flicker, offsets), color=color, linestyle=":", label=f"{kind} flicker")

    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_ylim(-160, -10)
    axis.grid(True, which="major", color="0.85")
    axis.legend(fontsize=7, ncol=2)
    axis.set_title(f"dco at {figures['freq_mhz']:.1f} MHz, free-running, estimate", fontsize=9)
    figure.text(0.01, 0.01, sys.argv[3], fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(sys.argv[2], dpi=100)


if __name__ == "__main__":
    main()
