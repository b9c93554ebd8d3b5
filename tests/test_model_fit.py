# ---------------------------------------------------------------------------
# test_model_fit.py  Known answers for the model's fits
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from ocavo import model_bench, model_fit
from ocavo.measure import MeasureError

VDD = 1.8


# ---------------------------------------------------------------------------
# loop poles
# ---------------------------------------------------------------------------

def two_pole(frequency, dc_gain, pole1, pole2):
    s = 1j * frequency
    return dc_gain / ((1 + s / pole1) * (1 + s / pole2))


def test_poles_of_a_known_two_pole_loop():
    frequency = np.logspace(3, 10, 561)
    unity, pole2 = model_fit.loop_poles(frequency, two_pole(frequency, 1000, 50e3, 150e6))
    assert pole2 == pytest.approx(150e6, rel=0.02)
    assert unity == pytest.approx(1000 * 50e3, rel=0.02)


def test_poles_follow_the_second_pole():
    frequency = np.logspace(3, 10, 561)
    _, near = model_fit.loop_poles(frequency, two_pole(frequency, 1000, 50e3, 100e6))
    _, far = model_fit.loop_poles(frequency, two_pole(frequency, 1000, 50e3, 400e6))
    assert far == pytest.approx(4 * near, rel=0.05)


def test_single_pole_loop_has_no_second_pole():
    frequency = np.logspace(3, 10, 561)
    with pytest.raises(MeasureError):
        model_fit.loop_poles(frequency, 1000 / (1 + 1j * frequency / 50e3))


# ---------------------------------------------------------------------------
# settling
# ---------------------------------------------------------------------------

def test_linear_step_matches_the_closed_loop_poles():
    unity, pole2 = 40e6, 400e6
    out = model_fit.step_response(1e15, unity, pole2, 0.0, 0.0, 0.0, 1.0, 60e-9)
    wu, p2 = 2 * math.pi * unity, 2 * math.pi * pole2
    root = math.sqrt(p2 ** 2 - 4 * wu * p2)
    slow, fast = (p2 - root) / 2, (p2 + root) / 2
    time = np.arange(1, len(out) + 1) * model_fit.STEP_S
    exact = 1 - (fast * np.exp(-slow * time) - slow * np.exp(-fast * time)) / (fast - slow)
    assert np.max(np.abs(out - exact)) < 5e-3
    assert model_fit.model_error_at(out, 40e-9, 1.0) == pytest.approx(exact[3999] - 1, rel=0.05)


def test_slew_limits_the_step():
    out = model_fit.step_response(100e6, 1e9, 10e9, 0.0, 0.0, 0.0, 1.6, 40e-9)
    halfway = np.argmax(out >= 0.8) * model_fit.STEP_S
    assert halfway == pytest.approx(8e-9, rel=0.05)


def test_dead_time_delays_the_step():
    early = model_fit.step_response(1e15, 40e6, 400e6, 0.0, 1e-9, 0.0, 1.0, 40e-9)
    late = model_fit.step_response(1e15, 40e6, 400e6, 0.0, 3e-9, 0.0, 1.0, 40e-9)
    # 2 ns is 200 steps, give or take the rounding of the edge to a step
    assert early[998] <= late[1200] <= early[1002]
    assert not early[1198] <= late[1200] <= early[1202]


def step_record(slew, unity, pole2, feedthrough, dead):
    """A step run whose plates follow the model exactly, with both held samples."""
    time = np.arange(0, 2.78e-6, 0.1e-9)
    chop = np.where((time > 0.20005e-6) & (time < 1.40005e-6), VDD, 0.0)
    out = np.full_like(time, -0.8)
    for edge, start, final in ((0.20005e-6, -0.8, 0.8), (1.40005e-6, 0.8, -0.8)):
        response = model_fit.step_response(slew, unity, pole2, feedthrough, dead, start, final, 1.2e-6)
        after = time >= edge
        index = np.clip(np.round((time[after] - edge) / model_fit.STEP_S).astype(int) - 1, 0, len(response) - 1)
        out[after] = response[index]
    held = np.zeros_like(time)
    held[time > 2.46e-6] = -0.94 * -0.8 + 1e-4
    held[time > 2.76e-6] = -0.94 * 0.8 + 1e-4
    out[(time > 2.5e-6) & (time < 2.76e-6)] = 0.8
    return {"time": time, "chop": chop, "out": out, "held": held}


