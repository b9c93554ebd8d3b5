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

Table 1 lists the specification's rows as the whole sign-off run,
`signoff run` on each configuration in signoff/ through `make check` in a
fresh clone, read them on commit ee4caf4. The amplifier is drawn
(layout/amplifier.py, doc/notes_layout.rst) and every bench simulates its
extraction (capacitance only, fingers merged back into their devices), so
every amplifier figure comes from the extracted layout. The other blocks are
schematics with junction areas, and sign-off labels these figures
"schematic" because not every block is drawn. The model rows come from the
real-number model (model/, doc/notes_model.rst) fitted at each corner to
transistor runs of the same netlists, the logic rows from the controller's
RTL, and the flow rows from the routed controller (doc/notes_flow.rst). The
corners are tt at 27 °C and 1.8 V, ss at -40 °C and 85 °C and 1.71 V, and ff
at 85 °C and 1.89 V, and the offset rows take 10 fixed-seed mismatch samples
at tt. `signoff run signoff/ocavo_drive.toml` ended in SIGNOFF PASS, as did
signoff/amplifier.toml and signoff/crossed.toml. doc/datasheet.rst gives the
same run as a datasheet.

Table 1. Results (whole sign-off run of ee4caf4)

| Row | Limit | tt | Worst | View | Status |
|-----|-------|----|-------|------|--------|
| function_typical, demodulated sample error | ≤ 0.8 mV | 0.090 mV | | extracted amplifier | met |
| function, every corner | ≤ 0.8 mV | 0.090 mV | 0.169 mV (ss, -40 °C) | extracted amplifier | met |
| active_current | ≤ 2.4 mA | 1.94 mA | | extracted amplifier | met |
| settle_40ns | ≤ 0.8 mV | 0.053 mV | 0.521 mV (ss, -40 °C) | extracted amplifier | met |
| settle_35ns (stretch) | ≤ 0.8 mV | 0.014 mV | 2.24 mV (ss, -40 °C) | extracted amplifier | printed only, missed |
| thd | ≤ -62 dBc | -79.5 dBc | -77.3 dBc (ss, -40 °C) | extracted amplifier | met |
| wake | ≤ 0.8 mV | 0.012 mV | 0.018 mV (ff, 85 °C) | extracted amplifier | met |
| powerdown_current | ≤ 2 µA | | 0.050 µA (ff, 85 °C) | extracted amplifier | met |
| startup | ≤ 0.8 mV | | 0.015 mV (ss, 85 °C) | extracted amplifier | met |
| pm_differential | ≥ 60° | | 65.8° (ff, 85 °C) | extracted amplifier | met |
| pm_common_mode | ≥ 45° | 59.7° | 59.7° (tt) | extracted amplifier | met |
| offset_trimmed_27 | ≤ 0.8 mV | | 0.389 mV (sample 5) | extracted amplifier | met |
| offset_trimmed_m40 | ≤ 0.8 mV | | 0.405 mV (sample 5) | extracted amplifier | met |
| offset_trimmed_85 | ≤ 0.8 mV | | 0.412 mV (sample 10) | extracted amplifier | met |
| offset_untrimmed (sigma, reported) | | 1.62 mV sigma | | extracted amplifier | printed, project goal ≤ 2.25 mV met |
| sndr_model | ≥ 56 dB | 58.7 dB | 58.2 dB (ff, 85 °C) | model | met |
| model_agreement | ≤ 0.3 mV | 0.058 mV | 0.094 mV (ff, 85 °C) | model against extracted amplifier | met |
| logic_bench, logic_reset | 0 | 0, 0 | | RTL around the model | met |
| flow_setup_slack | ≥ 0 ns | | 0.372 ns (ss_100C_1v60) | routed controller | met |
| flow_hold_slack | ≥ 0 ns | | 0.150 ns (ff_n40C_1v95) | routed controller | met |
| flow_violations | 0 | | 0 | routed controller | met |
| offset_chop_reversing, d (project) | ≤ 0.3 mV | | 0.195 mV (sample 5) | extracted amplifier | goal met |
| gain_chopped (project) | ≤ 1000 ppm | | 308 ppm (sample 3) | extracted amplifier | goal met |
| trim_step_drift (project) | ≤ 3% | 2.40% | | extracted amplifier | goal met |
| sndr_residual, 0.4 mV residual offset (project) | ≥ 56 dB | 57.0 dB | 56.7 dB (ff, 85 °C) | model | goal met |
| startup_track (project) | ≤ 0.8 mV | | 0.0014 mV (ss, -40 °C) | extracted amplifier | met |
| crossings (signoff/crossed.toml) | ≥ 60°, ≥ 45°, ≤ 0.8 mV | | 60.7°, 54.4°, 0.151 mV | extracted amplifier | met |
| amplifier_current (signoff/amplifier.toml) | 1.0 to 2.6 mA | 1.65 mA | 1.26 and 2.18 mA | extracted amplifier | met, DRC and LVS clean |
| planted faults | caught | | | | tail mirror on settle_40ns (104.7 to 528.2 mV) and on sndr_model (4.2 to 28.3 dB), PRBS tap (18 failures), start-up node (723 mV at ss, -40 °C), missing input-pair contact (LVS) |

