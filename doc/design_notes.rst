====================
Design notes
====================

1. First run: input pair, resistors and input common mode
==========================================================

The input pair sets the hardest trade in the design. Its raw offset must stay
inside the ±7.5 mV trim range, while its gate capacitance Cin, through
R1‖R2, puts a pole in the feedback factor that must sit at four times the loop
crossover or more. The kit's threshold mismatch is 10.89 mV·µm for
pfet_01v8_lvt and 5.86 mV·µm for pfet_01v8.

The gm/ID tables (``make gmid``, tools/gmid.py, written to build/gmid and not
committed) decide the device. At ss, -40 C the standard pfet_01v8 reaches a
gm/ID of 15 only at a source-gate voltage of 1.2 V, so with a tail on top it
leaves no room for a summing node anywhere near mid-supply. The pair is
therefore pfet_01v8_lvt, which reaches gm/ID 15 at 0.76 V there (L 1 µm).

The pair is 240 µm by 1 µm a side, in four units. Its macro-referred offset
sigma is 2·√2·10.89/√240 = 1.99 mV, because the amplifier's own offset counts
twice at a noise gain of 2. At 100 µA a side it runs at gm/ID 12 at tt, so
gm1 is 1.2 mS and its gate capacitance about 0.8 pF a side.

R1 = Rin + Ron + 200 Ω and R2 = Rf are 1.6 kΩ, so R1‖R2 is 800 Ω. With the
chopper's 0.15 pF and the input resistors' own 0.2 pF the feedback pole sits
near 150 MHz, about twice the crossover at ff, 85 C. Rf is one res_high_po
strip 10 µm wide and Rin three such strips in parallel, so the sheet, the
width bias and the heads track between them (sampler, section 3.11).

The input common mode is 0.5 V, so the summing nodes sit at (0.5 + 0.9)/2 =
0.7 V. Table 1 gives the operating point that the headroom bench (benches/
headroom.sp) printed for the schematic with the inputs at common mode
(``signoff sim signoff/ocavo_drive.toml headroom --corner CORNER``) on the
design of this section's last change (commit "Output stage at 520 uA").

Table 1. Operating point, schematic

============  ===========  ===========  ============  ============
Figure        ss -40 C     tt 27 C      ss 85 C       ff 85 C
============  ===========  ===========  ============  ============
Tail Vsd      282 mV       528 mV       456 mV        741 mV
Pair Vsg      727 mV       562 mV       544 mV        423 mV
Summing CM    0.701 V      0.709 V      0.711 V       0.726 V
Output CM     0.905 V      0.919 V      0.923 V       0.948 V
Floating Vds  377 mV       636 mV       551 mV        830 mV
Supply (op)   1.13 mA      1.88 mA      1.66 mA       2.94 mA
============  ===========  ===========  ============  ============

At ss, -40 C and 1.71 V the tail (pfet_01v8, 100 µm by 0.5 µm, about 130 µA
there) runs near gm/ID 15, which puts its saturation voltage near 0.13 V, so
it keeps about 150 mV to spare against the 100 mV that the plan asks for.

2. Amplifier
============

The first stage is the lvt PMOS pair on NMOS loads (nfet_01v8, two 8 µm by
4 µm devices a side), all of whose current is set by the cmfb through cmc.
Each first-stage output (b1, b2) is the gate of an nfet_01v8_lvt output
device and, through a Monticelli floating pair, of a pfet_01v8_lvt output
device. The floating pair is one nfet_01v8_lvt and one pfet_01v8_lvt, each
matched to a diode of a two-diode reference stack: nfet_01v8_lvt diodes for
the NMOS loop and pfet_01v8_lvt diodes for the PMOS loop, since a translinear
loop that reaches a PMOS gate from vdd needs PMOS diodes. Each output device
carries 52 times its stack's current, 520 µA at tt. The 20 µA feeds of the
floating pairs are pfet_01v8 devices 10 µm by 2 µm on a diode of their own.

