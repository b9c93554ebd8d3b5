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
emptied 1 pF plates take the output's charge.

When track falls the plates are held, and the comparator plates give

    held = -k · v + q + n

with k the charge-sharing ratio (about 0.94), q the switches' charge and n a
gaussian draw of the sampled noise from a fixed-seed xorshift64* source. The
code is an ideal 10-bit mid-rise quantizer of the held voltage (1.5625 mV a
code) and valid rises in tick 16, as in the controller's own testbench.

2. Parameters and fits
======================

The model bench (ocavo/model_bench.py, the command bench model) writes its
own decks from model/*.sp at the corner that signoff gives it, with
$SIGNOFF_HEADER and $SIGNOFF_NETLIST, runs them two at a time, fits the model
(ocavo/model_fit.py) and writes model.params in its run folder. Table 1 lists
each parameter and its source.

Table 1. Model parameters

============== ============================================================================
Parameter      Fit
============== ============================================================================
gain_dac       static.sp, plate move for 0.2 V of drive
offset_v       static.sp, mean of the straight and crossed operating points over G
reversing_v    static.sp, half their difference over G
trim_step_v    static.sp, codes +8 and -8, per code over -G
cell_step_v    static.sp, half = 10 against half = 11, over -2G
pole2_hz       loop.sp (differential loop, track load): p2 = fc / tan(90° - PM)
slew_v_s       step.sp, fitted, started from the slope between 30 and 70% of the step
unity_hz       step.sp, fitted, started from the decay of the error from 15 to 30 ns
feedthrough    step.sp, fitted, at most 0.5
dead_s         step.sp, fitted, at most 4 ns
hold_gain      step.sp, two held samples of opposite full-scale states read out at vcm
hold_offset_v  step.sp, the same two samples
noise_v        noise.sp, k times the .noise integral at the plates (1 kHz to 10 GHz),
               with the comparator side's kT/C (2kT·k/1 pF) added; an estimate
============== ============================================================================

The settling fit minimises the model's error against the transistors' error
from 0.5 to 42 ns after both chop edges, each point weighted by the
transistors' error plus 0.1 mV, with Nelder-Mead. The model in Python
(step_response) is the SystemVerilog model step for step, and the model
bench takes the gap from the SystemVerilog run.

The AC run's unity-gain frequency is printed beside the fitted one
(unity_ac_mhz and unity_mhz). The transistors settle with a time constant of
about 3.3 ns at tt, slower than their 76 MHz two-pole loop would, so the
fitted unity-gain frequency is near 42 MHz.

3. Bench
========

One run at a corner makes the step, loop, noise and static runs, the fit,
then one model run: the step with track held on (chop crossed at 0.2 µs and
straightened at 1.4 µs), the controller's trim with the inputs at common
mode, and two records of 8192 samples of a -1 dBFS tone (0.713 V peak) at
819/8192 of 10 MS/s. The second record has the offset moved so that the
trimmed residual is 0.4 mV. Each code is multiplied by the sign of the chop
tag that the controller gives with it, and the SNDR counts every bin but DC
and the tone as noise and distortion. No offset is subtracted. Table 2 lists
the figures that the rows judge.

Table 2. Judged figures

==================== =============== ======================================================
Figure               Row             Meaning
==================== =============== ======================================================
sndr_db              sndr_model      SNDR after the controller's trim on the model
settle_gap_mv        model_agreement worse edge of model error less transistor error at 40 ns
sndr_residual_db     sndr_residual   SNDR with a 0.4 mV trimmed residual (stretch, goal)
==================== =============== ======================================================

`make model` runs the bench at tt through `signoff sim` into build/model_run
and copies the parameters to model/tt.params. One run at tt took 19 s wall
and 28 s of CPU (user and system time of `make model`, with the extracted
amplifier).

4. Figures
==========

Table 3 gives the figures of the model bench at each corner in the whole
sign-off run of commit ee4caf4 (`.ci/run` in a fresh clone), on the
extracted amplifier with the other blocks as schematics. `signoff sim
signoff/ocavo_drive.toml model` printed the same figures after the correction
of the residual (section 6). The SNDR and the settling gap come from the
model, the transistor error from the same run's step.

Table 3. Model bench figures

====================== ========== ========== ========== ==========
Figure                 tt         ss -40 °C  ss 85 °C   ff 85 °C
====================== ========== ========== ========== ==========
sndr_db                58.67      59.09      58.58      58.19
sndr_residual_db       57.02      57.18      56.97      56.67
transistor error, mV   0.053      0.521      0.205      0.094
model error, mV        0.005      0.499      0.148      0.000
settle_gap_mv          0.058      0.056      0.057      0.094
slew, V/µs             140.5      65.6       123.0      524.6
unity from AC, MHz     75.9       61.7       59.7       92.3
unity fitted, MHz      42.1       37.9       32.9       49.9
pole2, MHz             224.5      365.7      202.4      187.5
held noise, µV (est.)  321.8      289.5      339.1      347.8
trim step, mV          0.518      0.538      0.510      0.528
====================== ========== ========== ========== ==========

In the same sign-off run the planted fault tests/faults/tail_quarter_width.patch
made sndr_model read 4.2 to 28.3 dB over the four corners (model fitted to
the extracted, starved amplifier). In an earlier `signoff sim` at tt on a
copy of the project with the patch, the bench fitted a slew of 32 V/µs and a trim step of
1.33 mV, the trim ended with trim_ok low, and sndr_db read 28.3 dB, so
sndr_model fails. The model's error at 40 ns was 104.4 mV against the
transistors' 104.7 mV.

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

Table 4 gives the figures of `make -s logic-figures` on the model at tt,
the run that `signoff sim signoff/ocavo_drive.toml logic` repeated with the
same counts.

Table 4. Controller bench on the model at tt

=========================== ================================================
Case                        Result
=========================== ================================================
sweep                       1501 dice over ±7.769 mV, no miss, worst
                            residual 0.2827 mV against 0.2846 mV
split (0.4 mV reversing)    61 dice, worst residual 0.672 mV against 0.685 mV
named                       11 dice trimmed, worst residual 0.268 mV
trim step x1.4 (reported)   code 3, trim_ok 1, trial move 3.30 LSB
noise, 175 µV held          299 of 300 trimmed, residual rms 0.162 mV,
                            worst 0.354 mV
noise at tt, 321.8 µV held  297 of 300 trimmed, residual rms 0.178 mV,
                            worst 0.491 mV
chop_tag                    273231 samples compared
logic.failures              0
logic.unknown_outputs       0
=========================== ================================================

No case misses on the model. The count logic.failures takes every FAIL line,
the phase and chop_tag monitors included, and does not tell a fault of the
controller from an effect of the model. A case that fails will print a line
`miss CASE: N failures` before the count.

One `make -s logic-figures` from a clean bench build took 33 s of CPU (user
and system), of which the bench run took 16 s and the rest went to the
Verilator build and the reset test. The model works out the target of the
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
