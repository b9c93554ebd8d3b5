====================
Design review
====================

The plan was reviewed before design work by reviewers who had no part in it,
working concrete cases by hand, and a second review later added six cases
(S1 to S6). Table 1 keeps each finding with its fix and the test or run that
covers it. "Covered" means that the named test exists and runs in CI now;
"pending" means that the covering test or part is not built yet, and the row
stands in signoff/pending.

Table 1. Findings

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Coverage
   * - R1
     - Noise-free batches carry nothing finer than one LSB, so a truncating
       search leaves up to 0.5 mV and dice near ±0.7 mV are never trimmed.
     - blocker
     - Mid-rise stand-in with its edge at 0 V, 0.25 mV search cell against the
       trial, two-sided verify.
     - Covered: logic bench sweep of ±7.5 mV in 0.01 mV steps and the named
       cases (tests/logic/controller_tb.sv); offset_trimmed rows over 10 seeds
       run in CI. Still open on transistors: an offset part that reverses
       with chop splits the held samples of the two chop states, and the
       noise-free search then resolves the mean only to within that split
       (doc/design_notes.rst, 3.11).
   * - R2
     - Figures read through the quantizer are 0 or at least 1.56 mV.
     - major
     - Every judged voltage comes from the held comparator-plate voltage.
     - Covered: tests/test_measure.py (planted 0.5 mV error in both signs,
       chop tag shifted by one sample, missing and garbled records).
   * - R3
     - The simulator's reset destroys the cosimulated controller, so the
       -40 and 85 C rows would measure an untrimmed die.
     - major
     - trim_load and trim_value restore the code; the trim bench reloads it
       and reads it at the pins.
     - Covered: the trim bench prints the code of all three analyses and fails
       if they differ; logic bench cases for rst_n, trim_load and en.
   * - R4
     - A trim step copied from the tail drifts by about 20% over temperature.
     - major
     - ibtrim is a Vgs/R current from the same res_high_po as the core.
     - Partly covered: bias block runs give ibtrim/gm within +0.8/-0.2% over
       temperature at tt, and the forced-code bench (benches/trimstep.sp)
       reads 0.513 to 0.546 mV a code over the four corners. The ±3% goal at
       tt over temperature is not entered yet (pending).
   * - R5
     - The SNDR budget ignored the offset that the trim leaves.
     - major
     - Residual budgeted at 0.4 mV; the model prints SNDR with 0.4 mV too.
     - Pending: model bench.
   * - R6
     - A large lvt pair puts the feedback pole near the crossover.
     - blocker
     - Feedback pole at four times the crossover, raw sigma up to 2 mV, pair
       chosen by the first run.
     - Covered: loop bench at every corner, crossover and margin printed.
   * - R7
     - A chopper at the pins distorts and chops the gain.
     - major
     - Chopper at the summing nodes; straight and crossed gates identical.
     - Covered: thd bench; the trim bench prints the chopped gain error.
       The project goal of 1e-3 on it is pending.
   * - R8
     - trim_ok passes saturated dice and dice whose en fell mid-trim.
     - major
     - trim_ok needs no saturation, a live chain, a two-sided verify and en
       high throughout; an abort restores the code.
     - Covered: logic bench cases (±9 mV, zero gain, en dropped in each step,
       trim_start while busy). The transistor run that drops en is pending.
   * - R9
     - Wake measured from a warm state passes a slow design.
     - major
     - Wake bench starts from a DC point with en low, with 50 ns and 2 µs
       gaps after activity too.
     - Covered: wake bench.
   * - R10
     - Reset left the comparator plates floating.
     - minor
     - Both plates go to vcm during reset.
     - Covered: settle and function benches with the SAR stand-in.
   * - R11
     - Resistor ratio mismatch times an input common-mode shift gives an
       offset that the trim never sees.
     - minor
     - Wide resistors; offsets divided by the gain of the same run.
     - Pending: the mismatch run with a 50 mV common-mode shift.
   * - R12
     - The agreement row needs reltol near 1e-4, which may double run times.
     - minor
     - Each bench's CPU time is recorded at the tolerance it keeps.
     - Covered: README, table of benches.
   * - S1
     - Switch drivers keep toggling in power-down.
     - major
     - The controller parks chop, track and reset while en is low; the wake
       bench takes the off current with the controller clocked.
     - Covered: logic bench (outputs parked), wake bench off current.
   * - S2
     - Trim at vcm misses the resistor offset at the operating input common
       mode; unequal chop states bias the sums.
     - major
     - Trim and offset runs hold the inputs at their 0.5 V operating common
       mode; chop alternates during a trim.
     - Covered: trim bench sources; logic bench.
   * - S3
     - en raised just after a sampling instant is the easiest phase.
     - major
     - en rises 0.5 ns before a sampling instant in every wake case.
     - Covered: wake bench.
   * - S4
     - Summing (code - 512) biases the sign once noise is present.
     - major
     - Sums of 2·code - 1023.
     - Covered: logic bench with 175 µV rms of noise.
   * - S5
     - A signed offset figure passes a large negative offset.
     - major
     - The trimmed figures are magnitudes; the untrimmed one keeps its sign.
     - Covered: ocavo/post.py trim; tests/test_post.py.
   * - S6
     - Verify at ±0.25 mV rejects good dice once noise is present.
     - major
     - Verify at codes t-1 and t+1, ±0.5 mV about the result.
     - Covered: logic bench.
