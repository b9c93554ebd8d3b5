======================================
Chopper and sampler notes
======================================

1. Design
=========

The chopper (cells/chopper.spice) is four identical CMOS transmission gates
between the input resistors (ap, an) and the summing nodes (sp, sn). The
straight pair (ap to sp, an to sn) is closed while chop is low and the crossed
pair (ap to sn, an to sp) while chop is high. Every gate is a separate
instance of the same nfet_01v8_lvt and pfet_01v8_lvt, so the two chop states
see the same resistance apart from mismatch. Both terminals sit at the
summing-node common mode of 0.75 V. There the pfet has only 0.75 V of gate
drive against a 1 V back bias, so the nfet sets the resistance and the pfet is
kept small to hold the summing-node capacitance near 150 fF. The block
figures below were taken at 0.75 V. With the input common mode later fixed at
0.5 V the summing nodes sit near 0.71 V (doc/design_notes.rst, section 1),
where the nfet has more gate drive and Ron is a little lower.

The break-before-make driver is a pair of NOR gates. Each phase node is the NOR
of its chop polarity and the other phase's nfet gate, read through two small
inverters. The pfet gate is driven one stage after the phase node and the nfet
gate two stages after it, so the nfet gate is the last to open and is the one
the other phase waits for. The same phase node drives both gates of a pair, so
the charge that a chop edge injects is common mode at sp and sn.

The sampler (cells/sampler.spice) holds the feedback network, the two 1 pF
sampling capacitors and their three kinds of switch, with its own phase
generator. Rin and Rf are single res_high_po units of the same width and head
that differ only in body length. Each capacitor is four cap_mim_m3_1 units in
parallel with the top plate (c0) on the comparator side. The track switches
connect outp and outn to the DAC plates, the reset switches take the DAC plates
to vcm, and the comparator-side switches take the comparator plates to vcm.

The phase generator is static CMOS and has three phase nodes. The comparator
side is the NOR of track, reset and the delayed reset nfet gate, inverted, so it
is closed in track and in reset and stays closed through the reset-to-track
edge. The track phase is the NOR of a hold term and the delayed reset nfet gate.
The hold term is true while track is high, or while the delayed comparator-side
nfet gate is high and reset is low. The track switches therefore open only
after the comparator side has opened, which gives bottom-plate sampling by
construction and not by a race. The reset phase is the NOR of the inverted
reset and the delayed track nfet gate. A reset switch and a track switch can
never be closed together in either direction. In power-down (track low, reset
high) the reset and comparator-side switches are closed and nothing draws
current.

2. Sizing
=========

The devices that carry signal are listed below with the reason for each size.
Every logic pfet uses l=0.25 (section 5).

=================  ==============================  =====================================================
Device             Type, w/l (um), fingers         Reason
=================  ==============================  =====================================================
chopper nfet       nfet_01v8_lvt, 32/0.15, 4       53 ohm at tt and 76 ohm at ss -40 C at 0.75 V
chopper pfet       pfet_01v8_lvt, 8/0.35, 2        conducts when the summing node rises towards 1 V,
                                                   larger pfets break the 150 fF node budget
track nfet         nfet_01v8_lvt, 128/0.15, 16     carries the lower half of 0.5 to 1.3 V
track pfet         pfet_01v8_lvt, 300/0.35, 30     carries the upper half, and both devices are weak
                                                   near 1 V, which sets the width
reset              lvt pair, 40/0.15 and 40/0.35   with the comparator side, empties 1 pF in 5 ns
comparator side    lvt pair, 24/0.15 and 24/0.35   small, because its channel charge is held
Rin                res_high_po, 5.73/22.50         1347 ohm, Rf less 200 ohm source and 53 ohm gate
Rf                 res_high_po, 5.73/26.96         1600 ohm
capacitor unit     cap_mim_m3_1, 11.03/11.03, 4    250 fF a unit, 1.000 pF a side at tt
=================  ==============================  =====================================================

R1 = Rin + Ron + 200 ohm equals Rf at tt (1600.1 against 1599.8 ohm). At the
other corners the source and the gate do not follow the poly, so R1/Rf is
-0.15 % at ss -40 C, +0.17 % at ss 85 C and +1.6 % at ff 85 C. That is a gain
change common to both chop states.

3. Results at the corners
=========================

