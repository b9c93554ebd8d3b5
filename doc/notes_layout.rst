=======================
Amplifier layout notes
=======================

1. Design
=========

The amplifier (subcircuit ``amplifier`` of cells/amplifier.spice) is drawn by
layout/amplifier.py in gdstk, layer by layer, with no device generator.
``make layout`` writes build/layout/amplifier.gds and extracts it with
``signoff extract signoff/amplifier.toml amplifier`` (capacitance only). The
cell is 132 by 167 um (22,002 um2 as signoff measures it). Figure 1 is
doc/amplifier_layout.png, drawn by
``python3 layout/plot.py build/layout/amplifier.gds doc/amplifier_layout.png``.

Devices stand in rows. Each group of devices sits in its own guard ring, a
tap ring with li on every side, and every pfet group has its own n-well. Every
source, drain and gate bar rises on a met1 column to a met2 track of its net
in the channel above its row. Nets that reach more than one row, and every
port, run on vertical met3 trunks, each placed as near the middle of its
terminals as the other trunks allow. The ports are labelled on their trunks
(70/5). The signal nets b1, b2, a1, a2, outp, outn, zb1, zb2, sp and sn get an
empty track beside them and twice the trunk pitch.

The rows are listed below from the bottom up.

====  ==========================================================================
Row   Contents
====  ==========================================================================
1     trim DAC, first half: s0 single, pairs of s3, ibtrim, s1 and s2 units
2     trim DAC, second half: xmuh (l=8), pairs of s2, ibtrim and s3 units
3     logic: trim steering switches, trim and enable buffers, clamps
4     tail mirror and feeds (svt), output pfets xmop1, xmop2 with xdp2 between
5     loads, Monticelli nfets, output nfets, floating pfets, nulling resistors
6     input pair, Miller capacitors xcb1 and xcb2, power switch xmsw
====  ==========================================================================

2. Device functions
===================

Four functions draw the devices, and each was checked as a test cell for DRC
and LVS before the amplifier was placed (tests/layout/test_cells.toml, built
by ``python3 layout/amplifier.py --tests --out build/layout/test_cells.gds``
and checked by ``signoff run tests/layout/test_cells.toml --only drc,lvs``,
both clean).

===========  ===================================================================
Function     Drawing
===========  ===================================================================
mos          one diffusion, strips of 0.29 um with a licon column, li and mcon,
             gates joined by a poly bar 0.2 um above the diffusion, contacted
             over a finger for l >= 0.6 um and beside the diffusion otherwise
ring         tap ring 0.41 um wide, nsdm or psdm, li all round, no licon at
             the corners, body column at the top left corner
resistor     res_high_po along x, 2.16 um heads with four 0.19 by 2 um licon
             slots, rpm, psdm and npc 0.2 um beyond the poly, poly.res (66/13)
             over the body only
capacitor    cap_mim_m3_1, met3 plate 0.5 um beyond capm, met4 and via3 only
             in a 1.6 um strip along the top edge of capm
===========  ===================================================================

3. Matching
===========

The matched structures are listed below.

==================  ===========================================================
Devices             Arrangement
==================  ===========================================================
xm1a-d, xm2a-d      one row, ABBA then BAAB, single 60 um fingers as drawn in
                    the schematic, a dummy finger at each end, one n-well and
                    guard ring tied to tail
xml1a/b, xml2a/b    one diffusion, ABBA, drains b1 at the ends and b2 between
xmfn1, xmfn2        beside xdn1, in the order xmfn1, xdn1, xmfn2
xmfp1, xmfp2        beside xdp1, in the order xmfp1, xdp1, xmfp2, each in
                    the n-well of its own source
trim DAC            28 units and xmuh in two rows of one array, pairs sharing
                    their drain strips, a dummy at every row end
xcb1, xcb2          side by side, same orientation
xra1, xrb1, xrb2,   one row, xra1 xrb1 xrb2 xra2, mirrored about the centre
xra2
xmon1, xmon2        one group, outer ends, feeds and references between them
xmop1, xmop2        one group, outer ends, xdp2 between them
==================  ===========================================================

The pair's dummies are fingers in diffusions of their own with gate, source
and drain on tail, so LVS drops them. Dummies that shared the end strips were
tied to b1 and b2 and loaded them with their gates and junctions (section 5).

4. Verification
===============

``signoff run signoff/amplifier.toml`` ends in SIGNOFF PASS. Its checks are
listed below.

==========  ====================================================================
Check       Result
==========  ====================================================================
drc         0 violations in the kit's KLayout deck (sky130A_mr.drc) and in
            Magic's drc(full)
lvs         match: Magic extracts 248 devices (fingers), and netgen matches
            113 elements (merged devices and one for each port) on 58 nets
pex         1961 fF of wiring capacitance (amplifier.wiring_fF)
spec        amplifier_current met at the three corners
faults      input_pair_contact caught by lvs
==========  ====================================================================

Antenna and density rules are not run, and wire resistance is not extracted.

The row amplifier_current is the supply current of the extracted amplifier
in unity feedback at DC (benches/amplifier_dc.sp), with ideal bias currents
and an ideal common-mode loop. The schematic draws 1.27 mA at ss, -40 C and
2.16 mA at ff, 85 C, and the limits of 1.0 to 2.6 mA leave about 20 % beyond
either end. The figures of the extracted layout are given below.

==============  =============
Corner          Current (uA)
==============  =============
tt_27C_1v80     1654
ss_m40C_1v71    1261
ff_85C_1v89     2177
==============  =============

The wiring capacitance of the signal nets, summed over every net that they
couple to, is given below, from build/extracted/amplifier.spice.

