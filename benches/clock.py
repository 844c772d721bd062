#!/usr/bin/env python3
# Clock path from the dcc input to both PHY trees at 525 MHz, with the duty trim searched in the deck.
#   python3 benches/clock.py            one mismatch sample, searched from the nominal code in benches/clock_codes.csv
#   CLOCK_SEARCH=nominal python3 ...    the full search from 44% and 56% input duty, which make clock-codes runs
#   CLOCK_SEARCH=full python3 ...       one mismatch sample with the full search in place of the windows
#   CLOCK_SEARCH=logic python3 ...      duty_trim's own search through d_cosim from the same duties
#   CLOCK_SEARCH=fixed CLOCK_TRIM="26 28" python3 ...   no search, the split of the error at each code given
#   CLOCK_SEARCH=balance python3 ...    one mismatch sample at the code where the settled pair means balance
# CLOCK_DUTIES (for example "44") narrows the duties of the last two.

import csv
import math
import os
import re
import resource
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MEAS = os.path.join(ROOT, "build", "meas", "strobe-meas")
CODES = os.path.join(ROOT, "benches", "clock_codes.csv")
TRIM_LINK = os.path.join(ROOT, "build", "cosim", "trim.inc")

SAMPLE_DUTY = 44
NOMINAL_DUTIES = tuple(int(duty) for duty in os.environ.get("CLOCK_DUTIES", "44 56").split())
WINDOW_BITS = 2  # 4 codes in chop 0, centred on the flip that the sample's own pair means and offset predict
FOLLOW_BITS = 2  # 4 codes in chop 1, centred on the chop 0 flip less the predicted separation
WINDOW_EXTEND = 4  # trials that follow a flip past an end of its window

# The flips move by about half the stopped-clock offset over the slope (0.48 and 0.53 in the first two
# samples at tt), so the chop 0 window is centred on half of it. A window that misses still shows in window_edges.
OFFSET_SHARE = 0.5

# The sample's own pair means at trim 0 move its flips against the nominal ones by their difference over the slope.
PAIR_SHARE = 1.0

# A line through the flip separations of the 30 samples of the clean-clone run gave 0.66 to 0.69 of the
# stopped-clock offset over the slope, and the chop 1 window is placed from the chop 0 flip with that share.
SEPARATION_SHARE = 0.67
OFFSET_RANGE_MV = 64
OFFSET_STEPS = 7
SLOPE_SPAN = 8  # codes either side of the nominal midpoint for the detector slope
CONFIRM_TRIALS = 8  # trials that follow a flip of the full search after its test again
MAX_TRIALS = WINDOW_BITS + FOLLOW_BITS + 2 * WINDOW_EXTEND
FULL_TRIALS = 14
FULL_MOST = FULL_TRIALS + 2 * (1 + CONFIRM_TRIALS)

# Waveform windows. CK runs at 262.5 MHz, so 7 to 22 ns holds three whole CK cycles.
MEASURE_FROM = 7e-9
RUN_NS = 22
PAIR_FROM = 5e-9
PAIR_NS = 14
FREQUENCY = 525e6
PAIR_CYCLES = 7  # whole dco cycles from MEASURE_FROM for the pair means


class BenchError(Exception):
    pass


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("missing environment: " + " ".join(missing))
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(os.environ[name]):
            raise BenchError(f"{name} names no file: {os.environ[name]}")
    if not os.access(MEAS, os.X_OK):
        raise BenchError(f"{MEAS} is not built (make meas)")
    mode = os.environ.get("CLOCK_SEARCH", "sample")
    if mode not in ("sample", "full", "nominal", "logic", "fixed", "balance"):
        raise BenchError(f"CLOCK_SEARCH is '{mode}', not sample, full, nominal, logic, fixed or balance")
    return {
        "dir": os.environ["SIGNOFF_DIR"],
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "corner": os.environ["SIGNOFF_CORNER"],
        "process": os.environ.get("SIGNOFF_PROCESS", os.environ["SIGNOFF_CORNER"]),
        "mode": mode,
    }


def nominal_code(corner, duty):
    """Midpoint, detector slope and trim 0 pair means that the nominal search left for this corner and duty."""
    if not os.path.isfile(CODES):
        raise BenchError(f"{CODES} is missing (make clock-codes)")
    with open(CODES) as handle:
        rows = [row for row in csv.DictReader(line for line in handle if not line.startswith("#"))]
    found = [row for row in rows if row.get("corner") == corner and row.get("duty_pct") == str(duty)]
    if len(found) != 1:
        raise BenchError(f"{CODES} holds {len(found)} rows for corner {corner} at {duty}%")
    try:
        nominal = {"midpoint": float(found[0]["midpoint"]), "slope": float(found[0]["slope_mv"]),
                   "pair_mv": float(found[0]["pair_mv_trim0"])}
    except (KeyError, TypeError, ValueError) as error:
        raise BenchError(f"{CODES}: unreadable row for corner {corner}: {error}")
    if not nominal["slope"] > 0:
        raise BenchError(f"{CODES}: slope {nominal['slope']} mV a code for corner {corner} is not positive")
    return nominal


# DECK

