# ocavo-drive

ocavo-drive is a hard macro for a SKY130 radio receiver. It is a fully
differential class-AB driver for the 1 pF sampling capacitors of a 10-bit,
10 MS/s SAR cell, made for analog designers who place it beside their SAR.
A PRBS random chopper at its input lets the receiver demodulate the
amplifier's offset away as the plain mean of the held samples, a signed
5-bit current trim cancels that offset at production, and the macro wakes in
under 500 ns between bursts. The circuit is hand-written SPICE on the sky130A
kit. Its controller is synthesisable SystemVerilog that runs inside ngspice
through d_cosim and Verilator.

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
            controller (rtl/): sequencer, PRBS-15, trim search ─► chop, track, reset, trim, half
```

## 2. Results

Table 1 lists the specification's rows as the whole sign-off run,
`signoff run` on each configuration in signoff/ through `make check` in a
fresh clone, read them on commit cdb4cd1. The amplifier is drawn
(layout/amplifier.py, doc/notes_layout.rst) and every bench simulates its
extraction (capacitance only, fingers merged back into their devices), so
every amplifier figure comes from the extracted layout. The other blocks are
schematics with junction areas and estimated wire loads, and the model is not
built yet. The corners are tt at 27 °C and 1.8 V, ss at -40 °C and 85 °C and
1.71 V, and ff at 85 °C and 1.89 V, and the offset rows take 10 fixed-seed
mismatch samples at tt. Rows that are not met, or not built, stand in
`signoff/pending` with their reasons.

Table 1. Results (extracted amplifier, whole sign-off run of cdb4cd1)

| Row | Limit | tt | Worst | Status |
|-----|-------|----|-------|--------|
| function_typical, demodulated sample error | ≤ 0.8 mV | 0.090 mV | | met |
| function, every corner | ≤ 0.8 mV | 0.090 mV | 0.169 mV (ss, -40 °C) | met |
| active_current | ≤ 2.4 mA | 1.94 mA | | met |
| settle_40ns | ≤ 0.8 mV | 0.053 mV | 0.521 mV (ss, -40 °C) | met |
| settle_35ns (stretch) | ≤ 0.8 mV | 0.014 mV | 2.24 mV (ss, -40 °C) | printed only, missed |
| thd | ≤ -62 dBc | | -77.3 dBc (ss, -40 °C) | met |
| wake | ≤ 0.8 mV | | 0.018 mV (ff, 85 °C) | met |
| powerdown_current | ≤ 2 µA | | 0.050 µA (ff, 85 °C) | met |
| startup | ≤ 0.8 mV | | 0.015 mV (ss, 85 °C) | met |
| pm_differential | ≥ 60° | | 65.8° (ff, 85 °C) | met |
| pm_common_mode | ≥ 45° | 59.7° | 59.7° (tt) | met |
| offset_trimmed_27 | ≤ 0.8 mV | | 0.389 mV (sample 5) | met |
| offset_trimmed_m40 | ≤ 0.8 mV | | 0.405 mV (sample 5) | met |
| offset_trimmed_85 | ≤ 0.8 mV | | 0.412 mV (sample 10) | met |
| offset_untrimmed (sigma, reported) | | 1.62 mV sigma | | printed, project goal ≤ 2.25 mV met |
| offset_chop_reversing, d (project) | ≤ 0.3 mV | | 0.195 mV (sample 5) | goal met |
| gain_chopped (project) | ≤ 1000 ppm | | 308 ppm (sample 3) | goal met |
| trim_step_drift (project) | ≤ 3% | 2.40% | | goal met |
| startup_track (project) | ≤ 0.8 mV | | 0.0014 mV (ss, -40 °C) | met |
| sndr_model, model_agreement | | | | model not built |
| logic_bench, logic_reset | 0 | 0, 0 | | met |
| crossings (signoff/crossed.toml) | ≥ 60°, ≥ 45°, ≤ 0.8 mV | | 60.7°, 54.4°, 0.151 mV | met |
| amplifier_current (signoff/amplifier.toml) | 1.0 to 2.6 mA | 1.65 mA | 1.26 and 2.18 mA | met, DRC and LVS clean |
| planted faults | caught | | | tail mirror (104.7 to 528.2 mV), PRBS tap (18 failures), start-up node (723 mV at ss, -40 °C), missing input-pair contact (LVS) |
| flow rows | | | | flow not run yet |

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
| `make gmid` | gm/ID tables that sized the devices, in build/gmid | |

## 5. Tools

The project needs ngspice 45 with d_cosim, Verilator, Icarus Verilog, the
sky130A kit under `$PDK_ROOT`, Python 3 (packages in requirements.txt, which
the make targets install) and the sign-off command `signoff`. Sign-off is
`signoff run` on each configuration in signoff/. Only a run whose last line
reads `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing
item stands in signoff/pending, which lists what is not met or not built yet,
with its reason.

## 6. Sources

Table 4 lists the sources.

