#!/usr/bin/env python3
# CPU and wall span of each bench and corner in a whole sign-off run, from the cpu_s that each command
# bench prints (process accounting of the bench and its children) and the times of its run files.
#   python3 benches/cost.py [build/signoff/pll]

import os
import re
import sys
from collections import defaultdict

CPU_LINE = re.compile(r"^cpu_s = ([0-9.eE+-]+)\s*$")
SAMPLE = re.compile(r"_sample_[0-9]+$")


def runs(top):
    """(bench, corner, start, end, cpu_s or None) for every run folder under top's spec/ and faults."""
    found = []
    for folder, _, files in os.walk(top):
        logs = [name for name in ("command.log", "run.log") if name in files]
        if not logs:
            continue
        parts = os.path.relpath(folder, top).split(os.sep)
        if len(parts) < 3:
            continue
        bench = "/".join(parts[:-2]) if parts[0] != "spec" else parts[1]
        corner = SAMPLE.sub("", parts[2] if parts[0] == "spec" else parts[-1])
        paths = [os.path.join(folder, name) for name in files]
        start = min(os.path.getmtime(path) for path in paths)
        end = max(os.path.getmtime(path) for path in paths)
        cpu = None
        for name in logs:
            with open(os.path.join(folder, name), errors="replace") as handle:
                for line in handle:
                    match = CPU_LINE.match(line.strip())
                    if match:
                        cpu = float(match.group(1))
        found.append((bench, corner, start, end, cpu))
    return found


def main():
    top = sys.argv[1] if len(sys.argv) > 1 else os.path.join("build", "signoff", "pll")
    found = runs(top)
    if not found:
        print(f"cost: no run folders under {top}", file=sys.stderr)
        return 1
    origin = min(start for _, _, start, _, _ in found)
    groups = defaultdict(list)
    for bench, corner, start, end, cpu in found:
        groups[(bench, corner)].append((start, end, cpu))

    print(f"{'bench':<28} {'corner':<8} {'runs':>4} {'cpu_s':>9} {'from_min':>9} {'to_min':>7}")
    total = 0.0
    unprinted = 0
    for (bench, corner), items in sorted(groups.items(), key=lambda item: min(s for s, _, _ in item[1])):
        cpus = [cpu for _, _, cpu in items if cpu is not None]
        if len(cpus) == len(items):
            cpu_text = f"{sum(cpus):9.1f}"
            total += sum(cpus)
        else:
            cpu_text = f"{'-':>9}"
            unprinted += len(items) - len(cpus)
        first = (min(s for s, _, _ in items) - origin) / 60
        last = (max(e for _, e, _ in items) - origin) / 60
        print(f"{bench:<28} {corner:<8} {len(items):>4} {cpu_text} {first:9.1f} {last:7.1f}")
    print(f"cpu_s printed = {total:.0f}, runs that print no cpu_s = {unprinted}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