CIRCUIT = """\
.param freq=525e6 duty=0.44 trim=0 chop=0 clock=1 force=0 dv=0 refdelay=40n
.param period={1/freq} code={trim+128}
.param vfp1={vdd/2} vfn1={vdd/2} vcp={vdd/2} vcn={vdd/2}
.func bit(k) {vdd*(floor(code/pow(2,k)) - 2*floor(code/pow(2,k+1)))}
.func halfbit() {vdd*2*(code - floor(code))}
.csparam half={vdd/2}

vdd vdd 0 {vdd}

* INPUT CLOCK
* The kit inverter gives the dco-like edge, and the source's low time sets the duty at in.
vsrc src 0 pulse(0 {vdd*clock} 0.3n 50p 50p {(1-duty)*period-50p} {period})
xdrv in src vdd 0 sg13g2_inv_4
cw_in in 0 9f  ; 60 um from the dco

{code_lines}* CLOCK PATH
xdcc in t0 t1 t2 t3 t4 t5 t6 th chop ref clkp clkn dec vdd 0 dcc
cw_clkp clkp 0 4.5f  ; 30 um into div2
cw_clkn clkn 0 4.5f
xdiv2 clkp clkn ck_int dqs_int vdd 0 div2
cw_ck ck_int 0 6f  ; 40 um to the buffers
cw_dqs dqs_int 0 6f
xckbuf ck_int dqs_int ck dqs90 vdd 0 ckbuf
xtree_ck ck vdd 0 phy_load
xtree_dqs dqs90 vdd 0 phy_load
cw_dec dec 0 15f  ; 100 um to the logic
* The code lines run beside dec, 100 um from the logic at 0.15 fF/um.
cw_t0 t0 0 15f
cw_t1 t1 0 15f
cw_t2 t2 0 15f
cw_t3 t3 0 15f
cw_t4 t4 0 15f
cw_t5 t5 0 15f
cw_t6 t6 0 15f
cw_th th 0 15f

* FILTER STATE AND FORCING
* Each trial starts from the filter voltages that the trial before it ended with, as the running loop would.
* For the offset runs the clock is stopped and 10 mOhm sources hold fp1 and fn1 at vdd/2 +- dv/2.
.ic v(xdcc.fp1)={vfp1} v(xdcc.fn1)={vfn1} v(xdcc.cp)={vcp} v(xdcc.cn)={vcn}
vfp fpsrc 0 {vdd/2 + dv/2}
vfn fnsrc 0 {vdd/2 - dv/2}
rfp fpsrc xdcc.fp1 {force > 0.5 ? 0.01 : 1e12}
rfn fnsrc xdcc.fn1 {force > 0.5 ? 0.01 : 1e12}
"""

SOURCE_LINES = """\
* REFERENCE AND CODE LINES
* The search alters each code source to a pulse from its present level to the new one, so every code change
* keeps a 50 ps edge behind the 2 kOhm.
vref refsrc 0 pulse(0 {vdd} {refdelay} 50p 50p {20n-50p} 40n)
rref refsrc ref 2k
vt0 t0src 0 pulse({bit(0)} {bit(0)} 0 50p 50p 1 2)
vt1 t1src 0 pulse({bit(1)} {bit(1)} 0 50p 50p 1 2)
vt2 t2src 0 pulse({bit(2)} {bit(2)} 0 50p 50p 1 2)
vt3 t3src 0 pulse({bit(3)} {bit(3)} 0 50p 50p 1 2)
vt4 t4src 0 pulse({bit(4)} {bit(4)} 0 50p 50p 1 2)
vt5 t5src 0 pulse({bit(5)} {bit(5)} 0 50p 50p 1 2)
vt6 t6src 0 pulse({bit(6)} {bit(6)} 0 50p 50p 1 2)
vth thsrc 0 pulse({halfbit()} {halfbit()} 0 50p 50p 1 2)
vchop chopsrc 0 pulse({vdd*chop} {vdd*chop} 0 50p 50p 1 2)
rt0 t0src t0 2k
rt1 t1src t1 2k
rt2 t2src t2 2k
rt3 t3src t3 2k
rt4 t4src t4 2k
rt5 t5src t5 2k
rt6 t6src t6 2k
rth thsrc th 2k
rchop chopsrc chop 2k

"""

# duty_trim drives the code and chop lines through the d_cosim link of build/cosim/trim.inc, and
# resets while rstb is low. run rises between ref edges once the reset has been released.
LOGIC_LINES = """\
* REFERENCE, RESET AND RUN
vref refsrc 0 pulse(0 {vdd} 20n 50p 50p {20n-50p} 40n)
rref refsrc ref 2k
vrstb rstbsrc 0 pwl(0 {vdd} 2n {vdd} 2.05n 0 50n 0 50.05n {vdd})
rrstb rstbsrc rstb 2k
vrun runsrc 0 pwl(0 0 90n 0 90.05n {vdd})
rrun runsrc trim_run 2k
.param trim_centre = 0
.param trim_half = 64

"""

# The whole search is one transient, as in the running loop. A trial holds its code for three ref cycles and
# reads dec 2 ns after the third rising ref edge, where the latch holds that edge's decision, as duty_trim does
# with HOLD = 3. Two cycles are not enough, because the slow pole of cp and cn (about 45 ns) leaves a quarter of
# a code step at the second edge. The transient then stops, the code and chop sources are altered to step 0.5 ns
# later, and it resumes. The first trial starts at the operating point with the filter at vdd/2.
TRIAL_NS = 120
FIRST_READ_NS = 122
STEP_AFTER_NS = 0.5
SEARCH_SAVE = ("save v(dec) v(chopsrc) " + " ".join(f"v(t{bit}src)" for bit in range(7)) +
               " v(xdcc.fp1) v(xdcc.fn1) v(xdcc.cp) v(xdcc.cn)")


def trial_start(trials):
    """The first trial: the code by parameter, a stop at the end of every trial that may follow, and the run."""
    return "\n".join([
        "  set trial = \"$&trial\"",
        "  alterparam trim=$trial",
        "  alterparam chop=$chop",
        "  alterparam vfp1=$fp1",
        "  alterparam vfn1=$fn1",
        "  alterparam vcp=$cp",
        "  alterparam vcn=$cn",
        "  reset",
        f"  {SEARCH_SAVE}",
        *(f"  stop when time = {FIRST_READ_NS + TRIAL_NS * trial}n" for trial in range(trials)),
        "  set reads = 0",
        f"  tran 20p {FIRST_READ_NS + TRIAL_NS * trials}n 0 40p",
        trial_read()])


