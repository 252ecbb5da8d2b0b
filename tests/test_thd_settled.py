import importlib.util
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("thd_settled", ROOT / "bench/thd_settled.py")
thd = importlib.util.module_from_spec(spec)
spec.loader.exec_module(thd)


def test_model_bench_is_the_models_not_the_trims():
    assert Path(thd.bench.__file__).parent.name == "model"
    assert hasattr(thd.bench, "BenchError")
    # and it leaves the name "bench" free for the trim bench's own importers
    loaded = sys.modules.get("bench")
    assert loaded is None or Path(loaded.__file__).parent.name != "model"


def test_table_keeps_a_failed_corner(tmp_path, monkeypatch):
    monkeypatch.setattr(thd, "DOC", tmp_path / "thd.rst")
    chan = {"record_s": 14.21, "points": 28424, "thd_pct": 0.0123, "shift_mv": -1.5, "settled": False,
            "drift_mv_s": -0.039, "from_s": 13.21}
    rows = [("ss_hot", 0.724, chan, {"thd_pct": "0.004", "thd_dc_shift_mv": "2.1"}),
            ("ff_hot", None, {"error": "loop off its linear point"}, {})]
    thd.write_doc(rows, None)
    text = (tmp_path / "thd.rst").read_text()
    assert "   * - ss_hot" in text and "0.0123" in text and "-1.50" in text and "14.21, 28424" in text
    assert "not settled, -0.039 mV/s from 13.21 s" in text
    assert "   * - ff_hot" in text and "failed: loop off its linear point" in text


def sine_record(drift_v_s, cycles=70, points=200, period=0.1):
    times, values = [], []
    for k in range(cycles * points + 1):
        t = k * period / points
        times.append(t)
        values.append(0.9 + 0.2 * math.sin(2 * math.pi * t / period) + 0.002 * math.sin(4 * math.pi * t / period)
                      + drift_v_s * t)
    return times, values


def test_settled_tone_gives_its_distortion_and_shift():
    times, values = sine_record(0.0)
    figures = thd.settled_figures(times, values, times[-1], 0.1, 0.85, len(times))
    assert figures["settled"]
    assert figures["thd_pct"] == pytest.approx(1.0, rel=0.02)
    assert figures["shift_mv"] == pytest.approx(50.0, abs=0.5)
    assert abs(figures["drift_mv_s"]) < 1e-3


def test_drifting_mean_is_marked_with_its_rate():
    times, values = sine_record(-0.5e-3)
    figures = thd.settled_figures(times, values, times[-1], 0.1, 0.85, len(times))
    assert not figures["settled"]
    assert figures["drift_mv_s"] == pytest.approx(-0.5, rel=0.02)
    assert figures["from_s"] == pytest.approx(6.0, abs=1e-6)


def test_short_record_fails():
    times, values = sine_record(0.0, cycles=15)
    with pytest.raises((thd.bench.BenchError, thd.fit.FitError)):
        thd.settled_figures(times, values, times[-1], 0.1, 0.85, len(times))
