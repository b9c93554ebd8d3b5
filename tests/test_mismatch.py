# ---------------------------------------------------------------------------
# test_mismatch.py  Reading and counting the static mismatch samples
# ---------------------------------------------------------------------------
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import mismatch  # noqa: E402


def write_log(folder, text):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(text)


def sample(m, d, shift):
    return {"m_mv": m, "d_mv": d, "cm_shift_mv": shift}


def test_reads_each_figure(tmp_path):
    write_log(tmp_path, "noise\nm_mv = -2.5\nd_mv = 0.125\ncm_shift_mv = 0.04\n")
    assert mismatch.read_sample(str(tmp_path)) == sample(-2.5, 0.125, 0.04)


def test_missing_log_and_garbled_figure_read_none(tmp_path):
    assert mismatch.read_sample(str(tmp_path / "absent")) == sample(None, None, None)
    write_log(tmp_path, "m_mv = nan-ish\nd_mv = 0.1\n")
    found = mismatch.read_sample(str(tmp_path))
    assert found["m_mv"] is None and found["cm_shift_mv"] is None and found["d_mv"] == 0.1


def test_counts_outside_the_trim_range_and_over_the_d_goal():
    samples = [sample(8.0, 0.1, 0.0), sample(-7.6, -0.31, 0.0), sample(7.4, 0.29, 0.0), sample(0.0, 0.0, 0.0)]
    stats = mismatch.summary(samples)
    assert stats["outside_trim"] == 2
    assert stats["d_over"] == 1
    assert stats["d_worst"] == pytest.approx(0.31)
    assert stats["failed"] == 0


def test_sigma_is_of_the_samples():
    stats = mismatch.summary([sample(1.0, 0.2, 0.1), sample(-1.0, -0.2, -0.1)])
    assert stats["m_sigma"] == pytest.approx(2 ** 0.5)
    assert stats["d_sigma"] == pytest.approx(0.2 * 2 ** 0.5)
    assert stats["shift_sigma"] == pytest.approx(0.1 * 2 ** 0.5)


def test_a_failed_sample_is_counted_and_too_few_fail():
    stats = mismatch.summary([sample(1.0, 0.1, 0.0), sample(2.0, 0.1, 0.0), sample(None, 0.1, 0.0)])
    assert stats["failed"] == 1 and stats["samples"] == 3
    with pytest.raises(ValueError):
        mismatch.summary([sample(1.0, 0.1, 0.0), sample(None, None, None)])
