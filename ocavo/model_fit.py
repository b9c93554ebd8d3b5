# ---------------------------------------------------------------------------
# model_fit.py  Parameters of the real-number model from block runs
# ---------------------------------------------------------------------------
"""Fits of the model's parameters to the model bench's block runs.

step_response is the same forward-Euler settling as ocavo_drive_model.sv,
step for step, so a fit here is the fit of the SystemVerilog model. The
fits read the block run (model/blocks.sp) alone. The full-scale reversal
of model/step.sp is the judged reference and never enters a fit.
"""
import math

import numpy as np

from ocavo import measure
from ocavo.measure import MeasureError

BOLTZMANN = 1.380649e-23
SAMPLING_CAP = 1e-12            # a side
STEP_S = 10e-12                 # the model's integration step
FIT_SPAN = (0.5e-9, 42e-9)      # after the chop edge
FIT_GRID = 0.5e-9
FLOOR_V = 0.1e-3                # error scale below which the fit is absolute
FEEDTHROUGH_MAX = 0.5
DEAD_MAX_S = 4e-9

# half-scale step of the block run, fitted, with its final value taken
# just before the next edge
FIT_FINAL_DELAY = 140e-9
FIT_SETTLE_END = 320e-9

# full-scale reversal of the step run, judged
SETTLE_DELAY, FINAL_DELAY = 40e-9, 1e-6
SETTLE_END = 2.45e-6

# hold samples in the block run's step: plates read just before track
# falls, held voltage once the plates sit at vcm
HOLD_SAMPLES = ((319e-9, 344e-9), (509e-9, 534e-9))

PARAMETERS = ("gain_dac", "hold_gain", "hold_offset_v", "offset_v", "reversing_v",
              "trim_step_v", "cell_step_v", "slew_v_s", "unity_hz", "pole2_hz",
              "feedthrough", "dead_s", "noise_v")

STATIC_FIGURES = ("straight_v", "crossed_v", "driven_v", "code_p8_v", "code_m8_v",
                  "cell_low_v", "cell_high_v")
STATIC_DRIVE = 0.2
SYMMETRY = 0.2


# ---------------------------------------------------------------------------
# static: gain, offset and trim step
# ---------------------------------------------------------------------------

def static_parameters(figures):
    """Gain to the plates, offsets and trim steps from the operating points.

    Every value is referred to the input, where a positive trim code
    cancels a positive offset.
    """
    gain = (figures["driven_v"] - figures["straight_v"]) / STATIC_DRIVE
    if abs(gain) < 0.5 or gain > 0:
        raise MeasureError(f"gain to the plates {gain:.4g}, an inverting gain near -1 expected")

    # Each code and each cell setting moves the plates the same way from
    # code 0, so an operating point that settled on a wrong solution shows
    # as a lopsided pair.
    for name, high, low in (("trim code", "code_p8_v", "code_m8_v"), ("search cell", "cell_low_v", "cell_high_v")):
        up = figures[high] - figures["straight_v"]
        down = figures["straight_v"] - figures[low]
        if abs(up - down) > SYMMETRY * abs(up + down) / 2:
            raise MeasureError(f"{name} moves the plates {up * 1e3:.4g} mV one way and {down * 1e3:.4g} mV the other")
    step = (figures["code_p8_v"] - figures["code_m8_v"]) / 16 / -gain
    cell = (figures["cell_low_v"] - figures["cell_high_v"]) / 2 / -gain
    if step <= 0 or cell <= 0:
        raise MeasureError(f"trim step {step * 1e3:.4g} mV or cell {cell * 1e3:.4g} mV moves the wrong way")
    return {
        "gain_dac": gain,
        "offset_v": (figures["straight_v"] + figures["crossed_v"]) / 2 / gain,
        "reversing_v": (figures["straight_v"] - figures["crossed_v"]) / 2 / gain,
        "trim_step_v": step,
        "cell_step_v": cell,
    }


# ---------------------------------------------------------------------------
# loop poles
# ---------------------------------------------------------------------------

def loop_poles(frequency, loop_gain):
    """Unity-gain frequency and second pole of the two-pole loop that has
    the measured crossover and phase margin, in Hz.

    T = wu / (s (1 + s / p2)) above the dominant pole, so the margin gives
    p2 = fc / tan(90 - PM) and |T(fc)| = 1 gives wu.
    """
    crossover, margin = measure.phase_margin(frequency, np.real(loop_gain), np.imag(loop_gain))
    if not 0 < margin < 90:
        raise MeasureError(f"phase margin {margin:.1f} deg has no two-pole equivalent")
    pole2 = crossover / math.tan(math.radians(90 - margin))
    unity = crossover * math.sqrt(1 + (crossover / pole2) ** 2)
    return unity, pole2


