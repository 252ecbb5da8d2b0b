import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
spec = importlib.util.spec_from_file_location("top_wire_loads", ROOT / "layout/top_wire_loads.py")
wire = importlib.util.module_from_spec(spec)
spec.loader.exec_module(wire)


def leaves():
    return {cell: wire.capacitors(CASES / f"wire_loads_{name}.spice")
            for cell, name in [("ember_core", "core"), ("ember_dac", "dac"), ("ember_cmref", "cmref")]}


def test_loads_known_answer():
    macro = wire.capacitors(CASES / "wire_loads_macro.spice")
    loads = wire.loads(macro, leaves())
    # ib: 20 + 4 + 0.6 + 0.2 in the macro, 12 in the core and 3 in the DAC
    assert loads["ib"] == pytest.approx(9.8e-15, rel=1e-9)
    assert loads["vbn"] == pytest.approx(3e-15, rel=1e-9)
    assert loads["vcm"] == pytest.approx(10e-15, rel=1e-9)


def test_suffixes_and_exponents_agree():
    assert wire.farads("2f") == pytest.approx(2e-15)
    assert wire.farads("2e-15") == pytest.approx(2e-15)
    assert wire.farads("300a") == pytest.approx(3e-16)


def test_coupling_in_both_orders():
    macro = wire.capacitors(CASES / "wire_loads_macro.spice")
    found = wire.bias_coupling(macro)
    assert found[("ib", "xn")] == pytest.approx(0.6e-15)
    assert found[("ib", "xp")] == pytest.approx(0.2e-15)
    assert found[("t2", "xp")] == pytest.approx(0.05e-15)
    assert found[("vbn", "xn")] == 0


def test_leaves_holding_more_than_the_macro_fail():
    macro = wire.capacitors(CASES / "wire_loads_dac.spice")
    with pytest.raises(wire.LoadError):
        wire.loads(macro, leaves())


def test_garbled_value_fails():
    with pytest.raises(wire.LoadError):
        wire.capacitors(CASES / "wire_loads_garbled.spice")


def test_missing_netlist_fails():
    with pytest.raises(wire.LoadError):
        wire.capacitors(CASES / "wire_loads_absent.spice")


def test_netlist_without_capacitors_fails(tmp_path):
    netlist = tmp_path / "bare.spice"
    netlist.write_text(".subckt bare a b\n.ends\n")
    with pytest.raises(wire.LoadError):
        wire.capacitors(netlist)
