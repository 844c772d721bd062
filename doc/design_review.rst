Design review
=============

The plan was reviewed by reading only, before any circuit existed, against the specification. Each
case below was worked through in numbers. The fix is carried by the design, and the last column
names the test or run that covers it now, or the part of the work that will.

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
     - Comes with the searches and the logic bench around the model.
   * - 5
     - The coarse search ended on the band below the target, and the pinned test asked for code 0 or
       63 exactly, so neither lock nor ``cal_fail`` rose for an unreachable N.
     - serious
     - End on the nearer of two bands. Pinned means within 8 codes of an end. A pin moves one band
       and repeats the FLL once, and a second failure raises ``cal_fail``.
     - Comes with the searches and the logic bench (rows ``cal_fail`` and ``logic_cases``).
   * - 6
     - The bandwidth budget used the wrong BB gain and a ++-- limit cycle. With one cycle of
       latency the jitter transfer had its -3 dB point at 4 to 6 MHz for a 10 ps kick.
     - serious
     - The proportional kick is a pulse of M ``q4`` cycles on Kp fine-fine units (1.4 to 3 ps).
     - Comes with the model (row ``bandwidth``).
   * - 7
     - A 10 ps kick gave a limit cycle of 10 to 13 ps rms on its own.
     - serious
     - The pulse kick of row 6, 4 ps in all.
     - Comes with the model (row ``jitter``, with the noise on and off).
   * - 8
     - The agreement step was 8 units against a loop step of 1 to 2, and the package drop ran the
       deck's ring 0.4% slower than the tables.
     - serious
     - A 1% step, trajectories against their own settled values averaged over whole limit cycles,
       and 4 open cycles that shift the model's table to the deck's own period.
     - The loop bench measures the deck's own period in open transistor runs and shifts the
       settling run's table by it. The comparison comes with the model (row ``model_agreement``).
   * - 9
     - Moving the trim only when both chop polarities agreed left a dead zone as wide as the
       comparator offset, 1.3 to 1.7 degrees.
     - serious
     - Find the flip code in each chop polarity and set the trim to the midpoint.
     - Comes with the duty trim logic and the clock bench (rows ``ck_duty``, ``quadrature``).
   * - 10
     - Trim legs act through gate delays, so a 6% range at tt shrank to 2.7% at ff and 350 MHz.
     - serious
     - Size the trim for 6% at ff and 350 MHz, 7 bits.
     - The dcc deck prints the trim range at every corner. The clock bench rows come later.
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
     - Not built yet. The rule for the searches: R is measured at calibration, and each carry is
       first applied for one ``q4`` cycle a reference cycle, then for more, with the integral
       settling between steps. A locked drift case must force carries in both directions.
     - Listed in ``signoff/pending`` until the searches and the model exist. The filter bench
       already ramps across carries with R known.
   * - 3
     - The port table left the polarity of ``dcc_dec``, ``dtrim`` and ``dchop`` open, so the
       circuit and the logic could each take a different reading and drive the trim to an end.
     - serious
     - Defined: a positive ``dtrim`` raises the duty of the dcc's ``outp``, and ``dcc_dec`` = 1
       means the duty of ``outp`` is above 50% in both chop states, because ``dchop`` swaps the
       comparator inputs and inverts its output.
     - The polarity is fixed in the dcc's port list and checked by the dcc deck. The quadrature
       figure with the trim that ``pll_ctrl`` finds against the transistor dcc, from 44% and 56%
       input duty, comes with the trim search and stays pending.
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
     - Not built yet. The rule for the searches: pinned means within 3 codes of an end, or the
       second attempt keeps the better band unless fine is truly at its end. A logic-bench case must
       target a midway period with a 1.3-step span.
     - Listed in ``signoff/pending`` until the searches exist.