The lvt output PMOS leaks about 0.2 µA/µm at ff, 85 C with its gate at vdd. A
standard-Vt PMOS switch in its source, off in power-down, stacks with it and
cuts the leakage to picoamperes.

A 1.2 pF Miller capacitor with a nulling resistor of about 1.2 kΩ goes from
each output to the NMOS gate node. The trim DAC steers binary-weighted PMOS sources of
about 0.31 µA a unit into b1 or b2, and the search cell adds half a unit.

3. Design failures
==================

3.1 Miller capacitor on the PMOS gate slewed at the floating-pair current
--------------------------------------------------------------------------

The first cut split the Miller capacitance between the NMOS gate (b) and the
PMOS gate (a). Node a is fed only by the 20 µA of the floating pair, so after
a full-scale step it slewed at 25 V/µs and left a slow 1 to 10 mV tail:
1.45 mV at 40 ns in a development run with ideal bias. Cause: a Miller
capacitor on a node that the first stage does not drive. Fix: the whole
1.2 pF goes to b, which the first stage drives. The same run then read
0.01 mV at 40 ns.

3.2 Common-mode loop: phase margin, then a latched operating point
-------------------------------------------------------------------

The loop bench first broke the loops at the amplifier inputs and at cmc, and
read a common-mode loop gain of -133 at DC. The feedback resistors close a
second common-mode path. A higher output common mode lifts the summing nodes,
the input pair's tail loses current through its output conductance, the
first-stage outputs fall and the outputs rise further, which is positive
feedback with a gain well above one. Breaking at cmc leaves that path closed
and gives a meaningless margin. Fix in the bench: both loops are broken at the
amplifier outputs, where every common-mode path passes.

With the loops broken there, the common-mode margin was 35 degrees at a 50
MHz crossover. Halving the common-mode gain by making half of each
first-stage load a fixed current gave 60 degrees, but the headroom bench then
found the outputs latched near vdd at both ss corners: the starved input pair
fed the first-stage outputs nothing, the fixed loads pulled them down, and the
cmfb could not remove the fixed current. Fix: every load is controlled by the
cmfb again, so it can turn them all off, and the cmfb's sense node is tied to
vcm through a resistor and capacitor equal to its two sense arms in parallel,
which halves the common-mode loop gain at every frequency. The loop bench
then read 51 degrees common-mode and 66 degrees differential at tt, and the
headroom bench found a normal operating point at all four corners.

3.3 Trim DAC logic dominated the simulation time
------------------------------------------------

The first trim DAC decoded each bit with two NAND gates and three switches,
105 transistors in all, which took about 45% of the function bench's CPU time
while doing nothing. Fix: the sign is buffered once for all magnitude bits,
and each bit has one enable switch, one dump switch and two steering
switches, 48 transistors in all.

3.4 Analog clock source in the benches
---------------------------------------

A 200 MHz pulse source feeding the controller through an ADC bridge put an
analog breakpoint on every clock edge, and a quantizer that followed the
comparator plates through every phase flooded the controller with events.
The function bench took 7 minutes for 42 samples. Fix: the clock is a digital
oscillator (d_osc), and the quantizer reads an ideal hold that copies the
plates once a sample. The bench then took about 4.5 minutes.

3.5 The function residual followed the input's slope
-----------------------------------------------------

The first function run read 8.75 mV, with a residual that followed the
derivative of the input. Cause: the driver's group delay of about 2 ns shifts
every sample by the same time, which the fit of y = G·u·x + o took for an
error. A delay common to all samples is an aperture delay, not an error, so
the function measurement fits the delay with the gain and the offset
(ocavo/measure.py, fit_with_delay). The same run then read 0.10 mV.

3.6 Short logic pfets leaked in power-down
------------------------------------------

The switch blocks' runs found that pfet_01v8 at 0.15 µm leaks about 48 nA/µm
at ff, 85 C with its gate at its source, against 4 pA/µm at 0.25 µm. The
amplifier's buffers and trim switches had about 15 µm of such devices, worth
several hundred nA of the 1 µA power-down budget. Fix: every logic pfet in
the amplifier and the cmfb is 0.25 µm long, as in the switch blocks.