| Path | Contents |
|------|----------|
| cells/ | one SPICE subcircuit a block: bias, chopper, amplifier, cmfb, sampler, and the top cell ocavo_drive |
| rtl/ | controller: prbs, sequencer, trim_search, controller, and the d_cosim wrapper ocavo_ctl.v |
| benches/ | ngspice decks of the sign-off benches, and harness.spice (clock, controller and SAR stand-in) |
| ocavo/ | measurements of the bench records (measure.py) and the figures printed after each run (post.py) |
| layout/ | the amplifier's layout script (amplifier.py) and its picture (plot.py) |
| signoff/ | sign-off configurations of the macro and of the drawn amplifier, the copy of the locked limits and the pending list |
| tests/ | tests of the measurements, the controller's benches (tests/logic), block test decks (tests/blocks), crossed-corner configuration (tests/crossed) |
| tools/ | gm/ID tables (gmid.py), single-die runs (die.py) and the mismatch record (mismatch.py) |
| doc/ | design notes, design review, block notes, layout notes, crossed corners, mismatch record |

## 7. Benches

The benches that run the macro with its controller (function, thd, wake,
startup and trim) include benches/harness.spice, which holds the clock, the
controller and the SAR stand-in. The stand-in's readout, rail and hold-copy
switches are conductances with smooth gates in time, and valid is a second
digital clock, so the stand-in adds no breakpoints to the transient. It still
loads the macro as a SAR does: after each sampling instant the DAC plates go
to vcm for the readout and then to a rail by the sample's sign, through
1 kΩ, and each comparator plate carries 30 fF. These benches keep the
ngspice defaults with KLU and a 0.9 ns maximum step, because a 1 ns step from
a clock edge lands exactly on the controller's next output change, which
once failed to converge in the startup bench. The other benches keep a 1 ns
maximum step.

Table 5 lists the benches with the time of one run in the whole sign-off of
commit cdb4cd1 (`.ci/run` in a fresh clone on an idle 8-core machine), taken
from each run folder as the time between its deck and its log, with eight
runs sharing the eight cores, the number of runs, counting each planted
fault's reruns, and the core-minutes they add up to. The benches with no row
(headroom, static, noise, trimabort) are design runs that `make check` does
not run.

Table 5. Benches

| Bench | Purpose | Time a run | Runs | Core-minutes |
|-------|---------|-----------|------|--------------|
| trim | controller trim at 27 °C from 0.2 µs, code reloaded at -40 and 85 °C, 16 held samples each; each offset as the mean of the two chop states' means, with the chop-reversing part d beside it; untrimmed offset from the search's first 16 samples, gain in both chop states | 9.5 min | 10 | 94.5 |
| thd | offset from 16 samples at rest after 0.3 µs, then 128 samples of a -1 dBFS tone at 13/128 of fs, demodulated; harmonics 2 to 5 | 9.4 min | 4 | 37.4 |
| function | whole macro and controller, 32 samples of a -1 dBFS tone at 3/32 of fs after 0.3 µs; fit of gain, offset and delay, worst demodulated residual; supply current | 2.3 min | 4 | 9.2 |
| settle | track held on, full-scale chopper reversal both ways; error at 40 and 35 ns against 1 µs later | 14 s | 4 + 4 (tail-mirror fault) | 1.4 |
| wake | off current with the controller clocked, from a DC point with en low; wake from cold and after 50 ns and 2 µs off, en rising 0.5 ns before a sampling instant | 3.1 min | 4 | 12.4 |
| startup | supply ramped from 0 V in 5 µs with en high; sample 1 µs after the ramp against its chop state 3 µs later | 3.8 min | 4 | 15.3 |
| powerup | supply ramped from 0 V in 5 µs with en and track high and no controller; output 1 µs after the ramp against the operating point (row startup_track) | 19 s, 1.6 min with the fault | 4 + 4 (start-up fault) | 7.5 |
| loop | differential and common-mode loop gain broken at the amplifier outputs (Middlebrook), track and conversion loads | 13 s | 4 + 2 (signoff/crossed.toml) | 1.2 |
| trimstep | forced trim codes ±8 and ±15 at -40, 27 and 85 °C, drift of the step from 27 °C | 15 s | 1 | 0.3 |
| logic | the controller's self-checking bench and Icarus reset test | 31 s | 1 + 1 (PRBS fault) | 1.0 |
| amplifier_dc | supply current of the extracted amplifier alone in unity feedback (signoff/amplifier.toml) | a few seconds | 3 | |
| total | | | | 179 by run folder, 181 by `time` |

The whole `.ci/run` of cdb4cd1 took 31 minutes and 181 core-minutes (the
user time of every process it started). The run of df2c3e6, whose benches are
the same, took 28 minutes and 159 core-minutes, within the 30 minutes that
the project allows but over its 150 core-minutes, so the sign-off time stands
in signoff/pending. On a 2-core machine it would take about 85 to 95 minutes,
within CI's 120.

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
