# ocavo-drive

ocavo-drive is a hard macro for a SKY130 radio receiver. It is a fully
differential class-AB driver for the 1 pF sampling capacitors of a 10-bit,
10 MS/s SAR cell, made for analog designers who place it beside their SAR.
A PRBS random chopper at its input lets the receiver demodulate the
amplifier's offset away as the plain mean of the held samples, a signed
5-bit current trim cancels that offset at production, and the macro wakes in
under 500 ns between bursts, with its first sample 130 to 230 ns after
enable. While it is off, all of its pins together draw under 0.1 µA. The
circuit is hand-written SPICE on the sky130A kit. Its controller is
synthesisable SystemVerilog that runs inside ngspice through d_cosim and
Verilator.

## 1. Block diagram

```
            inp ──Rin──┐        ┌──────── chop (PRBS bit)
                       ├─ chopper ─ sp ─┐                      track/reset
            inn ──Rin──┘   (TG)    sn ─┤ amplifier ─ outp ──┬── TG ─ dacp ═╪═ cmpp ─ SAR
                                      │  (PMOS lvt pair,   │                  (1 pF MIM)
                 ┌──── Rf ────────────┤   Miller, class-AB  outn ─── TG ─ dacn ═╪═ cmpn
                 │                    │   Monticelli out,  │
                 └── outp / outn      │   trim DAC)        │
                                      └─── cmc ─── cmfb ◄──┘  (resistive sense, vcm)
                           bias (constant gm, start-up, power-down) ─► ibamp, ibtrim, ibcm
            controller (rtl/): sequencer, PRBS-15, trim search ─► chop, track, reset, trim, half,
                                                                 chop_tag, live_tag
```

## 2. Results

Table 1 lists the specification's rows and the project's own rows as the
whole sign-off gave them, `signoff run` on each configuration in signoff/
through `.ci/run` in a fresh clone with an empty HOME, on commit 5a33d05.
The amplifier is drawn (layout/amplifier.py, doc/notes_layout.rst) and every
bench simulates its extraction (capacitance only, fingers merged back into
their devices), so every amplifier figure comes from the extracted layout.
The other blocks are schematics with junction areas, and sign-off labels
these figures "schematic" because not every block is drawn. The model rows
come from the real-number model (model/, doc/notes_model.rst) fitted at each
corner to transistor runs of the same netlists, the logic rows from the
controller's RTL, and the flow rows from the routed controller
(doc/notes_flow.rst). The corners are tt at 27 °C and 1.8 V, ss at -40 °C
and 85 °C and 1.71 V, and ff at 85 °C and 1.89 V, and the offset and
sndr_trimmed rows take 10 fixed-seed mismatch samples at tt. All three
configurations ended in SIGNOFF PASS. doc/datasheet.rst gives the same run as
a datasheet. Later commits changed the controller's reset, the trim bench's
enable and the startup bench's windows. Four later clean-clone sign-offs
(f56e0bc, 329c934, b332dd5, 2f41062) failed the trimmed offset rows,
because nine of the ten trim samples took their first track phase a sample
late and never finished their trim, a fault of the testbench's start whose
cause was not found (doc/design_notes.rst, 3.24). Their other rows met the
same limits.

The chopper's power-down gating added devices to the netlist, so the kit's
mismatch draws of the 10 samples now fall on other devices than before, and
the samples are other dice than those of earlier records (untrimmed sigma
1.73 mV against 1.62 mV before).

Table 1. Results (whole sign-off run of 5a33d05)