The flow's slow and fast corners are the kit's sky130_fd_sc_hd Liberty at
ss, 100 °C, 1.60 V and ff, -40 °C, 1.95 V, with a 5% derate, and lie outside
the macro's own corners on both sides.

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

Table 5 lists the benches with the time of one run in the whole sign-off of
commit ee4caf4 (`.ci/run` in a fresh clone with an empty HOME on an idle
8-core machine), taken from each run folder as the time between its deck (or
command) and its last log, with the runs sharing the eight cores, the number
of runs, counting each planted fault's reruns, and the minutes they add up
to. The benches with no row (headroom, static, noise, trimabort) are design
runs that `make check` does not run.

Table 5. Benches

| Bench | Purpose | Time a run | Runs | Minutes |
|-------|---------|-----------|------|---------|
| trim | controller trim at 27 °C from 0.2 µs, code reloaded at -40 and 85 °C, 16 held samples each; each offset as the mean of the two chop states' means, with the chop-reversing part d beside it; untrimmed offset from the search's first 16 samples, gain in both chop states | 4.9 min | 10 | 48.9 |
| thd | offset from 16 samples at rest after 0.3 µs, then 128 samples of a -1 dBFS tone at 13/128 of fs, demodulated; harmonics 2 to 5 | 4.7 min | 4 | 18.6 |
| startup | supply ramped from 0 V in 5 µs with en high; sample 1 µs after the ramp against its chop state 3 µs later | 2.0 min | 4 | 8.2 |
| wake | off current with the controller clocked, from a DC point with en low; wake from cold and after 50 ns and 2 µs off, en rising 0.5 ns before a sampling instant | 1.8 min | 4 | 7.3 |
| flow | the controller through the stock OpenROAD flow on one thread, timed at the slow and fast Liberty corners | 6.1 min | 1 | 6.1 |
| powerup | supply ramped from 0 V in 5 µs with en and track high and no controller; output 1 µs after the ramp against the operating point (row startup_track) | 13 s, 85 s with the fault | 4 + 4 (start-up fault) | 6.5 |
| model | the model bench's own step, loop, .noise and static runs, the fit, the controller's trim on the model and two 8192-sample tone records | 48 s, 39 s with the fault | 4 + 4 (tail-mirror fault) | 5.8 |
| function | whole macro and controller, 32 samples of a -1 dBFS tone at 3/32 of fs after 0.3 µs; fit of gain, offset and delay, worst demodulated residual; supply current | 78 s | 4 | 5.2 |
| settle | track held on, full-scale chopper reversal both ways; error at 40 and 35 ns against 1 µs later | 7 s | 4 + 4 (tail-mirror fault) | 0.9 |
| logic | the controller's self-checking bench around the model and the Icarus reset test | 18 s, 47 s with the fault | 1 + 1 (PRBS fault) | 1.1 |
| loop | differential and common-mode loop gain broken at the amplifier outputs (Middlebrook), track and conversion loads | 7 s | 4 + 2 (signoff/crossed.toml) | 0.7 |
| trimstep | forced trim codes ±8 and ±15 at -40, 27 and 85 °C, drift of the step from 27 °C | 14 s | 1 | 0.2 |
| amplifier_dc | supply current of the extracted amplifier alone in unity feedback (signoff/amplifier.toml) | a few seconds | 3 | |
| total | | | | 109 by run folder |