=====================  ==============
Net                    Wiring (fF)
=====================  ==============
b1, b2                 120, 120
a1, a2                 56, 62
outp, outn             114, 115
zb1, zb2               40, 37
sp, sn                 36, 36
tail                   245
=====================  ==============

5. Main benches on the extracted amplifier
==========================================

signoff/ocavo_drive.toml gives the amplifier its layout, so every bench of the
macro simulates the extraction of the amplifier and the schematics of the
other blocks. Since the whole sign-off of commit 275d87d it simulates Magic's
extraction with the fingers of each device merged back into one instance
(tools/merge_fingers.py, doc/design_notes.rst 3.18). The figures of this
section up to the whole-run paragraph were made on Magic's own netlist. The loop and settle benches were run at each corner with
``signoff sim signoff/ocavo_drive.toml loop --corner CORNER`` and
``signoff sim signoff/ocavo_drive.toml settle --corner CORNER`` on the layout
that the script of commit f4d7d3d draws (later commits move no shape). The results are given below, with the schematic figures of
the same benches (``--schematic``) where they were run.

==============  ===============  =============  ================  ================
Corner          pm_diff (deg)    pm_cm (deg)    settle (mV)       settle 35 ns (mV)
==============  ===============  =============  ================  ================
tt_27C_1v80     72.1             59.7           0.058             0.019
ss_m40C_1v71    80.5             65.5           0.563             2.318
ss_85C_1v71     74.1             62.6           0.206             0.760
ff_85C_1v89     65.8             76.7           0.097             0.120
==============  ===============  =============  ================  ================

On the schematic, pm_diff is 67.7 deg at ff_85C_1v89 and the settle error is
0.40 mV at ss_m40C_1v71. The limits are pm_diff >= 60 deg, pm_cm >= 45 deg
and a settle error of at most 0.8 mV, so both rows hold on the layout.

The other benches of the macro were run once on the extracted amplifier, at
tt_27C_1v80 only, with ``signoff sim signoff/ocavo_drive.toml BENCH --corner
tt_27C_1v80`` on the same layout. Their figures are given below.

=============================  ===============  ==============
Row (bench figure)             Limit            tt_27C_1v80
=============================  ===============  ==============
function (error_mv)            <= 0.8 mV        0.090 mV
active_current (idd_ma)        <= 2.4 mA        1.94 mA
thd (thd_dbc)                  <= -62 dBc       -79.4 dBc
wake (error_mv)                <= 0.8 mV        0.011 mV
powerdown_current (off_ua)     <= 2 uA          0.0009 uA
startup (error_mv)             <= 0.8 mV        0.00004 mV
=============================  ===============  ==============

The whole sign-off of commit 275d87d (``make check`` in a fresh clone) ran
every row on the merged extraction, and it failed. Its wake bench at
ff_85C_1v89 fell back to a transient operating point with en low, which the
bench refuses, as the README's results at commit cdb4cd1 record. The README's
Table 1 now gives the whole sign-off of commit ee4caf4, which ended in
SIGNOFF PASS. There the worst figures are a settle error of 0.521 mV and a
differential margin of 65.8 degrees, every trimmed offset is within 0.412 mV,
the tail fault failed settle_40ns at all four corners (104.7 to 528.2 mV) and
the PRBS fault failed logic_bench (18 failures). The whole sign-off of commit
662754a gave the same figures.

Every bench of signoff/ocavo_drive.toml simulates the merged extraction,
including the noise bench and the .noise run of the model bench, which takes
its netlists from signoff. The datasheet generated from the sign-off of
commit ee4caf4 gives 328 uV rms from a noise bench run at tt_27C_1v80, whose
netlists it checked to be those of that sign-off. The static record of ``make
mismatch`` (doc/mismatch.rst, commit 2a61263) and the trim-abort run of the
design review (finding R8) were made on the schematic before the amplifier
was drawn, and neither has been repeated on the extraction.

6. Layout failures and fixes
============================

The failures met while drawing, and their fixes, are listed below.

=================================  ==========================================  ==============================================
Failure                            Cause                                       Fix
=================================  ==========================================  ==============================================
li.5 in both decks, ring corners   a corner licon had li on two sides only     no licon at the ring corners
licon.9 + psdm.5a (Magic)          gate licon 0.23 um from p+ diffusion        poly bar moved to 0.2 um above the diffusion
psdm.1 (KLayout), resistors        resistor psdm 0.275 um from the ring's      resistors drawn 0.3 um further from the ring
                                   p+ implant
LVS, res_high_po l=3.76 for 3.6    poly.res marker overlapped each head by     marker over the body only, so Magic reads l
                                   80 nm                                       exactly
settle 0.90 mV at ss, -40 C        about 230 fF on outp and outn: Magic        top plate reached along one edge of capm, the
(first extraction)                 counts met4 over capm as met4 to met3,      switch moved beside the capacitors, trunks
                                   output pfet columns lengthened by the       beside their terminals, an empty track beside
                                   switch's 20 um fingers, trunks in one       each signal track
                                   channel at the left edge
pm_diff 61.9 deg at ff, 85 C       end dummies tied to b1 and b2 loaded them   dummies in their own diffusions on tail
                                   with their gates and junctions              (65.8 deg)
fault build failed                 ``make layout`` stops where the extraction  the fault's build runs the script alone
                                   does not match, as it must
tail_quarter_width not caught      the patch narrowed the schematic's tail,    the patch narrows the drawn tail too, and its
                                   which the benches no longer simulate        build redraws the GDS (115 mV at tt)
=================================  ==========================================  ==============================================