def differential_loop_gain(volts, amps):
    """Differential loop gain from the loop deck's two injection runs."""
    if not np.allclose(volts["frequency"], amps["frequency"]):
        raise MeasureError("voltage and current runs on different frequencies")
    into_return = {side: -amps[f"source_{side}"] for side in "pn"}
    into_forward = {"p": 1 + amps["source_p"], "n": amps["source_n"]}
    tv = -(volts["return_p"] - volts["return_n"]) / (volts["forward_p"] - volts["forward_n"])
    ti = (into_return["p"] - into_return["n"]) / (into_forward["p"] - into_forward["n"])
    return volts["frequency"], measure.middlebrook(tv, ti)


# ---------------------------------------------------------------------------
# settling
# ---------------------------------------------------------------------------

def step_response(slew, unity_hz, pole2_hz, feedthrough, dead_s, start_v, final_v, duration_s):
    """Plate voltage after each model step, from a settled start_v, with the
    target moving to final_v dead_s after the edge."""
    count = int(round(duration_s / STEP_S))
    wu = 2 * math.pi * unity_hz
    p2 = 2 * math.pi * pole2_hz
    v = w = target = start_v
    kicked = False
    out = np.empty(count)
    for n in range(count):
        if not kicked and n * STEP_S >= dead_s:
            w += feedthrough * (final_v - start_v)
            target = final_v
            kicked = True
        rate = wu * (target - v)
        rate = min(max(rate, -slew), slew)
        v += STEP_S * p2 * (w - v)
        w += STEP_S * rate
        out[n] = v
    return out


def model_error_at(out, delay_s, final_v):
    """Model error delay_s after the edge, against its final value."""
    index = int(round(delay_s / STEP_S)) - 1
    if index < 0 or index >= len(out):
        raise MeasureError("delay outside the model's response")
    return out[index] - final_v


def step_responses(slew, unity_hz, pole2_hz, feedthrough, dead_s, start_v, final_v, count, keep):
    """step_response for many settings at once, one column each, kept at
    the step indices in keep (ascending). Every column takes the same
    operations in the same order as step_response, so it matches it to the
    last bit."""
    columns = np.broadcast_arrays(*[np.asarray(value, float) for value in
                                    (slew, unity_hz, pole2_hz, feedthrough, dead_s, start_v, final_v)])
    slew, unity_hz, pole2_hz, feedthrough, dead_s, start_v, final_v = [column.ravel() for column in columns]
    wu = 2 * math.pi * unity_hz
    lag = STEP_S * (2 * math.pi * pole2_hz)
    kick = feedthrough * (final_v - start_v)
    low = -slew

    # the step of each column's kick, as step_response finds it
    kick_step = np.ceil(dead_s / STEP_S).astype(int)
    kick_step -= (kick_step - 1) * STEP_S >= dead_s
    kick_step += kick_step * STEP_S < dead_s
    kick_step = np.maximum(kick_step, 0)
    kicks = {int(n): kick_step == n for n in np.unique(kick_step)}

    v, w, target = start_v.copy(), start_v.copy(), start_v.copy()
    rate, change = np.empty_like(v), np.empty_like(v)
    keep = list(keep)
    out = np.empty((len(keep), len(v)))
    row = 0
    for n in range(count):
        if n in kicks:
            fire = kicks[n]
            w[fire] += kick[fire]
            target[fire] = final_v[fire]
        np.subtract(target, v, out=rate)
        np.multiply(wu, rate, out=rate)
        np.maximum(rate, low, out=rate)
        np.minimum(rate, slew, out=rate)
        np.subtract(w, v, out=change)
        np.multiply(lag, change, out=change)
        v += change
        np.multiply(STEP_S, rate, out=rate)
        w += rate
        while row < len(keep) and keep[row] == n:
            out[row] = v
            row += 1
    if row != len(keep):
        raise MeasureError("kept steps outside the response")
    return out


