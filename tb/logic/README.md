# Logic bench

The logic bench closes pll_ctrl around the loop model (model/) and judges the loop from reset, through the band search, the fine FLL and acquisition, to lock and beyond. The logic is the Verilated RTL itself, and the oscillator, prescaler and bbpd are the model's blocks on tables measured on the transistor decks. Registers are written through the serial port as the model does it, with N last.

`bash tb/run.sh` builds the bench with CMake into build/logic (the model library `strobe_model` is built with it), runs the unit tests of the judgements and then `logic-bench tests/cases/logic`. The cases take about 6 CPU seconds, and the whole script about 200 with the build.

## Tables

| File | Made by | Contents |
|---|---|---|
| dco_tt.csv, figures_tt.txt | `python3 tb/logic/dco_tables.py --corner tt` | fine 0, 32 and 63 and fine-fine 64 in every band, every fine code and five fine-fine counts in the band of N = 21 (13), every fourth fine code in the band of N = 14 (10), prescaler delays at N = 21 and the bbpd flip search |
| dco_ss.csv, figures_ss.txt | `python3 tb/logic/dco_tables.py --corner ss --fine-every 4` | the same with every fourth code in the band of N = 21 |
| dco_ff.csv, figures_ff.txt | `python3 tb/logic/dco_tables.py --corner ff --fine-every 4` | the same |
| dco_midway.csv | `python3 tb/logic/midway_table.py` | the tt table with every fine sweep scaled about code 32 to 1.3 coarse steps, shifted so that N = 18 lies midway between the fine-32 periods of bands 11 and 12 |

Each table's first line names the sha256 of the circuits/dco.sp it was measured on, taken without the netlist's comments and blank lines so that a note does not stale the plant, and the midway table keeps the hash of its tt table. tb/run.sh hands the bench the hash of today's netlist, and the bench counts the tables (the three dco tables, the midway table and the three figure files) that name no hash or another one as `plant_hash_mismatches`. A missing table counts too. dco_tables.py stops if the netlist changes during its run.

dco_tables.py writes the corner's header from the specification's corner list and runs benches/dco.py and the prescaler and bbpd decks of benches/model.py, one ngspice at a time. Each band is a run of its own, because the time step of a points run moves every period in it by up to 1% (doc/failures/model-points-step.md), and a sweep run repeats fine code 0 of its band so that it takes the band's own step. An interrupted run is finished from the folders it left in build/logic_tables.

## Cases

| Case | Pass when |
|---|---|
| lock_CORNER_nN | from reset, lock rises within 20 µs of reset release and at most 182 cycles (150 of acquisition and 32 of lock detection) after the hand-over `restart`, holds for 200 cycles, and `cal_fail` stays low (every N from 14 to 21 on each table) |
| unreachable_low_tt_n5, unreachable_low_ff_n8, unreachable_high_ss_n31 | the target lies at least 1% beyond the table's slowest (band 0, fine 63) or fastest (band 15, fine 0) period at either fine-fine end, `cal_fail` rises within 1200 cycles and lock never does. The ss case was at N = 25 (625 MHz) until today's dco reached 716 MHz in band 15 at ss |
| midway_n18 | as a lock case, on the midway table |
| drift_largest_step, drift_smallest_step | locked in tracking at the lower code of the step of the tt table, the natural period drifts down at 0.004 ps a cycle until the base is half a step past the low carry edge, then up by the whole span between the carry edges: a carry each way across the step, lock held, and no period step of the wrong sign |
| drift_largest_step_r_low, drift_smallest_step_r_high | the same with R 8 units below or above the true step |
| drift_ss_largest_step, _r_low, drift_ss_smallest_step, _r_high | the same four on the ss table, whose steps reach 35 units |
| drift_[ss_]largest_step_r_minus10, _r_minus5, _r_plus5, _r_plus10, and the same for smallest_step | the same with R 5 or 10 units either way, on both tables |
| ref_gap_acquisition | a 1 µs gap of `ref` 20 cycles after the hand-over: lock within 20 µs of its return |
| ref_stop_locked, _n14 | at N = 21 and 14, lock held 200 cycles with `ref` present, low at the first `ref` edge after 400 ns without `ref`, and regained |
| write_CORNER_nN_after_D | the loop starts at the other N (21 for N = 14, 14 for N = 21) and N is written D = 0, 10, 50, 80, 120, 180 or 250 cycles after reset release, during its band search or FLL: lock rises within 20 µs of the write at the new N (period within 0.5%), holds 24 and then 200 cycles, and `cal_fail` stays low (each table) |
| jump_n14_slower, _faster, jump_n21_slower, _faster | a period step of 3.75% in lock drops lock within 200 cycles |
| wrong_s_locked_divider_20, _22 | the divider slips to 20 or 22 in lock at N = 21: lock falls within 200 cycles and does not rise in the next 600 |
| wrong_s_reset_divider_20, _22 | the divider runs at 20 or 22 from reset at N = 21: lock never rises in 1000 cycles |
| kick_window_n14, _n15, _n21 | restarted in stage 1 at the searched code with the longest kick the fields allow: at least 5 kicks of each sign, none longer than P − 1 `q4` cycles, none on at the ring across a `ref` edge |
| duty_trim_offset_up, _down | the dcc decision flips at code 20 (or −17) and a comparator offset moves it by 6 codes one way with `dchop` low and the other way with it high: the trim at lock within half a code of the crossing half a code below the flip, `dchop` low, `dtrim` and `dhalf` held in lock |

