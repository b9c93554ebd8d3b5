# ---------------------------------------------------------------------------
# test_model_fit.py  Known answers for the model's fits
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from ocavo import measure, model_bench, model_fit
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


HALF_EDGES = (20.05e-9, 170.05e-9)
FULL_EDGES = (0.20005e-6, 1.40005e-6)


def plates(slew, unity, pole2, feedthrough, dead, time, edges, swing):
    """Plate voltage of a model that reverses from -swing to +swing and back."""
    out = np.full_like(time, -swing)
    for edge, start, final in ((edges[0], -swing, swing), (edges[1], swing, -swing)):
        response = model_fit.step_response(slew, unity, pole2, feedthrough, dead, start, final, 1.05e-6)
        after = time >= edge
        index = np.clip(np.round((time[after] - edge) / model_fit.STEP_S).astype(int) - 1, 0, len(response) - 1)
        out[after] = response[index]
    return out


def step_record(slew, unity, pole2, feedthrough, dead):
    """A block run's half-scale step whose plates follow the model exactly,
    with both held samples."""
    time = np.arange(0, 540e-9, 0.1e-9)
    chop = np.where(((time > HALF_EDGES[0]) & (time < HALF_EDGES[1])) | (time > 360.05e-9), VDD, 0.0)
    out = plates(slew, unity, pole2, feedthrough, dead, time, HALF_EDGES, 0.4)
    out[(time > 370e-9) & (time < 520e-9)] = 0.4
    held = np.zeros_like(time)
    held[time > 330e-9] = -0.94 * -0.4 + 1e-4
    held[time > 520e-9] = -0.94 * 0.4 + 1e-4
    return {"time": time, "chop": chop, "out": out, "held": held}


def judged_record(slew, unity, pole2, feedthrough, dead):
    """The step run's full-scale reversal, from a model."""
    time = np.arange(0, 2.45e-6, 0.1e-9)
    chop = np.where((time > FULL_EDGES[0]) & (time < FULL_EDGES[1]), VDD, 0.0)
    return {"time": time, "chop": chop, "out": plates(slew, unity, pole2, feedthrough, dead, time, FULL_EDGES, 0.8)}


def test_fit_recovers_a_known_settling():
    record = step_record(120e6, 45e6, 300e6, 0.2, 1e-9)
    fitted, steps = model_fit.fit_settling(record, VDD, 300e6, 60e6)
    assert fitted["slew_v_s"] == pytest.approx(120e6, rel=0.05)
    assert fitted["unity_hz"] == pytest.approx(45e6, rel=0.05)
    assert [step["final"] for step in steps] == pytest.approx([0.4, -0.4], abs=1e-6)


def test_half_scale_fit_predicts_the_full_scale_reversal():
    # the slow cold corner: the full-scale reversal slews for half its 40 ns,
    # the half-scale step for a quarter
    truth = (68e6, 38.4e6, 365.7e6, 0.3, 1.7e-9)
    fitted, _ = model_fit.fit_settling(step_record(*truth), VDD, 365.7e6, 61.7e6)
    transistor = [error * 1e3 for error in model_fit.judged_errors(judged_record(*truth), VDD)]
    model = []
    for start, final in ((-0.8, 0.8), (0.8, -0.8)):
        out = model_fit.step_response(fitted["slew_v_s"], fitted["unity_hz"], fitted["pole2_hz"],
                                      fitted["feedthrough"], fitted["dead_s"], start, final, 50e-9)
        model.append(model_fit.model_error_at(out, 40e-9, final) * 1e3)
    assert transistor[0] == pytest.approx(-0.26, abs=0.02)
    assert model == pytest.approx(transistor, rel=0.1)


# ---------------------------------------------------------------------------
# agreement
# ---------------------------------------------------------------------------

AGREEMENT_MV = 0.3      # the specification's model agreement


