# ---------------------------------------------------------------------------
# curves.py  Curves of the datasheet from bench records
# ---------------------------------------------------------------------------
import math
import os

import numpy as np

from ocavo import measure, post
from ocavo.measure import MeasureError

LSB_MV = 1.6e3 / 1024
GOOD_MV = 0.8


# ---------------------------------------------------------------------------
# settling after a chopper reversal
# ---------------------------------------------------------------------------

def settle_curves(folder, vdd, before=20e-9, after=200e-9, final_delay=1e-6):
    """Error of the output against its value 1 us later, around each chop edge.

    Returns one (name, time after the edge in s, error in mV) a reversal, the
    crossing edge first, as the settle bench orders them.
    """
    record = measure.read_wrdata(os.path.join(folder, "settle.txt"), ["chop", "out"])
    edges = post.chop_edges(record, vdd)
    if len(edges) != 2:
        raise MeasureError(f"{len(edges)} chop edges, expected one each way")
    curves = []
    for name, edge in zip(("crossing", "straightening"), edges):
        late = measure.value_at(record, "out", edge + final_delay)
        time = record["time"]
        chosen = (time >= edge - before) & (time <= edge + after)
        if np.count_nonzero(chosen) < 10:
            raise MeasureError(f"too few points around the {name} edge")
        curves.append((name, time[chosen] - edge, (record["out"][chosen] - late) * 1e3))
    return curves


def error_at(curve_time, curve_error, instant):
    if instant < curve_time[0] or instant > curve_time[-1]:
        raise MeasureError(f"{instant * 1e9:g} ns is outside the curve")
    return float(np.interp(instant, curve_time, curve_error))


# ---------------------------------------------------------------------------
# spectrum of the demodulated tone
# ---------------------------------------------------------------------------

def spectrum_dbc(samples, cycles):
    """Level of every bin against the tone's bin, in dBc, of a coherent record."""
    samples = np.asarray(samples, float)
    count = len(samples)
    if count < 8 or not 0 < cycles < count // 2:
        raise MeasureError("record too short or tone bin out of range")
    spectrum = np.abs(np.fft.rfft(samples - np.mean(samples))) / count
    tone = spectrum[cycles]
    if tone <= 0:
        raise MeasureError("no tone in the record")
    with np.errstate(divide="ignore"):
        level = 20 * np.log10(spectrum / tone)
    return np.arange(len(spectrum)) / count, level


def thd_spectrum(folder, vdd):
    """Bin frequencies in units of fs and their levels in dBc, from a thd run."""
    _, demodulated = post.thd_samples(folder, vdd)
    return spectrum_dbc(demodulated, post.TONE_CYCLES)


# ---------------------------------------------------------------------------
# wake
# ---------------------------------------------------------------------------

def wake_sequence(folder, vdd, run):
    """Held samples of one wake run (late or early), each with its error
    against its chop state's settled mean, its live tag and the enable edges."""
    record = measure.read_wrdata(os.path.join(folder, f"wake_{run}.txt"),
                                 ["track", "chop", "held", "en", "x", "live"])
    instants, held, sign, x = measure.held_samples(record, vdd, post.READOUT_DELAY)
    live = np.array([measure.value_at(record, "live", t + post.LIVE_DELAY) > vdd / 2 for t in instants])
    rises = measure.rising_edges(record["time"], record["en"], vdd / 2)
    falls = measure.falling_edges(record["time"], record["en"], vdd / 2)
    if len(rises) == 0:
        raise MeasureError("the record has no enable edge")
    reference = post.settled_reference(record, instants, held, sign, x, rises[0] + post.SETTLED_AFTER, falls)
    measure.reference_gain(reference, float(np.mean(x)))
    errors = np.array([measure.held_error_mv(h, s, reference) for h, s in zip(held, sign)])
    return {"record": record, "instants": instants, "held": held, "sign": sign, "errors": errors,
            "live": live, "rises": rises, "falls": falls}


