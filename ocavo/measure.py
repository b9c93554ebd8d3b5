# ---------------------------------------------------------------------------
# measure.py  Figures from the benches' waveform records
# ---------------------------------------------------------------------------
"""Sampling, fitting and judging of held-sample records.

Every judged voltage comes from the held analog voltage on the comparator
plates, never from the quantizer's codes.
"""
import math

import numpy as np


class MeasureError(Exception):
    """A record that can't give the figure asked for."""


# ---------------------------------------------------------------------------
# records
# ---------------------------------------------------------------------------

def read_wrdata(path, names):
    """Read an ngspice wrdata file of len(names) vectors on one time base."""
    try:
        raw = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: unreadable record ({error})") from error
    if raw.size == 0:
        raise MeasureError(f"{path}: empty record")
    if raw.shape[1] != 2 * len(names):
        raise MeasureError(f"{path}: {raw.shape[1]} columns, expected {2 * len(names)}")
    if not np.all(np.isfinite(raw)):
        raise MeasureError(f"{path}: record holds a non-finite value")
    time = raw[:, 0]
    for k in range(1, len(names)):
        if not np.allclose(raw[:, 2 * k], time):
            raise MeasureError(f"{path}: vectors on different time bases")
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    record = {"time": time}
    for k, name in enumerate(names):
        record[name] = raw[:, 2 * k + 1]
    return record


def value_at(record, name, instant):
    time = record["time"]
    if instant < time[0] or instant > time[-1]:
        raise MeasureError(f"{name} asked at {instant:.4g} s, outside the record")
    return float(np.interp(instant, time, record[name]))


def falling_edges(time, signal, threshold):
    """Instants where signal crosses threshold going down, interpolated."""
    above = signal > threshold
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    edges = []
    for k in index:
        t0, t1 = time[k], time[k + 1]
        v0, v1 = signal[k], signal[k + 1]
        edges.append(t0 + (threshold - v0) * (t1 - t0) / (v1 - v0))
    return np.array(edges)


# ---------------------------------------------------------------------------
# held samples
# ---------------------------------------------------------------------------

def held_samples(record, vdd, readout_delay, start=0.0):
    """One held sample per sampling instant (track falling at the macro pin).

    Returns arrays of the sampling instants, the held differential voltage
    read readout_delay after each instant, the chop sign (+1 straight,
    -1 crossed) at the instant and the differential input there (None where
    the record has no input).
    """
    instants = falling_edges(record["time"], record["track"], vdd / 2)
    instants = instants[(instants >= start) & (instants + readout_delay <= record["time"][-1])]
    if len(instants) == 0:
        raise MeasureError("no sampling instant in the record")
    held = np.array([value_at(record, "held", t + readout_delay) for t in instants])
    chop = np.array([value_at(record, "chop", t) for t in instants])
    sign = np.where(chop > vdd / 2, -1.0, 1.0)
    x = np.array([value_at(record, "x", t) for t in instants]) if "x" in record else None
    return instants, held, sign, x


def fit_gain_offset(held, sign, x):
    """Least-squares fit of held = G * sign * x + o."""
    held = np.asarray(held, float)
    u = np.asarray(sign, float) * np.asarray(x, float)
    if len(held) < 3 or len(held) != len(u):
        raise MeasureError("too few samples for a gain and offset fit")
    matrix = np.column_stack([u, np.ones_like(u)])
    (gain, offset), *_ = np.linalg.lstsq(matrix, held, rcond=None)
    if abs(gain) < 1e-3:
        raise MeasureError("fitted gain is near zero")
    residual = held - gain * u - offset
    return float(gain), float(offset), residual


def worst_error_mv(held, sign, x):
    """Worst demodulated residual after the fit, referred to the input, in mV."""
    gain, _, residual = fit_gain_offset(held, sign, x)
    return float(np.max(np.abs(residual)) / abs(gain) * 1e3)