All figures come from the schematic, with junction areas and the wire-load
estimates in place, through tests/blocks/switch_corners.py. The slow corners
use the high resistor and capacitor models and the fast corner the low ones.
The chopper figures are given in the first table. Ron is taken at 0.75 V with
1 mV across the gate. Flatness is (max - min)/2 over 0.70 to 0.80 V, relative
to the value at 0.75 V. The capacitance is that seen at sp at 10 MHz with ap and
an returned through 1.35 k. The gap runs from the last 50 % crossing of the
opening pair's gates to the first of the closing pair, and the switching delay
from the chop edge to the closing pair's gates at 90 % and 10 % of the supply.

===================================  ===========  ============  ===========  ===========
Chopper figure                       tt 27C 1.80  ss -40C 1.71  ss 85C 1.71  ff 85C 1.89
===================================  ===========  ============  ===========  ===========
Ron, straight and crossed (ohm)      52.9         76.2          99.8         45.5
Ron flatness over +-50 mV (+-%)      13.1         33.1          21.7         8.1
capacitance at sp (fF)               149.8        137.8         151.9        149.4
break-before-make gap (ns)           0.39         0.52          0.50         0.31
chop edge to pair fully on (ns)      1.16         1.42          1.45         0.98
common-mode kick at sp, sn (mV)      42.5         33.5          34.6         49.6
differential kick (mV)               0.000        0.000         0.000        0.000
supply, one edge a sample (uA)       4.58         4.12          4.38         5.13
supply, static (nA)                  0.04         0.03          0.14         0.51
===================================  ===========  ============  ===========  ===========

The kick is read with 0.5 pF and the two resistors at each summing node in
place of the amplifier. In 20 mismatch samples at tt (seeds 101 to 120) the
difference between the straight and the crossed state, averaged over the two
gates of each state, has a sigma of 0.33 ohm and a worst case of 0.64 ohm.
That is a chopped gain error of 2.1e-4 sigma.

The sampler switch resistances follow. The track figure is the worst over 0.5
to 1.3 V, and the other two are taken at vcm.

===================================  ===========  ============  ===========  ===========
Switch Ron (ohm)                     tt 27C 1.80  ss -40C 1.71  ss 85C 1.71  ff 85C 1.89
===================================  ===========  ============  ===========  ===========
track, worst over 0.5 to 1.3 V       25.7         54.8          37.4         19.4
track, at 0.9 V                      16.1         50.2          32.0         11.3
reset                                63.6         238.2         150.4        43.6
comparator side                      106.3        401.3         252.5        72.6
===================================  ===========  ============  ===========  ===========

The timing, the held charge and the supply current come from
tests/blocks/sampler_tran.sp. It runs 100 ns samples (track for 40 ns,
conversion, 5 ns of reset) into an ideal amplifier of gain 1000 through the
chopper and 200 ohm sources, with 30 fF on each comparator plate and ideal
switches that take the DAC plates to vcm during conversion. Edges are read at
50 % of the supply. The sampling order is the time from the comparator side
open to the first 50 % crossing of a track gate.

===================================  ===========  ============  ===========  ===========
Sampler figure                       tt 27C 1.80  ss -40C 1.71  ss 85C 1.71  ff 85C 1.89
===================================  ===========  ============  ===========  ===========
sampling order, cmp to track (ns)    1.35         1.59          1.75         1.18
reset open to track closing (ns)     0.77         1.00          1.00         0.61
track rise to track closed (ns)      1.61         1.97          2.02         1.37
track fall to cmp side open (ns)     0.59         0.70          0.73         0.52
track fall to track open (ns)        2.08         2.52          2.65         1.77
reset rise to reset closed (ns)      0.53         0.69          0.64         0.44
reset rise to cmp side closed (ns)   0.61         0.75          0.76         0.51
reset fall to reset open (ns)        0.59         0.65          0.71         0.54
cmp gate dip at reset to track (mV)  4.2          4.2           5.3          5.9
held differential, zero input (mV)   0.000        0.000         0.000        0.000
held common mode error (mV)          -8.2         -8.3          -4.8         -6.8
held gain, plate to output           0.9435       0.9485        0.9479       0.9377
left after reset from 0.38 V (mV)    0.000        1.9           0.10         0.000
supply at 10 MS/s (uA)               28.3         23.6          27.2         33.4
supply, static in conversion (nA)    12.7         13.5          13.6         12.6
supply, power-down (nA)              1.06         0.94          1.53         1.82
amplifier load, track (pF)           2.48         2.32          2.64         2.38
amplifier load, conversion (fF)      224          237           245          207
===================================  ===========  ============  ===========  ===========

