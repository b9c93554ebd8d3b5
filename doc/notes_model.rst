=========================
Real-number model notes
=========================

1. Design
=========

The model (model/ocavo_drive_model.sv) replaces the macro and the SAR cell
with real-number equations and runs under Verilator beside the controller RTL
in rtl/, so the controller's own trim search runs on it. It follows the
controller's chop, track, reset, trim and half outputs and returns a code and
valid as the SAR cell does. Every voltage is differential.

The target of the DAC plates while track is high is

    T = G · (s · (x + d) + o + t)

where G is the gain from the input to the plates (about -1), s is +1 straight
and -1 crossed, x is the input, d is the offset part ahead of the chopper that
reverses with chop, o is the amplifier offset after the chopper and t is the
trim, all referred to the input. The trim is t = -c · step + h · cell, with c
the signed 5-bit code (trim4 the sign) and h = -1 for half = 10, +1 for
half = 11 and 0 with the cell off, so a positive code lowers the held voltage.

The plates settle onto T as a two-pole loop whose integrator slews:

    dw/dt = clamp(wu · (T - v), ±SR)
    dv/dt = p2 · (w - v)

which is 1 / (1 + s/wu + s²/(wu·p2)) for small steps. A change of chop or
trim reaches T a dead time after its clock edge and then kicks w by a share
(feedthrough) of the step in T. The equations are integrated by forward Euler
in 10 ps steps. When track rises after a reset, v starts from 0 because the
emptied 1 pF plates take the output's charge. A tone's sine is taken afresh
at each 5 ns clock and carried through its 500 steps by rotation, which gave
the same codes as a sine at every step in the tone records at tt and runs
them about three times as fast.

When track falls the plates are held, and the comparator plates give

    held = -k · v + q + n

with k the charge-sharing ratio (about 0.94), q the switches' charge and n a
gaussian draw of the sampled noise from a fixed-seed xorshift64* source. The
code is an ideal 10-bit mid-rise quantizer of the held voltage (1.5625 mV a
code) and valid rises in tick 16, as in the controller's own testbench.

2. Parameters and fits
======================

Every parameter comes from the model bench's own block run,
model/blocks.sp, which the bench writes into its run folder with
$SIGNOFF_HEADER and $SIGNOFF_NETLIST and runs as one ngspice process. The
macro is instantiated block by block, as in the loop bench, with zero-volt
sources at the amplifier outputs where the loop is broken for the loop gain.
Its sources change by alter and never by reset, so a mismatch sample keeps
one draw through the whole run. At each temperature asked for, the block run
makes seven operating points, a .noise run at the plates, the two
Middlebrook injections of the differential loop gain and a half-scale step.

The half-scale step starts from the straight operating point with 0.4 V
differential at the input. Chop crosses at 20 ns and straightens at 170 ns
with track held on, so the plates move by 0.8 V each way. Two held samples
follow, straight when track falls at 320 ns and crossed at 510 ns, each read
out with the plates at vcm through 1 kΩ. Table 1 lists each parameter and its
source.

Table 1. Model parameters

============== ============================================================================
Parameter      Fit
============== ============================================================================
gain_dac       operating points, plate move for 0.2 V of drive
offset_v       operating points, mean of the straight and crossed points over G
reversing_v    operating points, half their difference over G
trim_step_v    operating points, codes +8 and -8, per code over -G
cell_step_v    operating points, half = 10 against half = 11, over -2G
pole2_hz       loop gain (differential, track load): p2 = fc / tan(90° - PM)
slew_v_s       half-scale step, fitted, started from the slope between 30 and 70% of the step
unity_hz       half-scale step, fitted, started from the decay of the error from 15 to 30 ns
feedthrough    half-scale step, fitted, at most 0.5
dead_s         half-scale step, fitted, at most 4 ns
hold_gain      half-scale step, the two held samples of opposite states
hold_offset_v  half-scale step, the same two samples
noise_v        .noise, k times the integral at the plates (1 kHz to 10 GHz),
               with the comparator side's kT/C (2kT·k/1 pF) added; an estimate
============== ============================================================================

The settling fit compares the model's error with the transistors' error
from 0.5 to 42 ns after both edges of the half-scale step, each against the
plates 140 ns after its edge, and weights each point by the transistors'
error plus 0.1 mV. The minimum is found by a pattern search of 3⁴ points that
moves to its best point or halves, and each of its rounds is one batch of the
model's settling in Python (step_responses), which matches the
SystemVerilog model step for step and to the last bit. The two moves of a
trim code and of the search cell must agree within 20%, so an operating
point that settles on a wrong solution stops the bench.