def test_judged_errors_of_a_known_reversal():
    record = judged_record(1e15, 5e9, 50e9, 0.0, 0.0)
    time = record["time"]
    out = np.full_like(time, -0.8)
    out[time > FULL_EDGES[0]] = 0.8 - 0.5e-3
    out[time > FULL_EDGES[0] + 45e-9] = 0.8
    out[time > FULL_EDGES[1]] = -0.8 + 0.2e-3
    out[time > FULL_EDGES[1] + 45e-9] = -0.8
    record["out"] = out
    crossing, straightening = model_fit.judged_errors(record, VDD)
    assert crossing == pytest.approx(-0.5e-3, abs=1e-7)
    assert straightening == pytest.approx(0.2e-3, abs=1e-7)


def test_judged_errors_refuse_the_fitted_record():
    with pytest.raises(MeasureError):
        model_fit.judged_errors(step_record(120e6, 45e6, 300e6, 0.0, 1e-9), VDD)


def test_judged_errors_need_both_edges():
    record = judged_record(120e6, 45e6, 300e6, 0.0, 1e-9)
    record["chop"] = np.where(record["time"] > FULL_EDGES[0], VDD, 0.0)
    with pytest.raises(MeasureError):
        model_fit.judged_errors(record, VDD)


def test_a_model_that_settles_at_once_fails_the_agreement():
    # plates that settle as the transistors at ss, -40 C, with about 0.5 mV
    # left at 40 ns
    transistor = [error * 1e3 for error in model_fit.judged_errors(
        judged_record(58e6, 38.4e6, 365.7e6, 0.3, 1.7e-9), VDD)]
    assert 0.4 < abs(measure.worst(transistor)) < 0.6
    instant = []
    for start, final in ((-0.8, 0.8), (0.8, -0.8)):
        out = model_fit.step_response(1e15, 1e9, 10e9, 0.0, 0.0, start, final, 50e-9)
        instant.append(model_fit.model_error_at(out, 40e-9, final) * 1e3)
    assert instant == pytest.approx([0.0, 0.0], abs=1e-9)
    assert model_fit.settle_gap_mv(instant, transistor) > AGREEMENT_MV


@pytest.mark.parametrize("corner, transistor_mv", [
    ("tt_27C_1v80", 0.053), ("ff_85C_1v89", 0.094), ("ss_85C_1v71", 0.205), ("ss_m40C_1v71", 0.521)])
def test_instant_model_against_the_recorded_corner_errors(corner, transistor_mv):
    # transistor errors of the run of ee4caf4; only ss -40 C tells an
    # instant model from a fair one
    gap = model_fit.settle_gap_mv([0.0, 0.0], [transistor_mv, -0.5 * transistor_mv])
    assert gap == pytest.approx(transistor_mv)
    assert (gap > AGREEMENT_MV) == (corner == "ss_m40C_1v71")


def test_settle_gap_takes_the_worse_edge_with_signs():
    assert model_fit.settle_gap_mv([0.1, 0.5], [0.1, 0.1]) == pytest.approx(0.4)
    assert model_fit.settle_gap_mv([0.5, 0.1], [0.1, 0.1]) == pytest.approx(0.4)
    assert model_fit.settle_gap_mv([0.2, 0.0], [-0.2, 0.0]) == pytest.approx(0.4)
    with pytest.raises(MeasureError):
        model_fit.settle_gap_mv([0.1], [0.1, 0.1])
    with pytest.raises(MeasureError):
        model_fit.settle_gap_mv([], [])


def test_hold_gain_and_offset():
    record = step_record(120e6, 45e6, 300e6, 0.2, 1e-9)
    values = model_fit.hold_parameters(record)
    assert values["hold_gain"] == pytest.approx(0.94, rel=1e-3)
    assert values["hold_offset_v"] == pytest.approx(1e-4, abs=2e-6)


def test_hold_needs_two_states():
    record = step_record(120e6, 45e6, 300e6, 0.2, 1e-9)
    record["out"][record["time"] > 370e-9] = -0.4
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


