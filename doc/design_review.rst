Design review
=============

The plan was reviewed by reading only, before any circuit existed, against the specification. Each
case below was worked through in numbers. The fix is carried by the design, and the last column
names the test or run that covers it now, or the part of the work that will. Figures in that column
come from the clean-clone run of ``.ci/run`` on commit 8226d91 (README, Results) where no other run
is named.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The integral drove fine with its upper bits and fine-fine with its lower bits. A carry moved
       fine by one step (about 6 ps) but fine-fine back by 32 units (16 ps), so the period jumped
       9.5 ps the wrong way and a few mV of supply drift could lose lock.
     - serious
     - Fine-fine is the tracking tier, held between 16 and 48. A carry steps fine by one and moves
       fine-fine back by R, the fine step in fine-fine units.
     - Filter bench ``tb/`` ramps the oscillator period across several carries in both directions
       and fails on any code change that moves the period the wrong way (``make logic``). The model
       case and the measurement of R come with the model and the searches.
   * - 2
     - With no integral bits below one fine-fine unit, Ki = Kp = 1 and the loop orbited at
       hundreds of ps, up to 4.6 ns from the loop bench's start.
     - serious
     - Five or more fractional integral bits, tracking Ki of Kp/16 or less.
     - Filter bench case with Ki below one unit; the loop bench's settling run. The model run comes
       with the model.
   * - 3
     - At hand-over the prescaler ran free, so ``fb`` could sit anywhere within 20 ns of ``ref``
       and lock took 28 to 40 us at N = 14.
     - serious
     - ``restart`` reloads the prescaler counters on a ``ref`` edge when ``cal`` falls. The
       acquisition kick acts on fine.
     - Prescaler bench row ``prescaler_restart``. Lock time over N and random phases comes with the
       model.
   * - 4
     - An 8-cycle fine search at N = 14 could end 1 to 2.8% off, beyond the BB pull-in range.
     - serious
     - The fine tier is set by an FLL on a counter that is never restarted, until the error is
       under 0.3%.
     - Logic bench lock from reset at N = 14 and 21 on each corner's table and every N at tt,
       through the band search and the FLL (``make logic``).
   * - 5
     - The coarse search ended on the band below the target, and the pinned test asked for code 0 or
       63 exactly, so neither lock nor ``cal_fail`` rose for an unreachable N.
     - serious
     - End on the nearer of two bands. Pinned means within 8 codes of an end. A pin moves one band
       and repeats the FLL once, and a second failure raises ``cal_fail``.
     - Logic bench unreachable N above and below the range and the midway target (rows
       ``cal_fail`` and ``logic_cases``). The pinned zone is now 3 codes (case 31).
   * - 6
     - The bandwidth budget used the wrong BB gain and a ++-- limit cycle. With one cycle of
       latency the jitter transfer had its -3 dB point at 4 to 6 MHz for a 10 ps kick.
     - serious
     - The proportional kick is a pulse of M ``q4`` cycles on Kp fine-fine units (1.4 to 3 ps).
     - Model bench row ``bandwidth`` with each corner's phase-noise estimate: 2.216, 2.116 and
       2.233 MHz (tt, ss, ff), with the tracking kick steered by the rate of decision changes
       (``kick_gain``, doc/failures/loop-bandwidth-corner-noise.md).
   * - 7
     - A 10 ps kick gave a limit cycle of 10 to 13 ps rms on its own.
     - serious
     - The pulse kick of row 6, 4 ps in all.
     - Model bench: ``limit_cycle_ps`` (2.40 ps at tt), ``rj_ps`` with the noise on (9.28 ps at
       tt, with the kick gain).
   * - 8
     - The agreement step was 8 units against a loop step of 1 to 2, and the package drop ran the
       deck's ring 0.4% slower than the tables.
     - serious
     - A 1% step, trajectories against their own settled values averaged over whole limit cycles,
       and 4 open cycles that shift the model's table to the deck's own period.
     - The loop bench measures the deck's own period in open transistor runs and shifts the
       settling run's table by it. The loop bench runs the model from the closed run's start, on
       the deck's own bbpd threshold, kick ends and divider alternation, and compares the two
       trajectories (row ``model_agreement``). It read 105.6, 11.9 and 25.4% at tt, ss and ff,
       so the row misses at tt and ff (case 41), against 18.2, 16.9 and 7.3% on the deck before
       the dcc cross pair.
   * - 9
     - Moving the trim only when both chop polarities agreed left a dead zone as wide as the
       comparator offset, 1.3 to 1.7 degrees.
     - serious
     - Find the flip code in each chop polarity and set the trim to the midpoint.
     - ``duty_trim`` bench (``tb/tb_duty_trim.sv``) and the clock bench in the sign-off run (rows
       ``ck_duty``, ``quadrature``).
   * - 10
     - Trim legs act through gate delays, so a 6% range at tt shrank to 2.7% at ff and 350 MHz.
     - serious
     - Size the trim for 6% at ff and 350 MHz, 7 bits.
     - The dcc deck prints the trim range at every corner, and the clock bench runs the trim with mismatch.
   * - 11
     - Band 15 at 620 MHz at ss falls below 551 MHz after an extraction loss of 0.8.
     - serious
     - Band 15 at 690 MHz or more at ss on the schematic, and a fine-fine step of 0.35 ps at tt.
     - The dco bench at every corner (rows ``dco_high``, ``finefine_step``). The extracted dco
       comes with the layout.
   * - 12
     - Separate transients for every dco point came to 200 to 600 CPU minutes, and the whole loop
       deck needs 15 to 55 minutes a corner.
     - moderate
     - One transient a tier with PWL code steps, and the split loop runs.
     - CI prints its own time. The dco and loop benches print their CPU seconds.

