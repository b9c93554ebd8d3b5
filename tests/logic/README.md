# Controller logic

## 1. Design

The controller is synthesisable SystemVerilog in rtl/. It contains the modules prbs, sequencer and trim_search under the top module controller, all clocked at 200 MHz with an asynchronous active-low reset and registered outputs. Every 100 ns sample is 20 ticks of 5 ns. The tick counter runs from rst_n whether or not en is high, and the PRBS steps once a sample from its seed 0x1243, the state 786 steps past all ones, chosen so that chop changes often from the first sample on.

Table 1 gives the phases of one sample while en is high.

| Ticks | track | reset | chop                                  |
|-------|-------|-------|---------------------------------------|
| 0–7   | 1     | 0     | set at the start of tick 0            |
| 8–18  | 0     | 0     | held                                  |
| 19    | 0     | 1     | held                                  |

en passes through a two-flop synchronizer. While it is low, chop, track and reset are parked at 0, 0 and 1. When it rises, the sequencer counts 16 ticks (80 ns) and then waits for the next sample boundary, so the first track edge comes 19 to 38 clocks (90 to 190 ns) after en, and the first sample is taken on a driver that has reached its operating point. The count restarts whenever en falls. A reset leaves it complete, but the synchronizer reads en low for two clocks after rst_n, which restarts it.

In normal operation chop is the PRBS bit of the sample, and prbs_out carries the same bit for a second cell. On the rising edge of valid the controller captures code, chop_tag takes the chop bit that the sample was tracked with, and live_tag is set when that sample had its whole track phase of 8 ticks. Both tags hold until the next valid. A code converted while en was low, during the wake count, or from a track phase cut short by en falling reads live_tag low, and the receiver discards it.

## 2. Trim

A rising edge on trim_start while no trim runs saves the present code and starts a search. trim_start must rise at least two clock periods (10 ns) after en. An edge sooner than that can end the trim on the next clock with trim_done high, trim_ok low and the saved code restored, and one raised together with en or while en is low always does. While a search runs, chop alternates every sample, so every sum holds both chop states equally. Each step waits two settling samples and then sums 2·code − 1023 over its samples. A sum of exactly zero reads as negative. Table 2 lists the steps, where s is the sign found in the first step and m the magnitude kept so far.

| Step        | trim        | half                    | Samples | Decision                          |
|-------------|-------------|-------------------------|---------|-----------------------------------|
| sign        | 0           | off                     | 16      | s = +1 if the sum is positive     |
| bit 8 to 1  | s·(m + bit) | on, adds s·0.25 mV back | 16      | keep the bit if the sum reads s   |
| verify low  | t − 1       | off                     | 8       | the sum must be positive          |
| verify high | t + 1       | off                     | 8       | the sum must read negative        |

At t = ±15 the missing verify code is replaced by t with the search cell shifting 0.25 mV further, and a sum that still reads s there marks the die as saturated. The bit-8 trial must move the sum, against the sign step, by 64 to 96 on the 2·code − 1023 scale (2 to 3 codes a sample). trim_ok is set when both verify sums pass, this live check passes and the die did not saturate. A failed trim, or en falling at any point, restores the saved code and ends with trim_done high and trim_ok low. trim_start and trim_load are ignored while trim_busy is high. trim_load loads trim_value at any other time, and rst_n clears the code.

## 3. Cosimulation

rtl/ocavo_ctl.v wraps the controller for ngspice d_cosim with one 21-bit input vector and one 16-bit output vector, because vlnggen reorders top-level ports. Its header holds the bit map. The d_cosim instance lists both vectors from the most significant bit down. The library is loaded as build/ctl/ocavo_ctl.so relative to the project top directory.

## 4. Targets

The make targets in mk/logic.mk are listed in Table 3.

| Target         | Action                                                                                          | Pass line           |
|----------------|-------------------------------------------------------------------------------------------------|---------------------|
| ctl            | builds build/ctl/ocavo_ctl.so with vlnggen                                                      |                     |
| cosim-smoke    | runs tests/logic/cosim_smoke.sp on the library and checks the sample phases                     | failures = 0        |
| logic-bench    | lints the RTL, builds controller_tb and the model with Verilator and runs it on model/tt.params | BENCH PASS          |
| logic-reset    | runs reset_tb under Icarus and counts outputs that are x or z after reset                       | unknown_outputs = 0 |
| logic-lockstep | builds lockstep_tb with Verilator and runs it, also from `make test`                            | LOCKSTEP PASS       |

## 5. Testbench

controller_tb drives the controller through the real-number model of the macro and SAR cell (model/ocavo_drive_model.sv, described in doc/notes_model.rst), which turns chop, track, reset, trim and half into codes and valid. The model takes its tt parameters from model/tt.params, named at run time by +params=, and the bench stops with an error if the file is missing or a line can't be read. Every case starts from the tt die with the noise off and sets only what it varies through the model's knobs, as Table 4 shows.

| Knob        | Default    | Set by                                                            |
|-------------|------------|-------------------------------------------------------------------|
| offset_v    | tt.params  | each trimmed die, as its raw offset                               |
| reversing_v | tt.params  | split case, 0.4 mV                                                |
| trim_scale  | 1          | trim step cases, 0.4, 1.8 and 1.4                                 |
| chain_scale | 1          | dead chain, 0                                                     |
| noise_scale | 0          | noise cases, 175 µV over noise_v, and 1 for the model's own noise |
| reseed      | fixed seed | each noise case, with 0x0cab05e1d00df00d                          |

