# bbpd bench stopped on a wrong decision

The bbpd bench stopped with "sign.log reports an error" instead of printing `sign_errors` when the bbpd planted with its capture latch on the wrong phase was run. That circuit gives four wrong decisions in the sign run at tt, ss and ff.

## Cause

The sign run measures the delay from each falling ref edge to the next change of `early`. Its decisions alternate, so `early` changes after every edge while they are right. After a wrong decision two decisions in a row agree, `early` keeps its level, and that measure ends with an ngspice error. The bench treated every "error" in the log as a failed run, so a circuit that decides wrongly could never be judged by the `bbpd_sign` row.

## Fix

The bench lets that one measure error through (its value stays at -1 and is left out of `clk_to_early_ns`), and still stops on any other error. The clean bbpd gives 0 wrong decisions at tt, ss and ff as before, and the planted fault is caught with 4 at each.