Second review of the plan
-------------------------

Five more cases came from a second reading of the plan and the specification. The shortest run
that shows each is named where one was made.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - One step from acquisition to tracking gains leaves the integral up to 3 units off, about
       22 ps of drift a reference cycle against a 1.4 to 3 ps kick. The phase swings by nearly
       1 ns, and a lock flag raised before the change passes while CK wanders.
     - serious
     - The integral is loaded with the mean of the last peak and trough of its limit cycle, the
       gains fall in four settled stages, and lock is judged only under tracking gains.
     - Filter bench case of the staged gains (``make logic``). The settling run of the loop bench
       raises lock only after the last stage. Fixed.
   * - 2
     - R cannot be measured to better than about 3 fine-fine units within the lock time, so a carry
       after lock steps the period by about 1 ps and runs the phase off by up to 0.8 ns.
     - serious
     - Each carry is a ramp over 512 reference cycles, and R is learned for each transition after
       it (case 27 of the next review).
     - Logic bench drift cases on the tt table with R right and off (row ``logic_drift``), filter
       bench ``ramp`` and ``r_off``.
   * - 3
     - The port table left the polarity of ``dcc_dec``, ``dtrim`` and ``dchop`` open, so the
       circuit and the logic could each take a different reading and drive the trim to an end.
     - serious
     - Defined: a positive ``dtrim`` raises the duty of the dcc's ``outp``, and ``dcc_dec`` = 1
       means the duty of ``outp`` is above 50% in both chop states, because ``dchop`` swaps the
       comparator inputs and inverts its output.
     - The polarity is fixed in the dcc's port list and checked by the dcc deck. The nominal trim
       codes come from the clock bench's own full search in the deck on nominal devices
       (``benches/clock_codes.py``, ``make clock-codes``), which follows ``duty_trim``'s steps.
       ``duty_trim`` itself, closed through d_cosim around the same deck (``CLOCK_SEARCH=logic``),
       ran once, at tt from 44% and before the dcc cross pair, and found the flips and trim code of
       the search in the deck (benches/clock.md). It has not run on today's dcc.
   * - 4
     - Lock stays high when ``ref`` stops, because the lock logic runs on ``ref``, and after a 5%
       frequency drop, because early and late decisions alternate too often for any run threshold.
     - serious
     - A timeout clocked by ``q4`` drops lock when ``ref`` stops. While locked, the ``q4`` count
       over 16 reference cycles is compared with 16 P, and a mismatch drops lock.
     - Filter bench cases of a stopped reference, a 3% frequency jump and a divider slip. Fixed.
   * - 5
     - With a fine span of 1.3 coarse steps, a target midway between two bands ends 7.3 codes from
       a fine end in both, so the 8-code pinned rule raises ``cal_fail`` for a reachable N.
     - moderate
     - Pinned means within 3 codes of an end.
     - Logic bench ``midway_n18`` on a table whose fine span is scaled to 1.3 coarse steps.