def trial_next():
    """A later trial: each source steps from its present level to the new code's, and the run resumes."""
    lines = ["  set trial = \"$&trial\"",
             "  let last = length(time) - 1",
             f"  let edge = time[last] + {STEP_AFTER_NS}e-9",
             "  let code = trial + 128"]
    for bit in range(7):
        lines += [f"  let level = 2*half*(floor(code/{1 << bit}) - 2*floor(code/{2 << bit}))",
                  f"  let was = v(t{bit}src)[last]",
                  f"  alter @vt{bit}[pulse] = [ $&was $&level $&edge 50p 50p 1 2 ]"]
    lines += ["  let level = 2*half*$chop",
              "  let was = v(chopsrc)[last]",
              "  alter @vchop[pulse] = [ $&was $&level $&edge 50p 50p 1 2 ]",
              "  resume",
              trial_read()]
    return "\n".join(lines)


def trial_read():
    """dec at the end of the trial, after a check that the run stopped there."""
    return "\n".join([
        "  let reads = $reads + 1",
        "  set reads = \"$&reads\"",
        f"  let due = {FIRST_READ_NS}e-9 + {TRIAL_NS}e-9*(reads - 1)",
        "  let last = length(time) - 1",
        "  let late = abs(time[last] - due)",
        "  if late gt 1e-12",
        "    echo \"clockbench missed_stop $&due\"",
        "  end",
        "  let decision = v(dec)[last]",
        "  let high = decision gt half",
        "  echo \"clockbench trial chop $chop code $trial dec $&high\"",
        "  if decision lt half",
        "    set base = $trial",
        "  end"])


def search_block(chop, start, bits, extend=0, first=0, confirm=0):
    """Successive approximation upward from start: the largest code in the window with dec low.

    A flip found on an end of the window is followed outward one code a trial, at most extend trials. With
    first, the block starts the transient and prepares a stop for that many trials. With confirm, the flip is
    tested again after the bisection and followed for at most that many trials until it is bracketed.
    """
    window = 1 << bits
    lines = [f"* CHOP {chop}",
             f"set chop = {chop}",
             f"set base = {start}",
             f"let top = $base + {window - 1}",
             "set top = \"$&top\""]
    for bit in reversed(range(bits)):
        lines.append(f"let trial = $base + {1 << bit}")
        lines.append(trial_start(first) if first and bit == bits - 1 else trial_next())
    if extend:
        lines += [
            "* WINDOW ENDS",
            "set going = 0",
            "if $base eq $top",
            "  set going = 1",
            "end",
            f"if $base eq {start}",
            "  set going = 2",
            "end",
            follow_block(extend)]
    if confirm:
        lines += [
            "* CONFIRM",
            "* A large code step leaves a tenth of itself at the decision, so the bisection's flip is tested again",
            "* from the code above it and followed one code a trial.",
            f"set bisect{chop} = $base",
            "set going = 0",
            "if $base ge -64",
            "  let trial = $base",
            indent(trial_next()),
            "  if decision gt half",
            "    let lower = $base - 1",
            "    set base = \"$&lower\"",
            "    set going = 2",
            "  else",
            "    set going = 1",
            "  end",
            "end",
            follow_block(confirm)]
    lines.append(f"set flip{chop} = $base")
    return "\n".join(lines)


def indent(block):
    return "\n".join("  " + line for line in block.split("\n"))


def follow_block(trials):
    """Follows the flip one code a trial, upward while going is 1 and downward while it is 2."""
    return "\n".join([
        f"repeat {trials}",
        "  let trial = $base + 1",
        "  if $going eq 2",
        "    let trial = $base",
        "  end",
        "  if trial gt 63",
        "    set going = 0",
        "  end",
        "  if trial lt -64",
        "    set going = 0",
        "  end",
        "  if $going ne 0",
        indent(trial_next()),
        "    if $going eq 1",
        "      if decision gt half",
        "        set going = 0",
        "      end",
        "    else",
        "      if decision lt half",
        "        set going = 0",
        "      else",
        "        let lower = $base - 1",
        "        set base = \"$&lower\"",
        "      end",
        "    end",
        "  end",
        "end"])


USAGE = "rusage tranpoints traniter"


def run_block(name, trim, stop_ns, vectors, step_ps=10):
    return "\n".join([f"alterparam trim={trim}",
                      "reset",
                      f"tran {step_ps}p {stop_ns}n 0 {step_ps}p",
                      USAGE,
                      f"wrdata {name} {vectors}"])


# The balance runs take the pair means from this integral. meas avg read them 0.9 to 1.4 mV away from the
# converged figure at a 10 ps step, while the integral holds within 0.2 mV from 10 ps to 1.25 ps.
PAIR_PROBE = """\
* PAIR INTEGRAL
bpair 0 pairint i = v(clkp) - v(clkn)
cpair pairint 0 1
rpair pairint 0 1e15
.ic v(pairint)=0
"""


def deck(env, control, logic=False, probe=False):
    includes = [f".include {env['header']}",
                f".include {env['netlist']}",
                f".include {os.path.join(ROOT, 'benches', 'phy_load.sp')}"]
    if logic:
        includes.append(f".include {TRIM_LINK}")
    return "\n".join([
        "clock path from the dcc input to both PHY trees, duty trim searched in the deck",
        *includes,
        "",
        CIRCUIT.replace("{code_lines}", LOGIC_LINES if logic else SOURCE_LINES),
        PAIR_PROBE if probe else "",
        ".options klu noopiter",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        control,
        ".endc",
        ".end",
        ""])


TREES = "v(xtree_ck.far) v(xtree_dqs.far)"
PAIR = "v(clkp) v(clkn)"
INNER = f"{TREES} {PAIR} v(ck_int) v(dqs_int) v(ck) v(dqs90)"
FILTER_AT_HALF = "\n".join(f"set {node} = \"$&half\"" for node in ("fp1", "fn1", "cp", "cn"))


