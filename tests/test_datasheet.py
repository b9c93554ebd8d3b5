# ---------------------------------------------------------------------------
# test_datasheet.py  Run-table readers and datasheet curves
# ---------------------------------------------------------------------------
import math
import pathlib

import numpy as np
import pytest

from ocavo import curves, sheet
from ocavo.measure import MeasureError
from ocavo.sheet import SheetError

CASES = pathlib.Path(__file__).parent / "cases" / "datasheet"
VDD = 1.8


# ---------------------------------------------------------------------------
# table.md
# ---------------------------------------------------------------------------

def test_table_known_answers():
    rows = sheet.read_table(CASES / "table.md")
    assert len(rows) == 5
    settle, margin, current, untrimmed, sndr = rows
    assert (settle.low, settle.high, settle.worst) == (None, 0.8, 0.521)
    assert settle.where == "ss_m40C_1v71"
    assert (settle.least, settle.greatest) == (0.053, 0.521)
    assert (margin.low, margin.high, margin.worst) == (60, None, 65.8)
    assert (current.low, current.high) == (1000, 2600)
    assert (untrimmed.low, untrimmed.high, untrimmed.status) == (None, None, "reported")
    assert sndr.worst is None and sndr.least is None and sndr.status == "pending"


@pytest.mark.parametrize("text, bounds", [
    ("at most -62", (None, -62)),
    ("at least 45", (45, None)),
    ("at least 1000, at most 2600", (1000, 2600)),
    ("at most 2600, at least 1000", (1000, 2600)),
])
def test_limit_bounds(text, bounds):
    assert sheet.parse_limit(text) == bounds


@pytest.mark.parametrize("text", ["below 0.8", "at most", "at most 0.8 mV", "at most x"])
def test_garbled_limit_fails(text):
    with pytest.raises(SheetError):
        sheet.parse_limit(text)