def fit_with_delay(record, instants, held, sign, span=(-5e-9, 15e-9)):
    """Fit held = G * sign * x(t - d) + o, with the delay d fitted too.

    The driver's group delay shifts every sample by the same time, which is
    an aperture delay and not an error, so the fit takes the input at the
    instant that best explains the samples.
    """
    instants = np.asarray(instants, float)

    def cost(delay):
        x = np.array([value_at(record, "x", t - delay) for t in instants])
        _, _, residual = fit_gain_offset(held, sign, x)
        return float(np.sum(residual ** 2))

    grid = np.arange(span[0], span[1] + 1e-12, 0.25e-9)
    costs = [cost(delay) for delay in grid]
    best = int(np.argmin(costs))
    if best == 0 or best == len(grid) - 1:
        raise MeasureError("fitted delay at the edge of its span")
    low, high = grid[best - 1], grid[best + 1]
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(40):
        a = high - ratio * (high - low)
        b = low + ratio * (high - low)
        if cost(a) < cost(b):
            high = b
        else:
            low = a
    delay = (low + high) / 2
    x = np.array([value_at(record, "x", t - delay) for t in instants])
    gain, offset, residual = fit_gain_offset(held, sign, x)
    return gain, offset, delay, residual


def chop_means(held, sign):
    """Mean held voltage of the straight (+1) and of the crossed (-1) samples."""
    held = np.asarray(held, float)
    sign = np.asarray(sign, float)
    if len(held) != len(sign):
        raise MeasureError("held samples and chop signs differ in number")
    means = []
    for state in (1.0, -1.0):
        chosen = held[sign == state]
        if len(chosen) == 0:
            raise MeasureError(f"no sample in chop state {state:+.0f}")
        means.append(float(np.mean(chosen)))
    return means[0], means[1]


def balanced_offset_mv(held, sign, gain):
    """Input-referred offset at rest and its chop-reversing part, signed, in mV.

    The offset is the mean of the two chop states' means, so unequal counts
    of the states leave the reversing part d out of it. d is half the
    straight mean less the crossed mean.
    """
    if abs(gain) < 1e-3:
        raise MeasureError("gain is near zero")
    straight, crossed = chop_means(held, sign)
    return (straight + crossed) / 2 / gain * 1e3, (straight - crossed) / 2 / gain * 1e3


# ---------------------------------------------------------------------------
# settling
# ---------------------------------------------------------------------------

def settling_error_mv(record, name, edge, delay, final_delay):
    """Error of name at edge + delay against its value at edge + final_delay."""
    late = value_at(record, name, edge + final_delay)
    return (value_at(record, name, edge + delay) - late) * 1e3


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise MeasureError("nothing to pick a worst from")
    return max(values, key=abs)


# ---------------------------------------------------------------------------
# spectrum
# ---------------------------------------------------------------------------

def thd_dbc(samples, cycles, harmonics=range(2, 6)):
    """THD of a coherent record holding a whole number of tone cycles."""
    samples = np.asarray(samples, float)
    count = len(samples)
    if count < 8:
        raise MeasureError("record too short for a spectrum")
    spectrum = np.abs(np.fft.rfft(samples - np.mean(samples))) / count
    if cycles <= 0 or cycles >= count // 2:
        raise MeasureError("tone bin out of range")
    fundamental = spectrum[cycles]
    if fundamental <= 0:
        raise MeasureError("no fundamental in the record")
    power = 0.0
    for order in harmonics:
        bin_index = (order * cycles) % count
        if bin_index > count // 2:
            bin_index = count - bin_index
        power += spectrum[bin_index] ** 2
    if power <= 0:
        return -300.0
    return 10 * math.log10(power / fundamental ** 2)


# ---------------------------------------------------------------------------
# loop gain
# ---------------------------------------------------------------------------

def phase_margin(frequency, gain_real, gain_imag):
    """Crossover frequency and phase margin of a loop gain T, in Hz and degrees.

    T is the loop gain with its sign for negative feedback removed, so a
    stable loop has T near +|T| at low frequency and 180 degrees of margin
    there.
    """
    frequency = np.asarray(frequency, float)
    loop = np.asarray(gain_real, float) + 1j * np.asarray(gain_imag, float)
    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        raise MeasureError("loop gain below one at the lowest frequency")
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise MeasureError("loop gain never crosses one")
    k = below[0]
    f0, f1 = frequency[k - 1], frequency[k]
    m0, m1 = math.log(magnitude[k - 1]), math.log(magnitude[k])
    share = m0 / (m0 - m1)
    crossover = math.exp(math.log(f0) + share * (math.log(f1) - math.log(f0)))
    phase = np.unwrap(np.angle(loop))
    if abs(math.degrees(phase[0])) > 30:
        raise MeasureError("loop gain is not positive at the lowest frequency")
    phase_at = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return crossover, 180.0 + math.degrees(phase_at)


