# Loop bench

The loop bench judges the closed loop in split form at one corner and N = 21. Oscillator points on the dco alone give the fine and fine-fine sweeps around the 525 MHz code of the recorded band, two open runs of the whole transistor deck give its own period and unit, a behavioural settling run closes `pll_ctrl` around the fitted sweeps, and a closed transistor run from the second acquisition stage with a 3-unit step is judged against its kick bound. The loop model then runs the same start, on figures that a decision deck and two more open runs measure on the deck of the same corner.

## Runs of one corner

| Step | Decks | What it gives |
|---|---|---|
| sweep points | dco alone, 7 fine codes and 7 fine-fine counts around the recorded code | least-squares quadratics of both tiers |
| open pair | whole deck at the code of the fit shifted by the recorded deck shift, 4 units either side of its count | the deck's own unit, its settled count, the first `fb` edge, latency and delays |
| settling run | behavioural, 200 cycles | lock held from its rise to the end |
| closed run | whole deck, 12 reference edges | sign changes, swing against the bound, gain and last-stage drift fitted from its own decisions and kicks, spur, power |
| decision deck | bbpd with the loop deck's ref driver and loads and the prescaler's fb, 5 short runs from the recorded lead | the bbpd's threshold with the deck's own edges |
| kick ends | whole deck at the closed run's base count ±16, to one ring cycle past the first `fb` edge | the deck's own period where the stage-2 kick takes the ring |
| model | the C++ loop model | `step_error_pct` |

The open pair is run a second time at the code that the shifted sweep gives only when the settled count falls more than 12 units from the pair or within 4 units of a window edge.

## Recorded starts

The sweep, the first open pair and the decision trials start from `benches/loop_codes.csv`. The table is written by `benches/loop_codes.py` (`make loop-codes`) from runs of this bench with the band-middle search of the earlier bench (`LOOP_START=search`), one row a corner at N = 21:

| Column | Taken from the search run | Starts |
|---|---|---|
| `band`, `sweep_fine` | band and fine code of the sweep that the search kept | the sweep points |
| `deck_shift_ps` | the printed deck shift | the centre of the first open pair |
| `decision_fb_ps`, `decision_lead_ps` | the decision deck's fb edge, and the middle of the last ref lead bracket | the decision trials |

Each recorded figure only places runs that still happen, and where it misses, the bench runs the search of the earlier bench and prints that it fell back:

- The sweep runs at the recorded code and still moves once when its best fine code lies more than one code from it. The best code is the one nearest the target less the recorded shift, the period at which the dco alone must run for the deck to reach the target. Where the target lies outside the sweep's fine codes, or there is no row for the corner and N (`make loop` takes N = 14 to 21), the band middles are run first as before (`start_recorded = 0` and a `sweep_start` line).
- The first pair is centred on the count that the sweep gives once shifted by the recorded shift. Where its settled count still falls more than 12 units from the pair or within 4 units of a window edge, the second pair is run (`second_pair = 1`).
- The decision trials start four levels down the bisection. The recorded lead picks the 5 ps bracket of the whole bisection that holds it, a trial at each end must decide late and early, and three more bisect it. Because the bracket is one of the whole bisection's own, both end on the same two trials and give the same threshold. Where the ends do not hold the threshold, the fb run and the seven trials follow (`decision_recorded = 0` and a `decision_start` line).

Every transistor and decision deck prints ngspice's transient time points and iterations, and the bench sums them for each step (`open_time_points`, `closed_iterations` and so on).

### Figures with the recorded starts

The runs of the cost section below printed:

| Figure | tt, search | tt, recorded | ff, search | ff, recorded |
|---|---|---|---|---|
| band, sweep code | 13, 37 | 13, 37 | 11, 47 then 44 | 11, 44 |
| open pairs: fine, counts | 36: 39, 47 | 36: 35, 43 | 43: 40, 48, then 44: 27, 35 | 44: 25, 33 |
| settled count | 38.832 | 38.772 | 29.099 | 28.550 |
| deck unit, ps | 0.3913 | 0.4222 | 0.4017 | 0.5225 |
| deck shift, ps | −1.650 | −1.643 | −12.425 | −12.191 |
| settling run: lock at cycle, held | 103, yes | 100, yes | 97, yes | 90, yes |
| locked | 1 | 1 | 1 | 1 |
| sign changes | 3 | 3 | 2 | 3 |
| swing against bound, ps | 70.2 of 169.3 | 86.6 of 174.5 | 125.7 of 169.9 | 157.5 of 189.7 |
| bound margin, ps | 99.1 | 87.9 | 44.2 | 32.2 |
| reference spur and largest sub-reference spur on CK, dBc | −59.9, −38.4 | −63.1, −38.0 | −56.0, −33.2 | −48.6, −28.3 |
| supply power, mW | 4.24 | 4.24 | 4.82 | 4.82 |
| bbpd threshold and bracket, ps | 15.85, 0.50 | 15.85, 0.50 | 11.20, 0.60 from its trial logs | 11.20, 0.60 from its trial logs |
| slower and faster kick, ps | 6.033, 6.045 | 6.013, 6.113 | stopped | 7.748, 5.881 |
| divider alternation, ps | 16.61 | 16.28 | stopped | 10.03 |
| step_error_pct | 29.1 | 105.6 | stopped | 25.4 |

