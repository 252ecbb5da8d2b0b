"""Short tests of the model bench's readers and of the defaults it writes."""
import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "model/bench.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)


def model_macros():
    import re
    return re.findall(r"`(EMBER_[A-Z0-9_]+)", (ROOT / "model/ember_chan.va").read_text())


def full_params(scale=1.0):
    names = [m[len("EMBER_"):].lower() for m in dict.fromkeys(model_macros())]
    return {name: scale * (k + 1) * 1e-3 for k, name in enumerate(names)}


def test_record_reads_time_and_value():
    times, values = bench.read_record(CASES / "model_record_ok.txt")
    assert times[:3] == [0.0, 1e-3, 2e-3]
    assert values[:3] == [0.81, 0.811, 0.812]


def test_garbled_record_fails():
    with pytest.raises(bench.BenchError):
        bench.read_record(CASES / "model_record_garbled.txt")


def test_missing_record_fails(tmp_path):
    with pytest.raises(OSError):
        bench.read_record(tmp_path / "none.txt")


def test_switch_plates_in_c0_then_c1_order():
    plates = bench.switch_plates(CASES / "model_core_switches.spice")
    assert plates == ["xcaps_bl12", "net_416_075_4_5", "net_382_575_4_5"]


def test_a_missing_switch_fails():
    with pytest.raises(bench.BenchError):
        bench.switch_plates(CASES / "model_core_switch_missing.spice")


def test_defaults_give_one_define_per_parameter():
    params = full_params()
    text = bench.defaults_text(params, "a run")
    defines = [line.split() for line in text.splitlines() if line.startswith("`define")]
    assert [d[1] for d in defines] == [f"EMBER_{name.upper()}" for name in params]
    for (_, _, value), expected in zip(defines, params.values()):
        assert float(value) == pytest.approx(expected, rel=1e-5)
    assert "make model-defaults" in text.splitlines()[0]


def test_defaults_keep_a_factor_of_two_and_the_sign():
    params = full_params()
    params["cin"] = 2 * params["cin"]
    params["ib_vref"] = -params["ib_vref"]
    text = bench.defaults_text(params, "a run")
    values = {line.split()[1]: float(line.split()[2]) for line in text.splitlines()
              if line.startswith("`define")}
    assert values["EMBER_CIN"] == pytest.approx(params["cin"])
    assert values["EMBER_IB_VREF"] < 0


def test_defaults_refuse_a_missing_or_extra_parameter():
    params = full_params()
    del params["cf"]
    with pytest.raises(bench.BenchError):
        bench.defaults_text(params, "a run")
    params = dict(full_params(), spare=1.0)
    with pytest.raises(bench.BenchError):
        bench.defaults_text(params, "a run")


def test_defaults_refuse_a_value_that_is_not_a_number():
    params = full_params()
    params["a0"] = math.nan
    with pytest.raises(bench.BenchError):
        bench.defaults_text(params, "a run")
    params["a0"] = "big"
    with pytest.raises(bench.BenchError):
        bench.defaults_text(params, "a run")


def test_write_defaults_fails_on_a_garbled_file(tmp_path):
    garbled = tmp_path / "model_params.json"
    garbled.write_text("{ not json")
    assert bench.main(["--write-defaults", str(tmp_path / "out.vams"), "--params", str(garbled)]) == 1
    assert not (tmp_path / "out.vams").exists()
    assert bench.main(["--write-defaults", str(tmp_path / "out.vams"),
                       "--params", str(tmp_path / "none.json")]) == 1


def test_record_time_constant_is_cf_times_the_pseudoresistor():
    ut = bench.fit.thermal_voltage(27.0)
    params = {"pr_if": 4e-16, "pr_nf": 2.8, "pr_ir": 2e-17, "pr_nr": 2.5, "cf": 4e-13}
    r_zero = 1 / (4e-16 / (2.8 * ut) + 2e-17 / (2.5 * ut))
    assert bench.record_time_constant(params, 27.0) == pytest.approx(r_zero * 4e-13, rel=1e-9)
    doubled = dict(params, cf=8e-13)
    assert bench.record_time_constant(doubled, 27.0) == pytest.approx(2 * r_zero * 4e-13, rel=1e-9)
    leakier = dict(params, pr_if=8e-16)
    assert bench.record_time_constant(leakier, 27.0) < bench.record_time_constant(params, 27.0)