3.7 Trim step 58% too large
----------------------------

The first trim run on a mismatch instance (``make trim DIE=mc7``) moved the
held voltage by 0.78 mV a code, so the 4 mV trial failed the controller's
live-chain check and the trim ended with trim_ok low. The forced-code bench
(benches/trimstep.sp) read 0.788 mV a code at tt. Two causes: the 13 µm wide
reference diode against 1 µm units doubled the unit current through the
narrow-width effect, and its standard-Vt gate put the ibtrim pin at 0.61 V,
too low for the bias block's output, which then passed 3 µA instead of 4 µA.
Fix: the diode is 13 instances of the unit device, and diode and units are
pfet_01v8_lvt, which puts the pin at 1.14 V. The bench then read 0.518 mV a
code at tt and 0.513 to 0.546 mV over the four corners.

3.8 Differential phase margin at ff, 85 C
------------------------------------------

The first run over the corners read 57 degrees of differential margin at ff,
85 C, where the crossover reaches 84 MHz and the output pole comes closer.
Fix: the nulling resistor went from about 600 Ω to about 1 kΩ, which moves
the Miller zero into the left half-plane near 170 MHz. The loop bench then
read 64 degrees at ff, 85 C and 72 to 84 degrees elsewhere, and the settle
bench's error at 40 ns fell from 0.63 to 0.12 mV at ss, -40 C.

3.9 Operating points that fell back to a transient one
-------------------------------------------------------

The first whole sign-off run found that the operating point of the function
and thd benches, and of the wake bench with en low at ss, 85 C, converged
only through ngspice's transient fallback, which the wake bench refuses. Cause:
with the default sparse solver, gmin and source stepping both failed on the
whole macro with its controller. Fix: the transient benches select KLU, with
which dynamic gmin stepping converges at every corner tried (tt, ss 85 C and
ff 85 C with en low, tt with en high).

3.10 PRBS seed with a long run of zeros
---------------------------------------

From the all-ones state the PRBS gives 14 zeros, then sparse ones for about
40 samples, so chop stayed straight for most of the first 4 µs. The function
bench then saw almost no crossed samples, and the wake bench found no crossed
sample in its reference window at three corners. Fix: the seed is the state
786 steps past all ones (0x1243), after which chop alternates with runs of at
most three from the first sample on. The logic bench checks the sequence from
that seed.

3.11 Offset part that reverses with chop limits the trim
---------------------------------------------------------

The summing nodes sit 0.21 V above the 0.5 V input common mode, so each input
resistor carries about 156 µA. A mismatch between the two input resistors,
which sit ahead of the chopper, gives an output offset that changes sign with
chop. On mismatch instance 7 (``make trim DIE=mc7``) the held samples of the
two chop states differ by 1.09 mV, so d, half of it, is 0.54 mV. The switch
block runs estimate its sigma at about 0.34 mV.

The receiver's demodulation turns this part into a fixed offset of the signal,
which no trim of the amplifier can remove. The offset rows take the mean of
the two chop states' means over 16 samples, so this part stays out of them,
and the trim bench prints it beside each offset as d (d_27_mv, d_m40_mv,
d_85_mv and d_untrimmed_mv, with d_mv the largest of the trimmed three).
The trim suffers more. With no noise in the transient, the two states
quantize to two codes, and a 16-sample sum reads zero whenever they straddle
a code edge. The search reads a zero sum as negative, so its decisions move
by d, and the trim leaves the mean offset near d plus the search's 0.25 mV.
The controller's verify first failed on such a tie, because it required a
strictly negative sum on its high side; it now reads a zero sum as negative,
as the search does, and the logic bench holds a case with a 0.4 mV split
(worst residual 0.60 mV). Mismatch instance 7 then trimmed with trim_ok high
to code -2, and read 0.68, 0.76 and 0.65 mV at 27, -40 and 85 C.

