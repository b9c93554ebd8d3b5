=====================
Crossed corners
=====================

1. Crossings
============

The macro is signed off at four locked corners: tt at 27 C and 1.8 V, ss at
-40 C and 85 C with 1.71 V and high resistors and capacitors, and ff at 85 C
and 1.89 V with low resistors and capacitors. The specification's ranges are
1.71 to 1.89 V and -40 to 85 C, so the locked corners leave out some
combinations of process, temperature, supply and passives. The crossings in
Table 1 fill in those that are most likely to break a block. They are design
runs outside CI and gate nothing.

Table 1. Crossings (tests/crossed/crossed.toml)

====================  =======  ===========  ==========  =================
Crossing              Process  Temperature  Supply      Resistors and caps
====================  =======  ===========  ==========  =================
ss_m40C_1v71          ss       -40 C        1.71 V      high
ss_m40C_1v89          ss       -40 C        1.89 V      high
ff_85C_1v71           ff       85 C         1.71 V      low
ff_m40C_1v71          ff       -40 C        1.71 V      low
ff_m40C_1v89          ff       -40 C        1.89 V      low
ss_m40C_1v71_rclow    ss       -40 C        1.71 V      low
ss_85C_1v71_rclow     ss       85 C         1.71 V      low
ff_m40C_1v89_rchigh   ff       -40 C        1.89 V      high
ff_85C_1v89_rchigh    ff       85 C         1.89 V      high
====================  =======  ===========  ==========  =================

ss_m40C_1v71 is also a locked corner. It is kept here as the reference for
the slow-cold crossings, and its block figures agree with those in
doc/notes_bias.rst and doc/notes_switches.rst.

2. Runs
=======

``make crossed`` runs every bench of Table 2 at its crossings, three
simulations at a time, and writes one result file for each bench and crossing
to build/crossed/results and a summary against the limits to
build/crossed/summary.txt. A run that prints no figure or reports a
simulation error counts as a failure in the summary. Every figure in this
document comes from the schematic (sky130A models, junction areas and the
wire-load estimates of the cells). The bias, chopper and sampler figures come
from the tree of the commit that added this document, and the amplifier and
whole-macro figures of sections 6 and 7 from the second pass described
there.

Table 2. Benches and their runners

=======================================================  ==========================
Bench                                                    Runner
=======================================================  ==========================
tests/blocks/bias_tb.sp, bias_temp.sp                    tests/blocks/bias_run.py
tests/blocks/chopper_timing.sp, chopper_ron.sp,          tests/blocks/
sampler_tran.sp, sampler_ron.sp                          switch_corners.py
benches/loop.sp, settle.sp, wake.sp, startup.sp,         signoff sim
tests/crossed/headroom.sp
=======================================================  ==========================

Each figure below was made by one of these commands, with the bench or deck
name in place of DECK or BENCH and the crossing in place of CORNER::

    python3 tests/blocks/bias_run.py DECK.sp --config tests/crossed/crossed.toml \
        --corners CORNER --folder build/crossed/runs/DECK.CORNER
    python3 tests/blocks/switch_corners.py tests/blocks/DECK.sp --config tests/crossed/crossed.toml \
        --corner CORNER --workdir build/crossed/runs/DECK.CORNER
    signoff sim tests/crossed/crossed.toml BENCH --corner CORNER --schematic \
        --out build/crossed/runs/BENCH.CORNER

The headroom bench of the crossings is tests/crossed/headroom.sp, which is the
circuit of benches/headroom.sp and adds the saturation voltage of one tail
unit, read from its model instance.

The limits applied are listed in Table 3. The macro rows are those of the
specification that hold at every corner. The block limits are the conditions
under which each block still does its job in the macro.

Table 3. Limits