Review of the first transistor loop
-----------------------------------

The first loop on transistors was reviewed by reading its netlists, logic and benches, with short
runs where a figure was needed. The plan was then revised, and the revised plan was read once more
with a discrete-time model of the bang-bang loop (cases 27 to 32). The last column names the test or
run that covers each case now. A case whose run still misses is named so, with the figure.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - Band 15 reached 598.7 MHz at ss on the schematic, so an extraction loss of 8% took it below
       551 MHz.
     - serious
     - Cell 15 with its pass and output gates at L 0.13 and wider, and a 4/6 um enable NAND.
     - dco bench row ``dco_high_extracted`` (690 MHz at every corner). The dco bench gave
       715.3 MHz at ss.
   * - 14
     - Fine steps ran from 5.2 to 12.1 ps at tt against one R for every code, so a carry left 7 to
       12 units and lock dropped in a drift.
     - serious
     - Keepers tapered by 0.96 a code; R learned for each fine transition; tracking window as
       registers; integral frozen at a blocked carry.
     - dco bench rows ``fine_step_ratio`` and ``fine_step_ratio_350`` (≤ 1.6; 1.330 at tt and
       1.277 at ss in the band for 525 MHz). Logic bench drift cases across the largest and smallest
       step of the tt and ss tables, with R right and 5 to 10 units off (row ``logic_drift``).
       ``r_carry`` is 6 bits and learned R is held to 4 to 48 units, over the 38 that ss needs.
   * - 15
     - Keepers held only the low level, so the dco duty fell by 0.11 degrees of quadrature a fine code.
     - serious
     - Tri-state keepers with both halves, spread over n1 and n3 with a pmos ratio set a node.
     - dco bench rows ``dco_duty_low``, ``dco_duty_high``, ``dco_duty_code_step`` and their
       ``_350`` rows. After a per-keeper trim of both pairs the largest change a code is 0.043% at
       tt and 0.036% at ss in the band for 525 MHz.
   * - 16
     - Fine-fine units only pulled down, and their step was measured at the wrong code and spread
       fivefold.
     - serious
     - 64 tri-state units with both halves beside the enable NAND, from loop to n0, swept at the
       525 MHz code and read at the settled code of every N.
     - dco bench rows ``finefine_step`` (0.676, 0.784 and 0.596 ps) and ``finefine_step_spread``
       (1.236, 1.212 and 1.271 at tt, ss and ff), and ``finefine_span_settled``.
   * - 17
     - The kick crossed into the ``q4`` domain through a synchroniser and raced the next ``ref``
       edge at N = 14.
     - serious
     - The kick is timed by the prescaler position and lasts at most P - 1 ``q4`` cycles.
     - Filter bench cases ``kick_window_n14/15/21`` and the logic bench's kick-window cases
       around the model pass. The kick is cut at the falling ``q4`` edge of the frame's last
       sub-cycle, so it never holds the next ``ref`` edge.
   * - 18
     - A 48-cycle ``q4`` count missed 3.5 to 4% errors at N = 14 and never saw S.
     - serious
     - A 64-cycle count of CK divided by four against 8N, about 1.5%.
     - Logic bench frequency jumps at N = 14 and 21, a divider at 20 or 22 from reset, and a
       divider that slips to 20 or 22 in lock, which drops lock after 19 cycles because ``q4`` is
       also counted against 64P in the same window.
   * - 19
     - Nothing recovered the loop before lock after a ``ref`` gap.
     - serious
     - A long run of equal decisions before lock returns to the first acquisition stage.
     - Logic bench and filter bench reference-gap cases.
   * - 20
     - The closed transistor run started 0.5 to 1 ps of period off, and its right-sign test passed
       a loop with no correction about half the time.
     - serious
     - Start from the deck's own slope at the second acquisition stage with a step of about 3
       units; ``locked`` needs two sign changes and a swing inside the kick's bound.
     - Loop bench at every corner; unit tests of the judgement (``meas/tests/test_lock.cpp``:
       drift with noise, no correction, converging, diverging, each in both signs).
   * - 21
     - The settling run's oscillator was a straight line through four points.
     - serious
     - Least-squares fits to the band's fine and fine-fine sweeps around the start code.
     - Loop bench settling run (row ``loop_settle_held``).
   * - 22
     - The clock bench drew no mismatch and held each trial 60 ns.
     - serious
     - MOS, rppd and cmim mismatch, 10 samples a corner; trials of three reference cycles;
       nominal codes from a full search in the deck.
     - Clock bench in the sign-off run (rows ``ck_duty``, ``quadrature``, ``clock_search_window``).
       With the search in one transient the quadrature row and the window row hold at every corner,
       and the 100 samples of case 49 hold the quadrature at every corner and crossing. The trim's backward step at the
       carry from 31 to 32 is not mended (doc/failures/clock-trim-carry.md).
   * - 23
     - The phase measurement accepted a second clock at twice the rate.
     - serious
     - ``phase`` fails unless each period of the first clock holds exactly one edge of the second.
     - ``meas/tests/test_clock.cpp`` with the second clock at twice and half the rate.
   * - 24
     - The settling run checked neither its own length nor lock after 24 cycles.
     - moderate
     - The run's trace is scanned for its full length and lock must hold to the end.
     - ``strobe-meas lock settle`` and its unit test on a cut trace; row ``loop_settle_held``.
   * - 25
     - The package and 105 pF resonated at 491 MHz with a Q of 6, and the logic drew no current.
     - moderate
     - A damping branch of the kit's resistor in series with part of the decoupling, and the
       logic's estimated current in the deck.
     - Loop bench at N = 21, and the supply-ripple run at N = 19 and 20 (doc/supply_ripple.md):
       the ripple at N = 19 and 20 is 1.19, 1.02 and 0.94 times that at N = 21 (tt, ss, ff).
   * - 26
     - The check took about 20,000 CPU seconds, with six ngspice a dco corner on top of signoff's
       own parallel benches.
     - moderate
     - One ngspice at a time a bench, three-cycle holds and cubic crossings, one point run in the
       loop bench, CPU from process accounting.
     - The test command prints its own time and the README gives CPU a bench. The dco bench is
       split in two benches, one for each target band, so that they run side by side, and its
       steps follow the ring's edges. The check meets the 45 minutes that the plan allows only on
       an idle machine (listed in ``signoff/pending``).
   * - 27
     - One R a transition still left a residue of a unit, enough to drop lock at N = 21.
     - serious
     - Each carry is a ramp of the new fine code and the base change, dithered over 512 reference
       cycles, and R is learned after it.
     - Filter bench ``r_off`` and logic bench drift cases with R 5 to 10 units off.
   * - 28
     - Repeating the trim search in lock stepped DQS90 by the comparator offset.
     - serious
     - The search runs in acquisition only, and ``dtrim`` is held in lock.
     - Filter bench ``trim_in_loop``; dco bench duty rows across the fine tier; clock bench.
   * - 29
     - Under tracking gains no step could both stand above the deck's drift and come back in ten
       cycles.
     - serious
     - The closed run starts at the second acquisition stage (register ``ovr_stage``).
     - Loop bench rows ``loop_sign_changes`` and ``loop_bound_margin``; judgement unit tests with
       a dead loop.
   * - 30
     - A full trim search at three cycles a trial cost 500 to 1,500 CPU seconds a sample.
     - serious
     - The nominal code comes from a full search in the clock deck on nominal devices once a
       corner (``make clock-codes``), and each mismatch sample searches in the deck over a window
       around it.
     - Clock bench CPU a sample, printed as ``clock.cpu_s`` and in the README.
   * - 31
     - A pinned zone of 8 codes raised ``cal_fail`` for a reachable target midway between bands.
     - serious
     - Pinned within 3 codes; a retry only for an unreachable target.
     - Logic bench ``midway_n18`` (locks, no ``cal_fail``) and unreachable N above and below.
       Lock time from reset in the model is 14.89, 17.77 and 19.57 us (tt, ss, ff, row
       ``lock_time``).
   * - 32
     - A count of ``fb`` saw neither S nor P.
     - moderate
     - Count CK divided by four, a fixed division of the oscillator.
     - Logic bench divider at 20 or 22 from reset; filter bench ``wrong_s``.