The sweep points of a recorded start repeat those of the search exactly (the same codes give the same periods to the last digit at tt and ff), and the decision trials give the same threshold and bracket. At tt the pair now sits on the settled count (35 and 43 against 39 and 47), so the deck's unit and the closed run's start moved a little, and with them the closed run's errors. Every row that the search run met is still met. The model comparison moved from 29.1% to 105.6%, and both miss the row's 20%. The closed run starts from the same base count (35) with a smaller fraction, and its reference is placed from the fb edge of the open run at 35 rather than 39, so its first error is 36.8 ps against 25.3 ps. The deck's early output and the model agree at the first four edges (early, early, late, late), but after the third edge the deck's faster kick raised its error by 48 ps (to 31.8 ps), while the model's fell by 61 ps (to −77.6 ps). We have not looked further, because the model comparison is to be reworked separately.

At ff the search run's first guess (fine 47) lay a code past the target, and its first pair (fine 43, the dco's own code) settled at count 14.6, outside the window. The recorded start aims its sweep at the period that the dco alone must run for the deck to reach the target (the target less the recorded shift) and so keeps the sweep at fine 44, the code that the search's second pair used.
A first run with the recorded start but without that aim moved the sweep to fine 42, whose neighbours cannot reach the deck's count, and was stopped in its first open run (doc/failures/loop-recorded-sweep-aim.md).

We take these precautions in the whole deck:

- Every deck holds the duty trim at its reset code (`trim_en` = 0). The search steps the dcc every three reference cycles in each acquisition stage, and within the closed run at tt it moved the ring's period by about 1.5 ps, more than the 3-unit step.
- A period is taken over an even number of ring cycles, because the divide-by-2 loads the ring differently in its two states and successive cycles alternate by 16 ps at tt, 14 ps at ss and 11 ps at ff (`divider_alternation_ps`). A frame of 21 cycles therefore alternates in length by the whole alternation, and the phase error by half of it.
- Every deck carries 1 GΩ from each node to ground and is solved with KLU. Without the shunts the deck's operating point fails at tt, and a failed attempt cost 47 CPU seconds with KLU. With 1 TΩ the ff deck on the trimmed keepers failed its operating point with both solvers (`signoff sim` at ff, first open pair), and with 1 GΩ both found it in an `op` run of the same deck. The first deck whose operating point fails still sends every deck of that corner to the default solver.
- The model's fine-fine tier is the least-squares quadratic through the deck's four open runs (the pair and the kick ends), written as `deck` rows of its table, and the model starts from the closed run's own drift over its two frames without a decision.

## Lock at tt

The third attempt at `lock_typical` on the redesigned dco was the run by `signoff sim signoff/pll.toml loop --corner tt` on the bench before these changes. It gave the errors 26.6 to −41.0 ps over seven edges and then ran to 298.4 ps against a bound of 152.2 ps, so `locked` was 0 (see doc/failures/loop-closed-tt-drift.md).

With the trim held and the periods taken over cycle pairs, the same command gave locked = 1. Its errors were 16.4, 49.3, 60.5, 47.9, 13.7, −7.5, 40.9, 112.6, 119.3, 136.8, 140.3 and 150.4 ps, with 2 sign changes and a swing of 150.4 ps against a bound of 173.1 ps. Note that the error still rose at the last edge. After the step to stage 3 the integral still holds about 2.5 units of the step, and the stage-3 kick of 4 units does not outrun it (see doc/failures/loop-stage-step-residue.md).

## Lock judgement