=================================================  ============  =============================================
Figure                                             Limit         Basis
=================================================  ============  =============================================
loop, differential phase margin                    >= 60 deg     pm_differential
loop, common-mode phase margin                     >= 45 deg     pm_common_mode
settle, error at 40 ns                             <= 0.8 mV     settle_40ns
wake, first held sample error                      <= 0.8 mV     wake
wake, power-down supply current                    <= 2 uA       powerdown_current
startup, held sample error                         <= 0.8 mV     startup
headroom, tail Vsd less its Vdsat                  >= 100 mV     input pair headroom
bias, output error 3 us after the supply ramp      <= 1 %        the core has started
bias, wake from en to within 1 %                   <= 500 ns     the macro's wake budget
bias, power-down supply current                    <= 2000 nA    powerdown_current
bias_temp, ibtrim/gm drift from 27 C               <= 3 %        trim step goal over temperature
chopper, break-before-make gap                     >= 0 ns       no two pairs closed at once
sampler, comparator side open to track open        >= 0 ns       bottom-plate order
sampler, reset open to track closing               >= 0 ns       no reset and track overlap
sampler, track switch, worst over 0.5 to 1.3 V     <= 60 ohm     track switch sizing at ss, -40 C
=================================================  ============  =============================================

3. Bias
=======

The bias block passes at every crossing. Table 4 gives the figures of
tests/blocks/bias_tb.sp and the largest ibtrim/gm drift of
tests/blocks/bias_temp.sp. The supply is ramped from 0 V in 5 us with en high,
en drops at 8 us and rises again at 12 us.

Table 4. Bias block (bias_tb.sp, bias_temp.sp)

====================  ======  =====  ======  =====  ======  ======  =======  =====
Crossing              ibamp   ibcm   ibtrim  own    ramp    wake    off      drift
                      (uA)    (uA)   (uA)    (uA)   (%)     (ns)    (nA)     (%)
====================  ======  =====  ======  =====  ======  ======  =======  =====
limit                                               <= 1    <= 500  <= 2000  <= 3
ss_m40C_1v71          13.2    6.62   3.65    9.73   0.000   64.3    0.08     2.03
ss_m40C_1v89          13.3    6.65   3.69    9.99   0.000   60.2    0.08     1.90
ff_85C_1v71           28.2    14.1   4.50    21.7   0.000   71.1    32.1     0.60
ff_m40C_1v71          20.5    10.3   4.69    15.4   0.000   55.3    0.09     0.60
ff_m40C_1v89          20.6    10.3   4.74    15.8   0.000   53.7    0.10     0.73
ss_m40C_1v71_rclow    18.7    9.34   5.02    13.5   0.000   59.2    0.08     0.83
ss_85C_1v71_rclow     26.4    13.2   4.85    19.6   0.000   69.9    0.95     0.83
ff_m40C_1v89_rchigh   14.5    7.26   3.41    11.3   0.000   57.7    0.10     0.87
ff_85C_1v89_rchigh    19.7    9.83   3.20    15.7   0.000   70.2    41.5     0.87
====================  ======  =====  ======  =====  ======  ======  =======  =====

The output currents follow 1/R1, as a constant-gm core must, so they are set
by the passives more than by the transistors: 13.2 uA with high resistors at
ss, -40 C and 28.2 uA with low resistors at ff, 85 C. bias_temp.sp sweeps
temperature itself, so its figure depends on the process, passives and
supply of a crossing but not on its temperature. With low resistors at ss its worst supply change
of ibtrim rises to 1.64 %, against 0.70 % with high resistors.

4. Chopper
==========

The chopper passes at every crossing. Table 5 gives the figures of
tests/blocks/chopper_timing.sp and tests/blocks/chopper_ron.sp. Both decks
use ideal resistors in place of the input and feedback network, so a
crossing of the passives changes nothing in them.

Table 5. Chopper (chopper_timing.sp, chopper_ron.sp)

====================  ========  ===========  =========  ========  ===========
Crossing              BBM gap   edge to on   cm kick    Ron       Ron flat
                      (ns)      (ns)         (mV)       (ohm)     (+-%)
