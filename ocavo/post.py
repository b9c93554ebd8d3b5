# ---------------------------------------------------------------------------
# post.py  Figures printed after each bench run
# ---------------------------------------------------------------------------
"""python3 -m ocavo.post BENCH [DIR]

Reads the records a bench deck wrote in its run folder ($SIGNOFF_DIR, or DIR)
and prints its figures as name = value lines.
"""
import os
import sys

import numpy as np

from ocavo import measure
from ocavo.measure import MeasureError

VDD_DEFAULT = 1.8


def supply(folder):
    value = os.environ.get("SIGNOFF_VDD")
    if value:
        return float(value)
    path = os.path.join(folder, "vdd.txt")
    if os.path.exists(path):
        return float(open(path).read().split()[0])
    return VDD_DEFAULT


def emit(name, value):
    print(f"{name} = {value:.6g}")


# ---------------------------------------------------------------------------
# loop
# ---------------------------------------------------------------------------

def loop(folder):
    margins = {"diff": [], "cm": []}
    for state in ("track", "conversion"):
        volts = measure.read_ac(os.path.join(folder, f"loop_{state}_v.txt"),
                                ["return_p", "return_n", "forward_p", "forward_n"])
        amps = measure.read_ac(os.path.join(folder, f"loop_{state}_i.txt"), ["source_p", "source_n"])
        if not np.allclose(volts["frequency"], amps["frequency"]):
            raise MeasureError("voltage and current runs on different frequencies")
        frequency = volts["frequency"]

        # current from each injection node into the return side, and into the forward side
        into_return = {side: -amps[f"source_{side}"] for side in "pn"}
        into_forward = {"p": 1 + amps["source_p"], "n": amps["source_n"]}

        for mode, sign in (("diff", -1), ("cm", 1)):
            tv = -(volts["return_p"] + sign * volts["return_n"]) / (volts["forward_p"] + sign * volts["forward_n"])
            ti = (into_return["p"] + sign * into_return["n"]) / (into_forward["p"] + sign * into_forward["n"])
            crossover, margin = measure.phase_margin(frequency, *split(measure.middlebrook(tv, ti)))
            emit(f"crossover_{mode}_{state}_mhz", crossover / 1e6)
            emit(f"pm_{mode}_{state}_deg", margin)
            margins[mode].append(margin)

    emit("pm_diff_deg", min(margins["diff"]))
    emit("pm_cm_deg", min(margins["cm"]))


def split(loop_gain):
    return loop_gain.real, loop_gain.imag


# ---------------------------------------------------------------------------
# function
# ---------------------------------------------------------------------------

FUNCTION_START, FUNCTION_SAMPLES = 0.3e-6, 32
READOUT_DELAY = 20e-9
RESISTANCE_STEP = 0.5e-9


def function(folder):
    vdd = supply(folder)
    record = measure.read_wrdata(os.path.join(folder, "function.txt"),
                                 ["track", "chop", "held", "x", "pins", "iinp"])
    instants, held, sign, _ = measure.held_samples(record, vdd, READOUT_DELAY, start=FUNCTION_START)
    if len(held) < FUNCTION_SAMPLES:
        raise MeasureError(f"{len(held)} held samples after {FUNCTION_START * 1e6:g} us, {FUNCTION_SAMPLES} needed")
    instants = instants[:FUNCTION_SAMPLES]
    held, sign = held[:FUNCTION_SAMPLES], sign[:FUNCTION_SAMPLES]
    gain, offset, delay, residual = measure.fit_with_delay(record, instants, held, sign)
    emit("gain", gain)
    emit("delay_ns", delay * 1e9)
    emit("offset_mv", offset / gain * 1e3)
    emit("error_mv", float(np.max(np.abs(residual))) / abs(gain) * 1e3)
    emit("rin_ohm", input_resistance(record, FUNCTION_START))


def input_resistance(record, start):
    """Differential resistance at the pins (inp less inn over the current into
    inp), from a straight-line fit over the record after start."""
    time = record["time"]
    if time[-1] - start < 1e-6:
        raise MeasureError(f"{(time[-1] - start) * 1e6:.3g} us of record after {start * 1e6:g} us, 1 us needed")

    # The simulator's steps crowd at the clock edges, where the pins carry the
    # chopper's and the sampler's kicks, so the fit takes a uniform grid.
    grid = np.arange(start, time[-1], RESISTANCE_STEP)
    pins = np.interp(grid, time, record["pins"])
    current = np.interp(grid, time, record["iinp"])
    if np.ptp(pins) < 0.1:
        raise MeasureError(f"the pins move by {np.ptp(pins) * 1e3:.3g} mV, too little to fit a resistance")

    conductance, _ = np.polyfit(pins, current, 1)
    if conductance <= 0:
        raise MeasureError(f"the current into inp falls as inp less inn rises ({conductance:.3g} S), "
                           "so the current's sign or the pins are swapped")
    return 1 / conductance


