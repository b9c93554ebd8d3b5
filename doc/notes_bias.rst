=====================
Bias generator notes
=====================

1. Design
=========

The bias block (cells/bias.spice) is a constant-gm beta multiplier built in
pfet_01v8_lvt. Its unit device xm1 (w=12 l=1) runs 5 uA, which is the current
density of the amplifier's input pair (100 uA in 240 um at l=1), and the four
units of xm2 carry the same current through R1. The unit's gm is then set by
R1 alone (gm1 R1 = 0.98 at tt), so the input pair, biased from ibamp at the
same density, keeps a gm that moves only with R1.

The block hands out currents. Each output is the drain of a cascoded NMOS sink
built from w=4 l=2 units of the core's diode xm4, and it pulls its current out
of a PMOS diode in the consuming block. ibamp uses four units and ibcm two.
xm2e cascodes the xm2 side of the core from a standard-Vt diode (xm9), so the
core current no longer follows the drain voltage of xm2.

ibtrim is not a copy of the core current. A copy rises by 38 % from -40 to
85 C while the pair's gm falls by 4 %, so a trim step made from it would drift
by about 20 %. The trim reference instead forces Vgs(xm7) across R3 through the
follower xm8, whose drain is the ibtrim pin. The PTAT bias of xm7 from the core
and the negative slope of its Vgs nearly cancel at the chosen density, so
ibtrim follows 1/R3 as gm follows 1/R1. Both resistors are res_high_po of the
same width.

The start-up node s is high while b is low. It then turns on xsu3, which
pulls the core's PMOS gate down, and xsu5, which pulls the cascode gate vpc
down. The weak pull-up xsu1 has its gate on b, so it nearly turns off once the
core runs. While en is low, s is preset high so that the core starts as soon
as en rises.

With en low, the PMOS switch xsw opens vsw, the node that carries every core
PMOS source and R1. The gates a, b, vcas and x are clamped, so no resistor
conducts and every sink is off. en is buffered by two inverters inside the
block.

2. Ports
========

The ports and their currents at tt, 27 C and 1.8 V are listed below. Every
output sinks current from a PMOS diode in the consuming block and sits at
about 0.55 to 0.75 V below vdd.

=========  =========  ============  =============================================
Port       Direction  Value at tt   Use
=========  =========  ============  =============================================
en         input      high active   enable, buffered inside the block
ibamp      output     20.0 uA sink  amplifier PMOS tail and output-stage bias
ibcm       output     10.0 uA sink  common-mode feedback amplifier
ibtrim     output     4.00 uA sink  trim DAC unit reference, follows gm over T
vdd        supply     1.8 V
vss        supply     0 V
=========  =========  ============  =============================================

3. Sizing
=========

Sizes come from gm/ID at tt and 27 C, with the operating points in the table
below. The block's own branches draw 15.3 uA, against a budget of 80 uA.

=========  =======================  =========  ======  ============================================
Device     Type, w/l (um)           ID (uA)    gm/ID   Reason
=========  =======================  =========  ======  ============================================
xm1        pfet_01v8_lvt, 12/1      5.0        12.3    input pair's density, so gm tracks the pair
xm2a-d     pfet_01v8_lvt, 4 x 12/1  1.25 each  15.9    K = 4
xm2e       pfet_01v8_lvt, 24/0.5    5.0        16.5    cascode, low Vdsat
xm3, xm4   nfet_01v8, 4/2           5.0        13.0    long for mirror accuracy, b near 0.7 V
xm6        nfet_01v8, 0.42/4        1.7        4.6     vcas 0.25 V above b
xm7        nfet_01v8, 0.7/2         2.5        7.7     density sets the Vgs slope for a flat ibtrim/gm
xm8        nfet_01v8_lvt, 4/1       4.0        17.9    low Vgs leaves headroom at ss, -40 C
xm9        pfet_01v8, 0.42/2        1.1        5.0     vpc 1.3 V below vsw
xsw        pfet_01v8, 20/0.15       15.3       triode  2 mV drop, common to both core branches
xsu1       pfet_01v8, 0.42/15       0.044      8.2     weak pull-up, self-disabling
R1         res_high_po, 0.69/32.7   5.0        n/a     15.9 k
R3         res_high_po, 0.69/427    4.0        n/a     202 k, 4 uA from Vgs(xm7) = 0.81 V
=========  =======================  =========  ======  ============================================

4. Results at the corners
=========================

The figures below come from tests/blocks/bias_tb.sp on the schematic, run
through tests/blocks/bias_run.py. The slow corners use the high resistor and
capacitor models and the fast corner the low ones. Start-up from the ramp has
every node at 0 V and vdd ramped in 5 us with en high. The wake time runs from
en rising to the last time any output leaves 1 % of its final value. Idle
currents are averages over a transient with en low.

===============================  ===========  ============  ===========  ===========
Figure                           tt 27C 1.80  ss -40C 1.71  ss 85C 1.71  ff 85C 1.89
===============================  ===========  ============  ===========  ===========
ibamp (uA)                       20.0         13.2          18.4         28.3
ibcm (uA)                        10.0         6.62          9.20         14.1
ibtrim (uA)                      4.00         3.65          3.46         4.56
own supply current (uA)          15.3         9.7           14.0         22.2
start-up branch, running (nA)    44           5             31           136
ramp start, error at 8 us (%)    0.000        0.000         0.000        0.000
ramp start, within 1 % at (us)   4.60         5.00          4.74         4.52
wake from en, to 1 % (ns)        64.7         64.3          75.0         64.5
power-down supply current (nA)   0.34         0.08          0.95         41.0
largest output when off (nA)     0.84         0.72          0.93         0.47
===============================  ===========  ============  ===========  ===========