====================  ========  ===========  =========  ========  ===========
limit                 >= 0
ss_m40C_1v71          0.52      1.42         33.5       76.2      33.1
ss_m40C_1v89          0.40      1.14         45.0       40.2      12.6
ff_85C_1v71           0.37      1.14         37.4       65.5      14.3
ff_m40C_1v71          0.38      1.12         39.3       44.0      17.1
ff_m40C_1v89          0.30      0.91         52.2       29.2      8.6
ss_m40C_1v71_rclow    0.52      1.42         33.5       76.2      33.1
ss_85C_1v71_rclow     0.50      1.45         34.6       99.8      21.7
ff_m40C_1v89_rchigh   0.30      0.91         52.2       29.2      8.6
ff_85C_1v89_rchigh    0.31      0.98         49.6       45.5      8.1
====================  ========  ===========  =========  ========  ===========

The smallest gap, 0.30 ns at ff, -40 C and 1.89 V, is a little under the
0.31 ns of the locked ff, 85 C corner. The straight and crossed gates have
equal resistance at every crossing.

5. Sampler switches and phase generator
=======================================

The sampler's switches and phase generator pass at every crossing. Table 6
gives the figures of tests/blocks/sampler_tran.sp and tests/blocks/
sampler_ron.sp. The phase order is the time from the comparator side open to
the first track gate crossing 50 %, and the non-overlap the time from the
reset switch open to the first track gate crossing 50 %.

Table 6. Sampler (sampler_tran.sp, sampler_ron.sp)

====================  ========  ===========  =========  ========  ========  =========  ========
Crossing              order     non-overlap  held cm    left      track     reset Ron  cmp Ron
                      (ns)      (ns)         (mV)       after     Ron max   (ohm)      (ohm)
                                                        reset     (ohm)
                                                        (mV)
====================  ========  ===========  =========  ========  ========  =========  ========
limit                 >= 0      >= 0                              <= 60
ss_m40C_1v71          1.59      1.00         -8.3       1.9       54.8      238        401
ss_m40C_1v89          1.22      0.83         -11.3      0.000     30.6      51.5       86.5
ff_85C_1v71           1.40      0.66         -1.5       0.000     23.9      75.9       126
ff_m40C_1v71          1.29      0.67         -7.7       0.000     23.2      64.7       108
ff_m40C_1v89          1.02      0.58         -12.9      0.000     17.2      30.0       50.0
ss_m40C_1v71_rclow    1.59      1.00         -10.7      0.44      54.8      238        401
ss_85C_1v71_rclow     1.75      1.00         -6.4       0.011     37.4      150        253
ff_m40C_1v89_rchigh   1.02      0.58         -9.8       0.000     17.2      30.0       50.0
ff_85C_1v89_rchigh    1.18      0.61         -5.0       0.000     19.4      43.6       72.6
====================  ========  ===========  =========  ========  ========  =========  ========

The held differential voltage at zero input is 0.000 mV at every crossing,
because the two sides are identical on the schematic. The held common-mode
error reaches -12.9 mV at ff, -40 C and 1.89 V, against -8.2 mV at tt. It is
charge from the comparator-side switches and has no limit here. The reset and
comparator-side switches lose most of their drive at ss, -40 C and 1.71 V,
where their resistance is 4.6 times that at 1.89 V, which is why charge is
left after reset only at that supply.

6. Amplifier with cmfb
======================

Table 7 gives the loop, settle and headroom figures. The crossover is that
of the differential loop with the track load. The first pass of these runs,
on the amplifier as it stood before the raw-offset changes (commit aad954d),
found the differential margin below 60 degrees at two crossings (section 8).
The figures of Table 7 come from the second pass, ``make crossed`` on the
amplifier of commit "Output stage at 520 uA for margin with low passives at
ss, 85 C", with the schematic (``--schematic``) of every block.

Table 7. Amplifier with cmfb (loop.sp, settle.sp, tests/crossed/headroom.sp)

====================  =========  =========  ===========  =========  ==========  =========
Crossing              PM diff    PM cm      crossover    settle     settle      tail
                      (deg)      (deg)      (MHz)        40 ns      35 ns       margin
                                                         (mV)       (mV)        (mV)