# ---------------------------------------------------------------------------
# settle
# ---------------------------------------------------------------------------

def settle(folder):
    vdd = supply(folder)
    record = measure.read_wrdata(os.path.join(folder, "settle.txt"), ["chop", "out"])
    edges = chop_edges(record, vdd)
    if len(edges) != 2:
        raise MeasureError(f"{len(edges)} chop edges, expected one each way")
    at_40 = [measure.settling_error_mv(record, "out", edge, 40e-9, 1e-6) for edge in edges]
    at_35 = [measure.settling_error_mv(record, "out", edge, 35e-9, 1e-6) for edge in edges]
    emit("error_cross_mv", at_40[0])
    emit("error_straight_mv", at_40[1])
    emit("error_mv", abs(measure.worst(at_40)))
    emit("error_35ns_mv", abs(measure.worst(at_35)))


def chop_edges(record, vdd):
    time, chop = record["time"], record["chop"]
    rising = measure.falling_edges(time, -chop, -vdd / 2)
    falling = measure.falling_edges(time, chop, vdd / 2)
    return sorted(list(rising) + list(falling))


# ---------------------------------------------------------------------------
# thd
# ---------------------------------------------------------------------------

REST_START, REST_SAMPLES = 0.3e-6, 16
TONE_START, TONE_SAMPLES, TONE_CYCLES = 2.1e-6, 128, 13


def thd(folder):
    offset, demodulated = thd_samples(folder)
    emit("offset_mv", offset * 1e3)
    emit("thd_dbc", measure.thd_dbc(demodulated, TONE_CYCLES))


def thd_samples(folder, vdd=None):
    """Offset at rest and the demodulated tone samples, in volts."""
    vdd = vdd or supply(folder)
    record = measure.read_wrdata(os.path.join(folder, "thd.txt"), ["track", "chop", "held", "x"])
    instants, held, sign, _ = measure.held_samples(record, vdd, READOUT_DELAY, start=REST_START)
    check_grid(instants)
    rest = held[instants < TONE_START][:REST_SAMPLES]
    if len(rest) < REST_SAMPLES:
        raise MeasureError(f"{len(rest)} samples at rest, {REST_SAMPLES} needed")
    tone = instants >= TONE_START
    held, sign = held[tone][:TONE_SAMPLES], sign[tone][:TONE_SAMPLES]
    if len(held) < TONE_SAMPLES:
        raise MeasureError(f"{len(held)} tone samples, {TONE_SAMPLES} needed")
    offset = float(np.mean(rest))
    return offset, sign * (held - offset)


# The controller's sampling instants lie 157.5 ns + 100 ns k after its reset,
# plus the output delay. A time step longer than half the 5 ns clock period
# once slipped the clock oscillator by a cycle, which moves every later
# instant by 5 ns.
SAMPLE_PERIOD = 100e-9
FIRST_INSTANT = 157.5e-9
GRID_TOLERANCE = 2.5e-9


def check_grid(instants):
    """Fail a record whose sampling instants left the controller's grid."""
    phase = (np.asarray(instants, float) - FIRST_INSTANT) / SAMPLE_PERIOD
    drift = np.abs(phase - np.round(phase)) * SAMPLE_PERIOD
    if len(drift) and drift.max() > GRID_TOLERANCE:
        raise MeasureError(f"a sampling instant lies {drift.max() * 1e9:.2f} ns off the 100 ns grid, "
                           "so the controller's clock slipped")


# ---------------------------------------------------------------------------
# wake and start-up
# ---------------------------------------------------------------------------

WAKE_WINDOW = 500e-9
SETTLED_AFTER = 1.5e-6
WAKE_EVENTS = ("cold", "gap_50ns", "gap_2us")
WAKE_RUNS = ("late", "early")
LIVE_DELAY = 25e-9