def sample_control(env, nominal, full=False):
    """Offset with the clock stopped, then a window search in each chop state around its predicted flip.

    With full, both chop states are bisected over every code instead, for comparison.
    """
    window = 1 << WINDOW_BITS
    follow = 1 << FOLLOW_BITS
    low = -OFFSET_RANGE_MV / 1000
    lines = [
        "* UNTRIMMED",
        f"alterparam duty={SAMPLE_DUTY / 100}",
        run_block("clock_raw", 0, RUN_NS, TREES),
        pair_average("raw"),
        "set pair_raw = \"$&pair_mv\"",
        "",
        "* COMPARATOR OFFSET",
        "* dec rises at the ref edge of 4 ns when dv is above the offset, and each run starts with the",
        "* comparator inputs at the forced levels. The chop 1 offset is the same with its sign changed,",
        "* because chop only swaps the comparator inputs and undoes the swap at dec.",
        "alterparam clock=0",
        "alterparam force=1",
        "alterparam refdelay=4n",
        "alterparam trim=0",
        f"set low = {low}",
        f"set high = {-low}",
        f"repeat {OFFSET_STEPS}",
        "  let dv = ($low + $high)/2",
        "  let fpforce = half + dv/2",
        "  let fnforce = half - dv/2",
        "  set dv = \"$&dv\"",
        "  alterparam dv=$dv",
        "  alterparam vfp1=$&fpforce",
        "  alterparam vfn1=$&fnforce",
        "  alterparam vcp=$&fpforce",
        "  alterparam vcn=$&fnforce",
        "  reset",
        "  tran 20p 8n 0 100p",
        f"  {USAGE}",
        "  let last = length(time) - 1",
        "  let decision = v(dec)[last]",
        "  if decision gt half",
        "    set high = $dv",
        "  else",
        "    set low = $dv",
        "  end",
        "end",
        "let offset_mv = ($low + $high)/2*1000",
        "echo \"clockbench cmp_offset_mv = $&offset_mv\"",
        "alterparam clock=1",
        "alterparam force=0",
        "alterparam dv=0",
        "alterparam refdelay=40n",
        FILTER_AT_HALF,
        "",
    ]
    if full:
        lines += [search_block(0, -65, 7, first=FULL_MOST, confirm=CONFIRM_TRIALS),
                  search_block(1, -65, 7, confirm=CONFIRM_TRIALS),
                  "echo \"clockbench bisect_chop0 = $bisect0\"",
                  "echo \"clockbench bisect_chop1 = $bisect1\""]
    else:
        lines += [
            "* WINDOWS",
            "* The chop 0 flip sits near the nominal midpoint, moved by the sample's own pair means at trim 0",
            "* against the nominal ones and by part of the comparator offset, both over the detector slope.",
            f"let shift = ({OFFSET_SHARE:g}*offset_mv - {PAIR_SHARE:g}*($pair_raw - {nominal['pair_mv']:.6g}))"
            f"/{nominal['slope']:.6g}",
            f"let start0 = floor({nominal['midpoint']:.6g} + shift - {window / 2:g} + 0.5)",
            *clamp_start(0, window),
            "* Vectors do not outlive the next run, so the predicted separation is kept in a variable.",
            f"let separation = {2 * SEPARATION_SHARE:g}*offset_mv/{nominal['slope']:.6g}",
            "set separation = \"$&separation\"",
            "",
            search_block(0, "$start0", WINDOW_BITS, WINDOW_EXTEND, first=MAX_TRIALS),
            "",
            "* CHOP 1 WINDOW",
            "* Both flips move together with the sample's own duty error, so the chop 0 flip places this window",
            "* better than the nominal midpoint does.",
            f"let start1 = floor($flip0 - ($separation) - {follow / 2 - 1:g} + 0.5)",
            *clamp_start(1, follow),
            search_block(1, "$start1", FOLLOW_BITS, WINDOW_EXTEND)]
    lines += [
        USAGE,
        "echo \"clockbench flip_chop0 = $flip0\"",
        "echo \"clockbench flip_chop1 = $flip1\"",
        "",
        "* MIDPOINT",
        "* Each flip lies half a code above its found code, and the half leg sets the midpoint to half a code.",
        "let middle = ($flip0 + $flip1 + 1)/2",
        "echo \"clockbench trim_code = $&middle\"",
        "",
        "* TRIMMED",
        "alterparam chop=0",
        run_block("clock_trim", "$&middle", RUN_NS, INNER),
        pair_average("trim"),
    ]
    return "\n".join(lines)


def window_start(nominal, offset_mv, pair_mv):
    """First code of the chop 0 window, as the deck places it."""
    window = 1 << WINDOW_BITS
    shift = (OFFSET_SHARE * offset_mv - PAIR_SHARE * (pair_mv - nominal["pair_mv"])) / nominal["slope"]
    start = math.floor(nominal["midpoint"] + shift - window / 2 + 0.5)
    return min(max(start, -65), 64 - window)


def clamp_start(chop, window):
    return [f"if start{chop} lt -65",
            f"  let start{chop} = -65",
            "end",
            f"if start{chop} gt {64 - window}",
            f"  let start{chop} = {64 - window}",
            "end",
            f"set start{chop} = \"$&start{chop}\"",
            f"echo \"clockbench start_chop{chop} = $start{chop}\""]


def pair_average(tag):
    """Mean of clkp less the mean of clkn over whole dco cycles, the difference that the detector sees."""
    return "\n".join([
        f"meas tran mean_p avg v(clkp) from={MEASURE_FROM:g} to={MEASURE_FROM + PAIR_CYCLES / FREQUENCY:.6g}",
        f"meas tran mean_n avg v(clkn) from={MEASURE_FROM:g} to={MEASURE_FROM + PAIR_CYCLES / FREQUENCY:.6g}",
        "let pair_mv = (mean_p - mean_n)*1000",
        f"echo \"clockbench pair_mv_{tag} = $&pair_mv\""])


