"""Short tests of the readers and judges of the runs outside CI (bench/chan_crossings.py, bench/long_runs.py)."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import chan_crossings  # noqa: E402
import long_runs  # noqa: E402


# The crossings' reader and judge

def test_figures_of_the_named_bench_and_corner_are_read():
    stdout = ("ac tt_162_0c_low: gain_db=39.9, f_low_hz=0.002, out_shift_mv=-1.5\n"
              "ac tt_162_0c_high: gain_db=20.0, f_low_hz=9, out_shift_mv=0\n")
    figures = chan_crossings.parse_figures(stdout, "ac", "tt_162_0c_low")
    assert figures == {"gain_db": "39.9", "f_low_hz": "0.002", "out_shift_mv": "-1.5"}


def test_figures_inside_the_limits_are_met():
    figures = {"gain_db": "39.9", "f_low_hz": "0.002", "out_shift_mv": "-1.5"}
    assert chan_crossings.judge("ac", figures, []) == []


@pytest.mark.parametrize("gain", ["38.4", "40.6"])
def test_gain_off_either_side_is_a_miss(gain):
    figures = {"gain_db": gain, "f_low_hz": "0.002", "out_shift_mv": "0"}
    assert chan_crossings.judge("ac", figures, []) == [f"gain_db {gain}"]


def test_doubled_lower_corner_is_a_miss():
    figures = {"gain_db": "39.9", "f_low_hz": "1.0", "out_shift_mv": "0"}
    assert chan_crossings.judge("ac", figures, []) == ["f_low_hz 1.0"]


@pytest.mark.parametrize("text", ["0.2..0.7", "0.7..0.2"])
def test_range_is_judged_by_its_worst_end_in_either_order(text):
    figures = {"gain_db": "39.9", "f_low_hz": text, "out_shift_mv": "0"}
    assert chan_crossings.judge("ac", figures, []) == [f"f_low_hz {text}"]


def test_missing_figure_is_a_miss():
    figures = {"gain_db": "39.9", "out_shift_mv": "0"}
    assert chan_crossings.judge("ac", figures, []) == ["f_low_hz missing"]


def test_garbled_figure_is_a_miss():
    figures = {"gain_db": "39.9", "f_low_hz": "nan?", "out_shift_mv": "0"}
    assert chan_crossings.judge("ac", figures, []) == ["f_low_hz unreadable: nan?"]


def test_run_with_no_figures_is_a_miss_with_its_error():
    misses = chan_crossings.judge("ac", {}, ["error: loop off its linear point with both solvers"])
    assert misses == ["no figures: error: loop off its linear point with both solvers"]


# The longer runs' reader and judge

def test_nominal_and_mismatch_lines_are_told_apart():
    stdout = ("trim_mm ss_hot: fh_i1p0_hz=150.2, code_i1p0=5\n"
              "trim_mm ss_hot mismatch: fh_i1p0_hz=147.1..153.3(sigma 1.41)\n")
    nominal, spread = long_runs.parse_lines(stdout, "trim_mm", "ss_hot")
    assert nominal == {"fh_i1p0_hz": (150.2, 150.2), "code_i1p0": (5.0, 5.0)}
    assert spread == {"fh_i1p0_hz": (147.1, 153.3)}


def test_spread_inside_the_window_is_met():
    shown, misses = long_runs.judge({"fh_i1p0_hz": (147.1, 153.3)}, [("fh_i1p0_hz", 142.5, 157.5)], 10)
    assert shown == ["fh_i1p0_hz 147.1..153.3"] and misses == []


@pytest.mark.parametrize("spread", [(140.0, 150.0), (150.0, 160.0)])
def test_spread_past_either_end_is_a_miss(spread):
    _, misses = long_runs.judge({"fh_i1p0_hz": spread}, [("fh_i1p0_hz", 142.5, 157.5)], 10)
    assert misses == ["fh_i1p0_hz outside 142.5..157.5"]


def test_missing_figure_of_a_long_run_is_a_miss():
    _, misses = long_runs.judge({}, [("f_low_hz", None, 0.5)], 100)
    assert misses == ["f_low_hz missing"]


def test_garbled_item_is_not_read():
    nominal, _ = long_runs.parse_lines("ac ff_hot: f_low_hz=abc\n", "ac", "ff_hot")
    assert nominal == {}
    _, misses = long_runs.judge(nominal, [("f_low_hz", None, 0.5)], 0)
    assert misses == ["f_low_hz missing"]


def test_ac_run_that_fell_back_to_klu_says_so():
    logs = ["Note: Transient op finished successfully\nnote: op off the linear point: xn 0.72 xp 0.71\n"]
    assert chan_crossings.solver_note("ac", logs) == "KLU after Sparse 1.3 missed the point"


def test_ac_run_on_the_first_solver_says_so():
    assert chan_crossings.solver_note("ac", ["Using SPARSE 1.3 as Direct Linear Solver\n"]) == "Sparse 1.3"


def test_ac_run_without_a_log_says_so():
    assert chan_crossings.solver_note("ac", []) == "no ngspice log"


def test_mismatch_range_without_sigma_is_read():
    _, spread = long_runs.parse_lines("ac ff_hot mismatch: f_low_hz=0.27733..0.28149\n", "ac", "ff_hot")
    assert spread == {"f_low_hz": (0.27733, 0.28149)}


def test_mismatch_range_with_a_garbled_sigma_is_not_read():
    _, spread = long_runs.parse_lines("ac ff_hot mismatch: f_low_hz=0.27733..0.28149(sigma x)\n", "ac", "ff_hot")
    assert spread == {}


def test_an_item_without_a_value_is_not_a_figure():
    stdout = "ac tt: gain_db=39.9, garbled, F_LOW=1\n"
    assert chan_crossings.parse_figures(stdout, "ac", "tt") == {"gain_db": "39.9"}