The full-scale reversal that model_agreement judges is a run of its own,
model/step.sp, which is the settle bench: 0.8 V differential, chop crossed at
0.2 µs and straightened at 1.4 µs, each error taken 40 ns after its edge
against the plates 1 µs after it. No fit reads that record. The model's
error comes from the SystemVerilog model's own full-scale reversal, so the
gap compares a prediction with the transistors. The hold offset is read at
half scale, nearer the level of a trimmed die's residual. At tt it is
-1 µV, where the full-scale pair of the earlier bench gave -26 µV.

3. Bench
========

The command bench model runs at each corner: the full-scale reversal, the
block run at the corner's temperature, the fit, then one model run. That run
makes the model's full-scale reversal with track held on, the controller's
trim with the inputs at common mode, and two records of 8192 samples of a
-1 dBFS tone (0.713 V peak) at 819/8192 of 10 MS/s. The second record has
the offset moved so that the trimmed residual is 0.4 mV. Each code is
multiplied by the sign of the chop tag that the controller gives with it, and
the SNDR counts every bin but DC and the tone as noise and distortion. No
offset is subtracted.

The command bench model_die runs once for each mismatch sample at tt, with
the sample's mismatch in $SIGNOFF_HEADER and $SIGNOFF_NETLIST. Its block run
covers 27, -40 and 85 °C, and each temperature gets a parameter file of its
own, fitted from that temperature's runs alone. The model run trims the die
with the controller on the 27 °C parameters, records the tone, then loads the
-40 °C and the 85 °C parameters in turn while the controller keeps its code,
and records the tone again at each. Its figure is the lowest SNDR of the
three records. The dice are the block run's own draws for seeds 1 to 10.
Another deck draws another die from the same seed: sample 1 has an offset of
-2.28 mV here and 3.70 mV in the static bench's record (doc/mismatch.rst).
Table 2 lists the figures that the rows judge.

Table 2. Judged figures

====================== =============== =====================================================
Figure                 Row             Meaning
====================== =============== =====================================================
model.sndr_db          sndr_model      SNDR after the controller's trim on the model
model.settle_gap_mv    model_agreement worse edge of model error less transistor error at
                                       40 ns
model.sndr_residual_db sndr_residual   SNDR with a 0.4 mV trimmed residual (stretch, goal)
model_die.sndr_db      sndr_trimmed    lowest SNDR of a mismatch sample trimmed at 27 °C,
                                       of 27, -40 and 85 °C (project row, 10 samples)
====================== =============== =====================================================

`make model` runs the bench at tt through `signoff sim` into build/model_run
and copies the parameters to model/tt.params.

4. Figures
==========

Table 3 gives the figures of the design runs `signoff sim
signoff/ocavo_drive.toml model --corner C` at the four corners on commit
bd320a1, on the extracted amplifier with the other blocks as schematics. The
SNDR and the model error come from the model, the transistor error from the
same run's full-scale reversal.

Table 3. Model bench figures at the corners

====================== ========== ========== ========== ==========
Figure                 tt         ss -40 °C  ss 85 °C   ff 85 °C
====================== ========== ========== ========== ==========
sndr_db                58.77      59.10      58.50      58.11
sndr_residual_db       57.06      57.21      56.93      56.69
transistor error, mV   0.053      0.521      0.204      0.094
model error, mV        0.001      0.274      0.033      0.000
settle_gap_mv          0.054      0.247      0.171      0.094
slew, V/µs             221.3      67.6       167.3      301.2
unity from AC, MHz     75.9       61.7       59.7       92.3
unity fitted, MHz      43.3       38.4       34.3       52.0
pole2, MHz             224.5      365.7      202.4      187.5
feedthrough            0.50       0.31       0.50       0.50
held noise, µV (est.)  321.9      292.5      339.2      347.8
trim step, mV          0.518      0.537      0.510      0.528
====================== ========== ========== ========== ==========

The gap is met at every corner, with the least margin at ss, -40 °C. There
the transistors slew for about 18 ns of the full-scale reversal and the
model, fitted to a step of half the size, predicts about half of their error.
At the other three corners the model has settled by 40 ns, and the gap is
the transistors' own error, which comes from a slower tail that the two-pole
model does not hold. The half-scale errors at 40 ns lie between 3 and 36 µV
at every corner, so that tail grows faster than the step. At tt, ss 85 °C and
ff the fitted feedthrough rests on its bound of 0.5. In the sign-off of
ee4caf4 the earlier bench, which fitted the full-scale record itself, gave
model errors of 0.005, 0.499, 0.148 and 0.000 mV in the order of Table 3.

Table 4 gives the design run `signoff sim signoff/ocavo_drive.toml model_die
--samples 10` on commit bd320a1. Residuals are referred to the input at the
held node.

