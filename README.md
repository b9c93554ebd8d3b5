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
`signoff run signoff/ocavo_drive.toml` through `make check` in a fresh clone,
read them on commit 7c2ac3e; the run of commit 9b28e41, whose circuits and
benches are the same, repeated every figure. Every figure in Table 1 comes from
the schematic (sky130A models, junction areas and estimated wire loads),
because the amplifier was not drawn at those commits, and the model is not
built yet. The amplifier is now drawn (layout/amplifier.py), and the benches
simulate its extraction in place of its schematic. The loop and settle benches
have been run at every corner on the extracted amplifier (doc/notes_layout.rst,
section 5), and the whole sign-off has not been repeated on it yet. The corners
are tt at 27 °C and 1.8 V, ss at -40 °C and 85 °C and 1.71 V, and ff at 85 °C
and 1.89 V, and the offset rows take 10 fixed-seed mismatch samples at tt.
Rows that are not met, or not built, stand in `signoff/pending` with their
reasons. The benches were shortened, the trim offsets taken as balanced means
and the project row startup_track added after those runs (section 7), and
Table 1 has not been rerun since.

Table 1. Results (schematic, whole sign-off run)

| Row | Limit | tt | Worst | Status |
|-----|-------|----|-------|--------|
| function_typical, demodulated sample error | ≤ 0.8 mV | 0.095 mV | | met |
| function, every corner | ≤ 0.8 mV | 0.095 mV | 0.121 mV (ss, -40 °C) | met |
| active_current | ≤ 2.4 mA | 1.47 mA | | met |
| settle_40ns | ≤ 0.8 mV | 0.060 mV | 0.155 mV (ss, 85 °C) | met on the schematic, and on the extracted amplifier (0.563 mV at ss, -40 °C) |
| settle_35ns (stretch) | ≤ 0.8 mV | 0.105 mV | 0.889 mV (ss, -40 °C) | printed only |
| thd | ≤ -62 dBc | -78.1 dBc | -78.1 dBc (tt) | met |
| wake | ≤ 0.8 mV | 0.0035 mV | 0.0035 mV (tt) | met |
| powerdown_current | ≤ 2 µA | 0.0007 µA | 0.050 µA (ff, 85 °C) | met |
| startup | ≤ 0.8 mV | 0.0020 mV | 0.0027 mV (ss, -40 °C) | met |
| pm_differential | ≥ 60° | 72.2° | 63.6° (ff, 85 °C) | met |
| pm_common_mode | ≥ 45° | 54.7° | 51.4° (ff, 85 °C) | met |
| offset_trimmed_27, _m40, _85 | ≤ 0.8 mV | | 0.945 mV (85 °C, sample 1); 2 of 10 samples over the limit | not met, see doc/design_notes.rst, 3.11 |
| offset_untrimmed (sigma, reported) | | 3.28 mV sigma | | printed only |
| sndr_model, model_agreement | | | | model not built |
| logic_bench, logic_reset | 0 | 0, 0 | | met |
| planted faults (tail mirror, start-up node, PRBS tap) | caught | | | all three caught |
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

Table 5 lists the benches with the CPU time (user time) of one run at tt,
measured with `signoff sim` on this branch while other jobs kept the
machine's 8 cores loaded (load average near 20), the number of runs in a
whole sign-off, counting each planted fault's reruns of its row at the four
corners, and the core-minutes that these add up to on the same loaded
machine.

Table 5. Benches

| Bench | Purpose | CPU a run | Runs | Core-minutes |
|-------|---------|-----------|------|--------------|
| function | whole macro and controller, 32 samples of a -1 dBFS tone at 3/32 of fs after 0.3 µs; fit of gain, offset and delay, worst demodulated residual; supply current | 2.4 min | 4 | 9.6 |
| settle | track held on, full-scale chopper reversal both ways; error at 40 and 35 ns against 1 µs later | 15 s | 4 + 4 (tail-mirror fault) | 2.0 |
| thd | offset from 16 samples at rest after 0.3 µs, then 128 samples of a -1 dBFS tone at 13/128 of fs, demodulated; harmonics 2 to 5 | 10.3 min | 4 | 41.3 |
| wake | off current with the controller clocked, from a DC point with en low; wake from cold and after 50 ns and 2 µs off, en rising 0.5 ns before a sampling instant | 3.6 min | 4 | 14.3 |
| startup | supply ramped from 0 V in 5 µs with en high; sample 1 µs after the ramp against its chop state 3 µs later | 4.3 min | 4 | 17.3 |
| powerup | supply ramped from 0 V in 5 µs with en and track high and no controller; output 1 µs after the ramp against the operating point (row startup_track) | 24 s | 4 + 4 (start-up fault) | 3.2 |
| loop | differential and common-mode loop gain broken at the amplifier outputs (Middlebrook), track and conversion loads | 9 s | 4 | 0.6 |
| trim | controller trim at 27 °C from 0.2 µs, code reloaded at -40 and 85 °C, 16 held samples each; each offset as the mean of the two chop states' means, with the chop-reversing part d beside it; untrimmed offset from the search's first 16 samples, gain in both chop states | 12.2 min a sample | 10 | 122.3 |
| static | driver offset in both chop states from operating points (design run, no row) | 7 s | 4 | 0.5 |
| trimstep | output offset against forced trim codes 0, ±8, 15 and the search cell (design run, no row) | 9 s | 4 | 0.6 |
| amplifier_dc | supply current of the extracted amplifier alone in unity feedback (signoff/amplifier.toml) | a few seconds | 3 | |
| headroom | operating point of the macro with the inputs at common mode (design run, no row) | 4 s | 4 | 0.3 |
| logic | the controller's self-checking bench and Icarus reset test | 31 s | 1 + 1 (PRBS fault) | 1.0 |
| total | | | 60 | 213 |

Measured the same way and at the same time, the benches before this change
(commit aad954d) add up to 271 core-minutes, against the 140 that the last
whole sign-off took, which puts a whole sign-off now at about 110
core-minutes. The Newton iteration counts of the same runs do not depend on
the machine's load. They fall by 28 % for a trim sample (sample 2 before,
sample 1 after), 25 % for function, 21 % for wake, 17 % for startup and 15 %
for thd, which puts a whole sign-off at about 100 core-minutes. Its longest
single run is one trim sample, so it fits within 30 minutes on 8 cores. No
whole sign-off has been run on these benches yet.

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
