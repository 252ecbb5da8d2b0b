"""Short tests of the logic bench's readers and of the write deck's stimulus."""
import importlib.util
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "trim"))
from ember_trim import serial_word  # noqa: E402

# The trim bench is also called bench, so this one is loaded under its own name.
_spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "bench/logic/bench.py")
logic_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(logic_bench)
write_deck = logic_bench.write_deck
BenchError = logic_bench.BenchError


def case(name):
    return (CASES / name).read_text()


# Verilator testbench

def test_testbench_counts_are_read():
    assert logic_bench.read_testbench(case("logic_tb_ok.log")) == (0, 166458)


def test_testbench_failures_are_read():
    assert logic_bench.read_testbench(case("logic_tb_three_failed.log")) == (3, 166458)


@pytest.mark.parametrize("name", ["logic_tb_missing.log", "logic_tb_garbled.log"])
def test_testbench_missing_or_garbled_fails(name):
    with pytest.raises(BenchError):
        logic_bench.read_testbench(case(name))


@pytest.mark.parametrize("text", ["checks = 0\nfailed = 0\n", "checks = 4\nfailed = 5\n",
                                  "checks = 9\nchecks = 9\nfailed = 0\n", "checks = 9\nfailed = -1\n"])
def test_testbench_impossible_counts_fail(text):
    with pytest.raises(BenchError):
        logic_bench.read_testbench(text)


# Icarus reset test

def test_reset_counts_are_read():
    assert logic_bench.read_reset(case("logic_reset_ok.log")) == (0, 0)


def test_reset_without_reset_counts_unknowns():
    assert logic_bench.read_reset(case("logic_reset_unknowns.log")) == (2304, 834)


def test_reset_missing_line_fails():
    with pytest.raises(BenchError):
        logic_bench.read_reset(case("logic_reset_missing.log"))


# Write deck

def test_write_counts_are_read():
    assert logic_bench.read_write(case("logic_write_ok.log")) == (0, 9334)


def test_write_failures_are_read():
    assert logic_bench.read_write(case("logic_write_eleven_failed.log")) == (11, 5256)


@pytest.mark.parametrize("name", ["logic_write_missing.log", "logic_write_garbled.log",
                                  "logic_write_cosim_ports.log"])
def test_write_missing_garbled_or_voided_fails(name):
    with pytest.raises(BenchError):
        logic_bench.read_write(case(name))


# Bench as a whole

def test_missing_tool_exits_without_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    assert logic_bench.main(["--dir", str(tmp_path / "run")]) != 0
    printed = capsys.readouterr().out
    assert not re.search(r"^\s*(failures|unknowns)\s*=", printed, re.MULTILINE)


# Stimulus

def level_at(points, time):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[-1][1]


def sampled_bits(waves):
    """sdi and le as the register sees them at each rising clk edge."""
    clock = waves["clk"].points
    rising = [t1 for (t0, v0), (t1, v1) in zip(clock, clock[1:]) if v0 == 0 and v1 == 1]
    return [(level_at(waves["sdi"].points, time), level_at(waves["le"].points, time)) for time in rising]


def test_stimulus_sends_each_word_msb_first_then_one_load_edge():
    first, second = serial_word(3, 0), serial_word(0, 11)
    waves = write_deck.stimulus([(10e-6, first), (20e-3, second)])
    expected = [(bit, 0) for bit in first] + [(0, 1)] + [(bit, 0) for bit in second] + [(0, 1)]
    assert sampled_bits(waves) == expected


def test_stimulus_of_a_word_is_not_its_reverse():
    waves = write_deck.stimulus([(10e-6, [1, 1, 0, 0, 0, 0])])
    assert [bit for bit, load in sampled_bits(waves) if not load] == [1, 1, 0, 0, 0, 0]


def test_reset_pulse_is_low_between_its_edges():
    reset = write_deck.stimulus([]).get("rst_n").points
    assert level_at(reset, 0.5e-6) == 1
    assert level_at(reset, 1.5e-6) == 0
    assert level_at(reset, 5e-6) == 1


def test_deck_checks_the_codes_as_written():
    text = write_deck.deck(Path("/run/trimreg.vvp"), Path("/run/ember_chan.osdi"))
    assert text.splitlines()[0].startswith("EMBER-SCALP logic")
    assert "110000 then 001011" in text.splitlines()[0]
    assert "if abs(c1_first - 1.8) gt 0.05" in text
    assert "if abs(t3_second - 1.8) gt 0.05" in text
    assert "if abs(t2_second - 0) gt 0.05" in text
    assert "if abs(c0_default - 1.8) gt 0.05" in text
    assert re.search(r"^tran \S+ 0\.0405 0 1e-05$", text, re.MULTILINE)
