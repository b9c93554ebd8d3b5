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

Table 1 lists the binding rows at the typical corner, as this version of the
design meets them. Every figure below comes from the schematic (sky130A
models, junction areas and estimated wire loads), from the named
`signoff sim` run at tt_27C_1v80; none comes from an extracted layout yet,
and the model is not built yet. The other corners, the mismatch rows and the
rows that this table leaves out stand in `signoff/pending` with their
reasons.

Table 1. Results at tt, 27 °C, 1.8 V (schematic)

| Row | Limit | Figure | Run |
|-----|-------|--------|-----|
| function_typical, demodulated sample error | ≤ 0.8 mV | RESULT_FUNCTION | `signoff sim signoff/ocavo_drive.toml function --corner tt_27C_1v80` |
| active_current | ≤ 2.4 mA | RESULT_IDD | same run |
| settle_40ns | ≤ 0.8 mV | RESULT_SETTLE | `signoff sim signoff/ocavo_drive.toml settle --corner tt_27C_1v80` |
| settle_35ns (stretch) | ≤ 0.8 mV | RESULT_SETTLE35 | same run |
| thd | ≤ -62 dBc | RESULT_THD | `signoff sim signoff/ocavo_drive.toml thd --corner tt_27C_1v80` |
| wake | ≤ 0.8 mV | RESULT_WAKE | `signoff sim signoff/ocavo_drive.toml wake --corner tt_27C_1v80` |
| powerdown_current | ≤ 2 µA | RESULT_OFF | same run |
| startup | ≤ 0.8 mV | RESULT_STARTUP | `signoff sim signoff/ocavo_drive.toml startup --corner tt_27C_1v80` |
| pm_differential | ≥ 60° | RESULT_PMD | `signoff sim signoff/ocavo_drive.toml loop --corner tt_27C_1v80` |
| pm_common_mode | ≥ 45° | RESULT_PMC | same run |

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

`make trim DIE=mc7` runs the controller's trim on mismatch instance 7 at
27 °C and then at -40 and 85 °C. `make gmid` writes the gm/ID tables that
sized the devices to build/gmid.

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
| signoff/ | sign-off configuration, the copy of the locked limits and the pending list |
| tests/ | tests of the measurements, the controller's benches (tests/logic), block test decks (tests/blocks) |
| tools/ | gm/ID tables (gmid.py) and single-die runs (die.py) |
| doc/ | design notes, design review, block notes |

## 7. Benches

Table 4 lists the benches with the CPU time of one run at tt on one core, at
the tolerances they keep (ngspice defaults, 1 ns maximum step).

| Bench | Purpose | CPU |
|-------|---------|-----|
| function | whole macro and controller, 32 samples of a -1 dBFS tone at 3/32 of fs after 1 µs; fit of gain, offset and delay, worst demodulated residual; supply current | CPU_FUNCTION |
| settle | track held on, full-scale chopper reversal both ways; error at 40 and 35 ns against 1 µs later | CPU_SETTLE |
| thd | offset from 16 samples at rest, then 128 samples of a -1 dBFS tone at 13/128 of fs, demodulated; harmonics 2 to 5 | CPU_THD |
| wake | off current with the controller clocked, from a DC point with en low; wake from cold and after 50 ns and 2 µs off, en rising 0.5 ns before a sampling instant | CPU_WAKE |
| startup | supply ramped from 0 V in 5 µs with en high; sample 1 µs after the ramp against its chop state 3 µs later | CPU_STARTUP |
| loop | differential and common-mode loop gain broken at the amplifier outputs (Middlebrook), track and conversion loads | CPU_LOOP |
| trim | controller trim at 27 °C, code reloaded at -40 and 85 °C, 16 held samples each; untrimmed offset and gain in both chop states | CPU_TRIM |
| headroom | operating point of the macro with the inputs at common mode | a few seconds |
| logic | the controller's self-checking bench and Icarus reset test | about 30 s |