The closed run is judged on its own decisions. At each reference edge k the bench reads the phase error e_k (ref less fb) and the deck's decision s_k, +1 for early and −1 for late, from `v(early)` 30 ns after the edge, once the bbpd has retimed it on the falling ref edge. The decision at edge k − 1 sets the kick of frame k, which the logic starts at the frame's second `q4` edge. The first decision to act is the one at edge 1, the second `fb` edge, so frames 0 and 1 run free. Outside its kick the ring runs at the integral's count, and over a frame

e_{k+1} − e_k = D − g θ_k s_{k−1}

where D is the phase that the integral's frequency error adds in a frame, θ_k the designed phase kick of the frame's stage, and g the correction's gain, 1 when the deck's kick has its designed size.

θ_k comes from the deck's own code lines. In each frame, from 2 ns past the ref edge to the next edge, the fine-fine count without the dither line (`g63`, a probe of the closed run) holds the base and at most one kick. The kick's size u in units gives θ = 4 M_LEN u a, with the deck's unit a from the open pair and M_LEN = 2 `q4` cycles, so that stage 3 (4 units) kicks a quarter of stage 2 (16 units). The bound keeps the bench's `kick_ps`, which takes the 16 units from the sweep about the run's base count. A kick that lowers the count must follow an early decision and one that raises it a late decision, and frames 0 and 1 must hold none. Otherwise the bench fails, because the edges and the decisions would be paired wrongly.

g and D are fitted by least squares over the acting edges, from the first frame with a kick to the second last edge. The last stage is the run of trailing edges with the last kick, and its drift D_last is the mean of e_{k+1} − e_k + g θ_k s_{k−1} over them. `locked` is 1 when:

- the error changes sign at least twice (with 2 ps of hysteresis) and stays within 2 (kick + |drift|), as before;
- g lies within 0.5 to 2;
- g θ_last exceeds |D_last|.

The first condition shows that the error came back and held its swing. On its own it passes a loop whose first crossing came from its drift, or one that drifts away inside the bound after a crossing. The second shows that the decisions are what moves the phase. A dead loop fits g near 0 and a loop that kicks the wrong way g near −1, even where its errors happen to stay in the bound. The band allows for the deck's own departures from the designed kick. The slower and faster kicks differ by about 20% (6.9 and 5.5 ps a cycle at tt), a kick of eight cycles falls about 1.5 ps a cycle short of the steady period, and in stage 2 the integral moves 1/4 unit with every decision in the direction of the kick, which the fit partly counts as correction. The deck at tt gave g = 1.14 (below), and a band of a factor of 2 either way leaves room for these departures at every corner while a dead or reversed loop stays well outside it. The third is the condition under which a bang-bang loop holds phase. Each kick must outrun the drift that builds up between decisions. Where g θ_last is below |D_last|, decisions all one way still leave the error growing by |D_last| − g θ_last a frame, so the loop has lost phase even if the run ends inside the bound.

The judgement needs at least 4 acting edges and 2 in the last stage, and kicks and decisions that vary, because with one kick and one decision throughout D and g cannot be told apart. An unmet need, an unparsed line, a decision between the levels or a frame with more than a base and one kick makes the bench fail.

The run of the Lock at tt section above (errors 16.4 to 150.4 ps) had passed with 2 sign changes and a swing of 150.4 ps against 173.1 ps. Its decisions and kicks were not saved. Taking each decision as the sign of its error, θ = 48.5 ps in stage 2 and a quarter of it in stage 3, with the step placed anywhere from edge 4 to edge 7, the fit gives g = 0.67 to 1.14 and D_last = 17.5 to 35.5 ps against g θ_last = 8.1 to 13.8 ps, so `locked` is 0. This sequence is a unit test of `strobe-meas`.

### On the deck at tt

`signoff sim signoff/pll.toml loop --corner tt` on the bench before the change (the logic and dco of the same commit) gave the errors 18.6, 42.1, 42.8, 22.6, −15.2, −36.1, 33.9, 104.6, 93.4, 101.7, 95.6 and 98.2 ps, `locked` = 1 by the old rule, 2 sign changes and a swing of 104.6 ps against a bound of 165.9 ps. We first read its decisions and kicks from the saved wave by hand, and the same command on the changed bench then printed the same errors and these decisions and kicks:

| Edge | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| decision | early | early | early | early | late | late | early | early | early | early | early |
| kick of the frame, units | none | none | −16 | −16 | −16 | +16 | +16 | −4 | −4 | −4 | −4 |