@pytest.mark.parametrize("name", ["code_p8_v", "code_m8_v", "cell_low_v", "cell_high_v"])
def test_static_rejects_a_lopsided_pair(name):
    # an operating point that fell back to code 0 on one side only
    figures = static_figures()
    figures[name] = figures["straight_v"]
    with pytest.raises(MeasureError):
        model_fit.static_parameters(figures)
    figures = static_figures()
    figures[name] = figures["straight_v"] + 1.3 * (figures[name] - figures["straight_v"])
    model_fit.static_parameters(static_figures())
    with pytest.raises(MeasureError):
        model_fit.static_parameters(figures)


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
    # 10 V/us moves 0.8 V in 80 ns, twice the track phase
    record = step_record(10e6, 45e6, 300e6, 0.0, 0.0)
    _, steps = model_fit.transistor_steps(record, VDD)
    assert model_fit.initial_slew(record, steps) == pytest.approx(10e6, rel=0.05)


def test_initial_slew_needs_the_plates_to_move():
    record = step_record(120e6, 45e6, 300e6, 0.0, 0.0)
    record["out"] = np.full_like(record["out"], -0.4)
    _, steps = model_fit.transistor_steps(record, VDD)
    for step in steps:
        step["final"] = step["start"] + 0.8
    with pytest.raises(model_fit.MeasureError):
        model_fit.initial_slew(record, steps)


# ---------------------------------------------------------------------------
# block run log and the die's worst temperature
# ---------------------------------------------------------------------------

def block_log(tmp_path, temperatures, skip=None, extra=""):
    lines = ["Circuit: * blocks", "Note: some ngspice chatter = here and there"]
    for k, celsius in enumerate(temperatures):
        lines.append(f"celsius = {celsius}")
        for n, name in enumerate(model_bench.BLOCK_FIGURES):
            if (celsius, name) != skip:
                lines.append(f"{name} = {k + 0.001 * n:.6e}")
    path = tmp_path / "blocks.log"
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


def test_block_sections_by_temperature(tmp_path):
    sections = model_bench.block_sections(block_log(tmp_path, ["27", "-40", "85"]), (27, -40, 85))
    assert list(sections) == [27.0, -40.0, 85.0]
    assert sections[-40.0]["straight_v"] == pytest.approx(1.0)
    assert sections[85.0]["noise_uv"] == pytest.approx(2 + 0.001 * (len(model_bench.BLOCK_FIGURES) - 1))


def test_block_sections_reject_a_wrong_or_short_log(tmp_path):
    with pytest.raises(MeasureError):
        model_bench.block_sections(block_log(tmp_path, ["27", "85", "-40"]), (27, -40, 85))
    with pytest.raises(MeasureError):
        model_bench.block_sections(block_log(tmp_path, ["27", "-40"]), (27, -40, 85))
    with pytest.raises(MeasureError):
        model_bench.block_sections(block_log(tmp_path, ["27", "-40", "85"], skip=("-40", "noise_uv")),
                                   (27, -40, 85))
    with pytest.raises(MeasureError):
        model_bench.block_sections(block_log(tmp_path, ["27"], extra="driven_v = 0.5\n"), (27,))
    with pytest.raises(MeasureError):
        model_bench.block_sections(block_log(tmp_path, ["27"], extra="celsius = 85\nnoise_uv = nan\n"), (27, 85))
    with pytest.raises(MeasureError):
        model_bench.block_sections(tmp_path / "none.log", (27,))


def test_block_sections_need_the_celsius_line_first(tmp_path):
    path = tmp_path / "blocks.log"
    path.write_text("straight_v = 1e-3\ncelsius = 27\n")
    with pytest.raises(MeasureError):
        model_bench.block_sections(path, (27,))


def test_die_takes_its_worst_temperature():
    assert model_bench.worst_sndr({27: 57.5, -40: 56.2, 85: 58.0}) == pytest.approx(56.2)
    assert model_bench.worst_sndr({27: 56.2, -40: 57.5, 85: 58.0}) == pytest.approx(56.2)
    assert model_bench.worst_sndr({27: 58.0, -40: 57.5, 85: 56.2}) == pytest.approx(56.2)
    with pytest.raises(MeasureError):
        model_bench.worst_sndr({27: 57.5, 85: 58.0})