| Row | Limit | tt | Worst (where) | View |
|-----|-------|----|---------------|------|
| function_typical | ≤ 0.8 mV | 0.08826 | 0.08826 (tt_27C_1v80) | extracted amplifier, other blocks schematic |
| function | ≤ 0.8 mV | 0.08826 | 0.16 (ss_m40C_1v71) | extracted amplifier, other blocks schematic |
| active_current | ≤ 2.4 mA | 1.939 | 1.939 (tt_27C_1v80) | extracted amplifier, other blocks schematic |
| settle_40ns | ≤ 0.8 mV | 0.06203 | 0.5403 (ss_m40C_1v71) | extracted amplifier, other blocks schematic |
| settle_35ns | ≤ 0.8 mV (stretch) | 0.0228 | 2.241 (ss_m40C_1v71) | extracted amplifier, other blocks schematic |
| thd | ≤ -62 dBc | -79.59 | -77.4 (ss_m40C_1v71) | extracted amplifier, other blocks schematic |
| wake | ≤ 0.8 mV | 0.01097 | 0.02361 (ff_85C_1v89) | extracted amplifier, other blocks schematic |
| wake_first | ≤ 0.8 mV (project) | 0.02168 | 0.03458 (ff_85C_1v89) | extracted amplifier, other blocks schematic |
| powerdown_current | ≤ 2 µA | 0.0006964 | 0.05445 (ff_85C_1v89) | extracted amplifier, other blocks schematic |
| startup | ≤ 0.8 mV | 0.0007102 | 0.009403 (ss_m40C_1v71) | extracted amplifier, other blocks schematic |
| startup_track | ≤ 0.8 mV (project) | 0.00116 | 0.001385 (ss_m40C_1v71) | extracted amplifier, other blocks schematic |
| pm_differential | ≥ 60° | 72.16 | 65.81 (ff_85C_1v89) | extracted amplifier, other blocks schematic |
| pm_common_mode | ≥ 45° | 59.66 | 59.66 (tt_27C_1v80) | extracted amplifier, other blocks schematic |
| offset_trimmed_27 | ≤ 0.8 mV |  | 0.3108 (tt_27C_1v80 sample 8) | extracted amplifier, other blocks schematic |
| offset_trimmed_m40 | ≤ 0.8 mV |  | 0.4312 (tt_27C_1v80 sample 8) | extracted amplifier, other blocks schematic |
| offset_trimmed_85 | ≤ 0.8 mV |  | 0.3222 (tt_27C_1v80 sample 2) | extracted amplifier, other blocks schematic |
| offset_untrimmed | reported (goal ≤ 2.25 mV sigma) |  | 1.726 (tt_27C_1v80, sigma of 10 samples) | extracted amplifier, other blocks schematic |
| offset_chop_reversing | ≤ 0.3 mV (project goal) |  | 0.1698 (tt_27C_1v80 sample 8) | extracted amplifier, other blocks schematic |
| gain_chopped | ≤ 1000 ppm (project goal) |  | 162.7 (tt_27C_1v80 sample 4) | extracted amplifier, other blocks schematic |
| trim_step_drift | ≤ 3% (project goal) | 2.402 | 2.402 (tt_27C_1v80) | extracted amplifier, other blocks schematic |
| sndr_model | ≥ 56 dB | 58.79 | 58.22 (ff_85C_1v89) | model |
| sndr_trimmed | ≥ 56 dB (project) |  | 57.33 (tt_27C_1v80 sample 2) | model |
| sndr_residual | ≥ 56 dB (project goal) | 57.04 | 56.54 (ff_85C_1v89) | model |
| model_agreement | ≤ 0.3 mV | 0.06302 | 0.2672 (ss_m40C_1v71) | model |
| logic_bench | 0 | 0 | 0 (tt_27C_1v80) | RTL |
| logic_reset | 0 | 0 | 0 (tt_27C_1v80) | RTL |
| flow_setup_slack | ≥ 0 ns | 0.3421 | 0.3421 (tt_27C_1v80) | routed controller |
| flow_hold_slack | ≥ 0 ns | 0.145 | 0.145 (tt_27C_1v80) | routed controller |
| flow_violations | 0 | 0 | 0 (tt_27C_1v80) | routed controller |

The flow's slow and fast corners are the kit's sky130_fd_sc_hd Liberty at
ss, 100 °C, 1.60 V and ff, -40 °C, 1.95 V, with a 5% derate, and lie outside
the macro's own corners on both sides. The planted faults were all caught:
the tail mirror at a quarter width on settle_40ns and on sndr_model, the
wrong PRBS tap on logic_bench, the start-up device on the wrong node on
startup_track, and the missing input-pair contact in LVS. signoff/amplifier.toml
passed DRC, LVS and amplifier_current, and signoff/crossed.toml its three
rows at the two crossings.

