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
chopper's 0.15 pF the feedback pole is near 1/(2π·800 Ω·1 pF) = 200 MHz, four
times a 50 MHz crossover. The resistors are two series units of 2.85 µm wide
res_high_po a side (sampler).

The input common mode is 0.5 V, so the summing nodes sit at (0.5 + 0.9)/2 =
0.7 V. Table 1 gives the operating point that the headroom bench (benches/
headroom.sp) printed for the schematic with the inputs at common mode
(``signoff sim signoff/ocavo_drive.toml headroom --corner CORNER``).

Table 1. Operating point, schematic

============  ===========  ===========  ============  ============
Figure        ss -40 C     tt 27 C      ss 85 C       ff 85 C
============  ===========  ===========  ============  ============
Tail Vsd      275 mV       526 mV       450 mV        754 mV
Pair Vsg      727 mV       562 mV       543 mV        423 mV
Summing CM    0.708 V      0.712 V      0.717 V       0.712 V
Output CM     0.919 V      0.925 V      0.935 V       0.922 V
Floating Vds  379 mV       634 mV       552 mV        826 mV
============  ===========  ===========  ============  ============

At ss, -40 C and 1.71 V the tail (pfet_01v8, 100 µm by 0.5 µm, about 130 µA
there) runs near gm/ID 15, which puts its saturation voltage near 0.13 V, so
it keeps about 145 mV to spare against the 100 mV that the plan asks for.

2. Amplifier
============

The first stage is the lvt PMOS pair on NMOS loads (nfet_01v8, 25 µm by 1 µm a
side), all of whose current is set by the cmfb through cmc. Each first-stage
output (b1, b2) is the gate of an nfet_01v8_lvt output device and, through a
Monticelli floating pair, of a pfet_01v8_lvt output device. The floating pair
is one nfet_01v8_lvt and one pfet_01v8_lvt, each matched to a diode of a
two-diode reference stack: nfet_01v8_lvt diodes for the NMOS loop and
pfet_01v8_lvt diodes for the PMOS loop, since a translinear loop that reaches
a PMOS gate from vdd needs PMOS diodes. Each output device carries 35 times its
stack's current, 350 µA at tt.

The lvt output PMOS leaks about 0.2 µA/µm at ff, 85 C with its gate at vdd. A
standard-Vt PMOS switch in its source, off in power-down, stacks with it and
cuts the leakage to picoamperes.

A 1.2 pF Miller capacitor with a nulling resistor of about 1 kΩ goes from each output
to the NMOS gate node. The trim DAC steers binary-weighted PMOS sources of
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

Not fixed yet. The planned fix removes the current at its source: a sink at
each summing node, on the amplifier side of the chopper, that takes the
input common-mode current out of the feedback resistors, so that the input
resistors carry none and the summing nodes sit at the input common mode. Its
own mismatch then gives an offset that does not reverse with chop, which the
trim removes.

3.12 Raw offset above its budget
---------------------------------

The whole sign-off run read an untrimmed offset sigma of 3.28 mV over the 10
mismatch samples, against the 2 mV that the input pair's area was chosen for.
The pair alone accounts for about 2 mV; the first-stage loads, the output
stage and the chop-reversing resistor part (3.11) make up the rest. The
largest sample, -6.19 mV, was trimmed (code -12), but at this sigma about 2% of
dice would fall outside the ±7.5 mV trim range. Not fixed yet: the loads and
the split of 3.11 are the first candidates.

4. Block notes
==============

The bias generator and the switch blocks have notes of their own:
doc/notes_bias.rst and doc/notes_switches.rst.
