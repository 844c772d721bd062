# Logic bench

The logic bench closes pll_ctrl around the loop model (model/) and judges the loop from reset, through the band search, the fine FLL and acquisition, to lock and beyond. The logic is the Verilated RTL itself, and the oscillator, prescaler and bbpd are the model's blocks on tables measured on the transistor decks. Registers are written through the serial port as the model does it, with N last.

`bash tb/run.sh` builds the bench with CMake into build/logic (the model library `strobe_model` is built with it), runs the unit tests of the judgements and then `logic-bench tests/cases/logic`. The run takes about 2 CPU seconds after a build of about 50.

## Tables

| File | Made by | Contents |
|---|---|---|
| dco_tt.csv, figures_tt.txt | `python3 tb/logic/dco_tables.py --corner tt` | fine 0, 32 and 63 and fine-fine 64 in every band, every fine code and five fine-fine counts in the band of N = 21 (14), every fourth fine code in the band of N = 14 (11), prescaler delays at N = 21 and the bbpd flip search |
| dco_ss.csv, figures_ss.txt | `python3 tb/logic/dco_tables.py --corner ss --fine-every 4` | the same with every fourth code in the band of N = 21 |
| dco_ff.csv, figures_ff.txt | `python3 tb/logic/dco_tables.py --corner ff --fine-every 4` | the same |
| dco_midway.csv | `python3 tb/logic/midway_table.py` | the tt table with every fine sweep scaled about code 32 to 1.3 coarse steps, shifted so that N = 18 lies midway between the fine-32 periods of bands 12 and 13 |

dco_tables.py writes the corner's header from the specification's corner list and runs benches/dco.py and the prescaler and bbpd decks of benches/model.py, one ngspice at a time. Each band is a run of its own, because the time step of a points run moves every period in it by up to 1% (doc/failures/model-points-step.md), and a sweep run repeats fine code 0 of its band so that it takes the band's own step. An interrupted run is finished from the folders it left in build/logic_tables.

## Cases

| Case | Pass when |
|---|---|
| lock_CORNER_nN | from reset, lock rises within 20 µs of reset release, holds for 200 cycles, and `cal_fail` stays low (N = 14 and 21 on each table, N = 15 to 20 at tt) |
| unreachable_low_tt_n5, unreachable_low_ff_n8, unreachable_high_ss_n25 | `cal_fail` rises within 1200 cycles and lock never does |
| midway_n18 | as a lock case, on the midway table |
| drift_largest_step, drift_smallest_step | locked in tracking at the lower code of the step, the natural period drifts 1.3 steps down and back at 0.004 ps a cycle: a carry each way across the step, lock held, and no period step of the wrong sign |
| drift_largest_step_r_low, drift_smallest_step_r_high | the same with R 8 units below or above the true step (at most 31) |
| ref_gap_acquisition | a 1 µs gap of `ref` 20 cycles after the hand-over: lock within 20 µs of its return |
| ref_stop_locked | lock low at the first `ref` edge after 400 ns without `ref`, and regained |
| jump_n14_slower, _faster, jump_n21_slower, _faster | a period step of 3.75% in lock drops lock within 200 cycles |
| wrong_s_locked_divider_20, _22 | the divider slips to 20 or 22 in lock at N = 21: lock falls within 200 cycles and does not rise in the next 600 |
| wrong_s_reset_divider_20, _22 | the divider runs at 20 or 22 from reset at N = 21: lock never rises in 1000 cycles |
| kick_window_n14, _n15, _n21 | restarted in stage 1 at the searched code with the longest kick the fields allow: at least 5 kicks of each sign, none longer than P − 1 `q4` cycles, none on at the ring across a `ref` edge |
| duty_trim_offset_up, _down | the dcc decision flips at code 20 (or −17) and a comparator offset moves it by 6 codes one way with `dchop` low and the other way with it high: `dtrim` at lock within one code of the flip, `dchop` low, `dtrim` held in lock |

Every case runs with a fixed seed and stays in the bench when it fails. Its line names what failed. A run that stops with an error is a miss of its case.

## Judgements

judge.cpp holds the decisions the cases rest on, each with unit tests in test_judge.cpp on made-up sequences:

- `lock_rise`, `held` and `first_drop` read the lock sequence.
- `period_steps` takes the mean oscillator period of each reference cycle from the `fb` edges (`ref` minus the phase error) and flags a change of more than 1.5 ps against the decision two cycles earlier, after the drift the bench applied. It is judged in lock only.
- `find_kicks` finds a kick as a fine-fine step of at least 8 units that the ring sees one code delay after a `q4` edge, so the base moving on a `ref` edge is passed over. `aligned_kicks` keeps kicks in cycles whose phase error is within 2 ns, and `judge_kicks` counts each kick's `q4` edges and any `ref` edge inside it.

The kick and duty trim cases need the code lines between `ref` edges, which `Loop` does not hand out, so they run in `Probe` (probe.cpp), which steps the same model blocks in the same event order and adds a dcc decision whose flip moves with `dchop`.

## Figures

| Figure | Meaning |
|---|---|
| `failures` | failed checks over every case |
| `cases` | cases run |
| `cal_fail_raised` | 1 when every unreachable case raised `cal_fail` |
| `drift_failures` | failed checks of the four drift cases |
| `lock_time_worst_us` | longest lock time from reset release over the lock cases that locked |

## Results

`bash tb/run.sh` on the committed tables gave `failures = 8`, `cases = 35`, `cal_fail_raised = 1`, `drift_failures = 0` and `lock_time_worst_us = 16.69`.

| Cases | Result |
|---|---|
| lock from reset, every table and N | pass, 13.8 to 16.7 µs |
| unreachable N at tt (5), ff (8) and ss (25) | pass, `cal_fail` at 10.5, 10.5 and 9.0 µs |
| midway_n18 | pass, lock at 14.1 µs |
| four drift cases | pass, one carry each way across 11.70 ps (fine 61, R 38, set to 31 and 30) and 5.64 ps (fine 1, R 18, set to 18 and 26) |
| ref_gap_acquisition, ref_stop_locked | pass, lock 5.7 µs after the gap, and 97 cycles after `ref` returned |
| four jumps | pass, lock fell after 80 to 94 cycles |
| wrong_s_reset_divider_20, _22 | pass, lock never rose |
| wrong_s_locked_divider_20, _22 | miss: lock held 200 cycles while `fb` slipped (doc/failures/logic-wrong-modulus-lock.md) |
| kick_window_n14, _n15, _n21 | miss: 156 to 157 of 160 kicks over a `ref` edge, and in each one kick a `q4` cycle longer than P − 1 (doc/failures/logic-kick-over-ref.md) |
| duty_trim_offset_up, _down | pass, `dtrim` on the flip code |
