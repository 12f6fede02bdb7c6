import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import plot_trim_code  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "trim_code"


def test_reads_every_code_in_order():
    trips = plot_trim_code.read_trips(CASES / "complete.log")
    assert list(trips) == [-16, -8, -4, -2, -1, 0, 1, 2, 4, 8, 15]
    assert trips[-16] == pytest.approx(3.0)
    assert trips[15] == pytest.approx(3.117)
    assert trips[0] == pytest.approx(3.06)


def test_missing_code_fails():
    with pytest.raises(ValueError, match=r"codes \[4\]"):
        plot_trim_code.read_trips(CASES / "missing_code.log")


def test_code_printed_twice_fails():
    with pytest.raises(ValueError, match="twice"):
        plot_trim_code.read_trips(CASES / "twice.log")


def test_missing_log_fails(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        plot_trim_code.read_trips(tmp_path / "run.log")