Every case runs with a fixed seed and stays in the bench when it fails. Its line names what failed. A run that stops with an error is a miss of its case.

## Judgements

judge.cpp holds the decisions the cases rest on, each with unit tests in test_judge.cpp on made-up sequences:

- `lock_rise`, `held` and `first_drop` read the lock sequence.
- `worst_of` gives the largest of the runs' lock times, or nothing when there is no run or one gave no time.
- `table_hash` reads the netlist hash from a table's first line, and `hash_mismatches` counts the tables without today's.
- `period_steps` takes the mean oscillator period of each reference cycle from the `fb` edges (`ref` minus the phase error) and flags a change of more than 1.5 ps against the decision two cycles earlier, after the drift the bench applied. It is judged in lock only.
- `find_kicks` finds a kick as a fine-fine step of at least 8 units that the ring sees one code delay after a `q4` edge of either sign, because the logic starts a kick on a rising edge and can cut it on a falling one. The base moving on a `ref` edge is passed over. `aligned_kicks` keeps kicks in cycles whose phase error is within 2 ns, and `judge_kicks` counts each kick's `q4` edges and any `ref` edge inside it.

The kick and duty trim cases need the code lines between `ref` edges, which `Loop` does not hand out, so they run in `Probe` (probe.cpp), which steps the same model blocks in the same event order and adds a dcc decision whose flip moves with `dchop`.

## Figures

| Figure | Meaning |
|---|---|
| `failures` | failed checks over every case |
| `cases` | cases run |
| `cal_fail_raised` | 1 when every unreachable case raised `cal_fail` |
| `drift_failures` | failed checks of the drift cases |
| `plant_hash_mismatches` | tables that do not name the sha256 of today's circuits/dco.sp |
| `lock_time_worst_us` | longest lock time from reset release over the lock cases and midway_n18, withheld when any of them did not lock |
| `write_lock_worst_us` | longest lock time from the write of N over the write cases, withheld when any of them did not lock |

## Results

`bash tb/run.sh` with the kick quadrupled on a run of 24 before lock, on the tables regenerated on today's dco, gave `failures = 15`, `cases = 110`, `cal_fail_raised = 1`, `plant_hash_mismatches = 0`, `drift_failures = 15`, `lock_time_worst_us = 15.33` and `write_lock_worst_us = 16.18`. The bench's own CPU was 234 s (`cpu_s`, cases and build on a machine running other work).

| Cases | Result |
|---|---|
| lock from reset, every table and N | pass, 13.61 to 15.33 µs, 69 to 112 cycles from the hand-over, the longest lock_ss_n15 |
| unreachable N at tt (5), ff (8) and ss (31) | pass, `cal_fail` at 8.21, 10.89 and 5.33 µs |
| midway_n18 | pass, lock at 13.65 µs |
| 24 drift cases | 9 pass and 15 miss with period changes of the wrong sign of 1.57 to 2.11 ps: the three tt cases at the largest step (10.64 ps at fine 8 of band 13) with R 5 to 10 units low, and all twelve ss cases (doc/failures/logic-drift-ss-margin.md) |
| ref_gap_acquisition, ref_stop_locked, _n14 | pass, lock 4.52 µs after the gap, and 71 and 72 cycles after `ref` returned |
| 42 write cases | pass, lock 13.7 to 16.2 µs after the write |
| four jumps | pass, lock fell after 40 to 42 cycles |
| wrong_s_reset_divider_20, _22 | pass, lock never rose |
| wrong_s_locked_divider_20, _22 | pass, lock fell 41 cycles after the slip |
| kick_window_n14, _n15, _n21 | pass, 160 kicks each, none over a `ref` edge, the longest 2, 2 and 4 `q4` cycles |
| duty_trim_offset_up, _down | pass, the trim at 19.5 and −17.5, half a code below the flip |

The vote of the most common fine code in 64-cycle windows can change twice during one ramp, when the dither density passes one half, so some drift cases print two carries each way for one real carry.