def nominal_control():
    """Full search over every code from each input duty, the trimmed run and the detector slope."""
    lines = []
    for duty in NOMINAL_DUTIES:
        lines += [
            f"* INPUT DUTY {duty}%",
            f"alterparam duty={duty / 100}",
            "alterparam chop=0",
            run_block(f"clock_raw_{duty}", 0, RUN_NS, PAIR),
            pair_average(f"raw_{duty}"),
            FILTER_AT_HALF,
            search_block(0, -65, 7, first=FULL_MOST, confirm=CONFIRM_TRIALS),
            search_block(1, -65, 7, confirm=CONFIRM_TRIALS),
            USAGE,
            "let middle = ($flip0 + $flip1 + 1)/2",
            f"let below = middle - {SLOPE_SPAN}",
            f"let above = middle + {SLOPE_SPAN}",
            "if below lt -64",
            "  let below = -64",
            "end",
            "if above gt 63",
            "  let above = 63",
            "end",
            f"echo \"clockbench trim_code_{duty} = $&middle\"",
            f"echo \"clockbench midpoint_{duty} = $&middle\"",
            f"echo \"clockbench flip_chop0_{duty} = $flip0\"",
            f"echo \"clockbench flip_chop1_{duty} = $flip1\"",
            f"echo \"clockbench bisect_chop0_{duty} = $bisect0\"",
            f"echo \"clockbench bisect_chop1_{duty} = $bisect1\"",
            f"echo \"clockbench below_{duty} = $&below\"",
            f"echo \"clockbench above_{duty} = $&above\"",
            "set middle = \"$&middle\"",
            "set below = \"$&below\"",
            "set above = \"$&above\"",
            "alterparam chop=0",
            run_block(f"clock_trim_{duty}", "$middle", RUN_NS, TREES),
            run_block(f"slope_{duty}_below", "$below", PAIR_NS, PAIR, 20),
            run_block(f"slope_{duty}_above", "$above", PAIR_NS, PAIR, 20),
            "",
        ]
    return "\n".join(lines)


def fixed_control(codes):
    lines = [f"alterparam duty={SAMPLE_DUTY / 100}"]
    for code in codes:
        tag = code_tag(code)
        lines += [run_block(f"clock_fixed_{tag}", code, RUN_NS, INNER), pair_average(tag)]
    return "\n".join(lines)


# BALANCE
# The trim where the chopped search lands once the detector has settled and the comparator offset cancels:
# both flips at the highest whole code whose settled pair means read low, and the half leg above it. The
# first filter sections are held at half supply through 10 mOhm, because from the operating point they settle
# over about 60 ns and load the pair meanwhile.
BALANCE_NS = 13
BALANCE_FROM = 5e-9
BALANCE_CYCLES = 4
BALANCE_RUNS = 8


def balance_control(code):
    tag = code_tag(code)
    end = BALANCE_FROM + BALANCE_CYCLES / FREQUENCY
    return "\n".join([f"alterparam duty={SAMPLE_DUTY / 100}",
                      "alterparam force=1",
                      run_block(f"clock_balance_{tag}", code, BALANCE_NS, INNER),
                      f"meas tran start_int find v(pairint) at={BALANCE_FROM:g}",
                      f"meas tran end_int find v(pairint) at={end:.6g}",
                      f"let pair_mv = (end_int - start_int)/{end - BALANCE_FROM:.6g}*1000",
                      f"echo \"clockbench pair_mv_{tag} = $&pair_mv\""])


def balance_next(pairs, slope):
    """The next code to run, or None once a code reading low lies just below one reading high.

    pairs maps each code run to its pair means in mV. Codes are only ever tried between the highest code
    seen low and the lowest seen high, so the two stay in order. The estimate is the line through those two
    where both are known, and before that the line through the last two codes run, or the last code with the
    nominal slope while only one has run or the two do not rise.
    """
    lows = [code for code, pair in pairs.items() if pair < 0]
    highs = [code for code, pair in pairs.items() if pair >= 0]
    low = max(lows) if lows else None
    high = min(highs) if highs else None
    if low is not None and high is not None:
        if high - low == 1:
            return None
        crossing = low + (high - low) * -pairs[low] / (pairs[high] - pairs[low])
        return min(max(math.ceil(crossing), low + 1), high - 1)
    runs = list(pairs)
    last = runs[-1]
    if len(runs) > 1 and (pairs[last] - pairs[runs[-2]]) / (last - runs[-2]) > 0:
        slope = (pairs[last] - pairs[runs[-2]]) / (last - runs[-2])
    crossing = last - pairs[last] / slope
    if high is None:
        code = max(math.ceil(crossing), low + 1)
    else:
        code = min(math.ceil(crossing) - 1, high - 1)
    if not -64 <= code <= 63:
        raise BenchError(f"the pair means do not change sign inside the code range (next code {code})")
    return code


def balance_trim(pairs):
    """Half a code above the highest whole code reading low, which must have one reading high just above it."""
    lows = [code for code, pair in pairs.items() if pair < 0]
    if not lows:
        raise BenchError("no code reads low")
    low = max(lows)
    if pairs.get(low + 1, -1) < 0:
        raise BenchError(f"no code reading high just above code {low}")
    return low + 0.5