def pattern_search(cost, start, scale, smallest=1e-3, rounds=300):
    """Local minimum of cost by a shrinking pattern of 3^d points.

    cost takes an array of points (one a row) and returns their costs, so
    each round is one batch. The pattern moves to its best point, or halves
    when the centre is best, until every span is below smallest times its
    starting scale. Each batch also tries 1, 2, 4 and 8 times the last move
    further on, which follows a long valley in a few rounds.
    """
    centre = np.asarray(start, float)
    scale = np.asarray(scale, float)
    span = scale.copy()
    grid = np.array(np.meshgrid(*[[-1.0, 0.0, 1.0]] * len(centre), indexing="ij")).reshape(len(centre), -1).T
    middle = int(np.flatnonzero(~grid.any(axis=1))[0])
    reach = np.array([1.0, 2.0, 4.0, 8.0])[:, None]
    move = np.zeros_like(centre)
    best_cost = math.inf
    for _ in range(rounds):
        points = np.vstack([centre + grid * span, centre + reach * move])
        costs = np.asarray(cost(points), float)
        best = int(np.argmin(costs))
        if not math.isfinite(costs[best]):
            raise MeasureError("no finite cost around the starting point")
        best_cost = min(best_cost, costs[middle])
        if costs[best] < best_cost:
            move = points[best] - centre
            centre, best_cost = points[best], costs[best]
        else:
            move = np.zeros_like(centre)
            span = span / 2
            if np.all(span < smallest * scale):
                break
    return centre, best_cost


def step_edges(record, vdd, final_delay=FIT_FINAL_DELAY, settle_end=FIT_SETTLE_END):
    """Chop edges of the settling part of a step run, crossing then straightening."""
    time, chop = record["time"], record["chop"]
    rising = measure.rising_edges(time, chop, vdd / 2)
    falling = measure.falling_edges(time, chop, vdd / 2)
    edges = sorted(edge for edge in list(rising) + list(falling) if edge + final_delay <= settle_end)
    if len(edges) != 2 or edges[0] not in rising:
        raise MeasureError(f"{len(edges)} chop edges in the settling part, expected a crossing, then a straightening")
    return edges


def transistor_steps(record, vdd):
    """For each edge of the half-scale step: start and final plate voltage,
    and the error on the fit grid."""
    grid = np.arange(FIT_SPAN[0], FIT_SPAN[1] + 1e-15, FIT_GRID)
    steps = []
    for edge in step_edges(record, vdd):
        start = measure.value_at(record, "out", edge - 1e-9)
        final = measure.value_at(record, "out", edge + FIT_FINAL_DELAY)
        error = np.array([measure.value_at(record, "out", edge + t) for t in grid]) - final
        steps.append({"edge": edge, "start": start, "final": final, "error": error})
    return grid, steps


def judged_errors(record, vdd):
    """Transistor error 40 ns after each full-scale reversal against 1 us
    later, crossing then straightening, in V."""
    edges = step_edges(record, vdd, FINAL_DELAY, SETTLE_END)
    return [measure.settling_error_mv(record, "out", edge, SETTLE_DELAY, FINAL_DELAY) * 1e-3 for edge in edges]


def settle_gap_mv(model_mv, transistor_mv):
    """Model error less transistor error at each edge, the worse edge's
    magnitude."""
    if len(model_mv) != len(transistor_mv) or not model_mv:
        raise MeasureError("model and transistor errors differ in number")
    return abs(measure.worst([m - t for m, t in zip(model_mv, transistor_mv)]))


def initial_slew(record, steps):
    """Plate slope between 30% and 70% of each step, the larger of the two
    edges, V/s."""
    # A starved amplifier may take far longer than the 40 ns track phase, so
    # the crossings are looked for over the whole settling part.
    steepest = 0.0
    for step in steps:
        span = step["final"] - step["start"]
        times = step["edge"] + np.arange(0, FIT_FINAL_DELAY, 0.1e-9)
        share = (np.array([measure.value_at(record, "out", t) for t in times]) - step["start"]) / span
        low = np.nonzero(share >= 0.3)[0]
        high = np.nonzero(share >= 0.7)[0]
        if len(low) == 0 or len(high) == 0 or high[0] <= low[0]:
            raise MeasureError("the plates do not cross 30% and 70% of the step")
        steepest = max(steepest, 0.4 * abs(span) / (times[high[0]] - times[low[0]]))
    return steepest


def tail_time_constant(steps, span=(15e-9, 30e-9)):
    """Time constant of the transistor error's decay over span, from a
    log-linear fit over both edges, or None where the error there is too
    small or changes sign."""
    grid = np.arange(FIT_SPAN[0], FIT_SPAN[1] + 1e-15, FIT_GRID)
    chosen = (grid >= span[0]) & (grid <= span[1])
    times, logs = [], []
    for step in steps:
        error = step["error"][chosen]
        keep = (np.abs(error) > FLOOR_V) & (np.sign(error) == np.sign(error[0]))
        times.extend(grid[chosen][keep])
        logs.extend(np.log(np.abs(error[keep])))
    if len(times) < 6:
        return None
    slope = np.polyfit(times, logs, 1)[0]
    return -1 / slope if slope < 0 else None


