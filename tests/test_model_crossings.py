"""Short tests of the model crossings' reader and judge."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))
import crossings  # noqa: E402


def read(name):
    return crossings.parse_run((CASES / name).read_text())


def test_forty_crossings_with_their_conditions():
    points = list(crossings.crossings())
    assert len(points) == 40
    assert len({point["name"] for point in points}) == 40
    first = points[0]
    assert first == {"name": "tt_162_0c_low", "process": "tt", "vdd": 1.62, "temp": 0, "res": "low", "cap": "low"}
    assert points[-1]["name"] == "fs_198_70c_high"


def test_figures_of_a_run():
    figures, errors = read("model_crossing_ok.log")
    assert errors == []
    assert figures["fh_err_pct"] == pytest.approx(0.369)
    assert figures["thd_dc_shift_mv"] == pytest.approx(-61.84)
    assert figures["f_low_err_pct"] == pytest.approx(7.626)
    assert "cf" not in figures
    assert crossings.judge(figures, errors) == []


def test_two_misses_are_both_named():
    figures, errors = read("model_crossing_two_misses.log")
    misses = crossings.judge(figures, errors)
    assert misses == ["fh_err_pct 6.2", "f_low_err_pct 12.5"]


def test_span_misses_on_either_side():
    for value in (1.69, 1.95):
        assert crossings.judge({"fh_err_pct": 1, "fh_span": value, "thd_pct": 0.1, "f_low_err_pct": 1}, []) \
            == [f"fh_span {value:g}"]


def test_a_failed_run_is_listed_with_its_reason():
    figures, errors = read("model_crossing_failed.log")
    assert errors == ["error: model: an operating point failed (ngspice fell back on its transient op)"]
    assert crossings.judge(figures, errors) == errors


def test_a_garbled_figure_is_a_miss():
    figures, errors = read("model_crossing_garbled.log")
    assert "fh_span" not in figures
    assert any("fh_span" in error for error in errors)
    assert crossings.judge(figures, errors)


def test_an_empty_run_is_a_miss():
    assert crossings.judge({}, []) != []
    figures = dict(read("model_crossing_ok.log")[0])
    del figures["thd_pct"]
    assert crossings.judge(figures, []) == ["thd_pct missing"]
