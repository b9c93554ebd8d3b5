# ---------------------------------------------------------------------------
# test_measure.py  Known answers for the bench measurements
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from ocavo import measure
from ocavo.measure import MeasureError

VDD = 1.8
PERIOD = 100e-9
TRACK = 40e-9
READOUT = 20e-9


def record_of(held_values, chop_bits, inputs):
    """A waveform record with one sample a period, as the benches write it."""
    time = np.arange(0, len(held_values) * PERIOD + PERIOD, 0.5e-9)
    track = np.zeros_like(time)
    held = np.zeros_like(time)
    chop = np.zeros_like(time)
    x = np.zeros_like(time)
    for k, (value, bit, signal) in enumerate(zip(held_values, chop_bits, inputs)):
        start = k * PERIOD
        in_track = (time >= start) & (time < start + TRACK)
        track[in_track] = VDD
        in_sample = (time >= start) & (time < start + PERIOD)
        held[in_sample & (time >= start + TRACK)] = value
        chop[in_sample] = VDD * bit
        x[in_sample] = signal
    return {"time": time, "track": track, "held": held, "chop": chop, "x": x}


def synthetic(count=32, gain=-0.97, offset=1e-3, planted=None, seed=3):
    generator = np.random.default_rng(seed)
    bits = generator.integers(0, 2, count)
    inputs = 0.7 * np.sin(2 * np.pi * 3 / 32 * np.arange(count) + 0.3)
    sign = np.where(bits == 1, -1.0, 1.0)
    held = gain * sign * inputs + offset
    if planted is not None:
        index, error = planted
        held[index] += error
    return bits, inputs, held


# ---------------------------------------------------------------------------
# records
# ---------------------------------------------------------------------------

def test_read_wrdata_roundtrip(tmp_path):
    path = tmp_path / "run.txt"
    time = np.linspace(0, 1e-6, 11)
    np.savetxt(path, np.column_stack([time, time * 2, time, time * 3]))
    record = measure.read_wrdata(path, ["a", "b"])
    assert record["b"][-1] == pytest.approx(3e-6)


def test_read_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "absent.txt", ["a"])


