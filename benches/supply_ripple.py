#!/usr/bin/env python3
# Runs outside CI: signoff sim benches/ripple.toml supply_ripple --corner C

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loop  # noqa: E402

N_VALUES = (19, 20, 21)
OPEN_CYCLES = 15
RUN_REF_CYCLES = 1.5
# The package and decoupling ring up within a few ns; the window starts well after the enable
WINDOW_AFTER_ENABLE_PS = 15000.0


def column(wave, name):
    with open(wave) as handle:
        names = handle.readline().split()
        index = names.index(name)
        time = names.index("time") if "time" in names else 0
        rows = [line.split() for line in handle if line.strip()]
    return [float(row[time]) for row in rows], [float(row[index]) for row in rows]


def ripple_run(env, n):
    env = dict(env, n=n, dir=os.path.join(env["dir"], f"n{n}"))
    os.makedirs(env["dir"], exist_ok=True)
    target_ps = loop.REF_PS / n
    tuning, cpu_points = loop.sweep(env, target_ps)
    # The ripple needs the frequency, not the exact code: where the fine-fine count for the target
    # leaves the sweep next to the start code, the nearest fine code of the sweep at the middle count
    # serves, within half a fine step.
    try:
        fine, ffine = tuning.code(target_ps)
    except loop.BenchError:
        fine = min((row[0] for row in tuning.fine_rows), key=lambda f: abs(tuning.period(f, loop.FFINE_MID) - target_ps))
        ffine = loop.FFINE_MID
    fields = loop.base_fields(env, tuning, fine, round(ffine))
    fields["open_cycles"] = OPEN_CYCLES
    startup = loop.FAST_EDGES_PS
    stop = startup[-1] + RUN_REF_CYCLES * loop.REF_PS
    ref = loop.reference(startup, startup[-1] + loop.REF_PS, stop)
    wave, _, cpu_deck = loop.transistor_deck(env, "ripple", fields, ref, stop, probes=["v(avdd)"])

    stop_s = stop * 1e-12
    en = loop.edges(wave, "v(en)", 0, stop_s)[0]
    start_s = en + WINDOW_AFTER_ENABLE_PS * 1e-12
    # The logic restarts the ring after open_cycles; strobe-meas reports a window without a crossing
    # as an error, which is the expected case here.
    try:
        restart = loop.edges(wave, "v(restart)", start_s, stop_s)
    except loop.BenchError as error:
        if "no crossing" not in str(error):
            raise
        restart = []
    if restart:
        raise loop.BenchError(f"N = {n}: restart at {restart[0] * 1e9:.2f} ns, inside the open window")
    ring = loop.edges(wave, "v(xtop.dco_out)", start_s, stop_s)
    if len(ring) < 20:
        raise loop.BenchError(f"N = {n}: only {len(ring)} ring edges in the window")
    periods = [(b - a) * 1e12 for a, b in zip(ring, ring[1:])]
    pairs = [a + b for a, b in zip(periods[::2], periods[1::2])]
    alternation = sum(abs(a - b) for a, b in zip(periods, periods[1:])) / (len(periods) - 1)

    time, avdd = column(wave, "v(avdd)")
    _, current = column(wave, "i(vsupply)")
    inside = [k for k, t in enumerate(time) if ring[0] <= t <= ring[-1]]
    avdd_window = [avdd[k] for k in inside]
    current_window = [-current[k] for k in inside]
    return {
        "band": tuning.band, "fine": fine, "ffine": round(ffine),
        "freq_mhz": 2e6 / (sum(pairs) / len(pairs)),
        "avdd_ripple_mv": 1e3 * (max(avdd_window) - min(avdd_window)),
        "avdd_mean_v": sum(avdd_window) / len(avdd_window),
        "current_ripple_ma": 1e3 * (max(current_window) - min(current_window)),
        "pair_spread_ps": max(pairs) - min(pairs),
        "alternation_ps": alternation,
        "cycles": len(periods),
        "cpu_s": cpu_points + cpu_deck,
    }


def main():
    try:
        env = loop.environment()
        results = {}
        for n in N_VALUES:
            result = ripple_run(env, n)
            results[n] = result
            print(f"code_n{n}: band {result['band']} fine {result['fine']} ffine {result['ffine']}, "
                  f"{result['cycles']} cycles in the window")
            for name in ("freq_mhz", "avdd_ripple_mv", "avdd_mean_v", "current_ripple_ma", "pair_spread_ps",
                         "alternation_ps", "cpu_s"):
                print(f"{name}_n{n} = {result[name]:.4g}")
    except loop.BenchError as error:
        print(f"supply ripple bench: {error}", file=sys.stderr)
        return 1
    worst = max(results[n]["avdd_ripple_mv"] for n in N_VALUES if n != 21)
    print(f"avdd_ripple_mv = {worst:.4g}")
    print(f"ripple_over_n21 = {worst / results[21]['avdd_ripple_mv']:.4g}")
    print(f"pair_spread_ps = {max(results[n]['pair_spread_ps'] for n in N_VALUES if n != 21):.4g}")
    print(f"cpu_s = {loop.children_cpu_s():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