def wake(folder):
    vdd = supply(folder)
    check_operating_point(folder)
    last_errors, first_errors, first_delays = [], [], []
    for run in WAKE_RUNS:
        record = measure.read_wrdata(os.path.join(folder, f"wake_{run}.txt"),
                                     ["track", "chop", "held", "en", "x", "live"])
        instants, held, sign, x = measure.held_samples(record, vdd, READOUT_DELAY)
        live = np.array([measure.value_at(record, "live", t + LIVE_DELAY) > vdd / 2 for t in instants])
        rises = measure.rising_edges(record["time"], record["en"], vdd / 2)
        falls = measure.falling_edges(record["time"], record["en"], vdd / 2)
        if len(rises) != len(WAKE_EVENTS):
            raise MeasureError(f"{run} run: {len(rises)} enable edges, expected {len(WAKE_EVENTS)}")
        reference = settled_reference(record, instants, held, sign, x, rises[0] + SETTLED_AFTER, falls)
        emit(f"gain_{run}", measure.reference_gain(reference, float(np.mean(x))))

        for name, rise in zip(WAKE_EVENTS, rises):
            k = measure.last_sample_within(instants, rise, WAKE_WINDOW)
            error = measure.held_error_mv(held[k], sign[k], reference)
            emit(f"error_{run}_{name}_mv", error)
            emit(f"judged_{run}_{name}_ns", (instants[k] - rise) * 1e9)
            last_errors.append(error)

            first = measure.first_live_sample(instants, live, rise)
            if np.any((instants > rise) & (instants < instants[first])):
                raise MeasureError(f"{run} run, {name}: a sample before the first live one")
            error = measure.held_error_mv(held[first], sign[first], reference)
            emit(f"first_{run}_{name}_mv", error)
            emit(f"first_{run}_{name}_ns", (instants[first] - rise) * 1e9)
            first_errors.append(error)
            first_delays.append(instants[first] - rise)

    emit("error_mv", abs(measure.worst(last_errors)))
    emit("first_error_mv", abs(measure.worst(first_errors)))
    emit("first_earliest_ns", min(first_delays) * 1e9)
    emit("first_latest_ns", max(first_delays) * 1e9)


def settled_reference(record, instants, held, sign, x, start, falls):
    """Chop-state references from start until en next falls, or the end."""
    later = falls[falls > start]
    stop = later[0] if len(later) else record["time"][-1]
    return measure.reference_by_state(instants, held, sign, start, stop)


def startup(folder):
    vdd = supply(folder)
    record = measure.read_wrdata(os.path.join(folder, "startup.txt"), ["track", "chop", "held", "x"])
    instants, held, sign, x = measure.held_samples(record, vdd, READOUT_DELAY)
    k = measure.last_sample_within(instants, 5e-6, 1e-6)
    reference = settled_reference(record, instants, held, sign, x, instants[k] + SETTLED_AFTER, np.array([]))
    emit("gain", measure.reference_gain(reference, float(np.mean(x))))
    emit("error_mv", abs(measure.held_error_mv(held[k], sign[k], reference)))


def check_operating_point(folder):
    """Fail a run whose operating point fell back to a transient one."""
    path = os.path.join(folder, "run.log")
    try:
        text = open(path).read().lower()
    except OSError as error:
        raise MeasureError(f"no simulator log to check the operating point ({error})") from error
    if "transient op" in text or "optran" in text:
        raise MeasureError("the operating point with en low fell back to a transient one")


# ---------------------------------------------------------------------------
# trim
# ---------------------------------------------------------------------------

# The search starts at 0.2 us and holds the code at 0 for its first 18
# samples, so the untrimmed offset is read from them.
UNTRIMMED_WINDOW = (0.2e-6, 1.8e-6)
TRIMMED_27_WINDOW = (11.25e-6, 12.85e-6)
GAIN_WINDOW = (13.05e-6, 13.85e-6)
RELOADED_WINDOW = (0.2e-6, 1.8e-6)
OFFSET_SAMPLES = 16


