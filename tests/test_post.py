# ---------------------------------------------------------------------------
# test_post.py  Known answers for the figures each bench prints
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from ocavo import post
from ocavo.measure import MeasureError

VDD = 1.8


def figures(capsys):
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        printed[name] = float(value)
    return printed


def write_columns(path, time, columns):
    data = []
    for column in columns:
        data += [time, column]
    np.savetxt(path, np.column_stack(data))


# ---------------------------------------------------------------------------
# loop
# ---------------------------------------------------------------------------

def loop_gain(frequency, dc_gain, pole1, pole2):
    s = 1j * frequency
    return dc_gain / ((1 + s / pole1) * (1 + s / pole2))


def write_loop(folder, state, diff, cm, frequency):
    """Records whose Middlebrook combination gives the loops diff and cm."""
    ratio = 0.3  # return-side over forward-side impedance at the break
    tv = {"dm": diff + ratio, "cm": cm + ratio}
    ti = {"dm": (diff + 1) / ratio, "cm": (cm + 1) / ratio}
    forward_p, forward_n = np.ones_like(diff), np.zeros_like(diff)
    return_p = (-tv["dm"] - tv["cm"]) / 2
    return_n = (tv["dm"] - tv["cm"]) / 2
    d = -ti["dm"] / (1 + ti["dm"])
    c = -ti["cm"] / (1 + ti["cm"])
    source_p, source_n = (d + c) / 2, (c - d) / 2

    def write(path, columns):
        data = []
        for column in columns:
            data += [frequency, column.real, column.imag]
        np.savetxt(path, np.column_stack(data))

    write(folder / f"loop_{state}_v.txt", [return_p, return_n, forward_p, forward_n])
    write(folder / f"loop_{state}_i.txt", [source_p, source_n])


@pytest.mark.parametrize("worse", ["track", "conversion"])
def test_loop_takes_the_worse_state(tmp_path, capsys, worse):
    frequency = np.logspace(3, 10, 281)
    weak = loop_gain(frequency, 1000.0, 1e5, 80e6)      # about 52 degrees
    strong = loop_gain(frequency, 1000.0, 1e5, 400e6)   # about 76 degrees
    cm = loop_gain(frequency, 300.0, 1e5, 60e6)
    for state in ("track", "conversion"):
        write_loop(tmp_path, state, weak if state == worse else strong, cm, frequency)
    post.loop(str(tmp_path))
    printed = figures(capsys)
    crossover = printed[f"crossover_diff_{worse}_mhz"] * 1e6
    expected = 180 - math.degrees(math.atan(crossover / 1e5) + math.atan(crossover / 80e6))
    assert printed["pm_diff_deg"] == pytest.approx(expected, abs=0.5)
    assert printed["pm_diff_deg"] < printed[f"pm_diff_{'conversion' if worse == 'track' else 'track'}_deg"]
    crossover_cm = printed["crossover_cm_track_mhz"] * 1e6
    expected_cm = 180 - math.degrees(math.atan(crossover_cm / 1e5) + math.atan(crossover_cm / 60e6))
    assert printed["pm_cm_deg"] == pytest.approx(expected_cm, abs=0.5)


def test_loop_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        post.loop(str(tmp_path))


# ---------------------------------------------------------------------------
# trim
# ---------------------------------------------------------------------------