def fit_settling(record, vdd, pole2_hz, unity_hz):
    """Slew, unity-gain frequency, feedthrough and dead time fitted to both
    edges of the half-scale step, with the second pole from the AC run. The
    fit starts from the tail's time constant, or from the AC run's
    unity-gain frequency where the tail gives none."""
    grid, steps = transistor_steps(record, vdd)
    indices = np.round(grid / STEP_S).astype(int) - 1
    count = int(indices[-1]) + 1
    errors = np.array([step["error"] for step in steps]).T
    weights = np.abs(errors) + FLOOR_V

    def unpack(points):
        points = np.atleast_2d(points)
        return (np.exp(points[:, 0]), np.exp(points[:, 1]), np.clip(points[:, 2], 0.0, FEEDTHROUGH_MAX),
                np.exp(np.minimum(points[:, 3], math.log(DEAD_MAX_S))))

    # The slew and the feedthrough can trade against each other, so both are
    # bounded near what the waveform shows.
    def cost(points):
        inside = (np.abs(points[:, 0] - start[0]) <= 1.0) & (np.abs(points[:, 1] - start[1]) <= 2.0)
        slew, unity, feedthrough, dead = unpack(points)
        columns = [(slew, unity, feedthrough, dead, step["start"], step["final"]) for step in steps]
        settings = [np.concatenate([column[k] * np.ones(len(points)) for column in columns]) for k in range(6)]
        out = step_responses(settings[0], settings[1], pole2_hz, settings[2], settings[3], settings[4],
                             settings[5], count, indices)
        total = np.zeros(len(points))
        for k, step in enumerate(steps):
            model = out[:, k * len(points):(k + 1) * len(points)] - step["final"]
            total += np.sum(((model - errors[:, [k]]) / weights[:, [k]]) ** 2, axis=0)
        return np.where(inside & np.isfinite(total), total, math.inf)

    tau = tail_time_constant(steps)
    unity = 1 / (2 * math.pi * tau) if tau else unity_hz
    start = [math.log(initial_slew(record, steps)), math.log(unity), 0.3, math.log(1e-9)]
    best, _ = pattern_search(cost, start, [0.3, 0.2, 0.1, 0.5])
    slew, unity, feedthrough, dead = (float(value[0]) for value in unpack(best))
    return {
        "slew_v_s": slew,
        "unity_hz": unity,
        "pole2_hz": pole2_hz,
        "feedthrough": feedthrough,
        "dead_s": dead,
    }, steps


def hold_parameters(record):
    """Hold gain and offset from the two held samples of the half-scale step."""
    plates = [measure.value_at(record, "out", before) for before, _ in HOLD_SAMPLES]
    held = [measure.value_at(record, "held", after) for _, after in HOLD_SAMPLES]
    if abs(plates[0] - plates[1]) < 0.5:
        raise MeasureError("the two held samples are not of opposite full-scale states")
    gain = -(held[0] - held[1]) / (plates[0] - plates[1])
    if not 0.5 < gain < 1.0:
        raise MeasureError(f"hold gain {gain:.4g}, a charge-sharing ratio below 1 expected")
    return {"hold_gain": gain, "hold_offset_v": held[0] + gain * plates[0]}


# ---------------------------------------------------------------------------
# noise
# ---------------------------------------------------------------------------

def sampled_noise_v(plate_noise_v, hold_gain, temperature_c):
    """Noise of a held sample, rms: the plates' .noise integral through the
    hold, and the comparator-side switches' kT/C on 1 pF and its share."""
    if plate_noise_v <= 0 or not math.isfinite(plate_noise_v):
        raise MeasureError(f"plate noise {plate_noise_v:.4g} V is not a noise")
    kelvin = temperature_c + 273.15
    top_plate = 2 * BOLTZMANN * kelvin * hold_gain / SAMPLING_CAP
    return math.sqrt((hold_gain * plate_noise_v) ** 2 + top_plate)


# ---------------------------------------------------------------------------
# parameter file
# ---------------------------------------------------------------------------

def write_parameters(path, values, header):
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise MeasureError(f"parameters not fitted: {', '.join(missing)}")
    with open(path, "w") as file:
        for line in header:
            file.write(f"# {line}\n")
        for name in PARAMETERS:
            file.write(f"{name:<14} {values[name]:.9g}\n")


def read_parameters(path):
    values = {}
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise MeasureError(f"no parameter file {path} ({error})") from error
    for line in lines:
        if not line.strip() or line.startswith("#"):
            continue
        parts = line.split()
        if len(parts) != 2 or parts[0] not in PARAMETERS:
            raise MeasureError(f"unreadable parameter line: {line}")
        values[parts[0]] = float(parts[1])
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    return values