Table 4. Mismatch samples trimmed at 27 °C (model)

====== ===== ========= ======== ======== ======== ======== ======== ======== =======
Sample Code  Offset,   Residual Residual Residual SNDR     SNDR     SNDR     Worst,
             27 °C, mV 27 °C    -40 °C   85 °C    27 °C    -40 °C   85 °C    dB
====== ===== ========= ======== ======== ======== ======== ======== ======== =======
1      -4    -2.284    0.235    0.228    0.276    58.19    58.44    57.69    57.69
2      5     2.510     0.212    0.124    0.182    58.19    58.56    58.14    58.14
3      2     0.715     0.063    -0.027   0.062    58.62    59.07    58.40    58.40
4      1     0.711     0.016    0.095    -0.006   58.72    58.80    58.53    58.53
5      2     0.858     -0.091   -0.050   -0.130   58.53    58.89    58.24    58.24
6      -2    -0.851    0.211    0.152    0.272    58.18    58.49    57.70    57.70
7      -2    -0.880    0.133    0.082    0.183    58.61    58.75    58.21    58.21
8      6     2.812     -0.163   -0.314   -0.092   58.42    57.69    58.33    57.69
9      1     0.271     -0.146   -0.116   -0.181   58.42    58.66    58.04    58.04
10     -1    -0.866    -0.190   -0.224   -0.088   58.27    58.36    58.47    58.27
====== ===== ========= ======== ======== ======== ======== ======== ======== =======

Every die trimmed with trim_ok high, and sndr_trimmed reads 57.69 dB at
worst (samples 1 and 8), above its 56 dB. The largest residual is 0.314 mV,
at -40 °C. The hold offset q of a die spreads from -0.18 to 0.34 mV at 27 °C
and moves by up to 0.11 mV over temperature (sample 3), so the trim at 27 °C
cancels it only there.

With tests/faults/tail_quarter_width.patch applied in a copy of the tree and
the amplifier drawn and extracted again, `signoff sim` of the model bench at
the four corners read sndr_db at 30.5, 12.8, 20.1 and 4.8 dB in the order of
Table 3, with trim_ok low at each, so sndr_model fails at every corner.

Table 5 gives the CPU time (user and system) of these runs on a machine
that other jobs kept at a load of 9 to 12 on 8 cores. The corners and the
samples ran two at a time, and the run at tt alone is `make model`. The
earlier bench was run in the same session from a copy of commit 662754a.

Table 5. CPU of the model benches

================================================ =========== ==========
Run                                              Before      After
================================================ =========== ==========
model, four corners                              365 s       210 s
model, one run at tt alone                       62 s        44 s
model_die, ten samples                                       774 s
================================================ =========== ==========

A run at a corner now spends about 14 s on the full-scale reversal, 15 to
19 s on the block run (73 s at ss, -40 °C, where each operating point needs
gmin stepping), 2 s on the fit and 4 s on the model. A sample of model_die
takes about 77 s, of which the block run at three temperatures takes about
60 s, the three fits 7 s and the model 6 s. This is over the 30 s aimed at,
because each temperature needs its own step for the die's hold offset and
settling. An earlier version of the block run, with a step 840 ns long, was
tried with the settling and the hold of -40 and 85 °C taken from the 27 °C
step. It cost 42 s a sample, but it read samples 1 and 6 at 57.87 and
57.79 dB, where the same version with each temperature's own step read
57.69 and 57.73 dB, because it kept the 27 °C hold offset at the other two
temperatures.

5. Controller bench
===================

The controller's self-checking bench (tests/logic/controller_tb.sv, run by
`make logic-bench` and by the sign-off's logic bench) drives the controller
RTL through this model. The model reads model/tt.params at run time, and each
case sets only the knobs it varies (offset_v, reversing_v, trim_scale,
chain_scale and noise_scale, with a fixed reseed for noise). Every case
without noise runs with noise_scale at 0. tests/logic/README.md lists the
cases and their expectations.

The residual of a trimmed die is the model's residual_v, which carries the
fitted trim step (0.518 mV at tt), search cell (0.233 mV), hold gain and hold
offset. With these steps a noise-free search ends between -cell and
step - cell of zero on the side of the die's sign, so the bench holds the
residual to 0.285 mV at tt rather than the 0.25 mV of ideal steps. The cell
falls 26 µV short of half a step, and the window is wider by that much on
one side.

Table 6 gives the figures of `make -s logic-figures` on the model with the
model/tt.params of commit bd320a1.

Table 6. Controller bench on the model at tt

=========================== ================================================
Case                        Result
=========================== ================================================
sweep                       1501 dice over ±7.769 mV, no miss, worst
                            residual 0.2805 mV against 0.2846 mV
