==========================
Controller flow notes
==========================

1. Design
=========

The controller (top module ``controller`` with prbs, sequencer and
trim_search, from rtl/) is taken through the stock OpenROAD-flow-scripts flow
in ``$FLOW_HOME`` on the sky130hd platform at 200 MHz. The wrapper
rtl/ocavo_ctl.v serves the cosimulation only and stays out of the flow.
``make flow`` runs flow/run.sh, which calls the flow's own Makefile with
flow/config.mk and flow/controller.sdc, writes every result under build/flow
and then times the final database one corner at a time (flow/slack.tcl).
ocavo/flow_figures.py reads the reports and prints the three figures, and
``make -s flow-figures`` prints them alone for the sign-off bench ``flow``.
Figure 1 is doc/controller_layout.png, drawn from the final GDS by
``make flow-picture`` (flow/picture.py in KLayout batch, routing layers only).

2. Settings
===========

The settings that differ from the platform's defaults are listed below.

==========================  ====================================  ==========================================================
Setting                     Value                                 Reason
==========================  ====================================  ==========================================================
SYNTH_HDL_FRONTEND          slang                                 the RTL is SystemVerilog
CORNERS                     slow fast                             the stock flow repairs one corner otherwise
SLOW_LIB_FILES              sky130_fd_sc_hd__ss_100C_1v60         the kit's slow Liberty below 1.71 V and above 85 °C
FAST_LIB_FILES              sky130_fd_sc_hd__ff_n40C_1v95         the kit's fast Liberty above 1.89 V and below −40 °C
CORE_UTILIZATION            35 %                                  room for the hold and setup buffers
PLACE_DENSITY               0.55
SKIP_CTS_REPAIR_TIMING      1                                     flow/post_cts.tcl repairs once the port budgets are re-read
SETUP_SLACK_MARGIN          0.1 ns                                covers the step from global-route to extracted parasitics
HOLD_SLACK_MARGIN           0.1 ns                                as above
OR_SEED                     7                                     fixed detailed-routing seed
NUM_CORES                   1                                     one thread, set in flow/run.sh
==========================  ====================================  ==========================================================

The SDC sets a 5 ns clock on ``clk`` with 0.2 ns setup and 0.05 ns hold
uncertainty, and derates every cell and net delay by 0.95 early and 1.05
late. Every input, ``rst_n`` included, is driven by a sky130_fd_sc_hd__buf_4
with a delay of 0.1 ns (min) to 1.0 ns (max), and every output carries 10 fF
and an output delay of 0 to 1.0 ns. The port delays count from the mean clock
arrival at the registers (``at_mean_arrival`` of /opt/signoff/sdc.tcl), so
they follow the tree once it is built. ``rst_n`` is timed like the other
inputs, which bounds its release by the recovery and removal checks.

The figures come from flow/slack.tcl, which loads 6_final.odb, one Liberty
and the flow's own extraction (6_final.spef), then reads the SDC with the
tree built. ``setup_slack_ns`` and ``hold_slack_ns`` are the worst of the two
corners. ``violations`` is the detailed router's last violation count, checked
against the entries of 5_route_drc.rpt, plus the larger of the antenna net and
pin counts of the last check_antennas. A missing or garbled report stops the
parser with a non-zero exit and no figure (tests/test_flow_figures.py).

3. Results
==========

The figures below were printed by ``make flow`` on the RTL of commit 5914ea4,
on the routed and extracted layout. A second run gave the same databases
(equal checksums at every step) and the same figures.

=================  ==============  ==============  ===========
Figure             slow            fast            Printed
=================  ==============  ==============  ===========
setup slack        −1.0306 ns      2.8571 ns       −1.0306 ns
hold slack         0.3584 ns       0.1501 ns       0.1501 ns
DRC, antenna       0, 0                            0
=================  ==============  ==============  ===========

The row flow_setup_slack is missed, and flow_hold_slack and flow_violations
are met. The run took 277 s of user and 10 s of system CPU time (290 s
elapsed, ``/usr/bin/time`` around flow/run.sh), within the 8 CPU-minutes
allowed. Global routing with its timing repair took 101 s and detailed
routing 122 s of that.

The routed controller is summarized in the next table, from the final report
(report_cell_usage and report_design_area).

==============================  =======  ===========
Cells                           Count    Area (um2)
==============================  =======  ===========
sequential                      111      2,786
combinational                   596      4,619
inverters                       65       249
timing repair buffers           222      1,420
clock buffers and inverters     16       288
tap cells                       265      332
==============================  =======  ===========

The die is 145 by 145 um (21,016 um2). The standard cells other than fill
take 9,694 um2, a utilization of 49 %. Synthesis gave 806 cells of 7,154 um2.

4. Timing closure
=================

Every setup miss is in trim_search at the slow corner, where a flip-flop's
clock-to-output delay alone is 0.96 ns. The next table lists the worst
endpoints from the slow-corner run.

==========================  ========  =====================================================
Endpoint                    Slack     Path
==========================  ========  =====================================================
trim[1] (and trim[0:4])     −1.03 ns  sum, sign of sum, kept, result_low, clamp, to_code
sum[12] (and sum[13:15])    −0.85 ns  16-bit accumulation of 2·code − 1023
live_ok                     −0.47 ns  16-bit difference sum − sign_sum, compared with 64 and 96
half[0]                     −0.02 ns  as trim
==========================  ========  =====================================================

The same database timed with the kit's ss_n40C_1v76 Liberty, which lies
above the macro's 1.71 V minimum and so is no sign-off corner, still gives
−0.04 ns. At tt_025C_1v80 the worst setup slack is 1.79 ns. The paths are
about 5.5 ns of logic each, 1.1 ns longer than the period allows at the slow
corner, and gate sizing does not recover that.

5. Failures met
===============

Setup at the slow corner (open). The stock flow left −1.05 ns after its
floorplan repair and −1.03 ns after routing. Three flow changes were tried,
each through floorplan or the tree, and none helped. Abc targets of 5 ns and 2.5 ns
gave the same netlist as the flow's default, which reads the SDC's 5.0 as
picoseconds, because the flow's abc speed script does not use the target, so
no target is set. Synthesis without the platform's adder map gave −1.45 ns.
Wrapped and swapped arithmetic operators (SWAP_ARITH_OPERATORS with the
hierarchical flow) gave −3.27 ns after the tree. The fix lies in
trim_search. The accumulation can be split over two clocks, and the decision
can be taken in two steps from registered sign flags, with the trial codes
formed directly in sign and magnitude, because every sample lasts 20 clocks.
This changes the controller and needs its bench, its reset test and the
cosimulated benches again, so it is not made here.

