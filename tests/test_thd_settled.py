import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("thd_settled", ROOT / "bench/thd_settled.py")
thd = importlib.util.module_from_spec(spec)
spec.loader.exec_module(thd)


def test_model_bench_is_the_models_not_the_trims():
    assert Path(thd.bench.__file__).parent.name == "model"
    assert hasattr(thd.bench, "BenchError")


def test_table_keeps_a_failed_corner(tmp_path, monkeypatch):
    monkeypatch.setattr(thd, "DOC", tmp_path / "thd.rst")
    chan = {"record_s": 14.21, "points": 28424, "thd_pct": 0.0123, "shift_mv": -1.5}
    rows = [("ss_hot", 0.724, chan, {"thd_pct": "0.004", "thd_dc_shift_mv": "2.1"}),
            ("ff_hot", None, {"error": "loop off its linear point"}, {})]
    thd.write_doc(rows, None)
    text = (tmp_path / "thd.rst").read_text()
    assert "   * - ss_hot" in text and "0.0123" in text and "-1.50" in text and "14.21, 28424" in text
    assert "   * - ff_hot" in text and "failed: loop off its linear point" in text