split (0.4 mV reversing)    61 dice, worst residual 0.681 mV against 0.685 mV
named                       11 dice trimmed, worst residual 0.261 mV
trim step x1.4 (reported)   code 3, trim_ok 1, trial move 3.31 LSB
noise, 175 µV held          299 of 300 trimmed, residual rms 0.165 mV,
                            worst 0.374 mV
noise at tt, 321.9 µV held  293 of 300 trimmed, residual rms 0.184 mV,
                            worst 0.518 mV
chop_tag                    273231 samples compared
logic.failures              0
logic.unknown_outputs       0
=========================== ================================================

No case misses on the model. The count logic.failures takes every FAIL line,
the phase and chop_tag monitors included, and does not tell a fault of the
controller from an effect of the model. A case that fails will print a line
`miss CASE: N failures` before the count.

One `make -s logic-figures` from a clean bench build took 33 s of CPU (user
and system) on commit ee4caf4, of which the bench run took 16 s and the rest
went to the Verilator build and the reset test. On commit bd320a1 it took
58 s, on a machine that other jobs kept at a load of about 10. The model works out the target of the
plates once a clock while no tone is applied, instead of at each 10 ps step,
which took the bench run from 62 s to about 17 s and left the model bench's
records identical to the bit. With tests/faults/prbs_wrong_tap.patch applied
in a copy of the project, `make -s logic-figures` printed failures = 18, all
in the PRBS case.

6. Failures met
===============

residual_v added the hold offset referred to the input where the held
voltage subtracts it, so its residual was off by twice q/(k·G), 56 µV at tt.
The first run of the controller bench on the model showed it as 105 sweep
dice with a residual of 0.287 to 0.339 mV that the search had placed
correctly. The sign is corrected. The model bench sets its second record
with residual_v, so that record had held 0.344 mV at tt instead of 0.4 mV,
and sndr_residual_db at tt moved from 57.42 to 57.02 dB with the correction.

A dead time fitted at exactly 5 ns, one clock, left the model's target
unchanged, because the edge was looked for only within the clock of the
chop change. At ss, -40 °C this gave a model error of 0 and an SNDR of
-40 dB. The pending change now carries over into later clocks, and the fit
bounds the dead time to 4 ns.

The slew and the feedthrough traded against each other at ff, 85 °C, where
the first fit ran the feedthrough to 0.95 and the slew to 20 V/µs. The
feedthrough is bounded to 0.5 and the slew to within a factor of e of its
starting slope. At ff the fit still rests on both bounds, which the settling
gap of 0.094 mV tolerates.

The first settling fit held the second pole at the AC run's ratio to the
unity-gain frequency and started from the AC crossover. It settled with a
1.4 ns time constant against the transistors' 3.3 ns. The fit now starts
from the step's own decay and takes only p2 from the AC run.

With the tail-mirror fault planted, the whole sign-off of 7590d20 got no
value from the model bench at ss, 85 °C and at ff, 85 °C. The starting slew
was read between 30% and 70% of each step within 40 ns, and the starved
amplifier's plates had not reached 70% by then, so the bench stopped and
the fault's sndr_model entry read as an error rather than a failure. The
crossings are now looked for over the whole 1 µs settling part. With the
fault, `signoff sim` then read sndr_db at 10.2 dB at ss, 85 °C and 4.2 dB at
ff, 85 °C (slew 28 and 14 V/µs). Healthy amplifiers cross within 40 ns, so
their fits start from the same slope as before.

The first block run walked its seven settings in one DC sweep, each point
starting from the one before, to save the operating points' gmin stepping.
At ss, -40 °C the code -8 point settled at 1.6 µV instead of -4.4 mV, so the
fitted trim step came out at half its size and the controller's trim ended
with trim_ok low. The operating points are separate again, each from
scratch, and a lopsided pair of code or cell moves now stops the bench. They
run without ngspice's first plain Newton pass (option noopiter), which gave
the same figures and halved their time at -40 °C.

Switching the block run to KLU for its step, after the .noise run that needs
the default solver, failed with a transient operating point that did not
converge. The block run keeps the default solver throughout, and only the
full-scale reversal, a run of its own, uses KLU as the settle bench does.

The first fit of the half-scale step kept the Nelder-Mead search of the
earlier bench. On an early version of the block run's step at tt it took 9 s
and stopped at a cost of 2.44, where the pattern search reaches 1.89 in
about 2 s.

A fit to a synthetic half-scale step from known parameters does not always
return them, because the dead time, the feedthrough and the slew can trade
against each other at half scale. The tests hold the prediction of the
full-scale error, not the parameters, to 10% for the fitted ss, -40 °C
parameters.
