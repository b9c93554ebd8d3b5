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


# ---------------------------------------------------------------------------
# wake and start-up
# ---------------------------------------------------------------------------

WAKE_HOLD = 90e-9          # en to the first track phase at the earliest phase


def wake_record(shift, errors=None, gain=0.94, offset=0.5e-3, x_level=0.4, live_first=True, end=6.8e-6,
                straight=None, crossed=None):
    """A wake record on the sequencer's grid.

    en rises at 1157, 3757 and 6357 ns less shift and falls at 3707 and
    4357 ns less shift. The first track phase starts at the first sample
    boundary at least 90 ns after en, and errors maps (event, which) to a
    planted error in volts on the first or the last sample within 500 ns.
    """
    errors = errors or {}
    rises = [1157e-9 - shift, 3757e-9 - shift, 6357e-9 - shift]
    falls = [3707e-9 - shift, 4357e-9 - shift]
    time = np.arange(0, end, 0.5e-9)
    en = np.zeros_like(time)
    for rise, fall in zip(rises, falls + [end + 1]):
        en[(time >= rise) & (time < fall)] = VDD
    track = np.zeros_like(time)
    chop = np.zeros_like(time)
    held = np.zeros_like(time)
    live = np.zeros_like(time)
    for k in range(int((end - 117.5e-9) // 100e-9) + 1):
        start = 117.5e-9 + k * 100e-9
        instant = start + 40e-9
        active = [n for n, (rise, fall) in enumerate(zip(rises, falls + [end + 1]))
                  if start >= rise + WAKE_HOLD and instant < fall]
        if not active:
            continue
        event = active[0]
        sign = -1 if BALANCED[k % len(BALANCED)] else 1
        value = gain * sign * x_level + offset
        if straight is not None:
            value = straight if sign > 0 else crossed
        first = start - rises[event] < WAKE_HOLD + 100e-9
        last = instant <= rises[event] + 500e-9 < instant + 100e-9
        name = ("cold", "gap_50ns", "gap_2us")[event]
        value += errors.get((name, "first"), 0.0) if first else 0.0
        value += errors.get((name, "last"), 0.0) if last else 0.0
        in_sample = (time >= start) & (time < start + 100e-9)
        track[in_sample & (time < instant)] = VDD
        chop[in_sample] = VDD * (sign < 0)
        held[in_sample] = value
        if live_first or not first:
            live[(time >= instant + 20.2e-9) & (time < instant + 100e-9)] = VDD
    x = np.full_like(time, x_level)
    return time, [track, chop, held, en, x, live]


def write_wake(folder, late=None, early=None, **options):
    write_columns(folder / "wake_late.txt", *wake_record(0.0, late, **options))
    write_columns(folder / "wake_early.txt", *wake_record(30e-9, early, **options))
    (folder / "run.log").write_text("off_ua = 0.05\n")


def test_wake_first_and_last_samples_known_answer(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    write_wake(tmp_path, late={("gap_2us", "last"): -0.30e-3}, early={("cold", "first"): 0.50e-3})
    post.wake(tmp_path)
    printed = figures(capsys)
    assert printed["first_early_cold_mv"] == pytest.approx(0.50, abs=1e-6)
    assert printed["error_late_gap_2us_mv"] == pytest.approx(-0.30, abs=1e-6)
    assert printed["first_error_mv"] == pytest.approx(0.50, abs=1e-6)
    assert printed["error_mv"] == pytest.approx(0.30, abs=1e-6)
    assert printed["first_early_cold_ns"] == pytest.approx(130.5, abs=0.5)
    assert printed["first_late_cold_ns"] == pytest.approx(200.5, abs=0.5)
    assert printed["first_earliest_ns"] == pytest.approx(130.5, abs=0.5)
    assert printed["judged_late_cold_ns"] == pytest.approx(400.5, abs=0.5)
    assert printed["gain_late"] == pytest.approx(0.94)


def test_wake_worst_in_the_other_order(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    write_wake(tmp_path, late={("gap_50ns", "first"): -0.70e-3}, early={("gap_2us", "last"): 0.20e-3})
    post.wake(tmp_path)
    printed = figures(capsys)
    assert printed["first_error_mv"] == pytest.approx(0.70, abs=1e-6)
    assert printed["error_mv"] == pytest.approx(0.20, abs=1e-6)


def test_wake_fails_on_a_dead_record(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    write_wake(tmp_path, straight=0.118, crossed=-0.137)
    with pytest.raises(MeasureError):
        post.wake(tmp_path)


def test_wake_fails_without_a_live_first_sample(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    write_wake(tmp_path, live_first=False)
    with pytest.raises(MeasureError):
        post.wake(tmp_path)


def test_wake_fails_on_a_missing_run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    write_wake(tmp_path)
    (tmp_path / "wake_early.txt").unlink()
    with pytest.raises(MeasureError):
        post.wake(tmp_path)


def test_wake_fails_on_a_fallback_operating_point(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    write_wake(tmp_path)
    (tmp_path / "run.log").write_text("Note: transient op started\n")
    with pytest.raises(MeasureError):
        post.wake(tmp_path)


def startup_record(error=0.0, straight=None, crossed=None, gain=0.94, end=8.6e-6):
    time = np.arange(0, end, 0.5e-9)
    track = np.zeros_like(time)
    chop = np.zeros_like(time)
    held = np.zeros_like(time)
    for k in range(int((end - 117.5e-9) // 100e-9) + 1):
        start = 117.5e-9 + k * 100e-9
        instant = start + 40e-9
        sign = -1 if BALANCED[k % len(BALANCED)] else 1
        value = gain * sign * 0.4 + 0.3e-3
        if straight is not None:
            value = straight if sign > 0 else crossed
        if 5.9e-6 < instant <= 6e-6:
            value += error
        in_sample = (time >= start) & (time < start + 100e-9)
        track[in_sample & (time < instant)] = VDD
        chop[in_sample] = VDD * (sign < 0)
        held[in_sample] = value
    return time, [track, chop, held, np.full_like(time, 0.4)]


def test_startup_known_answer(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    write_columns(tmp_path / "startup.txt", *startup_record(error=-0.6e-3))
    post.startup(tmp_path)
    printed = figures(capsys)
    assert printed["error_mv"] == pytest.approx(0.6, abs=1e-6)
    assert printed["gain"] == pytest.approx(0.94)


def test_startup_fails_on_a_dead_record(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    write_columns(tmp_path / "startup.txt", *startup_record(straight=0.118, crossed=-0.137))
    with pytest.raises(MeasureError):
        post.startup(tmp_path)


def test_startup_fails_on_a_garbled_record(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    time, columns = startup_record()
    write_columns(tmp_path / "startup.txt", time, columns[:3])
    with pytest.raises(MeasureError):
        post.startup(tmp_path)


# ---------------------------------------------------------------------------
# function and input resistance
# ---------------------------------------------------------------------------

TONE = 937.5e3
SAMPLE = 100e-9


def pin_record(resistance, kick=0.0, end=3.55e-6, swapped=False):
    """Pins driven by the tone through 200 ohm a side, the current into inp
    at the resistance given, a common-mode current, and a kick of the
    current in the first 2 ns of each sample, where the time steps crowd."""
    coarse = np.arange(0, end, 1e-9)
    fine = (np.arange(0, end, SAMPLE)[:, None] + np.arange(0, 2e-9, 0.01e-9)[None, :]).ravel()
    time = np.unique(np.concatenate([coarse, fine]))
    x = 0.713 * np.sin(2 * np.pi * TONE * time)
    pins = x * resistance / (resistance + 400)
    kicked = (time % SAMPLE) < 2e-9
    current = pins / resistance * (1 + kick * kicked) + 130e-6
    return {"time": time, "x": x, "pins": pins, "iinp": -current if swapped else current}


@pytest.mark.parametrize("resistance", [2800.0, 1400.0])
def test_input_resistance_known_answer(resistance):
    record = pin_record(resistance)
    assert post.input_resistance(record, 0.3e-6) == pytest.approx(resistance, rel=1e-3)


def test_input_resistance_weighs_time_not_steps():
    # the kick triples the conductance for 2% of the time, where the steps
    # are a hundred times denser
    record = pin_record(2800.0, kick=3.0)
    assert post.input_resistance(record, 0.3e-6) == pytest.approx(2800 / 1.06, rel=0.01)


def test_input_resistance_swapped_sign_fails():
    with pytest.raises(MeasureError):
        post.input_resistance(pin_record(2800.0, swapped=True), 0.3e-6)


def test_input_resistance_needs_a_moving_input_and_a_record():
    record = pin_record(2800.0)
    record["pins"] = np.zeros_like(record["pins"])
    with pytest.raises(MeasureError):
        post.input_resistance(record, 0.3e-6)
    with pytest.raises(MeasureError):
        post.input_resistance(pin_record(2800.0, end=1.0e-6), 0.3e-6)


def function_record(folder, gain=0.94, resistance=2800.0, delay=2.5e-9, columns=6):
    """Whole function record: track high for the first 40 ns of each 100 ns
    sample, chop from a fixed-seed bit each sample, the held sample from each
    falling track edge on, and the pins and current of pin_record."""
    record = pin_record(resistance)
    time = record["time"]
    index = np.floor(time / SAMPLE).astype(int)
    bits = np.random.default_rng(3).integers(0, 2, index.max() + 1)
    track = VDD * np.clip((40.5e-9 - time % SAMPLE) / 1e-9, 0, 1)
    chop = VDD * bits[index]
    held = np.zeros_like(time)
    for k in range(index.max() + 1):
        instant = k * SAMPLE + 40e-9
        sign = -1.0 if bits[k] else 1.0
        value = gain * sign * 0.713 * np.sin(2 * np.pi * TONE * (instant - delay)) + 0.2e-3
        held[time >= instant] = value
    order = [track, chop, held, record["x"], record["pins"], record["iinp"]]
    write_columns(folder / "function.txt", time, order[:columns])


def test_function_prints_gain_and_input_resistance(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    function_record(tmp_path)
    post.function(str(tmp_path))
    printed = figures(capsys)
    assert printed["gain"] == pytest.approx(0.94, rel=1e-3)
    assert printed["delay_ns"] == pytest.approx(2.5, abs=0.1)
    assert printed["offset_mv"] == pytest.approx(0.2 / 0.94, abs=0.01)
    assert printed["rin_ohm"] == pytest.approx(2800, rel=1e-3)


def test_function_record_without_the_pins_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    function_record(tmp_path, columns=4)
    with pytest.raises(MeasureError):
        post.function(str(tmp_path))