Fix. Two fixes were weighed (the review's findings F1 to F5 in
doc/design_review.rst). A sink at each summing node, taking the feedback
resistors' common-mode current so that the input resistors carry none,
doubles the feedback resistors' current and their offset term, adds a third
or more to the noise power, drifts with temperature and needs large devices
that cost margin and wake time. A wider input resistor of the same value
lowers d alone, at no cost in current, noise, drift or wake, and was chosen.
Its price is about 0.2 pF more on each summing node, which moved the
differential margin at ff, 85 C from 63.6 to 61.2 degrees before the output
stage was strengthened (3.16).

Each input resistor is three res_high_po strips of 10 µm by 123 µm in
parallel. With the kit's combined mismatch model (0.0206/√(w·l) on the body,
0.063/√w on the head) a side then differs by about 0.47 Ω sigma, against
about 2.8 Ω for the former single 5.73 µm strip. The feedback resistor is one
strip of the same width, 48 µm long. It carries the same current after the
chopper, so its mismatch gives an offset that does not reverse with chop and
that the trim removes. Its 1.6 Ω sigma keeps that part near 0.3 mV and the
offset moved by a 50 mV input common-mode shift near 0.08 mV sigma.

The static bench (benches/static.sp, operating points in both chop states)
read d at 0.47 mV sigma over 40 samples at tt before the change and 0.09 mV
sigma, worst 0.21 mV, over 100 samples after it (``make mismatch``,
doc/mismatch.rst). These are schematic figures without the switches' charge
injection. The trim bench prints d for every sample at every temperature,
held by the project goal of 0.3 mV.

3.12 Raw offset above its budget
---------------------------------

The whole sign-off run read an untrimmed offset sigma of 3.28 mV over the 10
mismatch samples, against the 2 mV that the input pair's area was chosen for.
At this sigma about 2% of dice would fall outside the ±7.5 mV trim range. The
shares worked by hand were the pair 1.99 mV, the first-stage loads 1.90 mV
and the class-AB feed sources 1.23 mV, all macro-referred. The loads and the
feeds sit off the summing nodes, so they can grow without cost in margin.

Fix. The feeds went from 10 µm by 0.5 µm at gm/ID 10.6 to 10 µm by 2 µm at
gm/ID 6, on a diode of the same size of their own (3.15). The loads went
from two 12.5 µm by 1 µm devices a side at gm/ID 10 to two 8 µm by 4 µm
devices at gm/ID 7. The static bench on the same 40 seeds read a sigma of
2.59 mV before, 2.26 mV with the new feeds and 1.92 mV with the new loads too.
With the pair made 16 times larger at the same W/L in a diagnostic run, the
rest read 0.76 mV, so the pair now dominates. Over 100 samples the static
bench reads 1.84 mV sigma on the schematic, with no sample outside ±7.5 mV
(``make mismatch``, doc/mismatch.rst). The sign-off's trim bench reads
1.62 mV sigma over its own 10 samples on the extracted amplifier (row
offset_untrimmed, whole sign-off of commit ee4caf4). These are separate
draws, not the same dice. In the whole sign-off of commit 662754a, which
read the same 1.62 mV, the trim bench's untrimmed offsets correlate with
the static bench's first 10 samples at -0.13, sample by sample. The longer
loads slowed the common-mode loop (3.13).

3.13 Longer loads collapsed the common-mode margin
--------------------------------------------------

With the loads 4 µm long and the cmfb unchanged (20 µA tail, diodes 1 µm
long), the loop bench read 22 to 32 degrees of common-mode margin. Cause: the
loads' gate capacitance on cmc grew four to six times, while the diode that
drives cmc kept its 10 µA, so the pole at cmc fell from about 80 MHz to near
the common-mode crossover. Fix: the cmfb tail is 90 µA and its diodes are 4
µm long like the loads and sized so that each takes half the tail. The
sense node's tie to vcm now takes two thirds of the sense, with a capacitor
that keeps that ratio at high frequency, which lowers the common-mode
crossover. The loop bench then read 61 to 78 degrees common-mode at the
locked corners.

3.14 Output common mode off by 160 mV
--------------------------------------