def trim_record(windows, gain=0.94, chop_pattern=None, end=13.9e-6, done_at=None, slip_after=None):
    """Held samples on the sequencer's grid.

    windows map (start, stop) to an input-referred offset, a DC input and
    optionally a part of the offset that reverses with chop. From
    slip_after on, every sample comes one clock period early.
    """
    time = np.arange(0, end, 0.5e-9)
    track = np.zeros_like(time)
    chop = np.zeros_like(time)
    held = np.zeros_like(time)
    x = np.zeros_like(time)
    count = int((end - 117.5e-9) // 100e-9)
    for k in range(count):
        start = 117.5e-9 + k * 100e-9
        if slip_after is not None and start > slip_after:
            start -= 5e-9
        instant = start + 40e-9
        bit = chop_pattern[k % len(chop_pattern)] if chop_pattern else 0
        sign = -1 if bit else 1
        offset, level, reversing = 0.0, 0.0, 0.0
        for (low, high), values in windows.items():
            if low <= instant < high:
                offset, level, reversing = (tuple(values) + (0.0,))[:3]
        in_sample = (time >= start) & (time < start + 100e-9)
        track[in_sample & (time < instant)] = VDD
        chop[in_sample] = VDD * bit
        x[in_sample] = level
        held[in_sample] = gain * (sign * level + offset + sign * reversing)
    columns = {"track": track, "chop": chop, "held": held, "x": x}
    if done_at is not None:
        columns["done"] = np.where(time > done_at, VDD, 0.0)
        columns["ok"] = columns["done"]
    return time, columns


BALANCED = [0, 1, 1, 0, 1, 0, 0, 1]

# 9 crossed and 7 straight in any 16 samples in a row
NINE_CROSSED = [1, 0, 0, 1, 0, 1, 1, 0, 1, 0, 0, 1, 0, 1, 1, 1]


def write_trim(folder, untrimmed, trimmed, cold, hot, codes=(5, 5, 5), reversing=(0.0, 0.0, 0.0, 0.0),
               patterns=(BALANCED, BALANCED, BALANCED), slip_after=None):
    """Records of the three runs; reversing holds d of the untrimmed, 27, -40 and 85 C windows."""
    time, columns = trim_record({(0.2e-6, 1.8e-6): (untrimmed, 0.0, reversing[0]),
                                 (1.8e-6, 12.85e-6): (trimmed, 0.0, reversing[1]),
                                 (12.85e-6, 13.9e-6): (trimmed, 0.4, reversing[1])},
                                chop_pattern=patterns[0], end=13.9e-6, done_at=11.2e-6, slip_after=slip_after)
    write_columns(folder / "trim_27.txt", time,
                  [columns[name] for name in ("track", "chop", "held", "x", "done", "ok")])
    for name, offset, part, pattern in (("m40", cold, reversing[2], patterns[1]),
                                        ("85", hot, reversing[3], patterns[2])):
        time, columns = trim_record({(0.0, 2.0e-6): (offset, 0.0, part)}, chop_pattern=pattern, end=2.0e-6)
        write_columns(folder / f"trim_{name}.txt", time,
                      [columns[key] for key in ("track", "chop", "held", "x")])
    (folder / "run.log").write_text(
        f"code_27 = {codes[0]}\ncode_m40 = {codes[1]}\ncode_85 = {codes[2]}\n")


def test_trim_offsets_and_signs(tmp_path, capsys):
    write_trim(tmp_path, untrimmed=3.0e-3, trimmed=-1.2e-3, cold=0.3e-3, hot=-0.5e-3)
    post.trim(str(tmp_path))
    printed = figures(capsys)
    assert printed["gain"] == pytest.approx(0.94, rel=1e-3)
    assert printed["untrimmed_mv"] == pytest.approx(3.0, abs=0.01)
    # a trimmed offset beyond the limit in the negative direction must not pass a max of 0.8
    assert printed["offset_27_mv"] == pytest.approx(1.2, abs=0.01)
    assert printed["offset_m40_mv"] == pytest.approx(0.3, abs=0.01)
    assert printed["offset_85_mv"] == pytest.approx(0.5, abs=0.01)
    assert printed["gain_error"] == pytest.approx(0.0, abs=1e-6)


def test_trim_untrimmed_keeps_its_sign(tmp_path, capsys):
    write_trim(tmp_path, untrimmed=-2.0e-3, trimmed=0.1e-3, cold=0.1e-3, hot=0.1e-3)
    post.trim(str(tmp_path))
    assert figures(capsys)["untrimmed_mv"] == pytest.approx(-2.0, abs=0.01)


def test_trim_code_change_fails(tmp_path):
    write_trim(tmp_path, untrimmed=1e-3, trimmed=0.0, cold=0.0, hot=0.0, codes=(5, 0, 5))
    with pytest.raises(MeasureError):
        post.trim(str(tmp_path))


def test_trim_missing_code_line_fails(tmp_path):
    write_trim(tmp_path, untrimmed=1e-3, trimmed=0.0, cold=0.0, hot=0.0)
    (tmp_path / "run.log").write_text("code_27 = 5\ncode_85 = 5\n")
    with pytest.raises(MeasureError):
        post.trim(str(tmp_path))


def test_trim_slipped_clock_fails(tmp_path):
    write_trim(tmp_path, untrimmed=1e-3, trimmed=0.0, cold=0.0, hot=0.0, slip_after=5e-6)
    with pytest.raises(MeasureError):
        post.trim(str(tmp_path))


# ---------------------------------------------------------------------------
# thd
# ---------------------------------------------------------------------------

def write_thd(folder, offset=0.3e-3, harmonic=1e-3, slip_after=None):
    """A -1 dBFS tone of 13 cycles in 128 samples with a second harmonic, chopped."""
    time, columns = trim_record({}, gain=1.0, chop_pattern=NINE_CROSSED, end=14.95e-6, slip_after=slip_after)
    track, chop = columns["track"], columns["chop"]
    held = np.zeros_like(time)
    x = np.zeros_like(time)
    falls = np.nonzero((track[:-1] > VDD / 2) & (track[1:] <= VDD / 2))[0] + 1
    edges = list(falls) + [len(time)]
    for k, (begin, end) in enumerate(zip(edges[:-1], edges[1:])):
        phase = 2 * np.pi * 13 / 128 * (k - 20)
        value = 0.713 * (np.sin(phase) + harmonic * np.sin(2 * phase)) if time[begin] > 2.1e-6 else 0.0
        sign = -1.0 if chop[begin] > VDD / 2 else 1.0
        held[begin:end] = sign * value + offset
        x[begin:end] = value
    write_columns(folder / "thd.txt", time, [track, chop, held, x])


@pytest.mark.parametrize("harmonic, expected", [(1e-3, -60.0), (1e-2, -40.0)])
def test_thd_known_second_harmonic(tmp_path, capsys, harmonic, expected):
    write_thd(tmp_path, harmonic=harmonic)
    post.thd(str(tmp_path))
    printed = figures(capsys)
    assert printed["offset_mv"] == pytest.approx(0.3, abs=1e-6)
    assert printed["thd_dbc"] == pytest.approx(expected, abs=0.01)


def test_thd_slipped_clock_fails(tmp_path):
    write_thd(tmp_path, slip_after=8e-6)
    with pytest.raises(MeasureError):
        post.thd(str(tmp_path))


def test_thd_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        post.thd(str(tmp_path))


@pytest.mark.parametrize("shift, fails", [(1.2e-9, False), (-1.2e-9, False), (4e-9, True), (-4e-9, True)])
def test_grid_check_in_both_directions(shift, fails):
    instants = 157.5e-9 + 100e-9 * np.arange(20)
    instants[12:] += shift
    if fails:
        with pytest.raises(MeasureError):
            post.check_grid(instants)
    else:
        post.check_grid(instants)


# ---------------------------------------------------------------------------
# trim step drift
# ---------------------------------------------------------------------------

def step_set(value_27=0.5, value_m40=0.5, value_85=0.5):
    steps = {}
    for code in post.STEP_CODES:
        steps[f"step_{code}_27_mv"] = value_27
        steps[f"step_{code}_m40_mv"] = value_m40
        steps[f"step_{code}_85_mv"] = value_85
    return steps


def test_step_drift_known_answer():
    assert post.step_drift_pct(step_set(0.5, 0.515, 0.49)) == pytest.approx(3.0)


def test_step_drift_picks_the_worst_in_either_order():
    low_first = step_set(0.5, 0.48, 0.51)
    high_first = step_set(0.5, 0.51, 0.48)
    assert post.step_drift_pct(low_first) == pytest.approx(4.0)
    assert post.step_drift_pct(high_first) == pytest.approx(4.0)


def test_step_drift_of_one_code():
    steps = step_set()
    steps["step_m15_85_mv"] = 0.55
    assert post.step_drift_pct(steps) == pytest.approx(10.0)


def test_step_drift_fails_on_a_reversed_step():
    steps = step_set()
    steps["step_p8_27_mv"] = -0.5
    with pytest.raises(post.MeasureError):
        post.step_drift_pct(steps)


def test_trimstep_fails_on_a_missing_figure(tmp_path):
    lines = [f"{name} = {value}" for name, value in step_set().items() if name != "step_p15_85_mv"]
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    with pytest.raises(post.MeasureError):
        post.trimstep(str(tmp_path))

# straight samples at +1.0 mV and crossed at +0.4 mV, 7 and 9 of them: the
# plain mean would read 0.6625 mV
@pytest.mark.parametrize("swapped", [False, True])
def test_trim_balanced_offset_and_reversing_part(tmp_path, capsys, swapped):
    pattern = [1 - bit for bit in NINE_CROSSED] if swapped else NINE_CROSSED
    sign = -1.0 if swapped else 1.0
    write_trim(tmp_path, untrimmed=0.7e-3, trimmed=0.7e-3, cold=0.7e-3, hot=0.7e-3,
               reversing=(sign * 0.3e-3,) * 4, patterns=(pattern,) * 3)
    post.trim(str(tmp_path))
    printed = figures(capsys)
    for name in ("27", "m40", "85"):
        assert printed[f"offset_{name}_mv"] == pytest.approx(0.70, abs=0.005)
        assert printed[f"d_{name}_mv"] == pytest.approx(sign * 0.30, abs=0.005)
    assert printed["untrimmed_mv"] == pytest.approx(0.70, abs=0.005)
    assert printed["d_untrimmed_mv"] == pytest.approx(sign * 0.30, abs=0.005)
    assert printed["d_mv"] == pytest.approx(0.30, abs=0.005)


def test_trim_negative_offset_and_reversing_part(tmp_path, capsys):
    write_trim(tmp_path, untrimmed=-1.5e-3, trimmed=-0.6e-3, cold=0.2e-3, hot=0.2e-3,
               reversing=(0.5e-3, -0.2e-3, 0.1e-3, 0.1e-3), patterns=(NINE_CROSSED,) * 3)
    post.trim(str(tmp_path))
    printed = figures(capsys)
    assert printed["untrimmed_mv"] == pytest.approx(-1.5, abs=0.005)
    assert printed["d_untrimmed_mv"] == pytest.approx(0.5, abs=0.005)
    assert printed["offset_27_mv"] == pytest.approx(0.6, abs=0.005)
    assert printed["d_27_mv"] == pytest.approx(-0.2, abs=0.005)


@pytest.mark.parametrize("parts, worst", [((0.1e-3, -0.5e-3, 0.2e-3), 0.5),
                                          ((0.4e-3, 0.1e-3, -0.2e-3), 0.4),
                                          ((-0.1e-3, 0.2e-3, 0.6e-3), 0.6)])
def test_trim_reversing_part_takes_the_worst_window(tmp_path, capsys, parts, worst):
    write_trim(tmp_path, untrimmed=1e-3, trimmed=0.1e-3, cold=0.1e-3, hot=0.1e-3,
               reversing=(0.0,) + parts, patterns=(NINE_CROSSED,) * 3)
    post.trim(str(tmp_path))
    assert figures(capsys)["d_mv"] == pytest.approx(worst, abs=0.005)


@pytest.mark.parametrize("run", [0, 1, 2])
def test_trim_window_of_one_chop_state_fails(tmp_path, run):
    patterns = [BALANCED] * 3
    patterns[run] = [0]
    write_trim(tmp_path, untrimmed=1e-3, trimmed=0.1e-3, cold=0.1e-3, hot=0.1e-3, patterns=patterns)
    with pytest.raises(MeasureError):
        post.trim(str(tmp_path))


# ---------------------------------------------------------------------------
# chopped gain
# ---------------------------------------------------------------------------

def gain_samples(gain_straight, gain_crossed, offset=0.2e-3):
    instants = post.GAIN_WINDOW[0] + 50e-9 + 100e-9 * np.arange(8)
    sign = np.array([1.0, -1.0] * 4)
    x = np.full(8, 0.4)
    gains = np.where(sign > 0, gain_straight, gain_crossed)
    held = gains * sign * x + offset
    return instants, held, sign, x


@pytest.mark.parametrize("first, second, expected", [(0.9405, 0.9395, 1.0e-3 / 0.94),
                                                     (0.9395, 0.9405, -1.0e-3 / 0.94)])
def test_chopped_gain_difference_in_both_orders(first, second, expected):
    gain, error = post.chopped_gain(*gain_samples(first, second), 0.2e-3)
    assert gain == pytest.approx(0.94, rel=1e-6)
    assert error == pytest.approx(expected, rel=1e-6)


def test_chopped_gain_needs_both_states():
    instants, held, sign, x = gain_samples(0.94, 0.94)
    with pytest.raises(post.MeasureError):
        post.chopped_gain(instants, held, np.ones_like(sign), x, 0.2e-3)


def test_trim_prints_the_gain_error_as_a_magnitude(tmp_path, capsys):
    write_trim(tmp_path, untrimmed=1.0e-3, trimmed=0.1e-3, cold=0.1e-3, hot=0.1e-3)
    post.trim(str(tmp_path))
    printed = figures(capsys)
    assert printed["gain_error_ppm"] == pytest.approx(abs(printed["gain_error"]) * 1e6, abs=1e-3)
