# ---------------------------------------------------------------------------
# sndr.py  Demodulated SNDR of a coherent code record
# ---------------------------------------------------------------------------
import math

import numpy as np

from ocavo.measure import MeasureError

LSB_V = 1.5625e-3
CODES = 1024


def read_codes(path):
    """Codes and chop tags, one sample a line."""
    try:
        raw = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: unreadable record ({error})") from error
    if raw.size == 0 or raw.shape[1] != 2:
        raise MeasureError(f"{path}: expected two columns of code and chop tag")
    codes, tags = raw[:, 0], raw[:, 1]
    if np.any((codes < 0) | (codes >= CODES) | (codes != np.round(codes))):
        raise MeasureError(f"{path}: a code outside 0 to {CODES - 1}")
    if np.any((tags != 0) & (tags != 1)):
        raise MeasureError(f"{path}: a chop tag other than 0 or 1")
    return codes.astype(int), tags.astype(int)


def demodulate(codes, tags):
    """Mid-rise code values in volts, multiplied by each sample's chop sign
    (tag 1 is crossed)."""
    values = (np.asarray(codes, float) - CODES / 2 + 0.5) * LSB_V
    return np.where(np.asarray(tags) == 1, -values, values)


def sndr_db(samples, cycles):
    """SNDR of a coherent record holding cycles whole periods of one tone.

    The tone is its own bin and its mirror. Every other bin but DC is noise
    and distortion.
    """
    samples = np.asarray(samples, float)
    count = len(samples)
    if count < 16:
        raise MeasureError("record too short for a spectrum")
    if not 0 < cycles < count / 2:
        raise MeasureError("tone bin out of range")
    if math.gcd(int(cycles), count) != 1:
        raise MeasureError("tone and record length share a factor, so the record is not coherent")
    power = np.abs(np.fft.fft(samples)) ** 2
    signal = power[cycles] + power[count - cycles]
    rest = float(np.sum(power)) - power[0] - signal
    if signal <= 0:
        raise MeasureError("no tone in the record")
    if rest <= 0:
        raise MeasureError("no noise in the record, so the SNDR is unbounded")
    return 10 * math.log10(signal / rest)
