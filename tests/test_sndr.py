# ---------------------------------------------------------------------------
# test_sndr.py  Known answers for the demodulated SNDR
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from ocavo import sndr
from ocavo.measure import MeasureError

COUNT, CYCLES = 8192, 819
FULL_SCALE = 0.8


def tone(amplitude):
    n = np.arange(COUNT)
    return amplitude * np.sin(2 * math.pi * CYCLES * n / COUNT + 0.3)


def quantize(values):
    return np.clip(np.floor(values / sndr.LSB_V) + 512, 0, 1023).astype(int)


def test_ideal_quantizer_gives_the_textbook_figure():
    amplitude = FULL_SCALE * 10 ** (-1 / 20)
    codes = quantize(tone(amplitude))
    expected = 6.02 * 10 + 1.76 + 20 * math.log10(amplitude / FULL_SCALE)
    assert sndr.sndr_db(sndr.demodulate(codes, np.zeros(COUNT)), CYCLES) == pytest.approx(expected, abs=0.5)


def test_white_noise_of_known_size():
    rng = np.random.default_rng(5)
    samples = tone(0.5) + rng.normal(0, 1e-3, COUNT)
    expected = 10 * math.log10(0.5 ** 2 / 2 / 1e-6)
    assert sndr.sndr_db(samples, CYCLES) == pytest.approx(expected, abs=0.2)
    doubled = tone(0.5) + rng.normal(0, 2e-3, COUNT)
    assert sndr.sndr_db(doubled, CYCLES) == pytest.approx(expected - 6.02, abs=0.2)


def test_demodulation_spreads_an_offset_into_white_error():
    rng = np.random.default_rng(9)
    sign = rng.choice([-1.0, 1.0], COUNT)
    offset = 2e-3
    held = sign * tone(0.5) + offset
    demodulated = sign * held
    expected = 10 * math.log10(0.5 ** 2 / 2 / offset ** 2)
    assert sndr.sndr_db(demodulated, CYCLES) == pytest.approx(expected, abs=0.3)


def test_demodulate_signs_and_mid_rise_levels():
    values = sndr.demodulate([512, 512, 0, 1023], [0, 1, 0, 0])
    assert values == pytest.approx([0.5 * sndr.LSB_V, -0.5 * sndr.LSB_V,
                                    -511.5 * sndr.LSB_V, 511.5 * sndr.LSB_V])


def test_read_codes(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("512 0\n100 1\n")
    codes, tags = sndr.read_codes(path)
    assert list(codes) == [512, 100] and list(tags) == [0, 1]


@pytest.mark.parametrize("text", ["512 0\nabc 1\n", "1024 0\n", "-1 0\n", "512 2\n", "512\n", ""])
def test_garbled_record_fails(tmp_path, text):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        sndr.read_codes(path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        sndr.read_codes(tmp_path / "none.txt")


def test_incoherent_or_empty_spectra_fail():
    with pytest.raises(MeasureError):
        sndr.sndr_db(tone(0.5), 1024)
    with pytest.raises(MeasureError):
        sndr.sndr_db(np.zeros(COUNT), CYCLES)
    with pytest.raises(MeasureError):
        sndr.sndr_db(tone(0.5)[:8], 1)


def chopped_record(offset, noise, seed=3, hold_gain=0.943):
    """Codes of a -1 dBFS tone through a random chopper, an input-referred
    offset after it, the hold's charge sharing and white noise at the held
    node, as the model's trimmed records hold them."""
    rng = np.random.default_rng(seed)
    sign = rng.choice([-1.0, 1.0], COUNT)
    held = hold_gain * (sign * tone(FULL_SCALE * 10 ** (-1 / 20)) + offset) + rng.normal(0, noise, COUNT)
    return quantize(held), (sign < 0).astype(int)


@pytest.mark.parametrize("offset", [0.0, 0.41e-3, 0.8e-3])
def test_residual_offset_of_a_trimmed_die(offset):
    # quantization and 322 uV of held noise, as at tt; an offset that the
    # trim leaves spreads into white error after demodulation
    signal = (0.943 * FULL_SCALE * 10 ** (-1 / 20)) ** 2 / 2
    error = sndr.LSB_V ** 2 / 12 + 322e-6 ** 2 + (0.943 * offset) ** 2
    codes, tags = chopped_record(offset, 322e-6)
    assert sndr.sndr_db(sndr.demodulate(codes, tags), CYCLES) == pytest.approx(10 * math.log10(signal / error),
                                                                               abs=0.3)


def test_trimmed_die_limit_lies_between_the_two_offsets():
    low = sndr.sndr_db(sndr.demodulate(*chopped_record(0.41e-3, 322e-6)), CYCLES)
    high = sndr.sndr_db(sndr.demodulate(*chopped_record(0.8e-3, 322e-6)), CYCLES)
    assert high < 56 < low