def garble(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


@pytest.mark.parametrize("old, new", [
    ("| Worst |", "| Value |"),                      # renamed column
    ("|---|---|---|---|---|---|---|---|\n", ""),      # no rule
    ("| 0.521 | mV |", "| 0.5x1 | mV |"),            # figure that is not a number
    ("| 65.8 | deg |", "| nan | deg |"),             # figure that is not finite
    ("| met |\n| Supply", "|\n| Supply"),            # a cell too few
    ("| reported |", "| |"),                         # blank status
])
def test_garbled_table_fails(old, new):
    text = garble((CASES / "table.md").read_text(), old, new)
    with pytest.raises(SheetError):
        sheet.parse_table(text)


def test_empty_or_missing_table_fails(tmp_path):
    header = "\n".join((CASES / "table.md").read_text().splitlines()[:2])
    with pytest.raises(SheetError):
        sheet.parse_table(header)
    with pytest.raises(SheetError):
        sheet.read_table(tmp_path / "table.md")


# ---------------------------------------------------------------------------
# values.csv
# ---------------------------------------------------------------------------

def test_values_known_answers():
    values = sheet.read_values(CASES / "values.csv")
    assert sorted(values) == ["amplifier_current", "offset_untrimmed", "pm_differential", "settle_40ns"]
    assert [value.value for value in values["settle_40ns"]] == [0.053, 0.521]
    assert values["settle_40ns"][1].where == "ss_m40C_1v71"
    assert values["offset_untrimmed"][1].value == -1.02
    assert sheet.view_of(values["settle_40ns"]) == "extracted"
    assert sheet.view_of(values["pm_differential"]) == "extracted and schematic"


@pytest.mark.parametrize("old, new", [
    ("row,where,value,unit,netlist", "row,where,value,unit"),
    ("0.521,mV,layout", "0.521,mV,drawing"),
    ("65.8,deg", "sixty,deg"),
    ("1260.7,uA,layout", "1260.7,uA,layout,extra"),
    ("settle_40ns,tt_27C_1v80,0.053", "settle_40ns,tt_27C_1v80,"),
])
def test_garbled_values_fail(old, new):
    text = garble((CASES / "values.csv").read_text(), old, new)
    with pytest.raises(SheetError):
        sheet.parse_values(text)


def test_missing_or_empty_values_fail(tmp_path):
    with pytest.raises(SheetError):
        sheet.read_values(tmp_path / "values.csv")
    with pytest.raises(SheetError):
        sheet.parse_values("row,where,value,unit,netlist\n")


# ---------------------------------------------------------------------------
# configuration and printed figures
# ---------------------------------------------------------------------------

def write_config(folder):
    (folder / "limits.toml").write_text(
        '[[spec]]\nname = "settle_40ns"\nfigure = "settle.error_mv"\nmax = 0.8\n'
        'about = "Output error 40 ns after a reversal"\n'
        '[[spec]]\nname = "settle_35ns"\nfigure = "settle.error_35ns_mv"\nmax = 0.8\nstretch = true\n'
        'about = "Output error 35 ns after a reversal"\n')
    (folder / "main.toml").write_text(
        'include = "limits.toml"\n[[spec]]\nname = "startup_track"\nfigure = "powerup.error_mv"\n'
        'max = 0.8\nabout = "Output error after a supply ramp"\n')


def test_config_rows_and_their_source(tmp_path):
    write_config(tmp_path)
    rows = {row.name: row for row in sheet.spec_rows(sheet.load_config(str(tmp_path), "main.toml"))}
    assert rows["settle_40ns"].source == "specification" and not rows["settle_40ns"].stretch
    assert rows["settle_35ns"].stretch
    assert rows["startup_track"].source == "project"


def test_table_rows_pair_by_their_words(tmp_path):
    write_config(tmp_path)
    rows = sheet.spec_rows(sheet.load_config(str(tmp_path), "main.toml"))
    table = sheet.read_table(CASES / "table.md")
    paired = sheet.match_rows(table[:1], rows)
    assert paired[0][0].name == "settle_40ns"
    with pytest.raises(SheetError):
        sheet.match_rows(table[:2], rows)


def test_missing_include_fails(tmp_path):
    (tmp_path / "main.toml").write_text('include = "gone.toml"\n')
    with pytest.raises(SheetError):
        sheet.load_config(str(tmp_path), "main.toml")


def test_printed_figures(tmp_path):
    (tmp_path / "post.log").write_text("gain = 0.9412\nnote: gain is fine\noffset_mv = -0.3\n")
    (tmp_path / "run.log").write_text("gain = 5\ncode_27 = 6\n")
    found = sheet.read_figures(str(tmp_path), ["gain", "code_27", "offset_mv"])
    assert found == {"gain": 0.9412, "code_27": 6.0, "offset_mv": -0.3}
    with pytest.raises(SheetError):
        sheet.read_figures(str(tmp_path), ["noise_uv"])
    (tmp_path / "post.log").write_text("gain = nan\n")
    with pytest.raises(SheetError):
        sheet.read_figures(str(tmp_path), ["gain"], logs=("post.log",))


def test_same_cells_ignores_the_title(tmp_path):
    (tmp_path / "a.spice").write_text("* The cells of bench noise\n.subckt x a b\n.ends\n")
    (tmp_path / "b.spice").write_text("* The cells of bench settle\n.subckt x a b\n.ends\n")
    (tmp_path / "c.spice").write_text("* The cells of bench settle\n.subckt x a c\n.ends\n")
    assert sheet.same_cells(tmp_path / "a.spice", tmp_path / "b.spice")
    assert not sheet.same_cells(tmp_path / "a.spice", tmp_path / "c.spice")


# ---------------------------------------------------------------------------
# settling curve
# ---------------------------------------------------------------------------

def write_settle(path, tau_cross, tau_straight):
    """Output that settles exponentially after a crossing edge at 0.2 us and a
    straightening edge at 1.4 us, from -0.8 V to +0.8 V and back."""
    time = np.arange(4900) * 0.5e-9
    rise = np.clip((time - 0.2e-6) / 1e-9 + 0.5, 0, 1)
    fall = np.clip((time - 1.4e-6) / 1e-9 + 0.5, 0, 1)
    chop = VDD * (rise - fall)
    out = np.full_like(time, -0.8)
    after = time > 0.2e-6
    out[after] = 0.8 - 1.6 * np.exp(-(time[after] - 0.2e-6) / tau_cross)
    back = time > 1.4e-6
    out[back] = -0.8 + 1.6 * np.exp(-(time[back] - 1.4e-6) / tau_straight)
    np.savetxt(path, np.column_stack([time, chop, time, out]))


@pytest.mark.parametrize("taus", [(4e-9, 5e-9), (5e-9, 4e-9)])
def test_settle_curves_known_answer(tmp_path, taus):
    write_settle(tmp_path / "settle.txt", *taus)
    found = curves.settle_curves(str(tmp_path), VDD)
    assert [name for name, _, _ in found] == ["crossing", "straightening"]
    for (name, time, error), tau, sign in zip(found, taus, (-1, 1)):
        expected = sign * 1600 * math.exp(-40e-9 / tau)
        assert curves.error_at(time, error, 40e-9) == pytest.approx(expected, rel=0.02, abs=1e-3)
    with pytest.raises(MeasureError):
        curves.error_at(found[0][1], found[0][2], 1e-6)


def test_settle_record_missing_or_one_edge_fails(tmp_path):
    with pytest.raises(MeasureError):
        curves.settle_curves(str(tmp_path), VDD)
    time = np.arange(0, 2e-6, 1e-9)
    np.savetxt(tmp_path / "settle.txt", np.column_stack([time, np.zeros_like(time), time, time]))
    with pytest.raises(MeasureError):
        curves.settle_curves(str(tmp_path), VDD)


# ---------------------------------------------------------------------------
# spectrum
# ---------------------------------------------------------------------------

def test_spectrum_known_levels():
    count, cycles = 128, 13
    k = np.arange(count)
    tone = 0.7 * np.sin(2 * np.pi * cycles * k / count)
    third = 0.7 * 10 ** (-70 / 20) * np.sin(2 * np.pi * 3 * cycles * k / count)
    second = 0.7 * 10 ** (-80 / 20) * np.cos(2 * np.pi * 2 * cycles * k / count)
    frequency, level = curves.spectrum_dbc(tone + third + second + 0.01, cycles)
    assert frequency[cycles] == pytest.approx(13 / 128)
    assert level[cycles] == pytest.approx(0.0)
    assert level[3 * cycles] == pytest.approx(-70, abs=0.01)
    assert level[2 * cycles] == pytest.approx(-80, abs=0.01)
    assert level[0] < -200


def test_spectrum_without_tone_fails():
    with pytest.raises(MeasureError):
        curves.spectrum_dbc(np.zeros(128), 13)
    with pytest.raises(MeasureError):
        curves.spectrum_dbc(np.ones(4), 1)


# ---------------------------------------------------------------------------
# earliest good sample after enable
# ---------------------------------------------------------------------------

def test_earliest_good_sample():
    instants = 157.5e-9 + 100e-9 * np.arange(20)
    errors = np.array([30, 5, 0.9, 0.5, 0.85, 0.2, 0.1] + [0.01] * 13)
    first, delay = curves.earliest_good(instants, errors, 100e-9, [])
    assert first == 5
    assert delay == pytest.approx(557.5e-9)
    # a late outlier moves the answer past it, whatever comes before
    errors[9] = -0.81
    assert curves.earliest_good(instants, errors, 100e-9, [])[0] == 10
    # samples after en falls again are not judged
    assert curves.earliest_good(instants, errors, 100e-9, [1.0e-6])[0] == 5


def test_never_good_fails():
    instants = 157.5e-9 + 100e-9 * np.arange(10)
    with pytest.raises(MeasureError):
        curves.earliest_good(instants, np.full(10, 0.9), 100e-9, [])
    with pytest.raises(MeasureError):
        curves.earliest_good(instants, np.zeros(10), 2e-6, [])


# ---------------------------------------------------------------------------
# trim arithmetic
# ---------------------------------------------------------------------------

GAIN = 0.94


@pytest.mark.parametrize("offset, code, left", [
    (3.1, 6, 0.1),
    (-3.1, -6, -0.1),
    (0.1, 0, 0.1),
    (0.74, 1, 0.24),
    (-0.76, -2, 0.24),
    (7.4, 15, -0.1),
    (-7.4, -15, 0.1),
])
def test_trim_known_codes(offset, code, left):
    found, ok, after = curves.trimmed_offset(offset, 0.0, GAIN)
    assert ok
    assert found == code
    assert after == pytest.approx(left, abs=1e-9)
    assert abs(after) <= curves.CELL_MV + 1e-9


def test_trim_resolves_within_the_reversing_part():
    code, ok, after = curves.trimmed_offset(2.3, 0.2, GAIN)
    assert ok and code == 4 and after == pytest.approx(0.3)
    assert abs(after) <= curves.CELL_MV + 0.2


@pytest.mark.parametrize("offset, gain", [(9.0, GAIN), (-9.0, GAIN), (3.1, GAIN / 2), (3.1, GAIN * 2)])
def test_trim_rejects(offset, gain):
    code, ok, after = curves.trimmed_offset(offset, 0.0, gain)
    assert not ok and code == 0 and after == offset


def test_sample_sum_sign_and_scale():
    # held within the first code either side of mid-scale, 2 code - 1023 = +-1
    assert curves.sample_sum(1.0, 0.0, GAIN, 0, 0.0, 16) == 16
    assert curves.sample_sum(-1.0, 0.0, GAIN, 0, 0.0, 16) == -16
    # 1.8 mV holds 1.69 mV, the second code; each step lowers it by 0.5 mV at the input
    assert curves.sample_sum(1.8, 0.0, GAIN, 0, 0.0, 16) == 48
    assert curves.sample_sum(1.8, 0.0, GAIN, 2, 0.0, 16) == 16
    assert curves.sample_sum(1.8, 0.0, GAIN, 4, 0.0, 16) == -16
    # the search cell adds to the offset, the reversing part cancels
    assert curves.sample_sum(-0.2, 0.0, GAIN, 0, 0.25, 16) == 16
    assert curves.sample_sum(1.0, 0.9, GAIN, 0, 0.0, 16) == 16 * 2


def test_extracted_cells_from_the_headers(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("* The cells of bench settle\n* amplifier, extracted by the project\n* amplifier\n"
                    ".subckt amplifier a b\n.ends\n* bias\n.subckt bias a\n.ends\n")
    assert sheet.extracted_cells(path) == ["amplifier"]
    path.write_text("* The cells of bench settle\n* bias\n.subckt bias a\n.ends\n")
    assert sheet.extracted_cells(path) == []
    with pytest.raises(SheetError):
        sheet.extracted_cells(tmp_path / "gone.spice")


# ---------------------------------------------------------------------------
# document helpers
# ---------------------------------------------------------------------------

def test_table_with_a_blank_cell_fails():
    import importlib.util
    spec = importlib.util.spec_from_file_location("datasheet", pathlib.Path(__file__).parents[1] / "tools" / "datasheet.py")
    datasheet = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(datasheet)
    lines = datasheet.table("Table 1. Test", ["Quantity", "Value"], [["gain", "0.9436"]])
    assert lines[3].split() == ["Quantity", "Value"]
    assert lines[5].split() == ["gain", "0.9436"]
    with pytest.raises(SheetError):
        datasheet.table("Table 1. Test", ["Quantity", "Value"], [["gain", ""]])
    assert datasheet.where_words("tt_27C_1v80 sample 5") == "sample 5, tt_27C_1v80"


# ---------------------------------------------------------------------------
# where a row was judged
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("process, temperature, vdd, name", [
    ("tt", 27, 1.8, "tt_27C_1v80"),
    ("tt", -40, 1.8, "tt_m40C_1v80"),
    ("ss", 85, 1.71, "ss_85C_1v71"),
])
def test_corner_names(process, temperature, vdd, name):
    assert sheet.corner_name(process, temperature, vdd) == name


@pytest.mark.parametrize("figures, temperature", [
    ({27: 0.02, -40: -0.19, 85: 0.11}, -40),
    ({27: 0.02, -40: 0.11, 85: -0.19}, 85),
])
def test_worst_temperature_in_either_order(figures, temperature):
    assert sheet.worst_temperature(figures, 0.19, "d") == temperature


def test_worst_temperature_that_is_not_the_run_fails():
    with pytest.raises(SheetError):
        sheet.worst_temperature({27: 0.02, -40: 0.11}, 0.19, "d")
    with pytest.raises(SheetError):
        sheet.worst_temperature({}, 0.19, "d")


def test_deck_temperatures():
    deck = "option klu\n  option temp=-40\ntran 1n 2u\noption temp = 85\n"
    assert sheet.deck_temperatures(deck) == {-40.0, 85.0}
    assert sheet.deck_temperatures("foreach temperature -40 27 85\n") == {-40.0, 27.0, 85.0}
    assert sheet.deck_temperatures(".temp 27\n") == set()


def slack_log(name, liberty, setup, hold):
    return (f"corner {name} sky130_fd_sc_hd__{liberty}.lib\n"
            f"worst slack max {setup:.4f}\nworst slack min {hold:.4f}\n")


@pytest.mark.parametrize("slow, fast, setup, hold", [
    ((0.3722, 1.9), (2.8, 0.15), ("ss_100C_1v60", 0.3722), ("ff_n40C_1v95", 0.15)),
    ((2.8, 0.15), (0.3722, 1.9), ("ff_n40C_1v95", 0.3722), ("ss_100C_1v60", 0.15)),
])
def test_flow_worst_corners_in_either_order(slow, fast, setup, hold):
    reports = [("slow.log", slack_log("slow", "ss_100C_1v60", *slow)),
               ("fast.log", slack_log("fast", "ff_n40C_1v95", *fast))]
    found = sheet.flow_worst_corners(reports)
    assert found["setup"] == setup
    assert found["hold"] == hold
    assert sheet.flow_worst_corners(reports[::-1]) == found


@pytest.mark.parametrize("reports", [
    [("slow.log", slack_log("slow", "ss_100C_1v60", 0.4, 0.2))],
    [("slow.log", slack_log("slow", "ss_100C_1v60", 0.4, 0.2)),
     ("fast.log", slack_log("fast", "ff_n40C_1v95", 0.4, 0.2).replace(".lib", ""))],
    [("slow.log", slack_log("slow", "ss_100C_1v60", 0.4, 0.2)),
     ("fast.log", slack_log("fast", "ff_n40C_1v95", 0.4, 0.2).replace("worst slack min", "worst slak min"))],
])
def test_flow_logs_missing_or_garbled_fail(reports):
    with pytest.raises(SheetError):
        sheet.flow_worst_corners(reports)


def test_cell_views(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("* The cells of bench function\n* amplifier, extracted by the project\n* amplifier\n"
                    ".subckt amplifier a\n.ends\n* bias\n.subckt bias a\n.ends\n* sampler\n.subckt sampler a\n.ends\n")
    assert sheet.cell_views(path) == (["amplifier"], ["bias", "sampler"])
    path.write_text("* The cells of bench function\n.subckt x a\n.ends\n")
    with pytest.raises(SheetError):
        sheet.cell_views(path)


# ---------------------------------------------------------------------------
# generator on a hand-made run folder
# ---------------------------------------------------------------------------

RUN = CASES / "run"
CORNERS = {
    "tt_27C_1v80": {"process": "tt", "vdd": 1.8, "temp": 27},
    "ss_m40C_1v71": {"process": "ss", "vdd": 1.71, "temp": -40},
    "ss_85C_1v71": {"process": "ss", "vdd": 1.71, "temp": 85},
    "ff_85C_1v89": {"process": "ff", "vdd": 1.89, "temp": 85},
}


def load_generator():
    import importlib.util
    spec = importlib.util.spec_from_file_location("datasheet", pathlib.Path(__file__).parents[1] / "tools" / "datasheet.py")
    datasheet = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(datasheet)
    return datasheet


@pytest.fixture(scope="module")
def datasheet():
    return load_generator()


def case_run(datasheet, spec=RUN):
    """A Run of the generator on the hand-made folders, without a sign-off report."""
    run = datasheet.Run.__new__(datasheet.Run)
    run.root, run.spec, run.flow = str(spec), str(spec), str(spec / "flow")
    run.corners = CORNERS
    run.uncornered = {"logic": "the controller's benches simulate no analog corner"}
    run.commit, run.date, run.command = "0000000", "2026-12-20 16:00 UTC", "signoff run signoff/ocavo_drive.toml"
    return run


def judged(datasheet, run, figure, where, worst):
    row = sheet.SpecRow(figure.replace(".", "_"), figure, figure, "", False)
    line = sheet.TableRow(figure, "", None, None, worst, "", where, worst, worst, "met")
    return datasheet.judged_where(run, row, line)


@pytest.mark.parametrize("figure, where, worst, expected", [
    ("settle.error_mv", "ss_m40C_1v71", 0.521, "ss_m40C_1v71"),
    ("trim.offset_27_mv", "tt_27C_1v80 sample 5", 0.389, "sample 5, tt_27C_1v80"),
    ("trim.offset_m40_mv", "tt_27C_1v80 sample 5", 0.405, "sample 5, tt_m40C_1v80"),
    ("trim.offset_85_mv", "tt_27C_1v80 sample 5", 0.2, "sample 5, tt_85C_1v80"),
    ("trim.d_mv", "tt_27C_1v80 sample 5", 0.195, "sample 5, tt_m40C_1v80"),
    ("trimstep.drift_pct", "tt_27C_1v80", 2.4, "tt_85C_1v80"),
    ("flow.setup_slack_ns", "tt_27C_1v80", 0.3722, "ss_100C_1v60 (flow Liberty)"),
    ("flow.hold_slack_ns", "tt_27C_1v80", 0.15, "ff_n40C_1v95 (flow Liberty)"),
    ("logic.failures", "tt_27C_1v80", 0.0, "no corner"),
])
def test_rows_name_where_they_were_judged(datasheet, figure, where, worst, expected):
    assert judged(datasheet, case_run(datasheet), figure, where, worst) == expected


@pytest.mark.parametrize("figure, worst", [
    ("trim.offset_m40_mv", 0.5),            # not the figure the folder printed
    ("flow.setup_slack_ns", 0.15),          # the hold slack, not the setup slack
])
def test_a_where_that_does_not_match_the_run_fails(datasheet, figure, worst):
    with pytest.raises(SheetError, match="largest figure|slack logs"):
        judged(datasheet, case_run(datasheet), figure, "tt_27C_1v80 sample 5", worst)


def copy_run(tmp_path):
    import shutil
    copy = tmp_path / "run"
    shutil.copytree(RUN, copy)
    return copy


def test_a_deck_without_the_temperature_fails(datasheet, tmp_path):
    copy = copy_run(tmp_path)
    (copy / "trim" / "tt_27C_1v80_sample_5" / "run.sp").write_text("option temp=85\n")
    with pytest.raises(SheetError, match="no temperature of -40"):
        judged(datasheet, case_run(datasheet, copy), "trim.offset_m40_mv", "tt_27C_1v80 sample 5", 0.405)


def test_missing_slack_log_fails(datasheet, tmp_path):
    copy = copy_run(tmp_path)
    (copy / "flow" / "fast.log").unlink()
    with pytest.raises(SheetError, match="1 slack logs"):
        judged(datasheet, case_run(datasheet, copy), "flow.hold_slack_ns", "tt_27C_1v80", 0.15)


def test_corner_table_known_answers(datasheet):
    rows = datasheet.corner_table(case_run(datasheet))
    assert [row[:2] for row in rows] == [
        ["Gain, input to held voltage", "function (gain)"],
        ["Differential input resistance (ohm)", "function (rin_ohm)"],
        ["Noise at dacp less dacn, track phase, .noise estimate (uV rms)", "model (plate_noise_estimate_uv)"],
        ["Noise of a held sample, .noise estimate (uV rms)", "model (held_noise_estimate_uv)"],
    ]
    assert {row[2] for row in rows} == {"extracted amplifier, schematic bias, chopper, cmfb and sampler"}
    assert rows[0][3:] == ["0.9400", "0.9600", "0.9500", "0.9200"]
    assert rows[1][3:] == ["2800", "3300", "3350", "2350"]
    assert rows[2][3:] == ["330", "300", "360", "350"]
    assert rows[3][3:] == ["320", "290", "350", "340"]
    lines = datasheet.corner_section(case_run(datasheet))
    assert any("estimate" in line for line in lines)


@pytest.mark.parametrize("path, old, new", [
    ("function/ss_85C_1v71/post.log", "rin_ohm = 3350\n", ""),                   # run of an older deck
    ("model/ff_85C_1v89/command.log", "held_noise_estimate_uv = 340", "held_noise_estimate_uv = nan"),
    ("function/tt_27C_1v80/cells.spice", "* amplifier, extracted by the project\n", ""),
])
def test_corner_table_missing_or_garbled_fails(datasheet, tmp_path, path, old, new):
    copy = copy_run(tmp_path)
    text = (copy / path).read_text()
    assert old in text
    (copy / path).write_text(text.replace(old, new))
    with pytest.raises(SheetError, match="rin_ohm|held_noise|different cells"):
        datasheet.corner_table(case_run(datasheet, copy))


def test_corner_table_without_a_folder_fails(datasheet, tmp_path):
    import shutil
    copy = copy_run(tmp_path)
    shutil.rmtree(copy / "model" / "ss_m40C_1v71")
    with pytest.raises(SheetError, match="no run folder"):
        datasheet.corner_table(case_run(datasheet, copy))


def test_step_drift_names_the_colder_end_when_it_is_worse(datasheet, tmp_path):
    copy = copy_run(tmp_path)
    log = copy / "trimstep" / "tt_27C_1v80" / "run.log"
    log.write_text(log.read_text().replace("_m40_mv = 0.5100", "_m40_mv = 0.4850"))
    assert judged(datasheet, case_run(datasheet, copy), "trimstep.drift_pct", "tt_27C_1v80", 3.0) == "tt_m40C_1v80"


# ---------------------------------------------------------------------------
# wake records
# ---------------------------------------------------------------------------

def test_wake_sequence_first_live_sample(tmp_path):
    from test_post import VDD, wake_record, write_columns
    write_columns(tmp_path / "wake_early.txt", *wake_record(30e-9, {("cold", "first"): 0.4e-3}))
    sequence = curves.wake_sequence(str(tmp_path), VDD, "early")
    first, delay = curves.first_live(sequence, sequence["rises"][0])
    assert delay == pytest.approx(130.5e-9, abs=0.5e-9)
    assert sequence["errors"][first] == pytest.approx(0.4, abs=1e-6)
    assert curves.earliest_good(sequence["instants"], sequence["errors"], sequence["rises"][0],
                                sequence["falls"])[0] == first


def test_wake_sequence_of_a_dead_or_missing_record_fails(tmp_path):
    from test_post import VDD, wake_record, write_columns
    write_columns(tmp_path / "wake_late.txt", *wake_record(0.0, straight=0.118, crossed=-0.137))
    with pytest.raises(MeasureError):
        curves.wake_sequence(str(tmp_path), VDD, "late")
    with pytest.raises(MeasureError):
        curves.wake_sequence(str(tmp_path), VDD, "early")
