# Shared steps of the generators of the recorded starts (clock_codes.py, loop_codes.py, model_codes.py).

import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIGURE = re.compile(r"(\w+) = (\S+)$")


def signoff_sim(bench, corner, out, settings, options=()):
    """One bench at one corner on one core, into its own folder, with the bench's settings."""
    environ = dict(os.environ, SPICE_USERINIT_DIR=os.path.join(ROOT, "benches", "ngspice"), **settings)
    command = ["signoff", "sim", "signoff/pll.toml", bench, "--corner", corner, *options, "-j", "1",
               "--out", out]
    print(" ".join(command), flush=True)
    if subprocess.run(command, cwd=ROOT, env=environ).returncode != 0:
        sys.exit(f"{bench} codes: signoff sim failed at {corner}")


def printed_figures(path):
    """name = value lines of a log, the value taken as printed."""
    values = {}
    with open(path) as handle:
        for line in handle:
            match = FIGURE.match(line.strip())
            if match:
                values[match.group(1)] = match.group(2)
    return values


def corner_order(corner):
    """Sort key that puts the table's rows in the order tt, ss, ff, and any other corner after them."""
    return ("tt", "ss", "ff").index(corner) if corner in ("tt", "ss", "ff") else 3


def corners(run):
    """The corners named on the command line (all three by default), each run first unless --collect."""
    parser = argparse.ArgumentParser()
    parser.add_argument("corners", nargs="*", default=["tt", "ss", "ff"])
    parser.add_argument("--collect", action="store_true", help="read the folders of an earlier run")
    args = parser.parse_args()
    if not args.collect:
        for corner in args.corners:
            run(corner)
    return args.corners