The residual of a trimmed die is the model's own offset at the held node referred to the input (residual_v), so it carries the model's trim step, search cell, hold gain and hold offset. Without noise the search leaves a die of positive sign between −cell and step − cell, and a negative die within the mirror of that, so the bound is b = max(cell, step − cell). At tt the step is 0.518 mV and the cell 0.233 mV, which gives b = 0.285 mV. A further 1 µV is allowed for settling. The live check is reported beside the trim step cases as the move of the bit-8 trial in LSB, (8·step − cell)·trim_scale·hold_gain·|gain_dac| / 1.5625 mV.

Table 5 lists the cases. Every failure prints one line starting with FAIL and counts against the case that runs at the time, the phase and chop_tag monitors included. The run ends with a line `miss CASE: N failures` for each case that failed, and then `failures = N`, which sign-off reads as logic.failures. The count does not separate a fault of the controller from an effect of the model.

| Case                  | Expectation                                                                                  |
|-----------------------|----------------------------------------------------------------------------------------------|
| PRBS                  | first 32 bits, 32831 bits against the recurrence, period 32767                               |
| phases                | every sample has 20 ticks, track in ticks 0–7, reset in tick 19, chop moving only at tick 0  |
| chop_tag              | equals the chop of the sample last captured, compared on the falling edge that reads valid   |
| en low                | chop, track and reset parked for 500 clocks                                                  |
| wake                  | en raised in each of the 20 ticks, outputs parked, first track 19 to 38 clocks after en      |
| live_tag              | high exactly for a code whose sample was tracked for 8 ticks, and at least one short sample  |
| named                 | raw ±0.24, ±0.26, ±0.70, +2.4, +2.99, +3.01, ±7.4 mV end trim_ok within ±b                   |
| split                 | reversing_v 0.4 mV, raw −3.0 to +3.0 mV in 0.1 mV steps, trim_ok within ±(b + 0.4 mV)        |
| sweep                 | 1501 dice over ±15 model trim steps (±7.77 mV at tt), each trim_ok within ±b                 |
| saturated             | ±9 mV ends with trim_ok low and the previous code                                            |
| dead chain            | chain_scale = 0 ends with trim_ok low and the previous code                                  |
| trim step 0.4 and 1.8 | fails the live check, previous code kept                                                     |
| trim step 1.4         | reported only, because its 3.3 LSB move can read as 3 codes, inside the live check           |
| abort                 | en dropped in each of the seven steps restores the previous code                             |
| restart while busy    | trim_start and trim_load during a trim change neither result nor length                      |
| code register         | rst_n clears, trim_load restores, en toggling holds the code                                 |
| noise                 | 300 dice with 175 µV rms held noise, at least 90% trimmed, every trimmed die within ±0.8 mV  |
| noise at tt           | the same 300 dice and rules with the model's own held noise (noise_scale 1)                  |

## 6. Lockstep test

trim_search keeps each sum as a low byte, a pending carry and a high byte, and takes every decision from registered candidates, so that the controller meets 200 MHz at the slow corner. lockstep_tb checks that this changed nothing at the ports. It runs the controller beside controller_reference, which mk/logic.mk makes in build/logic by renaming rtl/controller.sv and its trim_search instance, so that it contains trim_search_reference, the previous trim search kept in tests/logic. Both get the same inputs, and all sixteen output bits are compared at every falling clock edge. The first 20 differences are printed as FAIL lines, and any difference ends the run with a non-zero exit.

The stimulus comes from a fixed-seed xorshift generator over 6,000,000 clocks. trim_start and trim_load come at random times, while busy too. en drops for 1 to 300 clocks, some drops being aimed at the clocks around the last sample of a step, and rst_n is asserted a few times. Each trim draws one of the code modes in Table 6 and one of the valid modes in Table 7, and either can change at random times.

| Code mode | Codes                                                                       |
|-----------|-----------------------------------------------------------------------------|
| uniform   | 0 to 1023                                                                   |
| middle    | 510 to 513, so that sums of exactly zero are common                         |
| extreme   | all 0 or all 1023 with one in eight flipped, which reaches the full ±16368  |
| die       | a die of random offset, step and noise that follows the reference's trim and half |

| Valid mode | Timing                                   |
|------------|------------------------------------------|
| sample     | high for one clock in every 20           |
| random     | high for 1 to 3 clocks, low for 1 to 24  |
| fastest    | a rising edge every second clock         |
| held       | high and low for 1 to 30 clocks each     |

The run must also reach the counts in Table 8, read from the reference, or it fails. Every sum is even, so the live move never equals 63 or 97, and live_edges counts moves of 62, 64, 96 and 98. The last column gives the counts of the committed run.

| Count           | Event                                                  | Minimum | Run  |
|-----------------|--------------------------------------------------------|---------|------|
| resets          | rst_n asserted                                         | 5       | 43   |
| whole_trims     | trims that reached the high verify decision            | 1000    | 2756 |
| passed_trims    | trim_ok rising                                         | 50      | 189  |
| aborts          | trims aborted by en falling                            | 200     | 2452 |
| decision_aborts | aborts while a decision was pending                    | 10      | 264  |
| zero_sums       | decisions on a sum of exactly zero                     | 100     | 593  |
| full_sums       | decisions on a sum of ±16368                           | 100     | 502  |
| live_edges      | live moves at the edges of 64 to 96                    | 20      | 306  |
| low_clamps      | low verify codes clamped at −15                        | 10      | 516  |
| high_clamps     | high verify codes clamped at +15                       | 10      | 441  |
| saturations     | trims that ended saturated                             | 10      | 437  |