def test_read_wrdata_garbled_fails(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("0 1\n1e-9 nonsense\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(path, ["a"])


def test_read_wrdata_wrong_columns_fails(tmp_path):
    path = tmp_path / "run.txt"
    np.savetxt(path, np.ones((4, 3)))
    with pytest.raises(MeasureError):
        measure.read_wrdata(path, ["a"])


def test_read_wrdata_nan_fails(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("0 1\n1e-9 nan\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(path, ["a"])


def test_value_outside_record_fails():
    record = {"time": np.array([0.0, 1.0]), "v": np.array([0.0, 1.0])}
    with pytest.raises(MeasureError):
        measure.value_at(record, "v", 2.0)


# ---------------------------------------------------------------------------
# held samples and the function figure
# ---------------------------------------------------------------------------

def test_held_samples_pick_instants_and_chop():
    bits, inputs, held = synthetic(count=8)
    record = record_of(held, bits, inputs)
    instants, got, sign, x = measure.held_samples(record, VDD, READOUT)
    assert len(instants) == 8
    assert instants[0] == pytest.approx(TRACK, abs=1e-9)
    assert np.allclose(got, held)
    assert np.array_equal(sign, np.where(bits == 1, -1.0, 1.0))
    assert np.allclose(x, inputs)


@pytest.mark.parametrize("error", [0.5e-3, -0.5e-3])
def test_planted_error_reads_in_both_signs(error):
    bits, inputs, held = synthetic(planted=(11, error))
    record = record_of(held, bits, inputs)
    _, got, sign, x = measure.held_samples(record, VDD, READOUT)
    # the fit spreads a little of the planted error over the other samples
    assert measure.worst_error_mv(got, sign, x) == pytest.approx(0.5, abs=0.03)


def test_gain_and_offset_recovered():
    bits, inputs, held = synthetic(gain=-0.97, offset=1e-3)
    sign = np.where(bits == 1, -1.0, 1.0)
    gain, offset, residual = measure.fit_gain_offset(held, sign, inputs)
    assert gain == pytest.approx(-0.97, rel=1e-9)
    assert offset == pytest.approx(1e-3, abs=1e-12)
    assert np.max(np.abs(residual)) < 1e-12


def test_error_is_input_referred():
    bits, inputs, held = synthetic(gain=-2.0, planted=(5, 1e-3))
    sign = np.where(bits == 1, -1.0, 1.0)
    assert measure.worst_error_mv(held, sign, inputs) == pytest.approx(0.5, abs=0.03)


def test_chop_tag_shifted_by_one_sample_fails_the_limit():
    bits, inputs, held = synthetic()
    sign = np.where(np.roll(bits, 1) == 1, -1.0, 1.0)
    assert measure.worst_error_mv(held, sign, inputs) > 0.8


def test_empty_or_short_record_fails():
    with pytest.raises(MeasureError):
        measure.fit_gain_offset([1.0, 2.0], [1, 1], [0.1, 0.2])
    record = record_of([], [], [])
    with pytest.raises(MeasureError):
        measure.held_samples(record, VDD, READOUT)


def test_balanced_offset_and_reversing_part():
    sign = np.array([1.0] * 7 + [-1.0] * 9)
    held = np.where(sign > 0, 1.0e-3, 0.4e-3) * 0.94
    offset, reversing = measure.balanced_offset_mv(held, sign, 0.94)
    assert offset == pytest.approx(0.70)
    assert reversing == pytest.approx(0.30)
    offset, reversing = measure.balanced_offset_mv(held, -sign, 0.94)
    assert offset == pytest.approx(0.70)
    assert reversing == pytest.approx(-0.30)


def test_balanced_offset_sign_and_gain():
    sign = np.array([1.0, -1.0] * 8)
    assert measure.balanced_offset_mv([1e-3] * 16, sign, -1.0)[0] == pytest.approx(-1.0)
    assert measure.balanced_offset_mv([2e-3] * 16, sign, 2.0)[0] == pytest.approx(1.0)


def test_balanced_offset_bad_input_fails():
    with pytest.raises(MeasureError):
        measure.balanced_offset_mv([1e-3, 1e-3], [1.0, -1.0], 0.0)
    with pytest.raises(MeasureError):
        measure.balanced_offset_mv([1e-3] * 4, [1.0] * 4, 1.0)
    with pytest.raises(MeasureError):
        measure.balanced_offset_mv([], [], 1.0)
    with pytest.raises(MeasureError):
        measure.balanced_offset_mv([1e-3] * 4, [1.0, -1.0], 1.0)


# ---------------------------------------------------------------------------
# settling and worst cases
# ---------------------------------------------------------------------------

def test_settling_error_of_an_exponential():
    tau = 5e-9
    time = np.linspace(0, 2e-6, 200001)
    record = {"time": time, "v": 0.8 - 1.6 * np.exp(-time / tau)}
    error = measure.settling_error_mv(record, "v", 0.0, 40e-9, 1e-6)
    assert error == pytest.approx(-1600 * math.exp(-8), rel=1e-3)
    error_late = measure.settling_error_mv(record, "v", 0.0, 35e-9, 1e-6)
    assert abs(error_late) > abs(error)


def test_worst_in_both_orders():
    assert measure.worst([0.3, -0.7]) == -0.7
    assert measure.worst([-0.7, 0.3]) == -0.7
    assert measure.worst([0.2, 0.9]) == 0.9
    assert measure.worst([0.9, 0.2]) == 0.9
    with pytest.raises(MeasureError):
        measure.worst([])


# ---------------------------------------------------------------------------
# spectrum
# ---------------------------------------------------------------------------

def test_thd_of_known_harmonics():
    count, cycles = 128, 13
    n = np.arange(count)
    tone = np.sin(2 * np.pi * cycles * n / count)
    tone += 1e-3 * np.sin(2 * np.pi * 2 * cycles * n / count)
    tone += 10 ** (-70 / 20) * np.sin(2 * np.pi * 3 * cycles * n / count + 1.0)
    expected = 10 * math.log10(1e-6 + 1e-7)
    assert measure.thd_dbc(tone, cycles) == pytest.approx(expected, abs=0.01)


def test_thd_folds_high_harmonics():
    count, cycles = 128, 13
    n = np.arange(count)
    tone = np.sin(2 * np.pi * cycles * n / count) + 1e-2 * np.sin(2 * np.pi * 5 * cycles * n / count)
    assert measure.thd_dbc(tone, cycles) == pytest.approx(-40.0, abs=0.01)


def test_thd_bad_input_fails():
    with pytest.raises(MeasureError):
        measure.thd_dbc([0.0] * 4, 1)
    with pytest.raises(MeasureError):
        measure.thd_dbc(np.zeros(128), 13)


# ---------------------------------------------------------------------------
# loop gain
# ---------------------------------------------------------------------------

def two_pole(dc_gain, pole1, pole2):
    frequency = np.logspace(3, 10, 2001)
    s = 1j * frequency
    loop = dc_gain / ((1 + s / pole1) * (1 + s / pole2))
    return frequency, loop


def test_phase_margin_of_two_poles():
    frequency, loop = two_pole(1000.0, 1e5, 100e6)
    crossover, margin = measure.phase_margin(frequency, loop.real, loop.imag)
    magnitude = lambda f: 1000 / abs((1 + 1j * f / 1e5) * (1 + 1j * f / 100e6))
    assert magnitude(crossover) == pytest.approx(1.0, rel=0.01)
    expected = 180 - math.degrees(math.atan(crossover / 1e5) + math.atan(crossover / 100e6))
    assert margin == pytest.approx(expected, abs=0.5)
    assert 45 < margin < 60


def test_phase_margin_wrong_sign_fails():
    frequency, loop = two_pole(1000.0, 1e5, 100e6)
    with pytest.raises(MeasureError):
        measure.phase_margin(frequency, -loop.real, -loop.imag)


def test_phase_margin_no_crossing_fails():
    frequency, loop = two_pole(0.5, 1e5, 100e6)
    with pytest.raises(MeasureError):
        measure.phase_margin(frequency, loop.real, loop.imag)


def test_middlebrook_recovers_a_loaded_loop():
    # return side: source -H*v_f behind Zr; forward side: Zf
    frequency = np.logspace(3, 9, 61)
    s = 2j * np.pi * frequency
    ideal = 1000 / ((1 + s / 1e4) * (1 + s / 3e8))
    zr = 800.0
    zf = 1 / (s * 1e-12)
    exact = ideal * zf / (zf + zr)
    voltage_ratio = ideal + zr / zf
    current_ratio = (ideal + 1) * zf / zr
    loop = measure.middlebrook(voltage_ratio, current_ratio)
    assert np.allclose(loop, exact, rtol=1e-9)
    # a plain voltage injection overstates the loop gain where Zf is low
    assert abs(voltage_ratio[-1]) > 1.5 * abs(exact[-1])


def test_read_ac_columns(tmp_path):
    path = tmp_path / "ac.txt"
    frequency = np.logspace(3, 6, 4)
    np.savetxt(path, np.column_stack([frequency, np.ones(4), 2 * np.ones(4)]))
    record = measure.read_ac(path, ["v"])
    assert record["v"][0] == 1 + 2j
    with pytest.raises(MeasureError):
        measure.read_ac(path, ["v", "w"])


# ---------------------------------------------------------------------------
# delay fit
# ---------------------------------------------------------------------------

def delayed_record(delay, planted=None, gain=0.94, offset=0.4e-3, count=32):
    generator = np.random.default_rng(7)
    bits = generator.integers(0, 2, count)
    sign = np.where(bits == 1, -1.0, 1.0)
    time = np.arange(0, (count + 2) * PERIOD, 0.25e-9)
    omega = 2 * np.pi * 937.5e3
    x_wave = 0.713 * np.sin(omega * time + 0.3)
    instants = TRACK + PERIOD * np.arange(count)
    held = gain * sign * 0.713 * np.sin(omega * (instants - delay) + 0.3) + offset
    if planted is not None:
        held[planted[0]] += planted[1]
    return {"time": time, "x": x_wave}, instants, held, sign


@pytest.mark.parametrize("delay", [2.5e-9, 0.7e-9])
def test_delay_fit_recovers_delay_and_gain(delay):
    record, instants, held, sign = delayed_record(delay)
    gain, offset, fitted, residual = measure.fit_with_delay(record, instants, held, sign)
    assert fitted == pytest.approx(delay, abs=5e-12)
    assert gain == pytest.approx(0.94, rel=1e-4)
    assert offset == pytest.approx(0.4e-3, abs=1e-6)
    assert np.max(np.abs(residual)) < 2e-6


@pytest.mark.parametrize("error", [0.5e-3, -0.5e-3])
def test_delay_fit_keeps_a_planted_error(error):
    record, instants, held, sign = delayed_record(2.5e-9, planted=(9, error))
    gain, _, _, residual = measure.fit_with_delay(record, instants, held, sign)
    # the delay and gain take up a little of a lone error
    assert np.max(np.abs(residual)) / abs(gain) * 1e3 == pytest.approx(0.5 / 0.94, abs=0.06)


def test_delay_fit_out_of_span_fails():
    record, instants, held, sign = delayed_record(40e-9)
    with pytest.raises(MeasureError):
        measure.fit_with_delay(record, instants, held, sign)


# ---------------------------------------------------------------------------
# wake and start-up
# ---------------------------------------------------------------------------

def test_last_sample_within_picks_the_last():
    instants = np.array([100e-9, 200e-9, 300e-9, 400e-9, 500e-9, 600e-9])
    assert measure.last_sample_within(instants, 99e-9, 500e-9) == 4
    assert measure.last_sample_within(instants, 101e-9, 500e-9) == 5
    with pytest.raises(MeasureError):
        measure.last_sample_within(instants, 700e-9, 500e-9)


def test_reference_by_state_and_error():
    instants = np.arange(10) * 100e-9
    sign = np.array([1, -1, 1, -1, 1, 1, -1, -1, 1, -1], float)
    held = np.where(sign > 0, 0.40, -0.38)
    reference = measure.reference_by_state(instants, held, sign, 300e-9, 1e-6)
    assert reference[1.0] == pytest.approx(0.40)
    assert reference[-1.0] == pytest.approx(-0.38)
    assert measure.held_error_mv(0.4012, 1, reference) == pytest.approx(1.2)
    assert measure.held_error_mv(-0.3812, -1, reference) == pytest.approx(-1.2)
    with pytest.raises(MeasureError):
        measure.reference_by_state(instants, held, np.ones(10), 0, 1e-6)


def test_printed_figures(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("noise_uv = 328.5\nother = 1\n")
    assert measure.printed(log, ("noise_uv",)) == {"noise_uv": 328.5}
    log.write_text("noise_uv = nan\n")
    with pytest.raises(MeasureError):
        measure.printed(log, ("noise_uv",))
    log.write_text("noise_uv = abc\n")
    with pytest.raises(MeasureError):
        measure.printed(log, ("noise_uv",))
    log.write_text("other = 1\n")
    with pytest.raises(MeasureError):
        measure.printed(log, ("noise_uv",))
    with pytest.raises(MeasureError):
        measure.printed(tmp_path / "none.log", ("noise_uv",))


@pytest.mark.parametrize("first, second", [(1.0, -1.0), (-1.0, 1.0)])
def test_reference_gain_known_answer(first, second):
    x = 0.4
    reference = {first: first * 0.94 * x + 1e-3, second: second * 0.94 * x + 1e-3}
    assert measure.reference_gain(reference, x) == pytest.approx(0.94)


def test_reference_gain_fails_on_an_offset_beyond_one_percent():
    x, gain = 0.4, 0.94
    offset = 0.011 * gain * x
    with pytest.raises(MeasureError):
        measure.reference_gain({1.0: gain * x + offset, -1.0: -gain * x + offset}, x)
    offset = 0.009 * gain * x
    assert measure.reference_gain({1.0: gain * x + offset, -1.0: -gain * x + offset}, x) == pytest.approx(gain)


def test_reference_gain_fails_on_a_dead_macro():
    # held samples of a macro whose bias never started: +118 and -137 mV for 0.4 V
    with pytest.raises(MeasureError):
        measure.reference_gain({1.0: 0.118, -1.0: -0.137}, 0.4)
    # a dead macro that holds symmetric references still has the wrong gain
    with pytest.raises(MeasureError):
        measure.reference_gain({1.0: 0.12, -1.0: -0.12}, 0.4)
    # half the gain, or a swapped sign
    with pytest.raises(MeasureError):
        measure.reference_gain({1.0: 0.188, -1.0: -0.188}, 0.4)
    with pytest.raises(MeasureError):
        measure.reference_gain({1.0: -0.376, -1.0: 0.376}, 0.4)
    with pytest.raises(MeasureError):
        measure.reference_gain({1.0: 0.376, -1.0: -0.376}, 0.0)


def test_first_live_sample():
    instants = np.array([100e-9, 200e-9, 300e-9, 400e-9])
    live = np.array([True, False, True, True])
    assert measure.first_live_sample(instants, live, 150e-9) == 2
    assert measure.first_live_sample(instants, live, 50e-9) == 0
    with pytest.raises(MeasureError):
        measure.first_live_sample(instants, np.zeros(4, bool), 50e-9)