## 3. Ports

The top cell is `ocavo_drive` in cells/ocavo_drive.spice. Its ports are given
in Table 2. Every voltage figure is differential.

Table 2. Ports

| Port | Direction | Function |
|------|-----------|----------|
| vdd, vss | supply | 1.71 to 1.89 V |
| inp, inn | input | signal, ±0.8 V differential about a 0.5 V common mode, from a 200 Ω source a side |
| vcm | input | common mode of the SAR cell, 0.9 V; it charges the capacitor plates and feeds the cmfb sense (under 1 µA DC) |
| en | input | high is active, low is power-down |
| chop | input | PRBS bit, high crosses the signal |
| track | input | high connects the driver to the capacitors |
| reset | input | high takes both plates of each capacitor to vcm |
| trim4 … trim0 | input | trim4 is the sign, trim3 to trim0 the magnitude, 0.5 mV a step |
| half1, half0 | input | 0.25 mV search cell, half1 on and half0 its sign |
| dacp, dacn | inout | capacitor plates that the driver charges and the SAR's DAC later switches |
| cmpp, cmpn | output | capacitor plates to the SAR comparator, at vcm during reset and track |

A positive trim code lowers the held voltage (cmpp − cmpn) by 0.5 mV a step.
The controller's ports and its trim sequence are described in
tests/logic/README.md.

## 4. Use

Two commands do all the set-up on a fresh machine with the tools of section 5.
The first runs the main job, the whole macro with its controller at the
typical corner; the second runs the tests and the whole sign-off.

```
make sim
make check
```

`make trim DIE=mc7` runs the controller's trim at 27 °C, and then the
captured code at -40 and 85 °C, on the mismatch instance that seed 7 draws from
the kit's tt_mm models (tools/die.py). Its draws are not those of the
sign-off's sample 7, whose deck is laid out differently. Table 3 lists the
other design runs, which are not part of `make check`.

Table 3. Design runs

