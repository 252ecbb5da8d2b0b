import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("datasheet", ROOT / "bench/datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)


def test_header_names_the_drawn_leaves_and_the_schematic(monkeypatch, tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff/ember.toml").write_text(
        '[library]\ncells = ["ember_core", "ember_wells", "ember_dac"]\n'
        '[[cell]]\nname = "ember_dac"\nlayout = "build/gds/ember_dac.gds"\n'
        '[[cell]]\nname = "ember_core"\nlayout = "build/gds/ember_core.gds"\n')
    monkeypatch.setattr(datasheet, "ROOT", tmp_path)
    assert datasheet.netlist_kinds() == ("``ember_dac``, ``ember_core``", "``ember_wells``")


def test_header_refuses_a_configuration_without_drawn_cells(monkeypatch, tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff/ember.toml").write_text('[library]\ncells = ["ember_core"]\n')
    monkeypatch.setattr(datasheet, "ROOT", tmp_path)
    with pytest.raises(SystemExit):
        datasheet.netlist_kinds()