def print_all(name):
    return (CASES / name).read_text().splitlines()


def test_channel_start_names_the_core_deck_nodes():
    start = bench.channel_start(print_all("model_channel_op_ok.txt"))
    assert start == {"ib": pytest.approx(1.3340687625), "xcore.swn": pytest.approx(1.7999999997),
                     "xcore.xota_tail": pytest.approx(1.1721804166), "xcore.xota_vbpc": pytest.approx(0.81259342411),
                     "wellp": pytest.approx(0.80376047598), "welln": pytest.approx(0.80376604369)}


def test_channel_start_refuses_a_garbled_or_missing_core():
    with pytest.raises(bench.BenchError):
        bench.channel_start(print_all("model_channel_op_garbled.txt"))
    with pytest.raises(bench.BenchError):
        bench.channel_start(print_all("model_channel_op_no_core.txt"))
    with pytest.raises(bench.BenchError):
        bench.channel_start([])


def test_nodeset_lines_carry_every_node():
    start = bench.channel_start(print_all("model_channel_op_ok.txt"))
    text = bench.nodeset_lines(start)
    lines = text.splitlines()
    assert lines[0].startswith(".nodeset ")
    assert all(line.startswith("+ ") for line in lines[1:])
    assert "v(xcore.xota_tail)=1.172180417" in text
    assert text.count("v(") == len(start)
    with pytest.raises(bench.BenchError):
        bench.nodeset_lines({})


def test_node_levels_leave_branches_and_device_nodes_out():
    levels = bench.node_levels(print_all("model_channel_op_ok.txt"))
    assert levels["xchan.xcore.xota_tail"] == pytest.approx(1.1721804166)
    assert levels["out"] == pytest.approx(0.81016726274)
    assert not any("#" in name for name in levels)
    with pytest.raises(bench.BenchError):
        bench.node_levels(print_all("model_channel_op_garbled.txt"))
    with pytest.raises(bench.BenchError):
        bench.node_levels([line for line in print_all("model_channel_op_ok.txt") if not line.startswith("out ")])


def test_series_conductance_of_the_halves_through_the_well():
    # two equal halves and no junction: half the conductance of either
    assert bench.series_conductance(2e-13, 2e-13, 4e-13) == pytest.approx(1e-13)
    # a junction at the well takes its share: 1 and 3 with 1 more to the substrate
    assert bench.series_conductance(1e-15, 3e-15, 5e-15) == pytest.approx(0.6e-15)
    # the halves in either order
    assert bench.series_conductance(3e-15, 1e-15, 5e-15) == pytest.approx(0.6e-15)


def test_series_conductance_refuses_branches_that_do_not_add_up():
    with pytest.raises(bench.BenchError):
        bench.series_conductance(1e-15, 3e-15, 2e-15)
    with pytest.raises(bench.BenchError):
        bench.series_conductance(0.0, 3e-15, 5e-15)
    with pytest.raises(bench.BenchError):
        bench.series_conductance(float("nan"), 3e-15, 5e-15)


def test_core_deck_holds_the_wells_at_the_channel_levels(tmp_path):
    start = {"ib": 1.1, "xcore.xota_tail": 1.2, "wellp": 0.7001, "welln": 0.7002}
    deck = bench.core_deck(tmp_path, tmp_path / "h.spice", tmp_path / "n.spice", 1.8, start)
    text = deck.read_text()
    assert "vwellp wellp 0 dc 0.7001 ac 0" in text and "vwelln welln 0 dc 0.7002 ac 0" in text
    assert "v(wellp)" not in text and "v(welln)" not in text and "v(xcore.xota_tail)=1.2" in text
    with pytest.raises(bench.BenchError):
        bench.core_deck(tmp_path, tmp_path / "h.spice", tmp_path / "n.spice", 1.8, {"ib": 1.1})
