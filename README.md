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
reasons.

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
sign-off's sample 7, whose deck is laid out differently. `make gmid` writes the gm/ID tables that
sized the devices to build/gmid. `make layout` draws the amplifier to build/layout/amplifier.gds
and extracts it. `make crossed` runs the block decks and the
loop, settle, headroom, wake and startup benches at crossed corners outside
CI, and writes build/crossed/summary.txt (doc/crossed_corners.rst).

## 5. Tools

The project needs ngspice 45 with d_cosim, Verilator, Icarus Verilog, the
sky130A kit under `$PDK_ROOT`, Python 3 (packages in requirements.txt, which
the make targets install) and the sign-off command `signoff`. Sign-off is
`signoff run` on each configuration in signoff/. Only a run whose last line
reads `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing
item stands in signoff/pending, which lists what is not met or not built yet,
with its reason.

## 6. Sources

Table 3 lists the sources.

| Path | Contents |
|------|----------|
| cells/ | one SPICE subcircuit a block: bias, chopper, amplifier, cmfb, sampler, and the top cell ocavo_drive |
| rtl/ | controller: prbs, sequencer, trim_search, controller, and the d_cosim wrapper ocavo_ctl.v |
| benches/ | ngspice decks of the sign-off benches, and harness.spice (clock, controller and SAR stand-in) |
| ocavo/ | measurements of the bench records (measure.py) and the figures printed after each run (post.py) |
| layout/ | the amplifier's layout script (amplifier.py) and its picture (plot.py) |
| signoff/ | sign-off configurations of the macro and of the drawn amplifier, the copy of the locked limits and the pending list |
| tests/ | tests of the measurements, the controller's benches (tests/logic), block test decks (tests/blocks), crossed-corner configuration (tests/crossed) |
| tools/ | gm/ID tables (gmid.py) and single-die runs (die.py) |
| doc/ | design notes, design review, block notes, layout notes, crossed corners |

## 7. Benches

Table 4 lists the benches with the wall time of one run at tt on one core, at
the tolerances they keep (ngspice defaults with KLU, 1 ns maximum step),
measured with other runs sharing the machine's 8 cores. A whole sign-off runs
the benches of every corner and mismatch sample in parallel and takes about an
hour on 8 cores; the trim samples are the longest part.

| Bench | Purpose | CPU |
|-------|---------|-----|
| function | whole macro and controller, 32 samples of a -1 dBFS tone at 3/32 of fs after 1 µs; fit of gain, offset and delay, worst demodulated residual; supply current | 3.6 min |
| settle | track held on, full-scale chopper reversal both ways; error at 40 and 35 ns against 1 µs later | 18 s |
| thd | offset from 16 samples at rest, then 128 samples of a -1 dBFS tone at 13/128 of fs, demodulated; harmonics 2 to 5 | 13 min |
| wake | off current with the controller clocked, from a DC point with en low; wake from cold and after 50 ns and 2 µs off, en rising 0.5 ns before a sampling instant | 4.2 min |
| startup | supply ramped from 0 V in 5 µs with en high; sample 1 µs after the ramp against its chop state 3 µs later | 5 min |
| loop | differential and common-mode loop gain broken at the amplifier outputs (Middlebrook), track and conversion loads | 45 s |
| trim | controller trim at 27 °C, code reloaded at -40 and 85 °C, 16 held samples each; untrimmed offset and gain in both chop states | 13 min a sample |
| headroom | operating point of the macro with the inputs at common mode (design run, no row) | a few seconds |
| amplifier_dc | supply current of the extracted amplifier alone in unity feedback (signoff/amplifier.toml) | a few seconds |
| trimstep | output offset against forced trim codes 0, ±8, 15 and the search cell (design run, no row) | a few seconds |
| logic | the controller's self-checking bench and Icarus reset test | about 30 s |