The first 90 µA cmfb put the output common mode at 0.74 V at ff, 85 C and
0.83 V at tt. Cause: the error amplifier balances only when the cmc diode
takes exactly half its tail. The diodes were sized for the nominal 45 µA, but
the loads needed 45.6 µA from a tail that gave 81 µA at tt, and the imbalance
reached the sense input as an offset that the two-thirds tie to vcm then
tripled. Fix: the diodes are sized for the tail as built (5.7 µm, same ratio
at tt and ff), and the pair is 60 µm wide for the tail's headroom at ss,
-40 C. The headroom bench then read 0.905 to 0.948 V.

3.15 A long mirror of a short diode
-----------------------------------

The first long feeds (40 µm by 2 µm, then 28 µm by 2 µm) mirrored the 0.5 µm
ibamp diode and carried 15 and 6.6 µA instead of 20 µA. Less feed current
raised the class-AB quiescent current through the translinear loop, and the
supply current at tt rose from 1.40 to 2.03 mA. Cause: the short pfet's
threshold is well below the long one's, so a mirror across lengths does not
copy current. Fix: the feeds take their own 10 µm by 2 µm diode, fed 20 µA
from two copies of the nmid diode, and carry 19 µA at tt.

3.16 Differential margin at a crossed corner
--------------------------------------------

The crossed corners (doc/crossed_corners.rst) read 55.6 degrees of
differential margin at ss, 85 C and 1.71 V with low resistors and capacitors,
57.6 degrees with the new loads. Cause: the constant-gm bias makes gm1
follow the low resistors, and the MIM Miller capacitors are low too, so the
crossover rose to 94 MHz while the slow, hot output stage kept its pole low.
Larger Miller capacitors were tried and rejected, because a 10% larger
capacitor made the settling at ss, -40 C slew-limited (1.14 mV at 40 ns
against 0.40 mV). Fix: the output devices went from 50 and 200 µm to 75 and
300 µm, so each carries 520 µA at tt, and the nulling resistor is about
1.2 kΩ. The crossing then read 63.2 degrees, and every locked corner 67.7
degrees or more. The supply current at tt rose by about 0.4 mA.

3.17 Closed-loop noise
----------------------

The noise bench (benches/noise.sp) integrates the .noise output at the DAC
plates from 1 kHz to 10 GHz with track on. It read 413 µV rms at tt and 429
µV at ss, 85 C on the design before these changes, and 336 and 350 µV after
them, because the loads and feeds now run at lower gm. These are estimates
from .noise on the schematic, since the devices are silent in a transient.
The figure holds the track switches' kT/C and is well above the 150 µV that
the error budget gives the amplifier and network.

3.18 The extracted amplifier doubled the simulation time
--------------------------------------------------------

The first whole sign-off on the extracted amplifier took 16 CPU minutes for a
trim sample that had taken about 10 on the schematic, and the settle bench
took 30.6 s against 17.2 s. Cause: Magic extracts every finger of a
multi-finger device as a device of its own, 242 MOS instances against 93 in
the schematic (the output pfets alone are 60), and each costs a model
evaluation at every time point. Fix: tools/merge_fingers.py merges the
fingers of each device back into one instance with nf set, drops the shorted
dummies and copies every capacitor, and the main configuration simulates that
netlist (its extracted key), which signoff checks against the schematic. The
settle bench then took 18.5 s. On the same layout, the loop bench at ff, 85 C
read 65.81 degrees on the merged netlist and 65.77 degrees on Magic's own.

3.19 Operating points that fell back again on the extracted amplifier
--------------------------------------------------------------------

