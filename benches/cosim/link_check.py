#!/usr/bin/env python3
"""Runs pll_ctrl and duty_trim inside ngspice through ctrl.inc and trim.inc and checks every line's level and polarity."""
import argparse
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cosim_gen  # noqa: E402

VDD = 1.2
REF_PERIOD = 40e-9
RESET_RELEASE = 100e-9
OVERRIDE = {"n": 18, "ovr_en": 1, "ovr_track": 1, "ovr_band": 12, "ovr_fine": 20, "ovr_ffine": 40}
LINE_LOAD = "10f"       # estimate of one code-line input and its wire


def deck(root):
    lines = ["cosim link check", f".param vdd={VDD}", cosim_gen.params(OVERRIDE)]
    lines.append(f".include {root / 'build/cosim/ctrl.inc'}")
    lines += [
        "* stimulus through 2 kOhm with 50 ps edges",
        "vref ref_src 0 pulse(0 {vdd} 20n 50p 50p 19.95n 40n)",
        "rref ref_src ref 2k",
        "vq4 q4_src 0 pulse(0 {vdd} 1n 50p 50p 4.395n 8.89n)",
        "rq4 q4_src q4 2k",
        # fb leads from the first decision on, so the logic must slow the ring
        "vearly early_src 0 {vdd}",
        "rearly early_src early 2k",
        "vdec dec 0 0",
        "vckmon ckmon 0 0",
        f"vrstb rstb_src 0 pwl(0 {{vdd}} 5n {{vdd}} 5.05n 0 {RESET_RELEASE * 1e9:.3f}n 0 "
        f"{RESET_RELEASE * 1e9 + 0.05:.3f}n {{vdd}})",
        "rrstb rstb_src rstb 2k",
        "* code-line loads",
    ]
    for net in cosim_gen.CTRL_OUTPUTS:
        lines.append(f"cload_{net} {net} 0 {LINE_LOAD}")
    columns = " ".join(f"v({net})" for net in ["ref"] + cosim_gen.CTRL_OUTPUTS)
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "tran 20p 1000n 0 20p",
        f"wrdata link.txt {columns}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# The comparator stand-in reads the sign line, so dec is high from code 0 up and both flips are -1.
TRIM_WINDOW = {"centre": -5, "half": 6}
TRIM_STOP = 1700e-9


