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
ADDER_MAP_FILE              empty                                 the kit's adder cells are slow at the slow corner (section 4)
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

The figures below were printed by ``make flow`` on the RTL of the commit that
brings this table (trim_search as restructured in section 4), on the routed
and extracted layout.

=================  ==============  ==============  ===========
Figure             slow            fast            Printed
=================  ==============  ==============  ===========
setup slack        0.3722 ns       2.8947 ns       0.3722 ns
hold slack         0.3602 ns       0.1500 ns       0.1500 ns
DRC, antenna       0, 0                            0
=================  ==============  ==============  ===========

The rows flow_setup_slack, flow_hold_slack and flow_violations are met, as
``signoff sim signoff/ocavo_drive.toml flow`` printed on the same results,
and the whole sign-off run of commit ee4caf4 read the same three figures.
The run took 292 s of user and 13 s of system CPU time (304 s elapsed,
``/usr/bin/time`` around flow/run.sh), within the 8 CPU-minutes allowed.

The routed controller is summarized in the next table, from the final report
(report_cell_usage and report_design_area).

==============================  =======  ===========
Cells                           Count    Area (um2)
==============================  =======  ===========
sequential                      136      3,411
combinational                   630      3,913
inverters                       19       71
timing repair buffers           80       639
clock buffers and inverters     32       624
tap cells                       275      344
==============================  =======  ===========

The die is 148.9 by 148.9 um (22,173 um2). The standard cells other than fill
take 9,002 um2, a utilization of 43 %. Synthesis gave 833 cells of 7,553 um2.

4. Timing closure
=================

With the previous trim_search, every setup miss was in trim_search at the
slow corner, where a flip-flop's clock-to-output delay alone is 0.96 ns. The
next table lists the worst endpoints of that run (RTL of commit 5914ea4,
setup slack −1.0306 ns).

==========================  ========  =====================================================
Endpoint                    Slack     Path
==========================  ========  =====================================================
trim[1] (and trim[0:4])     −1.03 ns  sum, sign of sum, kept, result_low, clamp, to_code
sum[12] (and sum[13:15])    −0.85 ns  16-bit accumulation of 2·code − 1023
live_ok                     −0.47 ns  16-bit difference sum − sign_sum, compared with 64 and 96
half[0]                     −0.02 ns  as trim
==========================  ========  =====================================================

A sample lasts at least two clocks, because valid must fall between two
rising edges, and every step waits two settling samples. The last sample of
a step is added on one clock and judged on the next, as before, and the
ports keep their timing exactly. The changes are listed in the next table.

========================  ===========================================  =================================================
Path                      Previous                                     Now
========================  ===========================================  =================================================
accumulation              16-bit add, enable multiplexer after it      low byte, pending carry and high byte, each add
                                                                       8 bits as two nibbles with the upper one
                                                                       precomputed for either carry, written every clock
                                                                       with the term and the old sum gated before it
sign of the sum           resolved 16-bit sum                          read from the split form without adding the carry
trim and half             arithmetic on the sign and the kept bits     both candidates registered on every clock from the
                                                                       step's state, the sign of the sum selects one
live check                16-bit difference and range compare at the   second accumulator of the bit-8 sum less the sign
                          bit-8 decision                               step, range read from its split form and
                                                                       registered on every clock
========================  ===========================================  =================================================

The next table lists the worst endpoints at the slow corner after the
change, from the run of section 3. The flow's repair brings many endpoints
to about the same slack.

==========================  ========  =====================================================
Endpoint                    Slack     Path
==========================  ========  =====================================================
half[1], trim[1:3]          0.37 ns   split sum, sign, selection of the registered candidate
sum_low[7], sum_carry       0.37 ns   gated low-byte add
move_high[7]                0.38 ns   high-byte add of the move
live_ok                     1.76 ns   range of the move
==========================  ========  =====================================================

lockstep_tb (tests/logic/README.md, section 6) compares every output of the
controller with the previous design on every clock over 6,000,000 clocks,
and ``make logic-bench``, ``make logic-reset`` and ``make cosim-smoke`` pass
on the new RTL. The planted fault tests/faults/prbs_wrong_tap.patch still
applies to rtl/prbs.sv and gives 18 failures in the logic bench.

5. Failures met
===============

Setup at the slow corner (closed). The stock flow left −1.05 ns after its
floorplan repair and −1.03 ns after routing. Three flow changes were tried,
each through floorplan or the tree, and none helped. Abc targets of 5 ns and
2.5 ns gave the same netlist as the flow's default, which reads the SDC's 5.0
as picoseconds, because the flow's abc speed script does not use the target,
so no target is set. Synthesis without the platform's adder map gave
−1.45 ns. Wrapped and swapped arithmetic operators (SWAP_ARITH_OPERATORS with
the hierarchical flow) gave −3.27 ns after the tree. The fix lay in
trim_search, as section 4 describes, together with the adder map below.

Adders built from the kit's adder cells. With the platform's adder map,
yosys's extract_fa replaces the adders' gates with sky130_fd_sc_hd__fa and ha
cells, which abc cannot restructure, and most adders become ripple chains.
At ss_100C_1v60 a full adder's carry takes 0.74 to 0.80 ns. A flop-to-flop
8-bit add synthesized alone with the flow's commands and timed unsized at the
slow corner arrived 7.37 ns after the clock with the map and 2.47 ns without
it. An intermediate version of the restructured trim_search still missed by
3.68 ns after the floorplan repair with the map, so ADDER_MAP_FILE is left
empty and abc builds the adders from gates.

Live check too slow in the first cut. The first cut kept the two sums and
subtracted them in registered bytes after the bit-8 decision. The byte
subtraction became a ripple of half adders and OR gates under the adder map
and missed by 3.59 ns at the floorplan. The move is now accumulated beside the sum, the
sign step's terms negated by inverting the code, so only range compares are
left.

Move counted from the wrong sample. The first move accumulator took the
clear condition of the sum (count up to 2) as its own start, so it left out
the first counted sample of each step. lockstep_tb found trim_ok differing
at clock 170736. The move now counts from the third sample of the step, as
the sum does.

Plain 8-bit adds left the setup close to zero. Two runs with plain 8-bit adds
and slightly different RTL gave −0.19 and −0.18 ns of setup slack at the slow
corner, one of them also −0.21 ns of hold slack on the release of rst_n, and
a third gave 0.13 ns. The nibble carry select in every byte add gave 0.50 ns
at the floorplan and the 0.37 ns of section 3 after routing.