The spread of ibamp and ibcm over the corners is what a constant-gm core does.
The current adjusts so that the pair's gm follows 1/R1 alone, and res_high_po
moves by 14 % at the resistor corners. At 27 C the reference gm of section 5
is 217 uS at ss (high resistors), 246 uS at tt and 284 uS at ff (low
resistors).

5. Temperature
==============

The table gives ibamp, ibtrim and the gm of a reference pfet_01v8_lvt
(w=48 l=1, diode-connected, carrying ibamp) at tt and 1.8 V, from
tests/blocks/bias_temp.sp. The drift is that of ibtrim/gm relative to 27 C.

===========  ==========  ===========  =========  ==========
Temperature  ibamp (uA)  ibtrim (uA)  gm (uS)    Drift (%)
===========  ==========  ===========  =========  ==========
-40 C        16.15       4.089        249.2      +0.76
27 C         20.00       4.005        245.9      0
85 C         22.27       3.896        239.6      -0.16
===========  ==========  ===========  =========  ==========

Over the whole range the drift stays within 0.76 % at tt. The same sweep gives
+2.03 % and -0.91 % at ss (1.71 V) and -0.39 % and +0.73 % at ff (1.89 V).
A copy of the core current in place of ibtrim would drift by -20.3 % at -40 C
and +14.3 % at 85 C.

6. Supply
=========

The worst change of an output from its 1.8 V value, between 1.71 and 1.89 V
and over -40, 27 and 85 C, is given below for each process corner.

=======  ==========  =========  ===========
Process  ibamp (%)   ibcm (%)   ibtrim (%)
=======  ==========  =========  ===========
tt       0.19        0.19       0.70
ss       0.19        0.19       0.70
ff       0.20        0.20       0.80
=======  ==========  =========  ===========

7. Testbenches
==============

Both decks call the tt models from ``$PDK_ROOT`` and run as they are from
any shell in which PDK_ROOT is set. bias_run.py runs them at other corners by
rewriting the model, supply and temperature lines in a run folder
(``python3 tests/blocks/bias_run.py bias_tb.sp bias_temp.sp --folder
/tmp/bias/run``). It takes the locked corners unless ``--config`` names a
configuration whose corners it should use instead, as ``make crossed`` does
with tests/crossed/crossed.toml (doc/crossed_corners.rst). The CPU time of one
run on one core is listed below.

=============  ======================================================  ===========
Deck           Content                                                 CPU (s)
=============  ======================================================  ===========
bias_tb.sp     14 us transient with ramp, en low and en high           15 to 18
bias_temp.sp   dc sweep of temperature, dc sweeps of vdd at 3 temps    11 to 12
=============  ======================================================  ===========

bias_tb.sp uses gear integration. With the default trapezoidal method the
ammeter currents ring for microseconds after each en edge while the node
voltages hold still, and the wake measure read 2 us.

8. Design failures met
======================

The failures met while the block was brought up are listed with their causes
and fixes.

===========================================  ============================================  ============================================
Failure                                      Cause                                         Fix
===========================================  ============================================  ============================================
Every ss run aborted in parameter checking   pfet_01v8 w=0.42 l=20 falls in a bin with a   xsu1 at l=15
                                             negative Pclm at ss
Start-up pull-up drew 0.55 uA while running  its gate was tied to vss                      gate on b, now 44 nA at tt and 136 nA at
                                                                                           ff 85 C
ibtrim as a core copy drifted by -20 % and   core current is PTAT over R while gm only     Vgs(xm7)/R3 loop, xm7 density tuned
+14 % against the pair's gm                  follows 1/R
Core current moved by 2 % over the supply    xm2's drain followed vdd                      xm2e cascode, now 0.19 %
Drift reached +3.3 % at -40 C after the      the core's gm became flatter with the         xm7 narrowed from 1.5 to 0.7 um
cascode                                      cascode
Core stayed off after en rose at ss, -40 C   vpc held near vsw while en was low, so xm2e   xsu5 pulls vpc down with the start-up
                                             stayed off (a second zero state)              signal
35 uA drawn with en low                      xsu5 first shared xsu3's tail, joining a      xsu5 has its own tail, xsu6
                                             (held at vdd) to vpc
105 nA with en low at ff 85 C                vpc was clamped to vss, so xsw's off current  vpc left free while en is low
                                             flowed through xm9
===========================================  ============================================  ============================================

9. Open points
==============

No mismatch run has been made on this block, and neither the core nor the xm7
and xm8 loop has had a loop-gain analysis. A trapezoidal transient with 50 ps
steps after en rises (run outside the kept decks) settled to a constant value
with no sustained ringing at ff, 85 C and at ss, -40 C. The drain voltages of
xm7p and xm8 fall to about 0.16 to 0.18 V at ss, -40 C and 1.71 V, which is
enough here but leaves little margin. R3 is a 427 um strip of 0.69 um poly and
must be folded in the layout.