def read_ac(path, names):
    """Read an ngspice wrdata file of complex AC vectors on one frequency base."""
    try:
        raw = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: unreadable record ({error})") from error
    if raw.size == 0 or raw.shape[1] != 3 * len(names):
        raise MeasureError(f"{path}: {raw.shape[1] if raw.size else 0} columns, expected {3 * len(names)}")
    if not np.all(np.isfinite(raw)):
        raise MeasureError(f"{path}: record holds a non-finite value")
    record = {"frequency": raw[:, 0]}
    for k, name in enumerate(names):
        if not np.allclose(raw[:, 3 * k], raw[:, 0]):
            raise MeasureError(f"{path}: vectors on different frequency bases")
        record[name] = raw[:, 3 * k + 1] + 1j * raw[:, 3 * k + 2]
    return record


def middlebrook(voltage_ratio, current_ratio):
    """Loop gain from a voltage-injection and a current-injection run.

    voltage_ratio is -v_return / v_forward and current_ratio is
    i_return / i_forward, both taken at the same break.
    """
    tv = np.asarray(voltage_ratio)
    ti = np.asarray(current_ratio)
    return (tv * ti - 1) / (tv + ti + 2)


# ---------------------------------------------------------------------------
# wake and start-up
# ---------------------------------------------------------------------------

def rising_edges(time, signal, threshold):
    return falling_edges(time, -np.asarray(signal), -threshold)


def last_sample_within(instants, start, window):
    """Index of the last sampling instant in (start, start + window]."""
    instants = np.asarray(instants, float)
    inside = np.nonzero((instants > start) & (instants <= start + window))[0]
    if len(inside) == 0:
        raise MeasureError(f"no sample ends within {window * 1e9:.0f} ns of {start * 1e9:.1f} ns")
    return int(inside[-1])


def reference_by_state(instants, held, sign, start, stop):
    """Mean held voltage of each chop state between start and stop."""
    instants = np.asarray(instants, float)
    held = np.asarray(held, float)
    sign = np.asarray(sign, float)
    window = (instants >= start) & (instants <= stop)
    reference = {}
    for state in (1.0, -1.0):
        chosen = held[window & (sign == state)]
        if len(chosen) == 0:
            raise MeasureError(f"no reference sample of chop state {state:+.0f}")
        reference[state] = float(np.mean(chosen))
    return reference


def reference_gain(reference, x, tolerance=0.01, gain_range=(0.85, 1.0)):
    """Gain of a settled DC record, checked against a working macro.

    The chop states' references of a working macro lie at +G x + o and
    -G x + o, with o a small offset. The record fails when either reference
    differs from its +G x or -G x by more than tolerance of G x, or when
    G lies outside gain_range, so that a macro that never woke, and only
    holds still, does not pass as settled.
    """
    if abs(x) < 1e-3:
        raise MeasureError("no input to check the references against")
    gain = (reference[1.0] - reference[-1.0]) / (2 * x)
    if not gain_range[0] <= gain <= gain_range[1]:
        raise MeasureError(f"gain {gain:.4f} from the references lies outside "
                           f"{gain_range[0]:g} to {gain_range[1]:g}: the macro is not working")
    for state in (1.0, -1.0):
        expected = state * gain * x
        if abs(reference[state] - expected) > tolerance * abs(expected):
            raise MeasureError(f"the reference of chop state {state:+.0f} lies "
                               f"{(reference[state] - expected) * 1e3:.3f} mV from {expected * 1e3:.3f} mV, "
                               f"beyond {tolerance:.0%}")
    return gain


def first_live_sample(instants, live, start):
    """Index of the first sampling instant after start whose live tag is set."""
    instants = np.asarray(instants, float)
    live = np.asarray(live, bool)
    after = np.nonzero((instants > start) & live)[0]
    if len(after) == 0:
        raise MeasureError(f"no live sample after {start * 1e9:.1f} ns")
    return int(after[0])


def held_error_mv(held, sign, reference):
    """Error of one held sample against the reference of its chop state."""
    return (float(held) - reference[float(sign)]) * 1e3


# ---------------------------------------------------------------------------
# printed figures
# ---------------------------------------------------------------------------

def printed(path, names):
    """Figures printed as name = value lines in a simulator log."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise MeasureError(f"no simulator log {path} ({error})") from error
    found = {}
    for line in lines:
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() in names:
            try:
                value = float(parts[1])
            except ValueError as error:
                raise MeasureError(f"unreadable figure line: {line}") from error
            if not math.isfinite(value):
                raise MeasureError(f"non-finite figure: {line}")
            found[parts[0].strip()] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{path} holds no {', '.join(missing)}")
    return found