def test_fit_recovers_a_known_settling():
    record = step_record(120e6, 45e6, 300e6, 0.2, 1e-9)
    fitted, steps = model_fit.fit_settling(record, VDD, 300e6, 60e6)
    assert fitted["slew_v_s"] == pytest.approx(120e6, rel=0.05)
    assert fitted["unity_hz"] == pytest.approx(45e6, rel=0.05)
    for step in steps:
        out = model_fit.step_response(fitted["slew_v_s"], fitted["unity_hz"], fitted["pole2_hz"],
                                      fitted["feedthrough"], fitted["dead_s"], step["start"], step["final"], 50e-9)
        assert model_fit.model_error_at(out, 40e-9, step["final"]) == pytest.approx(step["at_40"], abs=2e-5)


def test_hold_gain_and_offset():
    record = step_record(120e6, 45e6, 300e6, 0.2, 1e-9)
    values = model_fit.hold_parameters(record)
    assert values["hold_gain"] == pytest.approx(0.94, rel=1e-3)
    assert values["hold_offset_v"] == pytest.approx(1e-4, abs=2e-6)


def test_hold_needs_two_states():
    record = step_record(120e6, 45e6, 300e6, 0.2, 1e-9)
    record["out"][record["time"] > 2.5e-6] = -0.8
    with pytest.raises(MeasureError):
        model_fit.hold_parameters(record)


# ---------------------------------------------------------------------------
# static, noise and files
# ---------------------------------------------------------------------------

def static_figures(gain=-1.0, offset=1.5e-3, reversing=0.2e-3, step=0.5e-3, cell=0.25e-3):
    return {
        "straight_v": gain * (reversing + offset),
        "crossed_v": gain * (-reversing + offset),
        "driven_v": gain * (reversing + offset + 0.2),
        "code_p8_v": gain * (reversing + offset - 8 * step),
        "code_m8_v": gain * (reversing + offset + 8 * step),
        "cell_low_v": gain * (reversing + offset - cell),
        "cell_high_v": gain * (reversing + offset + cell),
    }


def test_static_parameters_keep_their_signs():
    values = model_fit.static_parameters(static_figures())
    assert values["gain_dac"] == pytest.approx(-1.0)
    assert values["offset_v"] == pytest.approx(1.5e-3)
    assert values["reversing_v"] == pytest.approx(0.2e-3)
    assert values["trim_step_v"] == pytest.approx(0.5e-3)
    assert values["cell_step_v"] == pytest.approx(0.25e-3)
    flipped = model_fit.static_parameters(static_figures(offset=-1.5e-3, reversing=-0.2e-3))
    assert flipped["offset_v"] == pytest.approx(-1.5e-3)
    assert flipped["reversing_v"] == pytest.approx(-0.2e-3)


def test_static_rejects_a_wrong_gain_or_step():
    with pytest.raises(MeasureError):
        model_fit.static_parameters(static_figures(gain=1.0))
    with pytest.raises(MeasureError):
        model_fit.static_parameters(static_figures(step=-0.5e-3))


def test_sampled_noise():
    kt_c = 2 * model_fit.BOLTZMANN * 300.15 / 1e-12
    assert model_fit.sampled_noise_v(300e-6, 1.0, 27) == pytest.approx(math.sqrt(300e-6 ** 2 + kt_c))
    assert model_fit.sampled_noise_v(300e-6, 0.5, 27) == pytest.approx(math.sqrt(150e-6 ** 2 + kt_c / 2))
    with pytest.raises(MeasureError):
        model_fit.sampled_noise_v(0.0, 1.0, 27)


def test_parameter_file_round_trip(tmp_path):
    values = {name: float(k + 1) for k, name in enumerate(model_fit.PARAMETERS)}
    path = tmp_path / "model.params"
    model_fit.write_parameters(path, values, ["generated"])
    assert model_fit.read_parameters(path) == values
    path.write_text(path.read_text().replace("noise_v", "noise"))
    with pytest.raises(MeasureError):
        model_fit.read_parameters(path)
    del values["dead_s"]
    with pytest.raises(MeasureError):
        model_fit.write_parameters(path, values, [])


def test_bench_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit) as stop:
        model_bench.main([])
    assert stop.value.code != 0


def test_initial_slew_of_a_step_slower_than_the_track_phase():
    # 10 V/us moves 1.6 V in 160 ns, four times the track phase
    record = step_record(10e6, 45e6, 300e6, 0.0, 0.0)
    _, steps = model_fit.transistor_steps(record, VDD)
    assert model_fit.initial_slew(record, steps) == pytest.approx(10e6, rel=0.05)


def test_initial_slew_needs_the_plates_to_move():
    record = step_record(120e6, 45e6, 300e6, 0.0, 0.0)
    record["out"] = np.full_like(record["out"], -0.8)
    _, steps = model_fit.transistor_steps(record, VDD)
    for step in steps:
        step["final"] = step["start"] + 1.6
    with pytest.raises(model_fit.MeasureError):
        model_fit.initial_slew(record, steps)
