import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("trim_drift", ROOT / "doc" / "trim_drift.py")
trim_drift = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim_drift)

RUN = ROOT / "tests" / "cases" / "trim_drift" / "spec"
SAMPLE = RUN / "trimsearch" / "tt_27C_drift_1.0_sample_2" / "run.log"


def figures(cold, hot):
    return {"untrimmed_v": 3.06, "trimmed_v": 3.067, "code": 2, "step_mv": 3.7, "cold_v": 3.067 + cold / 1e3,
            "hot_v": 3.067 + hot / 1e3, "drift_cold_mv": cold, "drift_hot_mv": hot}


# RUN LOGS
def test_sample_figures_are_read_once_each():
    found = trim_drift.read_sample(SAMPLE.read_text())
    assert found["code"] == 2 and found["trimmed_v"] == pytest.approx(3.068451)
    assert found["drift_cold_mv"] == pytest.approx(-3.031) and found["drift_hot_mv"] == pytest.approx(-7.032)


def test_whole_run_is_read_by_sample_number():
    samples = trim_drift.read_run(RUN)
    assert list(samples) == [1, 2]
    assert samples[1]["code"] == -3 and samples[2]["code"] == 2


@pytest.mark.parametrize("old, new", [
    ("drift_hot_mv = -7.032000000e+00\n", ""),
    ("drift_hot_mv = -7.032000000e+00", "drift_hot_mv = nan"),
    ("drift_hot_mv = -7.032000000e+00", "drift_hot_mv = failed"),
    ("code = 2.0000000000e+00\n", "code = 2.0000000000e+00\ncode = 3.0000000000e+00\n"),
])
def test_missing_garbled_or_repeated_figures_are_refused(old, new):
    text = SAMPLE.read_text()
    assert old in text
    with pytest.raises(trim_drift.DriftError):
        trim_drift.read_sample(text.replace(old, new))


def test_a_run_without_samples_is_refused(tmp_path):
    with pytest.raises(trim_drift.DriftError, match="no sample"):
        trim_drift.read_run(tmp_path)


def test_a_sample_without_a_log_is_listed_as_failed(tmp_path):
    shutil.copytree(RUN, tmp_path / "spec")
    (tmp_path / "spec" / "trimsearch" / "tt_27C_drift_1.0_sample_1" / "run.log").unlink()
    samples = trim_drift.read_run(tmp_path / "spec")
    assert isinstance(samples[1], str) and samples[2]["code"] == 2
    text, missed = trim_drift.report(samples, "signoff sim", "abc1234", True, "now")
    assert missed and "| 1 | failed:" in text and "Samples without figures: 1." in text


# WORST DRIFT
@pytest.mark.parametrize("samples", [
    {1: figures(-2.0, 3.0), 2: figures(-9.5, 4.0)},
    {2: figures(-9.5, 4.0), 1: figures(-2.0, 3.0)},
])
def test_worst_drift_is_the_largest_in_size_in_either_order(samples):
    assert trim_drift.worst(samples) == (2, 0, -9.5)


def test_worst_drift_of_a_positive_excursion():
    assert trim_drift.worst({1: figures(-2.0, 8.0), 2: figures(-7.9, 1.0)}) == (1, 70, 8.0)


def test_worst_drift_needs_a_sample_with_figures():
    with pytest.raises(trim_drift.DriftError):
        trim_drift.worst({1: "run.log missing"})


# REPORT
def test_report_names_its_run_and_marks_a_drift_over_budget():
    text, missed = trim_drift.report({1: figures(-2.0, 3.0), 2: figures(-15.5, 4.0)},
                                     "signoff sim x", "abc1234", False, "2026-12-23 09:00 UTC")
    assert missed and "Samples over 15 mV: 2." in text
    assert "commit abc1234 with uncommitted changes: `signoff sim x`" in text
    assert "| 2 | +2 | 3.0600 | 3.0670 | -15.50 | +4.00 |" in text


def test_report_within_budget_is_not_missed():
    text, missed = trim_drift.report({1: figures(-2.0, 3.0)}, "signoff sim x", "abc1234", True, "now")
    assert not missed and "Samples over 15 mV: none." in text and "Worst drift +3.00 mV, sample 1 at 70 C." in text