| Target | Run | Record |
|--------|-----|--------|
| `make mismatch` | static bench (benches/static.sp) on 100 mismatch samples at tt: offset, chop-reversing part and the offset moved by a ±50 mV input common-mode shift | doc/mismatch.rst, generated |
| `make trimabort` | controller trim with en dropped in the bit-4 step, transistors at tt | doc/design_review.rst, R8 |
| `make noise` | closed-loop .noise estimate at the DAC plates at every corner | doc/design_notes.rst, 3.17 |
| `make layout` | draws the amplifier to build/layout/amplifier.gds and extracts it (part of `make all`) | doc/notes_layout.rst |
| `make crossed` | each block's shortest bench at crossed corners (tests/crossed/crossed.toml) | doc/crossed_corners.rst |
| `make model` | the model bench at tt (MODEL_CORNER for another corner), which writes model/tt.params for the controller's bench | doc/notes_model.rst, model/tt.params, generated |
| `make flow` | the controller through the stock OpenROAD flow, then its slack and violation figures (also run by the sign-off's flow bench) | doc/notes_flow.rst |
| `make flow-picture` | the routed controller's picture from the flow's GDS | doc/controller_layout.png |
| `make datasheet` | the datasheet and its curves from the last whole `signoff run` (RUN_ROOT names another tree that ran it) | doc/datasheet.rst, doc/datasheet/, generated |
| `make gmid` | gm/ID tables that sized the devices, in build/gmid | |

## 5. Tools

The project needs ngspice 45 with d_cosim, Verilator, Icarus Verilog (iverilog
and vvp), Magic, netgen, KLayout, Yosys, OpenROAD, Python 3 and the sign-off
command `signoff`, with the sky130A kit under `$PDK_ROOT` and
OpenROAD-flow-scripts under `$FLOW_HOME` with its sky130hd platform. signoff
extracts the drawn amplifier with Magic and checks its LVS with netgen and its
DRC with KLayout and Magic. KLayout also draws the controller's picture, and
Yosys and OpenROAD run the controller's flow. The Python packages are listed
in requirements.txt, which the make targets install. `make all` first looks
for each tool on its own, and for the kit and the flow (tools/check_tools.sh),
and stops with the name of whatever is missing.

Sign-off is `signoff run` on each configuration in signoff/. Only a run whose
last line reads `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every
failing item stands in signoff/pending, which lists what is not met or not
built yet, with its reason.

## 6. Sources

Table 4 lists the sources.

| Path | Contents |
|------|----------|
| cells/ | one SPICE subcircuit a block: bias, chopper, amplifier, cmfb, sampler, and the top cell ocavo_drive |
| rtl/ | controller: prbs, sequencer, trim_search, controller, and the d_cosim wrapper ocavo_ctl.v |
| benches/ | ngspice decks of the sign-off benches, and harness.spice (clock, controller and SAR stand-in) |
| model/ | the real-number model of the macro (ocavo_drive_model.sv), its bench with the controller (model_tb.sv), the model bench's own transistor decks and the tt parameters |
| flow/ | the controller's OpenROAD flow: configuration, SDC, post-tree repair, slack script, driver and picture script |
| ocavo/ | measurements of the bench records (measure.py), the figures printed after each run (post.py), the model's fits, bench and SNDR (model_fit.py, model_bench.py, sndr.py), the flow's figures (flow_figures.py) and the datasheet's readers (sheet.py, curves.py) |
| layout/ | the amplifier's layout script (amplifier.py) and its picture (plot.py) |
| signoff/ | sign-off configurations of the macro and of the drawn amplifier, the copy of the locked limits and the pending list |
| mk/ | make rules of the controller, the model, the flow, the crossed corners and the datasheet |
| tests/ | tests of the measurements, the controller's benches and lockstep test (tests/logic), block test decks (tests/blocks), crossed-corner configuration (tests/crossed), planted faults (tests/faults), test inputs (tests/cases) |
| tools/ | gm/ID tables (gmid.py), single-die runs (die.py), the mismatch record (mismatch.py), finger merging of the extraction (merge_fingers.py), the datasheet (datasheet.py) and the set-up check of the tools (check_tools.sh) |
| doc/ | datasheet, design notes, design review, block notes, layout, model and flow notes, crossed corners, mismatch record, pictures |

## 7. Benches

The benches that run the macro with its controller (function, thd, wake,
startup and trim) include benches/harness.spice, which holds the clock, the
controller and the SAR stand-in. The stand-in's readout, rail and hold-copy
switches are conductances with smooth gates in time, and valid is a second
digital clock, so the stand-in adds no breakpoints to the transient. It still
loads the macro as a SAR does: after each sampling instant the DAC plates go
to vcm for the readout and then to a rail by the sample's sign, through
1 kΩ, and each comparator plate carries 30 fF. These benches use KLU, and
each takes tight time steps only around each sampling instant, as described
at the end of this section. Function, thd, wake and startup run with a 2.4 ns
maximum step, and trim with 0.9 ns. A step longer than half the 5 ns clock
period can slip the clock oscillator by a cycle, and a step of exactly 1 ns
from a clock edge lands on the controller's next output change, which once
failed to converge in the startup bench. The other benches keep a 1 ns
maximum step.

Table 5 lists the benches with the minutes that their runs add up to in two
whole sign-offs on one 8-core host in one session: the `.ci/run` of commit
662754a and that of commit 5a33d05, each in a fresh clone with an empty
HOME. Each run's time is taken from its folder as the time between its deck
(or command) and its last log, as the earlier records of this file were. The
run of 662754a shared the host with other design runs, so its figures are
somewhat high. The last column is the user and system time of each
bench's processes in the run of 5a33d05, sampled every 2 s. The benches with
no row (headroom, static, noise, trimabort) are design runs that
`make check` does not run.

Table 5. Benches

| Bench | Purpose | Runs | 662754a (min) | 5a33d05 (min) | CPU (core-min) |
|-------|---------|------|---------------|----------------|----------------|
| trim | controller trim at 27 °C from 0.2 µs, code reloaded at -40 and 85 °C, 16 held samples each; each offset as the mean of the two chop states' means, with the chop-reversing part d beside it; untrimmed offset from the search's first 16 samples, gain in both chop states | 10 | 115.2 | 57.9 | 57.4 |
| thd | offset from 16 samples at rest after 0.3 µs, then 128 samples of a -1 dBFS tone at 13/128 of fs, demodulated; harmonics 2 to 5 | 4 | 44.9 | 22.1 | 21.9 |
| model_die | one mismatch sample: block run at 27, -40 and 85 °C, a model for each, the controller's trim on the 27 °C model, the code kept at the others; worst SNDR (row sndr_trimmed) | 10 | 0.0 | 13.1 | 10.1 |
| wake | two runs from a DC point with en low, en at the earliest phase and 0.5 ns before a sampling instant; off current of vdd, vcm and the source; wake from cold and after 50 ns and 2 µs off; first live sample and last sample within 500 ns | 4 | 19.0 | 11.4 | 11.3 |
| startup | supply ramped from 0 V in 5 µs with en high; sample 1 µs after the ramp against its chop state from 1.5 µs later | 4 | 17.9 | 10.3 | 10.1 |
| flow | the controller through the stock OpenROAD flow on one thread, timed at the slow and fast Liberty corners | 1 | 9.7 | 9.7 | 8.6 |
| function | whole macro and controller, 32 samples of a -1 dBFS tone at 3/32 of fs after 0.3 µs; fit of gain, offset and delay, worst demodulated residual; supply current; input resistance | 4 | 10.7 | 6.4 | 6.3 |
| model | the model bench's block run and full-scale reversal, the fit, the controller's trim on the model and two 8192-sample tone records | 4 | 6.6 | 3.5 | 3.0 |
| fault tail_quarter_sndr | model bench with the tail mirror at a quarter width (row sndr_model) | 4 | 4.7 | 3.4 | 2.9 |
| fault startup_wrong_node | powerup bench with the start-up device on the wrong node (row startup_track) | 4 | 9.4 | 2.2 | 1.9 |
| powerup | supply ramped from 0 V in 5 µs with en and track high and no controller; output 1 µs after the ramp against the operating point (row startup_track) | 4 | 1.7 | 1.8 | 1.8 |
| fault prbs_wrong_tap | logic bench with the wrong PRBS tap | 1 | 1.4 | 1.5 | under 0.1 |
| fault tail_quarter_width | settle bench with the tail mirror at a quarter width | 4 | 1.1 | 1.2 | 1.0 |
| settle | track held on, full-scale chopper reversal both ways; error at 40 and 35 ns against 1 µs later | 4 | 0.9 | 1.0 | 1.3 |
| loop | differential and common-mode loop gain broken at the amplifier outputs (Middlebrook), track and conversion loads | 4 | 0.8 | 0.7 | 0.9 |
| logic | the controller's self-checking bench around the model and the Icarus reset test | 1 | 0.6 | 0.6 | under 0.1 |
| trimstep | forced trim codes ±8 and ±15 at -40, 27 and 85 °C, drift of the step from 27 °C | 1 | 0.4 | 0.5 | 0.4 |
| total | | | 245.0 | 147.3 | 145.4 sampled, 151.6 in all |

The whole `.ci/run` of 662754a took 44.8 minutes and 224.3 core-minutes
(the user and system time of every process it started), and that of 5a33d05
27.4 minutes and 151.6 core-minutes, 32% less. On a 2-core machine
the newer run would take about 80 minutes, within CI's 120 minutes. That
run holds the 30 minutes on 8 cores but exceeds the 150 core-minutes by
1.6, and the cut falls short of the 40% aimed at (signoff/pending). The
clean-clone run of commit f56e0bc, whose trim bench took a 2.4 ns step,
took 25.2 minutes and 134.1 core-minutes, 40% less, but failed its trimmed
offset rows (section 2). An earlier record in this file gave 112 core-minutes for the
same benches on a host about twice as fast.

The time steps are set by the truncation error, and ngspice cuts TRTOL to 1
in decks that hold XSPICE devices. Most steps fall in the few nanoseconds
after the macro's own edges, but the held voltage is set only around each
sampling instant, when track falls and the DAC plates go to vcm for the
readout. An error made after the other edges dies out before the next
instant. The function, thd, trim, wake and startup decks therefore stop 4 ns before each
instant and again 16 ns after it, and resume with XTRTOL 1 inside that
window and XTRTOL 20 outside it, because ngspice reads XTRTOL again at every
resume. A run in which any window missed the tight setting prints an error,
which voids it, and the trim and thd figures fail a record whose sampling
instants leave the 100 ns grid, as a slipped clock would make them.

Trial runs of the first 2.2 µs of the trim deck of mismatch sample 1 at tt
(commit 662754a, extracted amplifier, other blocks schematic) weighed each
setting against a run at RELTOL 1e-4. Their cost is given in Newton
iterations, because the CPU time of one run moved by up to 15% with the load
of the host. Table 6 lists the largest change of any of the run's 21 held
samples.

Table 6. Tolerance settings on the first 2.2 µs of the trim deck

| Setting | Newton iterations | Largest change against RELTOL 1e-4 |
|---------|-------------------|------------------------------------|
| defaults, 0.9 ns maximum step | 37391 (100%) | 1.2 µV |
| RELTOL 1e-4 | 74452 (199%) | |
| maximum step 2.4 ns | 95% | 2.9 µV |
| maximum step 4.9 ns | 97% | 51 µV, the clock slipped by a cycle |
| CHGTOL 3e-14 | 81% | 2.6 µV |
| XTRTOL 2 | 82% | 5.5 µV |
| XTRTOL 7 | 56% | 30 µV |
| XTRTOL 20, 4.9 ns | 31% | 63 µV |
| CHGTOL 1e-13, 4.9 ns | 57% | 19 µV |
| XTRTOL 7, CHGTOL 1e-13, RELTOL 2e-3, 4.9 ns | 25% | 80 µV |
| windows at XTRTOL 1, XTRTOL 20 outside, 2.4 ns (used) | 21531 (58%) | 0.8 µV |
| the same with a 0.9 ns maximum step | 64% | 0.8 µV |
| the same with a 4.9 ns maximum step | 56% | 0.9 µV |
| windows from 1 ns before to 6 ns after, 4.9 ns | 54% | 1.2 µV |
| windows, XTRTOL 7 outside, 4.9 ns | 65% | 0.9 µV |
| windows, XTRTOL 50 outside, 4.9 ns | 33% | 614 µV |
| windows, XTRTOL 20 outside, 9.9 ns | 44% | 10.9 mV |
| windows, 2.4 ns, with device bypass | 57% | 110 µV |

The windows cost little accuracy because the breakpoint 4 ns before each
instant restarts the steps small ahead of the falling edge of track.

The trim deck keeps a 0.9 ns maximum step, because the search decides on the
stand-in's hold copy and not on the plates. The copy follows the plates with
a 250 ps time constant, and its charge lies below ngspice's charge tolerance,
so the truncation error never limits its steps. With 2.4 ns steps the copy
rang and settled up to 0.12 mV away from the plates. In a whole sign-off
run of commit 4c9c200, mismatch sample 5 took code 2 instead of 1 from a sum
that reads exactly zero at 0.9 ns, while its held samples on the plates
stayed within 1.5 µV of those of commit 662754a until the decision.

A whole `signoff run signoff/ocavo_drive.toml` of commit 04c35f9 was compared
row by row with the `.ci/run` of commit 662754a on the same host. All ten trim
codes stayed the same, and every row moved by less than 5% of its limit. The
trimmed offsets moved by at most 1 µV, the chop-reversing part by 0.3 µV, the
untrimmed sigma by 0.05 µV, THD by 0.11 dB and the function error by 4.4 µV.
The chopped gain error moved by up to 30 ppm on single samples (its worst,
sample 3, by 8 ppm). Its samples are held at ±0.38 V, so the part of their
tracking that falls outside the windows likely weighs more there, which was
not checked on its own. Rows of the other benches did not move.
