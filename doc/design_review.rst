====================
Design review
====================

The plan was reviewed before design work by reviewers who had no part in it,
working concrete cases by hand, and a second review later added six cases
(S1 to S6). A third review, of the fixes for the chop-reversing offset, gave
F1 to F5. D1 records a reading of the specification that the design departs
from, and X1 a failure found at a crossed corner. A review of the whole
signed-off tree, by reviewers given the specification, the plan and the
tree, gave V1 to V15, and a review of a later tree V16 to V19; the rows
below cover those fixed so far. Table 1 keeps each finding with its fix and
the test or run that covers it. "Covered" means that the named test exists
and runs in CI now; "pending" means that the covering test or part is not
built yet, and the row stands in signoff/pending.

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
     - Covered: logic bench on the model, 1501 dice over ±15 trim steps
       (±7.77 mV at tt) and the named cases (tests/logic/controller_tb.sv);
       offset_trimmed rows over 10 seeds run in CI. The offset part that
       reverses with chop, which split the held samples of the two chop
       states and limited the noise-free search (doc/design_notes.rst, 3.11),
       is held by F1.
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
     - Covered: the forced-code bench (benches/trimstep.sp) loads codes ±8
       and ±15 at -40, 27 and 85 C at tt, and the project goal holds the
       largest change from 27 C within 3% (row trim_step_drift).
   * - R5
     - The SNDR budget ignored the offset that the trim leaves.
     - major
     - Residual budgeted at 0.4 mV; the model prints SNDR with 0.4 mV too.
     - Covered: the model bench (model/, `make model`) prints
       sndr_residual_db with the residual set to exactly 0.4 mV at every
       corner, and the project goal holds it at 56 dB or more (row
       sndr_residual).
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
     - Covered: thd bench; the trim bench prints the chopped gain error on
       the 10 samples, held to 1000 ppm by a project goal (row
       gain_chopped).
   * - R8
     - trim_ok passes saturated dice and dice whose en fell mid-trim.
     - major
     - trim_ok needs no saturation, a live chain, a two-sided verify and en
       high throughout; an abort restores the code.
     - Covered: logic bench cases (±9 mV, zero gain, en dropped in each step,
       trim_start while busy). The transistor run (benches/trimabort.sp, a
       design run outside CI) drops en in the bit-4 step at tt and ends with
       trim_done high, trim_ok low and the previous code +3 at the pins.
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
     - Recorded: the static bench moves the input common mode by ±50 mV on
       every sample of ``make mismatch`` (doc/mismatch.rst), outside CI.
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
   * - F1
     - The input resistors differ by about 4 Ω sigma and carry about 133 µA
       of common-mode current ahead of the chopper, so d is about 0.53 mV
       sigma. Wider feedback resistors do nothing for it.
     - major
     - Input resistor widened alone, three 10 µm strips in parallel a side,
       about 0.47 Ω sigma (doc/design_notes.rst, 3.11).
     - Covered: the trim bench prints d for every sample and temperature,
       held to 0.3 mV by a project goal (row offset_chop_reversing); the loop
       bench at every corner.
   * - F2
     - A full-size sink doubles the feedback resistors' offset term and
       needs large devices on the summing nodes, while the pair, the loads
       and the feeds already give about 3 mV.
     - blocker for a sink
     - No sink. Loads and feeds enlarged off the summing nodes (3.12).
     - Covered: untrimmed sigma over the 10 samples, held to 2.25 mV by a
       project goal; ``make mismatch`` over 100 samples, recorded in
       doc/mismatch.rst with the count outside ±7.5 mV.
   * - F3
     - A sink's drain noise through Rf adds a third or more to the noise
       power.
     - major
     - No sink built. The closed-loop noise estimate was taken before and
       after the change.
     - Recorded: benches/noise.sp, 413 µV before and 336 µV after at tt
       (doc/design_notes.rst, 3.17).
   * - F4
     - No sink current law holds the trimmed offset over temperature.
     - major
     - No sink built, so no current law is needed.
     - Covered: offset_trimmed_m40 and _85 on the 10 samples.
   * - F5
     - A large sink wakes too slowly, and the corner wake bench cannot see a
       common-mode lag on a matched pair.
     - major
     - No sink built.
     - Not applicable: the wake bench on a trimmed mismatch sample was to
       cover a sink, and there is none.
   * - D1
     - The specification names nfet_01v8_lvt for the Monticelli control pair
       and its bias diodes, but a translinear loop that reaches the PMOS
       output gate from vdd needs PMOS devices.
     - deviation
     - The NMOS loop uses nfet_01v8_lvt as specified. The floating pfet and
       the PMOS-loop diodes are pfet_01v8_lvt (doc/design_notes.rst, 2).
     - Covered: the loop, settle and function benches run the class-AB stage
       at every corner.
   * - X1
     - At ss, 85 C, 1.71 V with low resistors and capacitors the constant-gm
       bias and the low Miller capacitors raise the crossover to 94 MHz, and
       the differential margin fell to 55.6 degrees.
     - major
     - Output stage at 520 µA and nulling resistor of 1.2 kΩ (3.16).
     - Covered: signoff/crossed.toml keeps both crossings of the first
       failure as rows (differential and common-mode margin, settling at
       40 ns) on the extracted amplifier, run in CI. Every crossing is
       recorded by ``make crossed`` (doc/crossed_corners.rst).
   * - V1
     - The controller started the first track phase 10 to 110 ns after en,
       and the wake bench raised en only where it began 60 ns after. At
       the shortest phase the first held sample read 1.06 mV off from cold
       and 1.82 mV off after 50 ns off at ss, -40 C.
     - major
     - The sequencer holds the first track phase off for 16 ticks after
       the synchronized en, so the first sample comes 130 to 230 ns after
       en, and live_tag marks the codes of whole track phases
       (doc/design_notes.rst, 3.20).
     - Covered: the wake bench runs the earliest enable phase and the
       phase of the former bench from cold and after 50 ns and 2 µs off at every corner, and
       the project row wake_first holds the first live sample of each
       within 0.8 mV; the logic bench raises en in each of the 20 ticks and
       checks the first track 19 to 38 clocks after it, and checks
       live_tag on every sample; cosim-smoke checks the first track 85 to
       195 ns after en.
   * - V2
     - The wake and startup figures compared each sample with later samples
       of the same run, so a macro that never woke passed while it held
       still (+118 and -137 mV against +377 mV with the start-up kick
       disabled).
     - major
     - Each chop state's reference must lie within 1% of +G·x or -G·x,
       with G from the two references of the same record, and G within
       0.85 to 1.0.
     - Covered: tests/test_post.py and tests/test_measure.py (the dead
       record, a symmetric dead record, half the gain, a swapped sign,
       offsets just inside and outside 1%); the start-up fault on
       startup_track.
   * - V3
     - In power-down, vcm drew 10.4 to 12.3 µA through the cmfb tie, the
       sense resistors, Rf and Rin into the signal source, and the wake
       bench counted only vdd.
     - major
     - The chopper holds both phases off in power-down, which cuts the vcm
       path and the source's own differential path through the sense pair;
       the cmfb tie stays closed and parks the nodes at vcm
       (doc/design_notes.rst, 3.21). The figure sums the currents of vdd,
       vcm and both signal sources.
     - Covered: powerdown_current at every corner from the wake bench, with
       each pin's share printed; wake and startup at every corner with the
       chopper open in power-down.
   * - V4
     - model_agreement was judged on the step record that the settling fit
       read, 40 ns point included, so a model that settled at once would
       pass at three of the four corners.
     - major
     - The model is fitted to a block run of its own (model/blocks.sp:
       operating points, loop gain, .noise and a half-scale step), and its
       error 40 ns after a full-scale reversal is judged against the
       transistors' error on model/step.sp, which no fit reads
       (doc/notes_model.rst).
     - Covered: model_agreement at every corner; tests/test_model_fit.py
       (a model that settles at once fails against the ss, -40 C
       transistor error, the judged errors refuse the fitted record, the
       half-scale fit predicts the full-scale reversal).
   * - V5
     - The corner runs carry no mismatch, so sndr_model was met on dice
       with no offset. A die left at 0.41 mV reads about 56.5 dB, one at
       0.8 mV about 53.9 dB.
     - major
     - Project row sndr_trimmed: the model bench's model_die command runs
       the block run of each of the 10 locked mismatch samples at 27, -40
       and 85 C, the controller trims the 27 C model, and the code is kept
       at the other two; the worst SNDR must reach 56 dB. The locked
       sndr_model row is unchanged.
     - Covered: sndr_trimmed on the 10 samples in CI; tests/test_sndr.py
       (0.41 and 0.8 mV of offset fall on either side of 56 dB) and
       tests/test_model_fit.py (the die's worst temperature in every
       order).
   * - V9
     - A clean-clone .ci/run took 40 min 46 s and 223 core-minutes on a
       slower host, against 23 minutes and 112 core-minutes in the README.
     - major
     - The function, thd, trim, wake and startup decks take ngspice's
       XSPICE tolerance (TRTOL 1) only in a 20 ns window around each
       sampling instant and a 20 times looser one elsewhere; every window
       that missed the tight setting voids the run, and the trim and thd
       figures fail a record whose instants left the 100 ns grid. Held
       samples moved by at most 0.8 µV against a RELTOL 1e-4 run (README,
       section 7).
     - Covered in part: the README's bench table gives both trees' CPU
       from one host. The cut falls short of the 40% aimed at, and
       signoff/pending says so with the figures.
   * - V10
     - A design note claimed the static bench's first 10 samples were the
       sign-off's draws; the datasheet labelled the flow rows and the -40
       and 85 C offsets tt_27C_1v80; the layout notes cited a failed run;
       the README left out Magic, netgen and KLayout, and the set-up check
       passed when any one tool existed.
     - minor
     - Each corrected; tools/check_tools.sh looks up every tool, the kit
       and the flow on its own and names what is missing.
     - Covered: tests/test_check_tools.py (a PATH of stubs missing each
       tool in turn); tests/test_datasheet.py (each row names where it was
       judged, in both orders of every worst pick).
   * - V19
     - trim_start raised with en aborts the search one clock later, failing
       a good die.
     - minor
     - Controller README and datasheet: trim_start must follow en by two
       clocks.
     - Pending: no logic bench case raises both together.