====================  =========  =========  ===========  =========  ==========  =========
limit                 >= 60      >= 45                   <= 0.8                 >= 100
ss_m40C_1v71          84.1       67.4       62.4         0.401      1.852       162
ss_m40C_1v89          85.6       67.9       63.1         0.355      1.429       333
ff_85C_1v71           66.5       77.1       86.7         0.042      0.055       360
ff_m40C_1v71          71.2       58.1       97.2         0.022      0.065       269
ff_m40C_1v89          72.9       58.6       98.6         0.020      0.025       446
ss_m40C_1v71_rclow    72.0       54.7       99.7         0.035      0.212       127
ss_85C_1v71_rclow     63.2       56.0       91.3         0.131      0.179       214
ff_m40C_1v89_rchigh   84.8       69.9       62.3         0.156      0.793       495
ff_85C_1v89_rchigh    79.9       74.6       56.8         0.059      0.232       616
====================  =========  =========  ===========  =========  ==========  =========

Every figure meets its limit. The smallest differential margin is 63.2
degrees, at ss, 85 C with low passives, where the bias makes the input pair's
gm follow the low resistors and the MIM Miller capacitors are low too, so the
crossover rises to 91 MHz. The largest settling error is 0.40 mV at the
locked slow-cold corner, where slewing takes the largest share of the 40 ns.

7. Whole macro
==============

wake and startup take several minutes a run, so they were run at three
crossings, each the slow-cold or fast-cold crossing where the shorter runs of
the first pass came closest to a limit:

* ss_m40C_1v89: the bias settles last after the supply ramp (5.003 us), the
  ramp is the steepest, and its 35 ns settling error was the largest.
* ss_m40C_1v71_rclow: the smallest tail margin, the smallest common-mode
  margin and the highest crossover.
* ff_m40C_1v71: the fast-cold crossing with the weakest start-up pull-up
  (3.2 nA while running).

Table 9 gives the figures of benches/wake.sp and benches/startup.sp from the
second pass.

Table 9. Whole macro (wake.sp, startup.sp)

====================  ===========  ===========  ============
Crossing              wake error   off current  startup
                      (mV)         (uA)         error (mV)
====================  ===========  ===========  ============
limit                 <= 0.8       <= 2         <= 0.8
ss_m40C_1v89          0.0079       0.00042      0.0048
ss_m40C_1v71_rclow    0.0022       0.00036      0.00054
ff_m40C_1v71          0.00042      0.00036      0.0000061
====================  ===========  ===========  ============

The wake error is the worst of a wake from cold and after 50 ns and 2 us off.

8. Failures
===========

The first pass found the two failures of Table 10, both in the amplifier's
compensation. They were mended in the amplifier (doc/design_notes.rst,
3.16): the output devices carry 520 µA instead of 350 µA at tt and the
nulling resistor is about 1.2 kΩ. The second pass (Table 7) reads 63.2 and
66.5 degrees at the same crossings. Both crossings stand as rows in
signoff/crossed.toml, which CI runs on the extracted amplifier.

Table 10. Failures at the crossings, first pass

====================  ==============================  =========  =========  =================================
Crossing              Figure                          Value      Limit      Cause
====================  ==============================  =========  =========  =================================
ss_85C_1v71_rclow     differential phase margin       55.6 deg   >= 60 deg  crossover raised to 91.7 MHz by
                                                                            low R1 and low MIM Miller
                                                                            capacitance, slow output pole at
                                                                            ss, 85 C
ff_85C_1v71           differential phase margin       59.8 deg   >= 60 deg  output pole lower at 1.71 V, with
                                                                            61.2 deg at 1.89 V on that tree
====================  ==============================  =========  =========  =================================

9. Runs not made
================

wake and startup were not run at ss_m40C_1v71 (a locked corner, covered by
the sign-off), ff_m40C_1v89 or ff_m40C_1v89_rchigh, because their shorter
runs showed more margin than the three chosen. They were
not run at ff_85C_1v71 or ss_85C_1v71_rclow, where the loop margins failed
in the first pass, because those are neither fast-cold nor slow-cold
crossings. The power-down
current of ff, 85 C is judged at the locked corner at 1.89 V, which leaks
more than ff_85C_1v71 (41.0 against 32.1 nA in the bias block). The function, thd and trim benches, the mismatch decks
and the capacitance decks were not run at any crossing. The crossings were
run on the schematic of every block, not on the extracted amplifier.
