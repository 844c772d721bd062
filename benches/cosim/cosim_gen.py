#!/usr/bin/env python3
"""Writes the ngspice includes that put pll_ctrl, the behavioural loop or duty_trim into a deck through d_cosim."""
import argparse
import hashlib
import tempfile
import sys
from pathlib import Path

# REGISTER FIELDS
# name, width, reset value; the deck sets each as .param reg_<name>
REGISTERS = [
    ("n", 5, 21),
    ("ovr_en", 1, 0),
    ("ovr_track", 1, 0),
    ("ovr_band", 4, 8),
    ("ovr_fine", 6, 32),
    ("ovr_ffine", 7, 32),
    ("ovr_frac", 6, 0),
    ("r_carry", 6, 17),
    ("kp", 3, 1),
    ("m_len", 3, 2),
    ("ki_shift", 3, 4),
    ("kp_acq", 2, 2),
    ("m_acq", 3, 4),
    ("ki_acq", 3, 4),
    ("open_cycles", 4, 4),
    ("settle_run", 3, 6),
    ("lock_window", 6, 30),
    ("lock_toggles", 6, 2),
    ("lol_run", 6, 48),
    ("freq_tol", 3, 2),
    ("ovr_stage", 3, 0),
    ("trim_en", 1, 1),
    ("trim_centre", 7, 0),
    ("trim_half", 7, 64),
    ("track_low", 6, 16),
    ("track_high", 7, 48),
    ("kick_target", 6, 11),
]

# Trim search window: name, width, lowest and highest value; the deck sets each as .param <name>
TRIM_FIELDS = [
    ("trim_centre", 7, -64, 63),
    ("trim_half", 7, 0, 127),
]

# PORTS
# Order and widths follow the port lists of ctrl_cosim, settle_cosim and trim_cosim, MSB first.


def bus(prefix, high, low):
    return [f"{prefix}{i}" for i in range(high, low - 1, -1)]


CTRL_INPUTS = ["ref", "q4", "early", "dec", "rstb", "ckmon"] + [
    net for name, width, _ in REGISTERS for net in bus(f"reg_{name}", width - 1, 0)
]
CTRL_OUTPUTS = (
    bus("b", 15, 0) + bus("f", 62, 0) + bus("g", 63, 0)
    + ["en"] + bus("p", 2, 0) + bus("s", 1, 0)
    + ["cal", "restart", "lock", "cal_fail"] + bus("t", 6, 0) + ["th", "chop"]
)

# In the settling image the behavioural loop sits beside the logic and drives q4, fb and early.
SETTLE_INPUTS = ["ref", "dec", "rstb"]
SETTLE_OUTPUTS = CTRL_OUTPUTS + ["q4", "fb", "early"]

TRIM_INPUTS = ["ref", "rstb", "trim_run", "dec"] + [
    net for name, width, _, _ in TRIM_FIELDS for net in bus(name, width - 1, 0)
]
TRIM_OUTPUTS = bus("t", 6, 0) + ["th", "chop", "trim_done", "trim_miss"] + bus("flip0_", 7, 0) + bus("flip1_", 7, 0)

GROUP = 32                    # bridge nodes an instance


def wrap(prefix, items, width=8):
    lines = []
    for i in range(0, len(items), width):
        lines.append(("+ " if lines else prefix) + " ".join(items[i:i + width]))
    return "\n".join(lines)


# The floor form gives two's complement bits for a negative value.
def bit_source(param, width):
    lines = []
    for bit in range(width):
        value = f"floor({param}/{2**bit})-2*floor({param}/{2**(bit+1)})"
        lines.append(f"v{param}{bit} {param}{bit} 0 {{vdd*({value})}}")
    return lines


def lowercase_path(folder):
    """ngspice lowercases the netlist, the d_cosim file name included, so a folder whose path holds
    capitals is reached through a lowercase link in the temporary folder."""
    if str(folder) == str(folder).lower():
        return folder
    base = Path(tempfile.gettempdir())
    if str(base) != str(base).lower():
        raise SystemExit(f"cosim_gen: no lowercase path reaches {folder}")
    link = base / ("abbey-strobe-cosim-" + hashlib.sha1(str(folder).encode()).hexdigest()[:12])
    if link.is_symlink() or link.exists():
        if link.resolve() != folder:
            raise SystemExit(f"cosim_gen: {link} exists and does not lead to {folder}")
    else:
        link.symlink_to(folder, target_is_directory=True)
    return link