Every kick followed the decision one edge back, and frames 0 and 1 held none, as the logic is designed. At the deck's unit of 0.3327 ps the stage-2 kick is 42.6 ps and the stage-3 kick 10.6 ps. The fit gives g = 1.14 over 9 acting edges, and over the 4 edges of stage 3 a drift of 10.5 ps against a correction of 12.1 ps, so the new rule also gives `locked` = 1 (`gain` = 1.141, `drift_last_ps` = 10.5, `correction_last_ps` = 12.1). The base count read 29 in every frame. The probe of `g63` left the closed run's ngspice time points and iterations as they were (23181 and 101287 in both runs), and reading the frames takes 0.06 CPU seconds. The closed run took 1920.9 and 1799.9 CPU seconds and the whole bench 2995.3 and 3035.2, at a load of 9 to 15 on 8 cores. Both runs gave `step_error_pct` = 41.7. The changed bench made every model input, the path on which it exits 0, and signoff read all its rows. The deck's own kick ends bear the gain out, because their slower and faster kicks (6.51 and 6.10 ps a cycle) make 50.4 ps over eight cycles, 1.18 times the designed kick. Note that the margin of the last stage is 1.6 ps, below the 5 ps by which the deck's frames scatter at tt. The error held near 98 ps with every decision early, and the loop had not yet taken up the stage-3 residue of doc/failures/loop-stage-step-residue.md.

## Results

| Figure | tt | ss | ff |
|---|---|---|---|
| locked | 1 | 1 | 1 |
| sign changes | 3 | 3 | 2 |
| swing against bound, ps | 136.6 of 156.3 | 169.8 of 241.3 | 163.1 of 166.0 |
| bound margin, ps | 19.7 | 71.5 | 3.0 |
| settling run: lock at cycle, held to 200 | 112, yes | 101, yes | 119, yes |
| reference spur on CK, dBc | −52.0 | −44.4 | −52.2 |
| largest sub-reference spur on CK, dBc | −36.0 | −29.4 | −27.5 |
| supply power, mW | 4.23 | 3.88 | 4.81 |
| step_error_pct, as the run printed it | 18.2 | 16.9 | 7.3 |
| step_error_pct, comparison run again on the run's folder with the fine tier fixed | 19.9 | 16.1 | 7.3 |
| CPU seconds | 2424 | 2243 | 3493 |

Each column comes from `signoff sim signoff/pll.toml loop --corner C` on the final logic and dco, with the model's deck figures of the next section. The deck runs repeat those of the previous bench exactly, so every figure above the model rows is unchanged. The three runs were started before we found that the model's table averaged the deck's shift into its fine tier at the sweep's code (the fine-fine row at the middle count carried it). That moved nothing in the deck, but it changed the model's search before the override, and with it the state of the fraction dither at the start. The second `step_error_pct` row is the bench's own comparison code, with the table fixed, run again on the saved folder of the same run.

The first round on the final logic and dco, with the model on the dco-alone fit, gave 45.8%, 80.1% and 65.9% at tt, ss and ff.

## N = 14

`make loop CORNER=C N=14` runs the bench at the slow end of the range (2857.14 ps), which the check leaves out. The table has no row for N = 14, so the bench runs the band-middle search. Two corners cannot run at once through `make loop`, because signoff holds build/signoff/pll.sim.loop for one run, so tt and ff ran as `signoff sim signoff/pll.toml loop --corner C --out DIR` with N = 14, the target's own command.

The first run at ss started its settling run 9.5 ns off the reference and never locked. The decks held restart for 5 ns, under two ring cycles at N = 14, so the prescaler was not reloaded and its first frame came 3 cycles short (doc/failures/loop-restart-short-n14.md). Restart now lasts five ring cycles at the target. On commit 1ee282d the runs then gave:

| Figure | tt | ss | ff |
|---|---|---|---|
| band, sweep code | 10, 38 then 35 | 13, 51 | 6, 14 |
| stopped in | the sweep | the lock judgement | the sweep |
| open pairs: fine, counts | | 51: 32, 40, then 52: 23, 31 | |
| deck unit, ps, and deck shift, ps | | 0.6177, −21.381 | |
| settled count | | 23.767 | |
| settling run: first phase, lock at cycle, held | | −911.5 ps, 153, yes | |
| closed run errors, ps | | 22.1, 41.7, 52.7, 46.4, 4.1, −40.5, −30.1, 48.3, 126.8, 145.0, 144.4, 140.8 | |
| closed run supply current, mA | | 2.437 (2.78 mW) | |
| locked, spur, step_error_pct | not printed | not printed | not printed |
| CPU s (points, open pairs, settling run) | 565.7 in all | 2675.8 in all (385.5, 843.4, 31.9) | 433.8 in all |