Two whole sign-offs on the extracted amplifier failed. In the run of commit
1c0f619, on Magic's own netlist, the wake bench's transient aborted at ss,
85 C. In the run of commit 275d87d its operating point with en low fell back
to a transient one at ff, 85 C, which the bench refuses, and the start-up
fault's power-up run at ss, -40 C timed out, because its operating point at
full supply fell back to a transient one that did not finish in 5 minutes.
Causes: the SAR stand-in's ideal hold had no DC path (source stepping
reported the node held as singular), and the default of 100 Newton
iterations was too few for these points. Fix: a 10 GΩ path from held to
ground (under 10 µV of droop in one hold), 1000 Newton iterations in the
wake and power-up benches, and a 15-minute time-out on power-up. A design run
then read 0.018 mV and 0.050 µA for wake at ff, 85 C, and the planted start-up
fault 723 mV at ss, -40 C, and the run of commit cdb4cd1 passed every
corner and caught every fault.

3.20 First sample after enable at the shortest track phase
-----------------------------------------------------------

The controller passes en through two flip-flops and used to start tracking at
the next sample boundary, so the first track phase began anywhere from about
10 ns to 110 ns after en. The wake bench raised en only where it began about
60 ns after. Moved 50 ns later, the first held sample (51.5 ns after en) read
1.06 mV off from cold and 1.82 mV off after 50 ns off at ss, -40 C, while the
second read 0.016 mV or less. Cause: the bias core, the cmfb and the
amplifier had not reached their operating point when the first track phase
started, and in power-down the outputs, the sense node and the summing
nodes sat wherever the source's common mode and the cmfb tie put them.

Fix: the sequencer counts 16 ticks (80 ns) after the synchronized en and only
then starts a track phase at the next sample boundary, so the first sample is
taken 130 to 230 ns after en, always on a driver that has woken. The new
controller output live_tag marks each code whose sample had its whole track
phase, so codes converted during the count, in power-down or after a track
phase cut short read low and the receiver discards them. The hold-off was
chosen over a faster wake because it costs no current, no bias change and
no new analog node, only one sample of latency at most, and the 500 ns row
is met by the second and later samples with a wide margin. A faster bias
start-up would have had to settle every node within the 50 ns of the
shortest phase at the cold slow corner.

The wake bench now runs twice from a DC point with en low: once with en 0.5 ns
before a sampling instant, as before, which leaves the least time for the
last sample within 500 ns and takes the first sample about 200 ns after en,
and once 30 ns earlier in the sample, just before the clock edge that ends
the count on a sample boundary, which gives the earliest first sample (about
130 ns), the one with the least time to wake. Every other phase takes its
first sample later than the early run, up to 230 ns after en, on a driver
that has had longer to wake. Those phases were not simulated. Each run wakes from cold
and after 50 ns and 2 µs off. The project row wake_first holds the first live
sample of all six wakes within 0.8 mV. A design run at ss, -40 C
(``signoff sim signoff/ocavo_drive.toml wake --corner ss_m40C_1v71``,
extracted amplifier, other blocks schematic) read 0.022 mV for the earliest
first sample, 131.5 ns after en from cold, and 0.015 mV for the last sample
within 500 ns.

The references of the wake and startup benches are the mean held voltage of
each chop state from 1.5 µs after the wake (formerly 3 µs), and each bench
now fails when either reference differs from +G·x or -G·x by more than 1% of
G·x, with G taken from the two references of the same record, or when G lies
outside 0.85 to 1.0. A macro that never woke, with held samples of +118 and
-137 mV for a 0.4 V input, used to pass the comparison with later samples of
the same run (tests/test_post.py holds that record as a known answer).

3.21 vcm and the signal source drew current in power-down
---------------------------------------------------------

In power-down the vcm pin drew 10.4 to 12.3 µA (ss, -40 C to ff, 85 C), and
the wake bench counted only vdd. Cause: the chopper's straight gates stayed
on with en low, so a path ran from vcm through the cmfb's 10 kΩ tie, its
sense resistors, Rf, the chopper and Rin into the signal source at its 0.5 V
common mode. The same path carried about 4.5 µA of differential current from
the source itself, through the two 40 kΩ sense resistors.