def bridges(inputs, outputs, vvp, fields=()):
    text = []
    text.append("* D_COSIM LINK")
    # The instance delay must exceed the deck's largest time step, or ngspice truncates the step
    # for each output, and an input edge that arrives in a truncated step is lost.
    text.append(".model cosim_logic d_cosim simulation=\"ivlng\" sim_args=[\"" + vvp + "\"] delay=100p queue_size=512")
    # One threshold: between two the bridge reads x, and 0-x-1 is two posedges in Verilog.
    text.append(".model cosim_adc adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)")
    text.append(".model cosim_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)")
    text.append("")

    # ngspice fails to parse a vector of about 200 nodes, so the bridges come in groups.
    analog_in = list(inputs)
    digital_in = [f"di{i}" for i in range(len(analog_in))]
    analog_out = list(outputs)
    digital_out = [f"do{i}" for i in range(len(analog_out))]

    text.append("* inputs")
    for k in range(0, len(analog_in), GROUP):
        text.append(wrap(f"acosim_in{k // GROUP} [", analog_in[k:k + GROUP]) + " ]")
        text.append(wrap("+ [", digital_in[k:k + GROUP]) + " ] cosim_adc")
    text.append("")

    text.append("* logic")
    text.append(wrap("acosim [", digital_in, 16) + " ]")
    text.append(wrap("+ [", digital_out, 16) + " ] cosim_logic")
    text.append("")

    text.append("* outputs through 2 kOhm")
    for k in range(0, len(analog_out), GROUP):
        text.append(wrap(f"acosim_out{k // GROUP} [", digital_out[k:k + GROUP]) + " ]")
        text.append(wrap("+ [", [f"{net}_o" for net in analog_out[k:k + GROUP]]) + " ] cosim_dac")
    for net in analog_out:
        text.append(f"rcosim_{net} {net}_o {net} 2k")
    text.append("")

    if fields:
        text.append("* register fields")
        for param, width in fields:
            text.extend(bit_source(param, width))
    return "\n".join(text) + "\n"


def values(overrides):
    result = {name: default for name, _, default in REGISTERS}
    for key, value in overrides.items():
        if key not in result:
            raise SystemExit(f"unknown register field {key}")
        result[key] = int(value)
    for name, width, _ in REGISTERS:
        if not 0 <= result[name] < 2 ** width:
            raise SystemExit(f"{name} = {result[name]} does not fit {width} bits")
    if result["ovr_ffine"] > 64:
        raise SystemExit("ovr_ffine is a count of 0 to 64")
    return result


def params(overrides):
    fields = values(overrides)
    return "\n".join(f".param reg_{name} = {fields[name]}" for name, _, _ in REGISTERS) + "\n"


def trim_params(overrides):
    result = {}
    for name, _, low, high in TRIM_FIELDS:
        key = name[len("trim_"):]
        if key not in overrides:
            raise SystemExit(f"trim-params needs {key}")
        result[name] = int(overrides.pop(key))
        if not low <= result[name] <= high:
            raise SystemExit(f"{key} = {result[name]} is outside {low} to {high}")
    if overrides:
        raise SystemExit(f"unknown trim field {next(iter(overrides))}")
    return "\n".join(f".param {name} = {value}" for name, value in result.items()) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    sub = parser.add_subparsers(dest="command", required=True)
    inc = sub.add_parser("includes", help="write ctrl.inc and settle.inc")
    inc.add_argument("--dir", required=True)
    par = sub.add_parser("params", help="print .param lines for the register fields")
    par.add_argument("fields", nargs="*", help="name=value")
    trim = sub.add_parser("trim-params", help="print .param lines for the trim search window")
    trim.add_argument("fields", nargs=2, help="centre=CODE half=WIDTH")
    args = parser.parse_args()

    if args.command == "params":
        sys.stdout.write(params(dict(field.split("=", 1) for field in args.fields)))
        return
    if args.command == "trim-params":
        sys.stdout.write(trim_params(dict(field.split("=", 1) for field in args.fields)))
        return

    out = Path(args.dir).resolve()
    out.mkdir(parents=True, exist_ok=True)
    vvp_dir = lowercase_path(out)
    register_fields = [(f"reg_{name}", width) for name, width, _ in REGISTERS]
    (out / "ctrl.inc").write_text(bridges(CTRL_INPUTS, CTRL_OUTPUTS, str(vvp_dir / "pll_ctrl.vvp"), register_fields))
    (out / "settle.inc").write_text(bridges(SETTLE_INPUTS, SETTLE_OUTPUTS, str(vvp_dir / "settle.vvp")))
    trim_fields = [(name, width) for name, width, _, _ in TRIM_FIELDS]
    (out / "trim.inc").write_text(bridges(TRIM_INPUTS, TRIM_OUTPUTS, str(vvp_dir / "trim.vvp"), trim_fields))


if __name__ == "__main__":
    main()