Review of the calibrating loop
------------------------------

The calibrating loop (searches, FLL, staged bang-bang filter, C++ model, clock bench with mismatch,
split loop at every corner) was reviewed by reading its netlists, logic, model and benches, with
short probes on the built design. The last column says which test or run covers each one today,
or the part of the work that will.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 33
     - A write of N 2 to 5 us after reset raises ``cal_fail`` for N = 14 and 15, because the rerun
       restarts the sequencer while the band search and the FLL run on.
     - serious
     - The rerun aborts the band search and the FLL as well.
     - Repaired: a write of N aborts the band search and the FLL (rtl/band_search.sv, rtl/fine_fll.sv). The
       logic bench writes N = 14 and 21 at 0 to 250 reference cycles after reset on the tables of
       each corner (42 cases) and requires lock within 20 us of the write. The old logic raised
       ``cal_fail`` in 8 of them. In the logic bench run of this round 40 pass, locking 13.9 to 17.3
       us after the write, and ``write_ff_n21_after_50`` and ``_after_180`` never hold lock, so rows
       ``logic_bench`` and ``logic_lock_after_write`` are listed in ``signoff/pending``.
   * - 34
     - The closed transistor run at tt passed while its error climbed to 150 ps after an early
       crossing, and the stage step drops part of the frequency error that the kick carried.
     - serious
     - The stage step adds the kick's mean contribution to the integral, and ``locked`` fits the
       run's drift and correction from its own decisions.
     - Repaired in part. The steps out of stages 2 and 3 add the kick's mean (its units, its ring cycles
       over N and the mean decision of the last two runs) to the integral they load. At the steps
       out of stages 0 and 1 the same term lost lock at ff, N = 21, in the logic bench, because
       unequal runs there are not yet a frequency error (doc/failures/logic-stage-step-kick-
       mean.md). ``locked`` fits the run's gain and drift from its own decisions and kicks (README,
       benches/loop.md), a unit test gives 0 on that sequence, and the loop bench runs the new rule
       at every corner in the check. At ss the repaired loop held with a gain of 1.06 and a last-
       stage drift of 5.5 ps against a correction of 18.5 ps (loop bench run of this round), where
       it had left its bound before.
   * - 35
     - The model's lock time and bandwidth can pass a loop that drops lock or leaves out an N.
     - serious
     - Any unlocked run or left-out N withholds the figure, and a transfer with no -3 dB point is
       an error.
     - Repaired: the model prints no ``lock_time_us`` after any run that did not hold lock and no
       ``bandwidth_mhz`` where an N is left out or has no -3 dB point, and names the failed runs.
       Model tests cover a run that drops lock and flat transfers (model/tests, ctest ``runs``).
   * - 36
     - The loop bench exits 0 after a failed model-input run, and the model bench runs without
       noise when the estimate is missing.
     - moderate
     - Both fail.
     - Repaired: the loop bench exits 1 after a failed model-input run and the model bench after a missing
       or failed noise estimate, each with its figures printed. Unit tests with the input removed
       are in benches/loop_test.py and benches/model_test.py.
   * - 37
     - The logic bench's dco tables come from an earlier dco, and its unreachable case at ss is
       reachable today.
     - moderate
     - Tables regenerated with the dco netlist's hash in each, and a project row that fails on a
       stale hash.
     - Repaired: the tables were regenerated at every corner and name the sha256 of circuits/dco.sp without
       its comments, and row ``logic_plant_hash`` fails on a table of another netlist. The ss
       unreachable case moved to N = 31 (775 MHz), and every unreachable case checks its target
       against its table. On today's tables 9 of the 24 drift cases leave a period step of the wrong
       sign of 1.54 to 1.75 ps against 1.5 ps, with the old logic too, so row ``logic_drift`` is
       listed in ``signoff/pending``.
   * - 38
     - The duty trim steps back at its major carries, because the legs' charge kicks the code
       lines.
     - serious
     - A local driver on each code bit, or thermometer-coded upper bits.
     - Repaired after the layout and the flow. Listed in ``signoff/pending`` (``dcc_trim_carry``).
       The clock rows pass at ff only because the nominal search lands above the step. A scratch
       sweep of every code at ff with each line driven by a kit flop and its wire stepped back by
       3.3 codes at 31 to 32, 0.17 at 15 to 16, 0.29 at 47 to 48 and 7.2 at -1 to 0
       (doc/failures/dcc-trim-records.md).
   * - 39
     - The chopper's nmos switches in series with the filter leave the detector far from settled by
       the third decision at cold ss.
     - serious
     - Chop ahead of the filter with full-swing muxes.
     - Repaired after the layout and the flow. In scratch runs of the dcc deck the detector had
       moved 89.8% (tt), 77.7% (ss) and 39.9% (ss, -40 C, 1.14 V) of an 8-code step by the third
       decision (doc/failures/dcc-trim-records.md). A dcc deck row on the settling and a
       clock-bench crossing at ss, -40 C will cover the repair.
   * - 40
     - A trim trial moves the ring period by about 1.5 ps, while every loop deck and the model run
       with the trim off.
     - moderate
     - A period-per-trim-code term measured on the deck, in the model and the settling oscillator.
     - Repaired after the layout and the flow. Until then every loop figure is taken with the trim
       off: the loop decks hold ``trim_en`` at 0, the kick-end and threshold decks tie the code
       lines low (benches/loop.py, benches/loop.md), and the model sees the dcc only as its
       decision (model/README.md). The model bench's lock time and the logic bench with the trim
       on will cover the repair.
   * - 41
     - The model comparison moves by 20% or more when a single decision of a 12-edge trajectory
       flips.
     - serious
     - The model, driven by the deck's own ``early`` sequence, reproduces the deck's trajectory.
     - Not repaired. Row ``model_agreement`` read 14.9, 6.6 and 8.4% in the clean-clone run of
       this round, inside its 20%, but a single decision can still move it by that much.
   * - 42
     - Fine-fine units on the loop stage would let the ring run at reset and at a band change.
     - moderate
     - Gate the units with ``dco_en``, or feed the n1 keepers from their own inverter.
     - The units now sit on the loop stage, their pull-down returned through the NAND's enable
       device. Row ``dco_stopped`` (dco bench, every corner): out moves under 0.01% of the supply
       after en falls with every unit on, in bands 0 and 15.
   * - 43
     - The locked row ``dco_high_extracted`` is in no configuration, while a project row of the
       same name judges the schematic.
     - moderate
     - Rename the project row, and list the locked row until the drawn dco's configuration exists.
     - Repaired: the project row is ``dco_high_schematic``, and the locked row is listed in
       ``signoff/pending`` (``dco_high_extracted``) until the drawn dco's configuration exists.
   * - 44
     - Cell 15 is instanced with m = 1.5, and some sizing notes and the prescaler bench's clocks are
       out of date.
     - moderate
     - Widths in place of m = 1.5; the notes and the clocks from today's bands.
     - The prescaler bench runs its fast clock at 1.24 GHz (tt), 0.87 GHz (ss) and 1.8 GHz (ff),
       at least 20% above band 15 at 1020.5, 715.3 and 1405.4 MHz, and a slow run at ss at
       110 MHz, below band 0 at 113.1 MHz. Every error count read 0 at each corner
       (benches/prescaler.md). Cell 15 is drawn 1.5 times wider in place of m = 1.5, and the
       dco bench at every corner kept every row with it (band 15 at 1023.7, 718.5 and 1408.7 MHz in
       the dco bench runs of this round). The notes on the stopped ring and the units' gate length
       are corrected.
   * - 45
     - The check took 113 to 118 of CI's 120 minutes.
     - serious
     - Code changes at a fixed ring phase in the dco bench, the 350 MHz sweeps left to ``make dco``,
       one clock transient a sample with its window placed from the sample's own trim-0 means,
       recorded starts for the loop and model benches at every corner, KLU in the clock, prescaler,
       dcc and phase-noise decks, shorter kick-end runs, and the loop rows first in the locked file.
     - The test command prints the CPU of each bench and corner and CI its wall time (README, Cost
       of the check). The last clean-clone run took 41 minutes on an idle machine, and the one
       before 66 minutes on a loaded one, with the loop bench at ff the longest chain, so the row
       stays in ``signoff/pending`` (``ci_time``) with its attempts.
   * - 46
     - ``make model N=18 STEP=19`` steps N in the model alone.
     - moderate
     - The target also runs the transistor deck through the same step and records both.
     - Not repaired yet.
   * - 47
     - Over 40 further reference phases a N at ss, starts took up to 23.2 us.
     - serious
     - The worst over many phases a N at every corner, and a shorter acquisition.
     - Row ``lock_time_phases``, now over 4,096 phases a N (case 53).
   * - 48
     - The loop bench at N = 14 at ss never locks, because its settling run starts 9.5 ns from
       ``ref`` and slips cycles.
     - serious
     - Mend the start or the acquisition at low N.
     - Mended in the bench, not yet shown. The loop decks held ``restart`` for 5 ns, under two ring cycles
       at N = 14, so the prescaler was not reloaded and the settling run took a latency of 11 and
       started 9.5 ns off. ``restart`` is now held five ring cycles, and the settling run fails on a
       latency outside N to N + 2. ``make loop`` at N = 14 then got through the settling run at ss
       (lock at cycle 153) and the closed run, and stopped in the judgement, because the stage-2
       kick ran past the next ``ref`` edge. At tt and ff it stopped in the dco sweep, whose step
       follows the 350 MHz band's own period (doc/failures/loop-n14-kick-over-ref.md,
       loop-n14-points-step.md). Listed in ``signoff/pending`` (``loop_n14``).
   * - 49
     - Ten clock samples leave 0.45 degrees of scatter in the 3 sigma figure, so ss passed by the draw.
     - serious
     - 100 samples at the balance code, a half-code trim and a resized div2 and ckbuf.
     - Rows ``quadrature_outputs``, ``quadrature_far``: 1.37 and 1.75 degrees at worst.
   * - 50
     - The fine-fine span fell to 1.06 fine steps low on the fine tier at ss, because the units
       acted through the keepers on n1.
     - serious
     - The units move beside the enable NAND, from loop to n0.
     - Row ``finefine_span_settled``: at least 2.88 fine steps at every settled code and fine 4.
   * - 51
     - The shipped trim search fails the quadrature row at ss, −40 °C, 1.14 V; a trim held in lock
       drifts with temperature and supply.
     - serious
     - Chop ahead of the filter; a write of N searches again.
     - Not repaired; ``signoff/pending`` (``dcc_detector_settling``).
   * - 52
     - Lock needed 4 changes in 32 decisions and refused slow limit cycles at ss; recovery came
       at 63.
     - serious
     - Two changes in a row within 30 decisions; recovery at twice ``lol_run``.
     - Row ``lock_time_phases`` over 64 phases a N: 16.49, 18.93, 16.53 us.
   * - 53
     - At ss about one start in 4,000 a N locked after 20 us.
     - serious
     - The row runs 4,096 phases a N; before lock a run of 24 quadruples the kick.
     - Row ``lock_time_phases``: 17.85, 18.89, 17.25 us.