At tt and ff the sweep stopped because the dco points of the 350 MHz bands read 65 to 150 ps slow at the points command's time step (doc/failures/loop-n14-points-step.md). With the tiers' step in a scratch copy, both sweeps held the target, and both benches then stopped at the second pair, because the deck ran 23.7 ps (tt) and 46.0 ps (ff) slower than the fits, beyond the sweep's reach. At ss the closed run ran to its end (16991 time points, 71356 iterations), but the judgement refused it. Its frame from 277.28 ns held the counts 10, 26 and 42, because the stage-2 kick of the frame before started at its third `q4` edge (268.12 ns, position 2) and ran to 285.38 ns, 8.1 ns past the `ref` edge at 277.28 ns, and the next kick followed at 308.43 ns (doc/failures/loop-n14-kick-over-ref.md). The errors themselves stay within about 145 ps, and the error sat near 140 ps over the last four edges.

The longer restart adds time points to every open run. The four open runs at ss took 11152 time points and 44448 iterations (843.4 CPU s) against 10002 and 39570 (788.4 CPU s) with the 5 ns restart, at the same codes. At N = 21 restart now lasts 9.5 ns in place of 5 ns. A run at tt on the recorded start, stopped after its settling run, gave a latency of 21, a first phase of −58.9 ps and lock at cycle 103, held, with the recorded start serving (deck shift −2.253 ps, settled count 27.313, no second pair) and 6624 time points and 27576 iterations for the pair.

## Model agreement

The model runs the closed run's start and `step_error_pct` compares the two trajectories edge by edge, as the specification's row defines it. The model's figures come from the deck of the same corner. Besides the delays and latency of the open pair and the bbpd bench's aperture and clock-to-output delay, it takes three properties that only the whole deck shows:

| Figure | Measured on | tt | ss | ff |
|---|---|---|---|---|
| bbpd threshold, ps | decision deck | 15.85 | 24.35 | 11.20 |
| bbpd offset on the bbpd bench, for comparison, ps | both pins alike through 2 kΩ | 1.05 | 1.45 | 0.82 |
| slower kick, period change from the base to 16 units below, ps | quadratic through the four open runs | 6.92 | 9.22 | 6.78 |
| faster kick, period change from the base to 16 units above, ps | same | 5.48 | 8.60 | 5.97 |
| divider alternation, ps | open pair | 16.1 | 14.2 | 11.3 |
| CK rises at the ring edge that launches the first fb edge | every open run | no | no | no |

The bbpd's threshold is not its bench offset. The bbpd bench drives both pins alike, but in the deck ref comes from a kit inverter with a 25 ps edge (20 to 80%) and fb from the prescaler's flop with a 65 ps edge, and the slower input's buffers switch later. The decision deck keeps the loop deck's ref source, driver and loads (the bbpd, the dcc's comparator and the logic's buffer) and the prescaler's own fb output on its wire load, with the ring's output from a kit inverter at the ring's period. It leaves out the package, which moved the threshold at tt by under 0.1 ps, and divides by 14 to keep its runs short. Seven trials bisect the ref edge against the first fb edge after restart to within 0.6 ps. The saved closed runs bear it out: the deck decided late at 11.4 ps and early at 22.5 ps at tt, late at 21.3 ps and early at 33.7 ps at ss, and late at 7.5 ps and early at 37.9 ps at ff.

The stage-2 kick takes the ring 16 units from the base, twice the pair's span, so two more open runs of the whole deck sit at the base ±16. The model fits the least-squares quadratic through the four runs in place of its fine-fine sweep. The dco-alone fit had given 4.7 ps for the slower kick at tt, and the deck gives 6.9 ps.

The divide-by-2 makes the cycle launched by the ring edge that CK rises from longer than the next. A frame of 21 cycles therefore alternates in length by the whole alternation, and the phase error by half of it. The model steps its ring by the same rule and sets its divider at restart so that the first fb edge comes from the same ring edge as in the deck.

The model's step start also had a fault, found with the threshold in place. It took the first edge within 1 ps of the lead as the aligned edge, and a locked error near the lead met it before the override had landed. It now waits for the edge that the alignment placed.

Each figure was also left out in turn, on the saved closed runs of the previous bench:

| Model | tt | ss | ff |
|---|---|---|---|
| all three deck figures | 19.9 | 16.1 | 7.3 |
| bbpd bench offset in place of the decision deck's threshold | 19.7 | 89.2 | 38.4 |
| dco-alone fit scaled to the pair's unit at its lower count, in place of the kick ends | 35.0 | 26.0 | 66.4 |
| no divider alternation | 18.0 | 15.6 | 6.6 |