def trim(folder):
    vdd = supply(folder)
    codes = printed_figures(folder, ("code_27", "code_m40", "code_85"))
    if len(set(codes.values())) != 1:
        raise MeasureError(f"the code changed across temperatures: {codes}")

    record = measure.read_wrdata(os.path.join(folder, "trim_27.txt"),
                                 ["track", "chop", "held", "x", "done", "ok"])
    instants, held, sign, x = measure.held_samples(record, vdd, READOUT_DELAY)
    check_grid(instants)
    finished = measure.rising_edges(record["time"], record["done"], vdd / 2)
    if len(finished) == 0 or finished[0] > TRIMMED_27_WINDOW[0]:
        raise MeasureError("the trim did not finish before its offset was measured")
    emit("trim_ok", 1.0 if measure.value_at(record, "ok", TRIMMED_27_WINDOW[0]) > vdd / 2 else 0.0)

    untrimmed = window(instants, UNTRIMMED_WINDOW, minimum=OFFSET_SAMPLES)[:OFFSET_SAMPLES]
    trimmed = window(instants, TRIMMED_27_WINDOW, minimum=OFFSET_SAMPLES)[:OFFSET_SAMPLES]
    straight, crossed = measure.chop_means(held[trimmed], sign[trimmed])
    gain, gain_error = chopped_gain(instants, held, sign, x, (straight + crossed) / 2)
    emit("gain", gain)
    emit("gain_error", gain_error)
    emit("gain_error_ppm", abs(gain_error) * 1e6)

    offset, reversing = measure.balanced_offset_mv(held[untrimmed], sign[untrimmed], gain)
    emit("untrimmed_mv", offset)
    emit("d_untrimmed_mv", reversing)
    offset, reversing = measure.balanced_offset_mv(held[trimmed], sign[trimmed], gain)
    emit("offset_27_mv", abs(offset))
    emit("d_27_mv", reversing)
    reversing_parts = [reversing]

    for name in ("m40", "85"):
        record = measure.read_wrdata(os.path.join(folder, f"trim_{name}.txt"), ["track", "chop", "held", "x"])
        instants, held, sign, _ = measure.held_samples(record, vdd, READOUT_DELAY)
        check_grid(instants)
        reloaded = window(instants, RELOADED_WINDOW, minimum=OFFSET_SAMPLES)[:OFFSET_SAMPLES]
        offset, reversing = measure.balanced_offset_mv(held[reloaded], sign[reloaded], gain)
        emit(f"offset_{name}_mv", abs(offset))
        emit(f"d_{name}_mv", reversing)
        reversing_parts.append(reversing)

    emit("d_mv", abs(measure.worst(reversing_parts)))


def window(instants, span, minimum):
    """Indices of the sampling instants within span."""
    chosen = np.nonzero((instants >= span[0]) & (instants < span[1]))[0]
    if len(chosen) < minimum:
        raise MeasureError(f"{len(chosen)} samples between {span[0] * 1e6:g} and {span[1] * 1e6:g} us, "
                           f"{minimum} needed")
    return chosen


def chopped_gain(instants, held, sign, x, offset):
    """Gain in each chop state from a DC input, and their relative difference."""
    inside = (instants >= GAIN_WINDOW[0]) & (instants < GAIN_WINDOW[1])
    gains = {}
    for state in (1.0, -1.0):
        chosen = inside & (sign == state)
        if not np.any(chosen):
            raise MeasureError(f"no gain sample in chop state {state:+.0f}")
        gains[state] = float(np.mean((held[chosen] - offset) / (state * x[chosen])))
    gain = (gains[1.0] + gains[-1.0]) / 2
    return gain, (gains[1.0] - gains[-1.0]) / gain


def printed_figures(folder, names):
    """Figures that the deck printed as name = value lines in run.log."""
    return measure.printed(os.path.join(folder, "run.log"), names)


# ---------------------------------------------------------------------------
# trim step over temperature
# ---------------------------------------------------------------------------

STEP_CODES = ("p8", "m8", "p15", "m15")
STEP_TEMPERATURES = ("m40", "85")


def trimstep(folder):
    names = [f"step_{code}_{temperature}_mv" for code in STEP_CODES
             for temperature in ("27",) + STEP_TEMPERATURES]
    steps = printed_figures(folder, names)
    drift = step_drift_pct(steps)
    emit("step_27_mv", float(np.mean([steps[f"step_{code}_27_mv"] for code in STEP_CODES])))
    emit("drift_pct", drift)


def step_drift_pct(steps):
    """Largest change of the trim step from its 27 C value, in percent."""
    worst = 0.0
    for code in STEP_CODES:
        reference = steps[f"step_{code}_27_mv"]
        if reference <= 0:
            raise MeasureError(f"code {code} moves the offset the wrong way or not at all at 27 C")
        for temperature in STEP_TEMPERATURES:
            change = abs(steps[f"step_{code}_{temperature}_mv"] / reference - 1) * 100
            worst = max(worst, change)
    return worst


BENCHES = {
    "function": function,
    "loop": loop,
    "settle": settle,
    "startup": startup,
    "thd": thd,
    "trim": trim,
    "trimstep": trimstep,
    "wake": wake,
}


def main(argv):
    if len(argv) < 2 or argv[1] not in BENCHES:
        sys.exit(f"usage: python3 -m ocavo.post {{{'|'.join(BENCHES)}}} [DIR]")
    folder = argv[2] if len(argv) > 2 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        BENCHES[argv[1]](folder)
    except MeasureError as error:
        sys.exit(f"{argv[1]}: {error}")


if __name__ == "__main__":
    main(sys.argv)
