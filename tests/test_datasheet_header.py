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


def trim_run(corner, full, low):
    """A trim run's figures: its 1.0 x and 0.7 x settings, unequal so that a swap shows."""
    return ("trim", corner, {"coarse_i1p0": str(full[0]), "code_i1p0": str(full[1]),
                             "coarse_i0p7": str(low[0]), "code_i0p7": str(low[1])}, "")


def test_slowest_start_takes_its_own_corner_and_low_current_code():
    trims = [trim_run("tt", (1, 5), (1, 14)), trim_run("ss_hot", (1, 8), (0, 14)),
             trim_run("ss_cold", (1, 8), (0, 15)), trim_run("ff_hot", (1, 3), (1, 11))]
    corners, low_current = datasheet.datasheet_corners(trims)
    assert low_current == "ss_cold_trimmed_i0p7"
    named = {name: (base, params) for name, base, params in corners}
    assert named[low_current] == ("ss_cold", {"trim_code": 15, "coarse_code": 0, "ibench": 3.5e-08})
    assert named["ss_cold"] == ("ss_cold", {"trim_code": 8, "coarse_code": 1})
    assert named["tt_untrimmed_i1p3"][1] == {"trim_code": 5, "coarse_code": 1, "ibench": 6.5e-08}
    assert len(corners) == 4 * 4 + 1


def test_corners_without_a_trim_run_at_each_corner_are_an_error():
    trims = [trim_run(corner, (1, 5), (1, 14)) for corner in ("tt", "ss_hot", "ff_hot")]
    with pytest.raises(SystemExit):
        datasheet.datasheet_corners(trims)


def test_slowest_start_without_a_low_current_code_is_an_error():
    trims = [trim_run(corner, (1, 5), (1, 14)) for corner in ("tt", "ss_hot", "ff_hot")]
    trims.append(("trim", "ss_cold", {"coarse_i1p0": "1", "code_i1p0": "8"}, ""))
    with pytest.raises(SystemExit):
        datasheet.datasheet_corners(trims)