Fix: the chopper now takes en and holds both phases off in power-down (a
third input on each break-before-make NOR, with one shared header pfet), so
neither the source nor vcm reaches the resistors. The cmfb tie stays closed.
Opening it instead, as first planned, would have cut the vcm path alone,
left the source's differential path through the sense pair, and let the
outputs and the sense node float while en is low. With the chopper open,
the tie carries no current and holds the sense node, the outputs (through the
sense resistors) and the summing nodes (through Rf) at vcm, which is where
they wake. The power-down figure off_ua is now the sum of the average
currents drawn from vdd, vcm and both signal sources, each printed on its
own. A design run at ss, -40 C read 0.34 nA from vdd, 0.5 pA from vcm and
2.8 pA from the source.

3.22 A reset drops the deck's options
------------------------------------

The first design run of the two-run wake bench at ff, 85 C failed: the
second run's operating point with en low fell back to a transient one,
which the bench refuses. Cause: ngspice's reset restores the default
options, and the log showed the second run on SPARSE 1.3 with 100 Newton
iterations instead of KLU and 1000. Fix: the wake bench sets both options
again after its reset, and its second run then converged in design runs at
tt, ss -40 C and ff 85 C. The reset also drops the stop
points and the save list, so every run sets them again. The trim bench's
-40 and 85 C runs still run on the defaults after their resets, which this
change did not touch.

3.23 Settling figures move by tens of microvolts with the time steps
--------------------------------------------------------------------

The chopper's power-down gating first seemed to cost settling: at ss,
-40 C settle_40ns read 0.521 mV before and 0.532 to 0.540 mV after, for
three different gatings. The same decks rerun with RELTOL 1e-4 read 0.5491
mV for the old chopper and 0.5481 to 0.5494 mV for the new ones, so the
change was the default tolerance's own spread, about 30 µV on this figure,
and not the circuit. The design was judged on the tight runs, and the
sign-off keeps its tolerances, whose figures carry that spread.

3.24 The stand-in's hold copy rang at long time steps
-----------------------------------------------------

The trim bench first took a 2.4 ns maximum step outside its windows, and
mismatch sample 5 took code 2 instead of 1 in a whole sign-off run. Cause:
the trim search decides on the stand-in's hold copy, whose 250 ps time
constant is far shorter than the step and whose charge at a trim's
millivolt offsets lies below ngspice's charge tolerance, so the truncation
error never limited the steps and the copy rang and settled up to 0.12 mV
off the plates. Fix: the trim bench keeps a 0.9 ns maximum step, at which
the copy follows the plates within 2.3 µV (README, section 7).

A second attempt scaled the copy to 100 pF behind 2.5 Ω, the same time
constant with a hundred times the charge, and ran trim at 2.4 ns. A design
run of the 10 samples matched the 0.9 ns codes and offsets within 0.6 µV,
but in the clean-clone sign-off of commit f56e0bc nine of the ten samples
took their first track phase one sample late (218.6 ns after the start
instead of 118.6 ns), so the trim ended after its 27 C window had opened
and the offset rows gave no value. Rerunning the first 0.5 µs of the same
deck on its own took the track phase on time with the libraries of both
trees, and the cause was not found. The first track phase after rst_n
follows the wake count by two clocks, so a reset seen two clocks late moves
it by a sample. The bench went back to 0.9 ns and the 1 pF copy, and the
next clean-clone sign-off (commit 329c934) showed the same late start in
nine samples, so neither the step nor the copy was the cause. The trims of
those samples never finished, which the earlier runs, whose first track
phase came on time, never showed. Two changes followed: rst_n now falls at
5 ns in the harness instead of starting low, and a reset leaves the wake
count complete. The second change gains nothing as it stands: the
synchronizer also resets, so en reads low for two clocks after rst_n and
restarts the count, and the margin stays two clocks. The trim bench's en
now rises at 10 ns, and in the sign-off on landing of commit ab2bad9 and
the clean-clone sign-off of commit 177c3ea every trimmed offset row passed,
the latter with all ten samples trimmed. The cause of the late start was
not found, so these two runs do not show that it is gone.

4. Block notes
==============

The bias generator and the switch blocks have notes of their own:
doc/notes_bias.rst and doc/notes_switches.rst.
