# ----------------------------------------------------------------------------
# test_summary.py  Tests of the crossed-corner summary
# ----------------------------------------------------------------------------

import pathlib

import pytest

import summary

ROOT = pathlib.Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "ocavo_drive.limits.toml"


# ----------------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------------

def test_signoff_line():
    text = ("loop ff_m40C_1v89: crossover_diff_track_mhz=41.2, pm_diff_deg=63.5, pm_cm_deg=51.25\n"
            "Not a sign-off. Schematic of bias; runs in build/crossed/runs/x/spec\n")
    figures = summary.parse(text, "ff_m40C_1v89")
    assert figures == {"crossover_diff_track_mhz": 41.2, "pm_diff_deg": 63.5, "pm_cm_deg": 51.25}


def test_block_lines_of_own_corner_only():
    text = ("# bias_tb.sp ss_m40C_1v89 cpu_s = 15.2\n"
            "ss_m40C_1v89   ibamp_ua                 = 13.5\n"
            "ss_m40C_1v89   wake_ns                  = -2.5e1\n"
            "ff_85C_1v71    ibamp_ua                 = 99\n")
    assert summary.parse(text, "ss_m40C_1v89") == {"ibamp_ua": 13.5, "wake_ns": -25.0}


@pytest.mark.parametrize("text", [
    "",
    "ss_85C_1v71 ibamp_ua = 1..2\n",
    "ss_85C_1v71 ibamp_ua = nan\n",
    "ss_85C_1v71 ibamp_ua = 2\n! timestep too small\n",
    "ss_85C_1v71: simulation error, see x.log\n",
    "ff_85C_1v89 ibamp_ua = 2\n",
])
def test_broken_output_fails(text):
    with pytest.raises(summary.ResultError):
        summary.parse(text, "ss_85C_1v71")


def test_missing_result_file_is_an_error(tmp_path):
    present = tmp_path / "loop.ss_85C_1v71.txt"
    present.write_text("loop ss_85C_1v71: pm_diff_deg=70, pm_cm_deg=50\n")
    results, errors = summary.load([present, tmp_path / "settle.ss_85C_1v71.txt"])
    assert results == {("loop", "ss_85C_1v71"): {"pm_diff_deg": 70.0, "pm_cm_deg": 50.0}}
    assert len(errors) == 1 and errors[0].startswith("settle ss_85C_1v71: no result")


# ----------------------------------------------------------------------------
# Limits and worst case
# ----------------------------------------------------------------------------

def test_locked_rows_at_every_corner():
    limits = summary.locked_limits(LIMITS)
    assert limits["loop.pm_diff_deg"] == ("min", 60)
    assert limits["loop.pm_cm_deg"] == ("min", 45)
    assert limits["settle.error_mv"] == ("max", 0.8)
    assert limits["wake.off_ua"] == ("max", 2)
    assert "settle.error_35ns_mv" not in limits
    assert "function.idd_ma" not in limits
    assert "trim.offset_27_mv" not in limits


@pytest.mark.parametrize("value, limit, passed", [
    (61, ("min", 60), True),
    (59, ("min", 60), False),
    (0.4, ("max", 0.8), True),
    (1.6, ("max", 0.8), False),
    (-0.4, ("max", 0.8), False),
    (-0.1, ("min", 0.0), False),
])
def test_meets(value, limit, passed):
    assert summary.meets(value, limit) is passed


@pytest.mark.parametrize("order", [("a", "b", "c"), ("c", "b", "a")])
def test_worst_in_either_order(order):
    values = {"a": {"error_mv": 0.2, "pm_diff_deg": 70},
              "b": {"error_mv": 0.9, "pm_diff_deg": 55},
              "c": {"error_mv": 0.4, "pm_diff_deg": 62}}
    results = {("x", corner): values[corner] for corner in order}
    limits = {"x.error_mv": ("max", 0.8), "x.pm_diff_deg": ("min", 60)}
    rows, worst = summary.judge(results, limits)
    assert worst == {"x.error_mv": (0.9, "b"), "x.pm_diff_deg": (55, "b")}
    assert [row[5] for row in rows if row[1] == "b"] == [False, False]
    assert all(row[5] for row in rows if row[1] != "b")


def test_unjudged_figures_are_reported():
    rows, worst = summary.judge({("x", "a"): {"ibamp_ua": 20.0}}, {})
    assert rows == [("x", "a", "ibamp_ua", 20.0, None, None)] and worst == {}