The whole `.ci/run` of ee4caf4 took 23 minutes and 112 core-minutes (the
user and system time of every process it started), within the project's 30
minutes on 8 cores and 150 core-minutes. On a 2-core machine it would take
about an hour, within CI's 120 minutes. The figures of earlier commits in
this file's history came from a machine that ran the same benches about
1.9 times as slowly (the trim bench took 9.5 minutes a run there). There
this run would take about 44 minutes and 220 core-minutes, over both limits,
so the limits hold on a machine of this speed only.

Table 6 compares the figures at tt of the changed benches with runs of
commit aad954d. Trim figures are those of mismatch sample 1, and both trim
columns are read with the balanced mean.

Table 6. Figures at tt before and after the bench changes (schematic)

| Figure | Before | After |
|--------|--------|-------|
| function.error_mv | 0.0955 | 0.1103 |
| function.idd_ma | 1.4696 | 1.4652 |
| thd.thd_dbc | -78.22 | -78.13 |
| wake.error_mv | 0.0038 | 0.0086 |
| wake.off_ua | 0.00071 | 0.00071 |
| startup.error_mv | 0.0020 | 0.0071 |
| trim.untrimmed_mv | 3.1927 | 3.1926 |
| trim.offset_27_mv, _m40_mv, _85_mv | 0.1838, 0.0365, 0.2615 | 0.1834, 0.0364, 0.2618 |
| trim.d_mv | 0.0389 | 0.0388 |

The function bench now fits its 32 samples from 0.3 µs instead of 1 µs, which
alone moves its error to 0.1008 mV. At a constant input the held samples of
one chop state now spread by about 15 µV instead of 7 µV, following the sign
of the sample before. This accounts for the rest of the change in function,
wake and startup. Reading out later, shortening the rail phase and driving
the plates through 50 Ω each left it unchanged, and its cause is not known.
At ss and -40 °C, design runs of the final startup, function and wake benches
converged and read 0.0028, 0.133 and 0.0047 mV. The powerup bench read at most
0.0005 mV at the three corners other than tt, and 697 mV at tt and 735 mV at
ss and -40 °C with the start-up fault planted. At 85 °C the faulty bias still
starts, so the fault shows at tt and -40 °C only.

The time steps are set by the truncation error, and ngspice cuts TRTOL to 1
in decks that hold XSPICE devices. Most steps fall in the few nanoseconds
after the macro's own edges, but the held voltage is set only around each
sampling instant, when track falls and the DAC plates go to vcm for the
readout. An error made after the other edges dies out before the next
instant. The function, thd and trim decks therefore stop 4 ns before each
instant and again 16 ns after it, and resume with XTRTOL 1 inside that
window and XTRTOL 20 outside it, because ngspice reads XTRTOL again at every
resume. A run in which any window missed the tight setting prints an error,
which voids it, and the trim and thd figures fail a record whose sampling
instants leave the 100 ns grid, as a slipped clock would make them.

Trial runs of the first 2.2 µs of the trim deck of mismatch sample 1 at tt
(commit 662754a, extracted amplifier, other blocks schematic) weighed each
setting against a run at RELTOL 1e-4. Their cost is given in Newton
iterations, because the CPU time of one run moved by up to 15% with the load
of the host. Table 7 lists the largest change of any of the run's 21 held
samples.

Table 7. Tolerance settings on the first 2.2 µs of the trim deck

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