def trim_deck(root):
    lines = ["cosim trim link check", f".param vdd={VDD}",
             cosim_gen.trim_params({key: str(value) for key, value in TRIM_WINDOW.items()})]
    lines.append(f".include {root / 'build/cosim/trim.inc'}")
    lines += [
        "vref ref_src 0 pulse(0 {vdd} 20n 50p 50p 19.95n 40n)",
        "rref ref_src ref 2k",
        f"vrstb rstb_src 0 pwl(0 {{vdd}} 5n {{vdd}} 5.05n 0 {RESET_RELEASE * 1e9:.3f}n 0 "
        f"{RESET_RELEASE * 1e9 + 0.05:.3f}n {{vdd}})",
        "rrstb rstb_src rstb 2k",
        "vrun run_src 0 pwl(0 0 150n 0 150.05n {vdd})",
        "rrun run_src trim_run 2k",
        "bdec dec_src 0 v={v(t6) > vdd/2 ? 0 : vdd}",
        "rdec dec_src dec 2k",
    ]
    for net in cosim_gen.TRIM_OUTPUTS:
        lines.append(f"cload_{net} {net} 0 {LINE_LOAD}")
    columns = " ".join(f"v({net})" for net in cosim_gen.TRIM_OUTPUTS)
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 50p {TRIM_STOP * 1e9:.0f}n 0 50p",
        f"wrdata trim.txt {columns}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_deck(run, name, text):
    (run / f"{name}.cir").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.cir"], cwd=run, capture_output=True, text=True)
    (run / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not (run / f"{name}.txt").exists():
        print(result.stdout[-2000:], result.stderr[-2000:])
        raise SystemExit(f"ngspice failed on {name}.cir")
    return load(run / f"{name}.txt")


def load(path):
    with open(path) as handle:
        names = handle.readline().split()
        rows = [list(map(float, line.split())) for line in handle if line.strip()]
    if not rows or any(len(row) != len(names) for row in rows):
        raise SystemExit(f"{path}: garbled waveform file")
    return names, rows


def level_at(names, rows, net, time):
    column = names.index(f"v({net})")
    for row in rows:
        if row[0] >= time:
            return row[column]
    raise SystemExit(f"waveform ends before {time}")


def bits(names, rows, nets, time):
    return [level_at(names, rows, net, time) > VDD / 2 for net in nets]


def crossing(names, rows, net, after, rising=True):
    column = names.index(f"v({net})")
    previous = None
    for row in rows:
        if row[0] > after and previous is not None:
            if rising and previous[column] < VDD / 2 <= row[column]:
                return row[0]
            if not rising and previous[column] > VDD / 2 >= row[column]:
                return row[0]
        previous = row
    return None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default="build/cosim/link")
    args = parser.parse_args()
    root = Path(__file__).resolve().parents[2]
    run = Path(args.dir).resolve()
    run.mkdir(parents=True, exist_ok=True)
    names, rows = run_deck(run, "link", deck(root))

    errors = 0

    def expect(what, got, want):
        nonlocal errors
        if got != want:
            errors += 1
            print(f"mismatch {what}: got {got}, want {want}")

    def lines_high(prefix, count, time):
        return bits(names, rows, [f"{prefix}{i}" for i in range(count)], time)

    # reset values, one cycle before release
    t = RESET_RELEASE - 20e-9
    expect("band at reset", lines_high("b", 16, t), [i == 8 for i in range(16)])
    expect("fine at reset", lines_high("f", 63, t), [i < 32 for i in range(63)])
    expect("ffine at reset", lines_high("g", 64, t), [i < 32 for i in range(64)])
    expect("en, cal, restart, lock at reset", bits(names, rows, ["en", "cal", "restart", "lock"], t),
           [False, True, False, False])

    # override codes, in the open cycles
    t = RESET_RELEASE + 5 * REF_PERIOD
    n = OVERRIDE["n"]
    expect("band loaded", lines_high("b", 16, t), [i == OVERRIDE["ovr_band"] for i in range(16)])
    expect("fine loaded", lines_high("f", 63, t), [i < OVERRIDE["ovr_fine"] for i in range(63)])
    expect("ffine loaded", lines_high("g", 64, t), [i < OVERRIDE["ovr_ffine"] for i in range(64)])
    expect("p", bits(names, rows, ["p2", "p1", "p0"], t), [bool((n >> 2) >> k & 1) for k in (2, 1, 0)])
    expect("s", bits(names, rows, ["s1", "s0"], t), [bool(n >> k & 1) for k in (1, 0)])
    expect("en, cal in the open cycles", bits(names, rows, ["en", "cal"], t), [True, False])

    # restart and its delay from the ref edge
    rise = crossing(names, rows, "restart", RESET_RELEASE)
    if rise is None:
        errors += 1
        print("mismatch restart: no pulse")
        delay = float("nan")
    else:
        delay = rise - crossing(names, rows, "ref", rise - REF_PERIOD)
        fall = crossing(names, rows, "restart", rise, rising=False)
        width = (fall - rise) if fall else 0.0
        expect("restart width in ref cycles", round(width / REF_PERIOD), 1)

    # with fb leading, the fine-fine count may only fall below the override count
    counts = []
    column = [names.index(f"v(g{i})") for i in range(64)]
    start = RESET_RELEASE + 10 * REF_PERIOD
    for row in rows:
        if row[0] >= start:
            counts.append(sum(row[c] > VDD / 2 for c in column))
    expect("ffine never above the override count", max(counts) <= OVERRIDE["ovr_ffine"], True)
    expect("ffine count falls", min(counts) < OVERRIDE["ovr_ffine"], True)
    expect("fine untouched in tracking", lines_high("f", 63, rows[-1][0]), [i < OVERRIDE["ovr_fine"] for i in range(63)])

    # trim search: reset code, then the midpoint of two flips at -1
    names, rows = run_deck(run, "trim", trim_deck(root))

    def signed_code(prefix, width, time):
        value = sum(bit << (width - 1 - k) for k, bit in enumerate(bits(names, rows, bus(prefix, width), time)))
        return value - (1 << width) if value >> (width - 1) else value

    def bus(prefix, width):
        return [f"{prefix}{i}" for i in range(width - 1, -1, -1)]

    t = RESET_RELEASE - 20e-9
    expect("dtrim, dhalf at reset", [signed_code("t", 7, t), bits(names, rows, ["th"], t)], [0, [False]])
    expect("chop, done at reset", bits(names, rows, ["chop", "trim_done"], t), [False, False])
    t = TRIM_STOP - 1e-9
    expect("trim flips", [signed_code("flip0_", 8, t), signed_code("flip1_", 8, t)], [-1, -1])
    # equal flips at -1 set the trim half a code above it, -0.5
    expect("dtrim, dhalf after the search", [signed_code("t", 7, t), bits(names, rows, ["th"], t)], [-1, [True]])
    expect("chop, done, miss after the search", bits(names, rows, ["chop", "trim_done", "trim_miss"], t),
           [False, True, False])
    chop_high = [row[0] for row in rows if row[names.index("v(chop)")] > VDD / 2]
    expect("chop high during the second search", bool(chop_high), True)

    print(f"link_lines = {len(cosim_gen.CTRL_OUTPUTS)}")
    print(f"link_trim_lines = {len(cosim_gen.TRIM_OUTPUTS)}")
    print(f"link_ffine_min = {min(counts)}")
    print(f"link_delay_ps = {delay * 1e12:.1f}")
    print(f"link_errors = {errors}")
    sys.exit(1 if errors else 0)


if __name__ == "__main__":
    main()