def first_live(sequence, rise):
    """Index and delay after rise of the first live sample."""
    first = measure.first_live_sample(sequence["instants"], sequence["live"], rise)
    return first, float(sequence["instants"][first] - rise)


def earliest_good(instants, errors, rise, falls, limit=GOOD_MV):
    """First sample after rise from which every sample while en stays high is
    within limit. Returns its index and its delay after rise."""
    instants = np.asarray(instants, float)
    errors = np.asarray(errors, float)
    falls = np.asarray(falls, float)
    later = falls[falls > rise]
    stop = later[0] if len(later) else math.inf
    inside = np.nonzero((instants > rise) & (instants < stop))[0]
    if len(inside) == 0:
        raise MeasureError(f"no sample after the enable edge at {rise * 1e9:.1f} ns")
    bad = [k for k in inside if abs(errors[k]) > limit]
    if bad and bad[-1] == inside[-1]:
        raise MeasureError(f"the samples after {rise * 1e9:.1f} ns never stay within {limit} mV")
    first = int(bad[-1] + 1) if bad else int(inside[0])
    return first, float(instants[first] - rise)


# ---------------------------------------------------------------------------
# trim arithmetic
# ---------------------------------------------------------------------------

STEP_MV = 0.5
CELL_MV = 0.25
SEARCH_SAMPLES = 16
VERIFY_SAMPLES = 8
LIVE_MIN, LIVE_MAX = 64, 96


def sample_sum(offset_mv, reversing_mv, gain, code, cell_mv, samples):
    """Sum of 2 code - 1023 over samples that alternate chop, noise free.

    A positive code lowers the held voltage by STEP_MV a step, and the
    quantizer is the stand-in's floor(held / LSB) + 512.
    """
    total = 0
    for state in (1, -1):
        held = gain * (offset_mv + state * reversing_mv + cell_mv - STEP_MV * code)
        quantized = min(max(math.floor(held / LSB_MV) + 512, 0), 1023)
        total += (samples // 2) * (2 * quantized - 1023)
    return total


def trim_search(offset_mv, reversing_mv, gain):
    """Code and verdict of the controller's search on a die of known offset.

    Follows the sign step, the bit 8 to 1 trials with the 0.25 mV search cell
    and both verify steps, with the live check of the bit-8 trial and the
    saturation at code 15. A failed trim keeps code 0.
    """
    def total(code, cell, samples=SEARCH_SAMPLES):
        return sample_sum(offset_mv, reversing_mv, gain, code, cell, samples)

    sign_sum = total(0, 0.0)
    negative = sign_sum <= 0
    sign = -1 if negative else 1
    cell = sign * CELL_MV

    def reads_sign(value):
        return value <= 0 if negative else value > 0

    magnitude, live_ok = 0, False
    for bit in (8, 4, 2, 1):
        value = total(sign * (magnitude | bit), cell)
        if bit == 8:
            move = value - sign_sum if negative else sign_sum - value
            live_ok = LIVE_MIN <= move <= LIVE_MAX
        if reads_sign(value):
            magnitude |= bit

    low = sign * magnitude - 1
    low_sum = total(-15, CELL_MV, VERIFY_SAMPLES) if low < -15 else total(low, 0.0, VERIFY_SAMPLES)
    saturated = negative and magnitude == 15 and reads_sign(low_sum)
    high = sign * magnitude + 1
    high_sum = total(15, -CELL_MV, VERIFY_SAMPLES) if high > 15 else total(high, 0.0, VERIFY_SAMPLES)
    beyond = not negative and magnitude == 15 and reads_sign(high_sum)
    ok = low_sum > 0 and high_sum <= 0 and live_ok and not saturated and not beyond
    return (sign * magnitude, True) if ok else (0, False)


def trimmed_offset(offset_mv, reversing_mv, gain):
    """Code, verdict and the offset left after the search (the mean of both
    chop states, as the trim bench reads it), in mV."""
    code, ok = trim_search(offset_mv, reversing_mv, gain)
    return code, ok, offset_mv - STEP_MV * code