The conversion current is a transient average over 170 to 195 ns, while the
comparator plates float. An operating point in the same state draws 0.08 nA at
tt, and the difference has not been traced further.

The held gain is the comparator-plate voltage after readout over the output
voltage at the sampling instant. It is below 1 by the 30 fF comparator load
and about 30 fF of switch and wire capacitance. The common-mode error is the
comparator-side switch charge and is the same at zero and full-scale input. The
differential error is exactly zero on the schematic because the two sides are
identical, and no mismatch run of the held charge has been made. In 20
mismatch samples (seeds 101 to 120) the ratio Rf/R1 differs between the two
sides by 0.35 % sigma, so a 50 mV input common-mode shift moves the output by
86 uV sigma.

4. Testbenches
==============

Every deck calls the tt models from ``$PDK_ROOT`` and runs as it is from any
shell in which PDK_ROOT is set. switch_corners.py runs a deck at the other
corners by rewriting the model, supply and temperature lines in a run folder
(``python3 tests/blocks/switch_corners.py tests/blocks/sampler_ron.sp
--workdir /tmp/switch``), and ``--config`` takes the corners of a
configuration in place of the locked ones (doc/crossed_corners.rst). The two
mismatch decks run at tt only. The CPU time of one run on one core is given
below.

=====================  ======================================================  ========
Deck                   Content                                                 CPU (s)
=====================  ======================================================  ========
chopper_ron.sp         dc sweep of both chop states over 0.70 to 0.80 V        10
chopper_cap.sp         ac at 10 MHz in both chop states                        11
chopper_timing.sp      two chop edges, gap, delay, kick, supply                13
chopper_mismatch.sp    20 mismatch samples, two operating points each          17
sampler_ron.sp         dc sweep of the track switch, reset and cmp switches    11
sampler_cap.sp         ac load on the outputs in track and conversion          11
sampler_tran.sp        three samples and power-down, two DC inputs             115
sampler_resistors.sp   20 mismatch samples of the feedback network             21
=====================  ======================================================  ========

5. Design failures met
======================

The failures met while the blocks were brought up are listed with their causes
and fixes.

==============================================  ==========================================  ==========================================
Failure                                         Cause                                       Fix
==============================================  ==========================================  ==========================================
Chopper node capacitance 223 fF                 a 24 um pfet_01v8_lvt (l=0.35) per gate     pfet 8 um, nfet 36 to 32 um, now 150 fF
Chopper gap 0.17 ns at ff 85 C                  minimum inverters in the feedback paths     longer feedback inverters, now 0.31 ns
Sampler drew 1.16 uA in power-down at ff 85 C   pfet_01v8 at l=0.15 leaks 48 nA/um there    every logic pfet at l=0.25 (4 pA/um),
                                                                                            now 1.8 nA
Chopper edge to fully on 1.6 ns at ss           the l=0.25 pfets slowed every stage         pfets widened 1.5 times, drivers enlarged,
                                                                                            now 1.45 ns
Resistor ratio offset of 0.28 mV for a 50 mV    two series units of 2.85 um, where the      one unit of 5.73 um each, 86 uV sigma
shift, estimated from the kit's mismatch terms  poly heads dominate the mismatch
==============================================  ==========================================  ==========================================

6. Open points
==============

The chopper does not meet a Ron flat within +-2 % over +-50 mV. At 0.75 V the
pfet is near threshold, so the gate behaves as an nfet whose overdrive moves
with the terminal voltage. Cancelling the nfet's slope would need about 260 um
of lvt pfet per gate (about 0.7 pF of gate), far past the 150 fF budget. The summing
nodes carry only the loop error, so the slope acts on the common mode. It
changes the gain of both chop states together and is not a source of
distortion.

The track switch meets 30 ohm at tt and 60 ohm at ss -40 C only at 128 um and
300 um, and the switch then adds about 1.5 pF to each amplifier output in
track (2.5 pF in all with the capacitor). A switch of half the width gives
51 ohm at tt and 110 ohm at ss -40 C and loads the output with 1.78 pF. Its
time constant with 1 pF stays near 0.1 ns, far inside the 40 ns track phase.
The amplifier's load budget should decide between the two.

After a 5 ns reset at ss -40 C, 0.5 % of the held voltage is left on the
capacitor (1.9 mV from 0.38 V), because the reset and comparator-side switches
are in series. The next track phase starts from that charge, and the
comparator side then holds its plate at vcm for 40 ns, so the sample is not
affected.

Charge injection has been simulated without mismatch only. The
comparator-side switch puts about 8 mV of common mode on the held plates.