def balance_bench(env):
    # A crossing has no nominal row of its own and starts from that of its process corner.
    try:
        nominal = nominal_code(env["corner"], SAMPLE_DUTY)
    except BenchError:
        nominal = nominal_code(env["process"], SAMPLE_DUTY)
    totals = {"time_points": 0, "newton_iterations": 0}

    def pair_at(code):
        figures, _ = run_ngspice(env, balance_control(code), probe=True)
        for name in totals:
            totals[name] += figures[name]
        return need(figures, f"pair_mv_{code_tag(code)}")

    pairs = {}
    code = math.floor(nominal["midpoint"]) + 1
    while code is not None:
        if len(pairs) == BALANCE_RUNS:
            raise BenchError(f"no crossing bracketed in {BALANCE_RUNS} runs: {pairs}")
        pairs[code] = pair_at(code)
        code = balance_next(pairs, nominal["slope"])
    for code, pair in pairs.items():
        print(f"# balance code {code} pair_mv {pair:.4f}")

    trim = balance_trim(pairs)
    pair = pair_at(trim)
    wave = f"clock_balance_{code_tag(trim)}"
    duty, quad = clock_figures(env, wave, BALANCE_FROM)
    outputs = pick(meas(env, "phase", os.path.join(env["dir"], wave), "v(ck)", "v(dqs90)",
                        "--from", f"{BALANCE_FROM:g}"), "phase_deg", wave) - 90
    print(f"duty_pct = {duty:.4f}")
    print(f"quad_error_deg = {quad:.4f}")
    print(f"quad_outputs_deg = {outputs:.4f}")
    print(f"trim_code = {trim:.1f}")
    print(f"pair_mv = {pair:.4f}")
    print(f"pair_below_mv = {pairs[trim - 0.5]:.4f}")
    print(f"pair_above_mv = {pairs[trim + 0.5]:.4f}")
    print(f"balance_runs = {len(pairs) + 1}")
    for name, value in split_figures(env, wave, pair, BALANCE_FROM).items():
        print(f"{name} = {value:.4f}")
    print(f"time_points = {totals['time_points']}")
    print(f"newton_iterations = {totals['newton_iterations']}")


# The search starts at a ref edge soon after 90 ns and takes 57 ref cycles, so done rises near 2.4 us.
LOGIC_DONE_BY = 2.48e-6
LOGIC_STOP_NS = 2540
LOGIC_OUTPUTS = ["t6", "t5", "t4", "t3", "t2", "t1", "t0", "th", "trim_done", "trim_miss",
                 *(f"flip0_{bit}" for bit in range(7, -1, -1)), *(f"flip1_{bit}" for bit in range(7, -1, -1))]


def logic_control():
    """duty_trim's own search over the whole code range from each input duty, then the trimmed clock."""
    lines = ["* XSPICE devices force trtol to 1, which doubles the run; xtrtol restores the default.",
             "set xtrtol=7"]
    for duty in NOMINAL_DUTIES:
        lines += [
            f"* INPUT DUTY {duty}%",
            f"alterparam duty={duty / 100}",
            "reset",
            "save v(xtree_ck.far) v(xtree_dqs.far) " + " ".join(f"v({net})" for net in LOGIC_OUTPUTS),
            f"tran 20p {LOGIC_STOP_NS}n 0 40p",
            f"meas tran done_{duty} find v(trim_done) at={LOGIC_DONE_BY:g}",
        ]
        for net in LOGIC_OUTPUTS:
            lines.append(f"meas tran line_{net}_{duty} find v({net}) at={LOGIC_STOP_NS - 1}n")
        lines += [
            f"echo \"clockbench done_{duty} = $&done_{duty}\"",
            *(f"echo \"clockbench line_{net}_{duty} = $&line_{net}_{duty}\"" for net in LOGIC_OUTPUTS),
            f"wrdata logic_{duty} v(xtree_ck.far) v(xtree_dqs.far)",
        ]
    return "\n".join(lines)


# RUN AND MEASUREMENT