The threshold and the kick ends carry the agreement. The alternation moves the figure by under 2 points either way, because the comparison averages each error over a limit-cycle window and so takes most of a two-frame alternation out, but the model now follows the deck's first edges (−8.9 against −10.6 ps at tt, where it gave −16.6 ps without it).

With all three the saved closed runs of the previous bench give 19.9% at tt, 16.1% at ss and 7.3% at ff (the bench's own comparison code on the saved folders, with the decision deck and the kick ends run on the same corner decks). Before, the same runs gave 45.8%, 80.1% and 65.9%. The tt figure is limited by the deck's own scatter. Against its codes and divider state each frame scatters by about 5 ps at tt and ss and about 8 ps at ff, and at tt the tenth frame ran 13 ps long, which moves the last window by about 15 ps against a response of 74 ps. The model's start also depends a little on its own history. The deck starts from reset with its registers in place, while the model runs its searches to lock and then writes the override, and the fraction dither keeps its phase through the restart. The table fix of the Results section changed nothing after the override and still moved tt from 18.2% to 19.9%. Note also that the closed run's few cycles at the slower kick ran about 1.5 ps shorter than the open run at that count (1911.6 against 1913.1 ps at tt), so a kick of eight cycles does not reach the steady period fully.

## Cost

| Step | tt | ss | ff |
|---|---|---|---|
| oscillator points | 175 | 297 | 282 |
| open pair (two pairs at ff) | 311 | 331 | 816 |
| settling run | 29 | 38 | 37 |
| closed run | 1335 | 1110 | 1681 |
| model inputs: bbpd bench, decision deck and the two kick ends | 574 | 466 | 676 |
| whole bench | 2424 | 2243 | 3493 |

Figures are CPU seconds from the bench's own process accounting, in the runs of the Results table. These runs shared the machine with eight to twelve other ngspice processes, so they read high. The model's inputs add about a quarter to the bench. The two kick ends cost about 150 s each at tt and 230 s each at ff, nearly as much as an open run, because they must measure the period over the same window as the pair (see Kick ends below). The decision deck took eight runs of about 12 to 20 s each before the recorded lead, and takes five now. Both are needed (see Model agreement for the figures without them).

### Recorded starts against the band-middle search

Each pair of columns comes from `signoff sim signoff/pll.toml loop --corner C` on the same commit's logic and dco, first on the bench with the band-middle search (the runs that `benches/loop_codes.csv` was written from) and then on the bench with the recorded starts. Both pairs ran side by side on a machine with a load of about 9 on 8 cores, so their CPU seconds read about 1.5 times those of the table above (the tt search run took 3592 s against 2424 s). Time points are the data rows of each ngspice run, which every deck prints, and the runs with the recorded starts also print ngspice's own transient time points and iterations.

| Step | tt, search | tt, recorded | ff, search | ff, recorded |
|---|---|---|---|---|
| oscillator points, CPU s | 259.3 | 150.3 | 454.7 | 167.6 |
| point runs, time points | 2, 4894 | 1, 2419 | 3, 7444 | 1, 2476 |
| open pairs, CPU s | 538.0 | 547.2 | 1265.6 | 613.4 |
| open runs, time points | 2, 4949 | 2, 4940 | 4, 10974 | 2, 5484 |
| open runs, ngspice time points and iterations | | 6173, 25636 | | 7078, 30349 |
| settling run, CPU s | 48.5 | 55.7 | 50.5 | 56.6 |
| closed run, CPU s | 1939.1 | 2028.5 | 2361.4 | 2379.9 |
| closed run, time points | 17529 | 17523 | 19722 | 19700 |
| closed run, ngspice time points and iterations | | 23176, 101044 | | 26584, 119574 |
| model inputs, CPU s | 806.7 | 719.1 | not finished | 826.8 |
| decision runs, time points | 8, 8177 | 5, 4889 | 8, 9173 | 5, 5482 |
| kick ends, time points | 4946 | 4946 | stopped | 5464 |
| whole bench, CPU s | 3592.5 | 3501.9 | stopped at 90 min | 4045.2 |

At tt the recorded start saves the band-middle run (one of two point runs) and three of eight decision runs, 109 s and about 85 s at this load (model inputs 806.7 against 719.1 s). The pair was one pair before as well. At ff the search run moved its sweep once and ran a second pair, and signoff stopped it after 90 minutes in the second kick end (see doc/failures/loop-ff-time-out.md). The recorded start ran one point run and one pair, which saves two point runs and two open runs, about 287 s and 652 s at this load or about 190 s and 430 s at the load of the table above. The closed run, whose deck is unchanged, is 58% of the bench at tt and 59% at ff. At ff the bench took 4045 CPU s at this load, about 2700 s at the load of the table above if the tt ratio of 1.48 holds, so it is still above 2500 s.

At ff the recorded start ran one point run and one pair and placed the pair on the settled count (25 and 33 for 28.55). The closed run then started from base count 31 against 32 in the search run, so its errors differ (swing 157.5 of 189.7 ps against 125.7 of 169.9 ps, reference spur −48.6 against −56.0 dBc), and every row judged by the closed run is still met. The model comparison gave 25.4%, which misses the row's 20%, where the search run had not reached it. The decision trials at the recorded start logged the same edges as the search run's trials at the same leads, to the last digit, so the threshold is 11.20 ps with a bracket of 0.60 ps in both.

### ss from its recorded start

The ss row was written from a run of `python3 benches/loop_codes.py ss` (the search run, logged in the table's header), and the bench then ran from it by `signoff sim signoff/pll.toml loop --corner ss`, with the kick ends of the next section. The search run repeated every figure of the clean-clone check's ss run, which had no row and searched as well. Both runs shared the machine at a load of about 6 to 8 on 8 cores.

| Figure | ss, search | ss, recorded |
|---|---|---|
| band, sweep code | 15, 45 then 47 | 15, 47 |
| open pair: fine, counts | 47: 31, 39 | 46: 20, 28 |
| settled count | 42.824 | 23.689 |
| deck unit, ps | 0.5586 | 0.5347 |
| deck shift, ps | 4.187 | 3.712 |
| r_carry | 19 | 18 |
| settling run: lock at cycle, held | 98, yes | 96, yes |
| locked | 1 | 0 |
| sign changes | 3 | 2 |
| swing against bound, ps | 152.8 of 237.4 | 242.7 of 236.6 |
| bound margin, ps | 84.7 | −6.1 |
| reference spur and largest sub-reference spur on CK, dBc | −44.3, −30.3 | −56.6, −31.3 |
| supply power, mW | 3.89 | 3.90 |
| bbpd threshold and bracket, ps | 24.35, 0.50 | 24.35, 0.50 |
| slower and faster kick, ps | 9.017, 8.258 | 8.918, 8.775 |
| divider alternation, ps | 13.71 | 14.03 |
| step_error_pct | 20.5 | 11.9 |
| oscillator points, CPU s (point runs, data rows) | 360.1 (3, 7265) | 126.8 (1, 2399) |
| open pair, CPU s (ngspice time points, iterations) | 386.5 (5208, 20741) | 428.7 (5198, 20740) |
| settling run, CPU s | 38.5 | 54.1 |
| closed run, CPU s (ngspice time points, iterations) | 1387.8 (18849, 79229) | 1457.7 (18908, 79619) |
| decision deck, CPU s (runs, ngspice time points, iterations) | 164.6 (8, 8043, 31526) | 117.7 (5, 4814, 18844) |
| kick ends, CPU s (ngspice time points, iterations) | 390.6 (5201, 20735) | 384.0 (4925, 19633) |
| model inputs, CPU s | 584.7 | 538.1 |
| whole bench, CPU s | 2758.2 | 2606.4 |

The recorded start served at every step (`start_recorded` = 1, `second_pair` = 0, `decision_recorded` = 1). It saved two of three point runs (233 s) and three of eight decision runs (47 s), and the kick ends, at counts 10 and 42 against 23 and 55, took 4925 time points against 5201. The search had started its sweep at fine 45 and moved it to 47, and the recorded sweep at 47 repeated its points to the last digit. The decision trials logged the same errors as the search's trials at the same leads, to the printed digit, so the threshold and bracket are the same.

The deck's code is not the same. With no shift to go on, the search's pair took fine 47, where the deck settles at count 42.8, near the top of the window. With the recorded shift the code rule picks the fine code whose count lies nearest the window's middle, fine 46 at count 23.7, so the closed run starts at count 26.7 with a step of +3 units instead of at 39.8 with −3. Its error rose at every edge after the step to stage 3 (78.3, 182.1, 206.5, 218.0 and 242.7 ps) and passed the bound at the last edge, so `locked` and the bound margin missed at ss, where the search run met them and missed `model_agreement` by 0.5 points. The model followed the deck (to 211.1 ps) and gave 11.9%. This is the stage-3 residue of doc/failures/loop-stage-step-residue.md at a code where it runs past the bound (doc/failures/loop-recorded-ss-lock.md). Note that the table's ss row decides which of the two codes the check judges. The row stays, because fine 46 is the code the bench's rule picks with the deck's shift known, and the miss at ss is listed in signoff/pending.

### Kick ends

The kick ends take the period over the pair's window, from `en` + 5 ns to the first `fb` edge, 22 ring cycles at N = 21. They used to run to the pair's stop, N + 3 ring cycles after restart (72.7 ns), about three cycles past the edge. They now stop one ring cycle past the `fb` edge that the lower open run predicts at their count, with the sweep shifted to the deck for the period change over its 26 cycles to `fb`, as the closed run places its reference. On the saved runs of the clean-clone check the prediction fell within 30 ps of the edge at every corner. Where the edge has not come by the stop, the run is made again to the pair's stop and the bench prints `kick_end: fell back`.

Up to its stop the deck is the same as before, and so is every time point. The new runs below wrote the same rows to the last digit up to the last one, which ngspice cuts to the stop, so the periods, the first `fb` edge and the divider state are those of the old runs.

| Kick ends, from the inputs of the clean-clone run | tt, old | tt, new | ff, old | ff, new |
|---|---|---|---|---|
| stop, ns | 72.71, 72.71 | 68.94, 68.59 | 72.71, 72.71 | 68.63, 68.29 |
| periods, ps | 1912.201, 1900.170 | 1912.201, 1900.170 | 1911.221, 1897.761 | 1911.221, 1897.761 |
| first `fb` edge, ns | 67.0241, 66.7087 | 67.0241, 66.7087 | 66.7418, 66.3908 | 66.7418, 66.3908 |
| ngspice time points | 6209 | 5858 | 7044 | 6598 |
| ngspice iterations | 25768 | 24215 | 30303 | 28267 |
| CPU s | 495.5 | 438.3 | 575.5 | 535.5 |

The old columns are the clean-clone check's runs, the new ones are the bench's own kick-end code run on the saved sweep points and open pair of the same folders with signoff's ngspice start-up file, one deck at a time beside one loop bench at a load of about 8. The cut saves 6% of the kick ends' time points and iterations.

The whole bench at ff on this code (`signoff sim signoff/pll.toml loop --corner ff`, beside the ss run above) printed every figure of the clean-clone check's ff run to the last digit, `step_error_pct` 25.4 included, except the kick ends' time points and iterations (6598 and 28267 against 7044 and 30303). Its CPU seconds were 144.7 for the points, 552.7 for the pair, 58.5 for the settling run, 2192.0 for the closed run, 147.8 for the decision deck and 518.6 for the kick ends, 3650.6 in all against 3825.9 in the check, at a lighter load.

A shorter window would save more, but it moves the model's figure far beyond its own scatter. We took the periods of the same saved kick ends over the first K cycles from `en` + 5 ns and ran the bench's model comparison again on each folder with them in place of the old ones. The run lengths of the shorter windows are estimates, half a cycle past the last edge:

| Cycles from `en` + 5 ns | run length against the old | largest period move, ps (tt, ss, ff) | step_error_pct (tt, ss, ff) |
|---|---|---|---|
| 22, to the first `fb` edge | 0.94 | 0, 0, 0 | 105.6, 20.5, 25.4 |
| 20 | 0.87 | 0.19, 0.08, 0.23 | 114.5, 23.1, 6.1 |
| 18 | 0.82 | 0.11, 0.13, 0.13 | 110.1, 16.4, 3.6 |
| 16 | 0.76 | 0.15, 0.15, 0.37 | 106.7, 17.3, 6.4 |
| 14 | 0.71 | 0.30, 0.39, 0.41 | 104.8, 13.5, 4.2 |
| 12 | 0.66 | 0.03, 0.28, 0.72 | 106.9, 11.1, 17.7 |

The cycle pairs of an open run scatter by about ±2 ps, and after restart they alternate long and short, so a window two cycles shorter moves the period by up to 0.2 ps. That is below the 0.3 ps to which the pair predicts the closed run's own period, but the model's figure moved by up to 19 points at ff and 9 at tt, where the table fix of the Results section moved it by under 2. The kick ends therefore keep the window. Note that the model comparison is this sensitive to its inputs: at ff a change of 0.2 ps in one kick end takes `step_error_pct` across the row's 20%.