def run_ngspice(env, control, logic=False, probe=False):
    path = os.path.join(env["dir"], "clock.sp")
    with open(path, "w") as handle:
        handle.write(deck(env, control, logic, probe))
    log = os.path.join(env["dir"], "clock.log")
    environ = dict(os.environ)
    environ.setdefault("SPICE_USERINIT_DIR", os.path.join(ROOT, "benches", "ngspice"))
    with open(log, "w") as handle:
        code = subprocess.run(["ngspice", "-b", "clock.sp"], cwd=env["dir"], stdout=handle,
                              stderr=subprocess.STDOUT, env=environ).returncode
    text = open(log, errors="replace").read()
    if code != 0:
        raise BenchError(f"ngspice exited with {code}, see {log}")
    for marker in ("Error", "error:", "Timestep too small", "singular matrix", "aborted"):
        if marker in text:
            raise BenchError(f"ngspice reported '{marker}', see {log}")
    figures = {"time_points": 0, "newton_iterations": 0}
    trials = []
    for line in text.splitlines():
        match = re.match(r"clockbench (\w+) = (\S+)$", line.strip())
        usage = re.match(r"Transient (timepoints|iterations) = (\d+)$", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
        elif line.strip().startswith("clockbench trial"):
            trials.append(line.strip()[len("clockbench "):])
        elif line.strip().startswith("clockbench missed_stop"):
            raise BenchError(f"the search did not stop at {line.split()[-1]} s, see {log}")
        elif usage:
            figures["time_points" if usage.group(1) == "timepoints" else "newton_iterations"] += int(usage.group(2))
    return figures, trials


def meas(env, *args):
    level = f"{env['vdd'] / 2:g}"
    result = subprocess.run([MEAS, *args, "--level", level], capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"strobe-meas {' '.join(args)}: {result.stderr.strip()}")
    values = {}
    for line in result.stdout.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[1] == "=":
            values[fields[0]] = float(fields[2])
    return values


def pick(values, name, what):
    if name not in values:
        raise BenchError(f"{what}: no {name} printed")
    return values[name]


def clock_figures(env, name, start=MEASURE_FROM):
    """CK duty and the CK to DQS90 error at the far end of both trees."""
    wave = os.path.join(env["dir"], name)
    if not os.path.isfile(wave):
        raise BenchError(f"no waveform {wave}")
    window = ["--from", f"{start:g}"]
    duty = pick(meas(env, "duty", wave, "v(xtree_ck.far)", *window), "duty_pct", name)
    phase = pick(meas(env, "phase", wave, "v(xtree_ck.far)", "v(xtree_dqs.far)", *window), "phase_deg", name)
    return duty, phase - 90


def split_figures(env, name, pair_mv, start=MEASURE_FROM):
    """The trimmed error taken apart at the pair, the div2 outputs and the far ends, in degrees of CK.

    The detector balances the means of clkp and clkn, and skew between the two edges is invisible to it.
    """
    wave = os.path.join(env["dir"], name)
    if not os.path.isfile(wave):
        raise BenchError(f"no waveform {wave}")
    window = ["--from", f"{start:g}"]
    pair = pick(meas(env, "phase", wave, "v(clkp)", "v(clkn)", *window), "phase_deg", name) / 2 - 90
    inner = pick(meas(env, "phase", wave, "v(ck_int)", "v(dqs_int)", *window), "phase_deg", name) - 90
    near = pick(meas(env, "phase", wave, "v(ck)", "v(dqs90)", *window), "phase_deg", name) - 90
    outer = pick(meas(env, "phase", wave, "v(xtree_ck.far)", "v(xtree_dqs.far)", *window), "phase_deg", name) - 90
    detector = 90 * pair_mv / (1000 * env["vdd"])
    return {"quad_detector_deg": detector, "quad_skew_deg": pair - detector,
            "quad_div2_deg": inner - pair, "quad_ckbuf_deg": near - inner, "quad_tree_deg": outer - near}


def pair_duties(env, name):
    wave = os.path.join(env["dir"], name)
    if not os.path.isfile(wave):
        raise BenchError(f"no waveform {wave}")
    window = ["--from", f"{PAIR_FROM:g}"]
    high = pick(meas(env, "duty", wave, "v(clkp)", *window), "duty_pct", name)
    low = pick(meas(env, "duty", wave, "v(clkn)", *window), "duty_pct", name)
    return high, low


def parse_trials(lines):
    """(chop, code, dec) of each trial line 'trial chop C code K dec D'."""
    trials = []
    for line in lines:
        fields = line.split()
        if len(fields) != 7 or (fields[0], fields[1], fields[3], fields[5]) != ("trial", "chop", "code", "dec"):
            raise BenchError(f"unreadable trial line '{line}'")
        try:
            trials.append((int(fields[2]), int(float(fields[4])), int(float(fields[6]))))
        except ValueError:
            raise BenchError(f"unreadable trial line '{line}'")
    return trials


def unbracketed(trials, flips):
    """Flips whose own code was not seen low and the code above it seen high, in that chop state."""
    count = 0
    for chop, flip in enumerate(flips):
        last = {}
        for trial_chop, code, dec in trials:
            if trial_chop == chop:
                last[code] = dec
        if last.get(int(flip)) != 0 or last.get(int(flip) + 1) != 1:
            count += 1
    return count


def split_searches(trials):
    """The trials of each search, which starts in chop 0 after a trial in chop 1 or at the first trial."""
    searches = []
    for index, trial in enumerate(trials):
        if index == 0 or (trial[0] == 0 and trials[index - 1][0] == 1):
            searches.append([])
        searches[-1].append(trial)
    return searches


def midpoint_code(flip0, flip1):
    """The midpoint of the two flips, each half a code above its found code, in half codes as the logic sets it."""
    return (int(flip0) + int(flip1) + 1) / 2


def code_tag(code):
    """A code as it stands in a vector or file name: 28.5 as 28p5, -3 as m3."""
    return f"{code:g}".replace("-", "m").replace(".", "p")


def need(figures, name):
    if name not in figures:
        raise BenchError(f"the deck printed no {name}")
    return figures[name]


def sample_bench(env, full=False):
    nominal = None if full else nominal_code(env["corner"], SAMPLE_DUTY)
    figures, trials = run_ngspice(env, sample_control(env, nominal, full))
    if full:
        if not FULL_TRIALS + 2 <= len(trials) <= FULL_MOST:
            raise BenchError(f"{len(trials)} search trials ran")
    else:
        if not WINDOW_BITS + FOLLOW_BITS <= len(trials) <= MAX_TRIALS:
            raise BenchError(f"{len(trials)} search trials ran")
        start = window_start(nominal, need(figures, "cmp_offset_mv"), need(figures, "pair_mv_raw"))
        if need(figures, "start_chop0") != start:
            raise BenchError(f"the deck placed the chop 0 window at {need(figures, 'start_chop0'):g}, not {start}")

    flips = [need(figures, f"flip_chop{chop}") for chop in (0, 1)]
    if need(figures, "trim_code") != midpoint_code(*flips):
        raise BenchError(f"the deck set trim {need(figures, 'trim_code'):g} for flips {flips}")
    edges = unbracketed(parse_trials(trials), flips)

    duty_raw, quad_raw = clock_figures(env, "clock_raw")
    duty, quad = clock_figures(env, "clock_trim")
    split = split_figures(env, "clock_trim", need(figures, "pair_mv_trim"))
    print(f"duty_raw_pct = {duty_raw:.4f}")
    print(f"quad_error_raw_deg = {quad_raw:.4f}")
    print(f"duty_pct = {duty:.4f}")
    print(f"quad_error_deg = {quad:.4f}")
    print(f"trim_code = {need(figures, 'trim_code'):.1f}")
    print(f"flip_chop0 = {need(figures, 'flip_chop0'):.0f}")
    print(f"flip_chop1 = {need(figures, 'flip_chop1'):.0f}")
    if full:
        print(f"bisect_chop0 = {need(figures, 'bisect_chop0'):.0f}")
        print(f"bisect_chop1 = {need(figures, 'bisect_chop1'):.0f}")
    else:
        print(f"start_chop0 = {need(figures, 'start_chop0'):.0f}")
        print(f"start_chop1 = {need(figures, 'start_chop1'):.0f}")
    print(f"cmp_offset_mv = {need(figures, 'cmp_offset_mv'):.3f}")
    print(f"pair_raw_mv = {need(figures, 'pair_mv_raw'):.4f}")
    print(f"window_edges = {edges}")
    print(f"trials = {len(trials)}")
    for name, value in split.items():
        print(f"{name} = {value:.4f}")
    print(f"time_points = {figures['time_points']}")
    print(f"newton_iterations = {figures['newton_iterations']}")
    for line in trials:
        print(f"# {line}")


def nominal_bench(env):
    figures, lines = run_ngspice(env, nominal_control())
    searches = split_searches(parse_trials(lines))
    if len(searches) != len(NOMINAL_DUTIES):
        raise BenchError(f"{len(searches)} searches ran for {len(NOMINAL_DUTIES)} input duties")
    for duty, trials in zip(NOMINAL_DUTIES, searches):
        if not FULL_TRIALS + 2 <= len(trials) <= FULL_MOST:
            raise BenchError(f"{len(trials)} search trials ran from {duty}%")
        middle = need(figures, f"trim_code_{duty}")
        trimmed, quad = clock_figures(env, f"clock_trim_{duty}")
        below = pair_duties(env, f"slope_{duty}_below")
        above = pair_duties(env, f"slope_{duty}_above")
        # the detector compares the averages of clkp and clkn, vdd times the difference of their duties
        span = need(figures, f"above_{duty}") - need(figures, f"below_{duty}")
        slope = env["vdd"] * 1000 * ((above[0] - above[1]) - (below[0] - below[1])) / 100 / span
        flips = [need(figures, f"flip_chop{chop}_{duty}") for chop in (0, 1)]
        edges = sum(flip in (-65, 63) for flip in flips) + unbracketed(trials, flips)
        print(f"trim_code_{duty} = {middle:.1f}")
        print(f"midpoint_{duty} = {need(figures, f'midpoint_{duty}'):.1f}")
        print(f"flip_chop0_{duty} = {need(figures, f'flip_chop0_{duty}'):.0f}")
        print(f"flip_chop1_{duty} = {need(figures, f'flip_chop1_{duty}'):.0f}")
        print(f"bisect_chop0_{duty} = {need(figures, f'bisect_chop0_{duty}'):.0f}")
        print(f"bisect_chop1_{duty} = {need(figures, f'bisect_chop1_{duty}'):.0f}")
        print(f"slope_mv_{duty} = {slope:.4f}")
        print(f"duty_pct_{duty} = {trimmed:.4f}")
        print(f"quad_error_deg_{duty} = {quad:.4f}")
        print(f"search_edges_{duty} = {edges}")
        print(f"pair_mv_trim0_{duty} = {need(figures, f'pair_mv_raw_{duty}'):.4f}")
    print(f"time_points = {figures['time_points']}")
    print(f"newton_iterations = {figures['newton_iterations']}")


def logic_bench(env):
    if not os.path.isfile(TRIM_LINK):
        raise BenchError(f"{TRIM_LINK} is missing (make cosim)")
    figures, _ = run_ngspice(env, logic_control(), logic=True)
    half = env["vdd"] / 2

    def word(prefix, duty, bits):
        value = sum((need(figures, f"line_{prefix}{bit}_{duty}") > half) << bit for bit in range(bits))
        return value - (1 << bits) if value >> (bits - 1) else value

    for duty in NOMINAL_DUTIES:
        if need(figures, f"done_{duty}") < half:
            raise BenchError(f"duty_trim had not raised done by {LOGIC_DONE_BY * 1e6:g} us from {duty}%")
        trimmed, quad = clock_figures(env, f"logic_{duty}", LOGIC_DONE_BY)
        dhalf = need(figures, f"line_th_{duty}") > half
        print(f"logic_trim_code_{duty} = {word('t', duty, 7) + 0.5 * dhalf:.1f}")
        print(f"logic_flip_chop0_{duty} = {word('flip0_', duty, 8)}")
        print(f"logic_flip_chop1_{duty} = {word('flip1_', duty, 8)}")
        print(f"logic_miss_{duty} = {int(need(figures, f'line_trim_miss_{duty}') > half)}")
        print(f"logic_duty_pct_{duty} = {trimmed:.4f}")
        print(f"logic_quad_error_deg_{duty} = {quad:.4f}")


def fixed_bench(env):
    try:
        codes = [float(code) for code in os.environ.get("CLOCK_TRIM", "").split()]
    except ValueError:
        raise BenchError(f"CLOCK_TRIM is '{os.environ.get('CLOCK_TRIM')}', not a list of codes")
    if not codes or any(not -64 <= code <= 63.5 or 2 * code != int(2 * code) for code in codes):
        raise BenchError("CLOCK_TRIM must list codes from -64 to 63.5 in half codes")
    figures, _ = run_ngspice(env, fixed_control(codes))
    for code in codes:
        tag = code_tag(code)
        duty, quad = clock_figures(env, f"clock_fixed_{tag}")
        print(f"duty_pct_{tag} = {duty:.4f}")
        print(f"quad_error_deg_{tag} = {quad:.4f}")
        for name, value in split_figures(env, f"clock_fixed_{tag}", need(figures, f"pair_mv_{tag}")).items():
            print(f"{name}_{tag} = {value:.4f}")


def main():
    try:
        env = environment()
        if env["mode"] == "nominal":
            nominal_bench(env)
        elif env["mode"] == "logic":
            logic_bench(env)
        elif env["mode"] == "fixed":
            fixed_bench(env)
        elif env["mode"] == "balance":
            balance_bench(env)
        else:
            sample_bench(env, env["mode"] == "full")
    except BenchError as error:
        print(f"clock bench: {error}", file=sys.stderr)
        return 1
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
