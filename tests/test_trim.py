"""Short tests of the trim procedure's own measurement code."""
import io
import math
import os
import stat
import sys
from contextlib import redirect_stdout
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "trim"))
import bench  # noqa: E402
from ember_trim import (Channel, TrimError, corner_frequency, parse_table,  # noqa: E402
                        parse_value, search_coarse, search_code, serial_chain, serial_word, trim)

CASES = Path(__file__).resolve().parent / "cases"
WINDOW = (142.5, 157.5)


def low_pass(corner_hz, gain_db=40.0):
    frequencies = [10 * 10 ** (k / 40) for k in range(0, 95)]
    return frequencies, [gain_db - 10 * math.log10(1 + (f / corner_hz) ** 2) for f in frequencies]


# Corner frequency

def test_first_order_corner_is_found():
    frequencies, gains = low_pass(150.0)
    assert corner_frequency(frequencies, gains) == pytest.approx(150.0, rel=0.01)


def test_corner_tracks_a_factor_of_two():
    frequencies, gains = low_pass(300.0)
    assert corner_frequency(frequencies, gains) == pytest.approx(300.0, rel=0.01)


def test_rising_edge_is_not_taken_for_the_upper_corner():
    frequencies = [10 * 10 ** (k / 40) for k in range(0, 95)]
    high_pass = [40.0 - 10 * math.log10(1 + (150.0 / f) ** 2) for f in frequencies]
    with pytest.raises(TrimError):
        corner_frequency(frequencies, high_pass)


def test_reference_level_sets_the_corner():
    frequencies, gains = low_pass(150.0)
    shifted = corner_frequency(frequencies, gains, reference_db=41.0)
    assert shifted < 150.0


def test_sweep_without_crossing_fails():
    frequencies, gains = low_pass(1e6)
    with pytest.raises(TrimError):
        corner_frequency(frequencies, gains)


# Code search

def linear_law(answer):
    """150 Hz drop of 3 dB exactly at the fractional code `answer`, 0.4 dB a code."""
    return lambda code: 3.0 + 0.4 * (answer - code)


@pytest.mark.parametrize("answer, expected", [(0.2, 0), (-3.0, 0), (6.6, 7), (6.4, 6), (14.7, 15), (20.0, 15)])
def test_search_from_both_ends(answer, expected):
    code, drops = search_code(linear_law(answer))
    assert code == expected
    assert len(drops) <= 6


def test_law_running_the_wrong_way_fails():
    with pytest.raises(TrimError):
        search_code(lambda code: 3.0 + 0.4 * (code - 7.5))


# Output parsing

# Coarse search

class Wafer:
    """f_H of a channel whose fine code scales Gm as (16 + code)/21.43 and whose every
    switched CL unit lowers f_H by 7.5 %; the fine search takes the code closest to 150 Hz."""

    def __init__(self, fh_at_code_5_c1):
        self.scale = fh_at_code_5_c1 / (21.0 / 21.43)
        self.tried = []

    def fh(self, coarse, code):
        return self.scale * (16 + code) / 21.43 / 1.075 ** (coarse - 1)

    def trim_at(self, coarse):
        self.tried.append(coarse)
        code = min(range(16), key=lambda c: abs(self.fh(coarse, c) - 150.0))
        return code, self.fh(coarse, code)


def test_nominal_wafer_stays_at_c1():
    wafer = Wafer(150.0)
    coarse, code, fh, _ = search_coarse(wafer.trim_at)
    assert (coarse, code) == (1, 5) and wafer.tried == [1]
    assert fh == pytest.approx(150.0, abs=2.0)


def test_slow_wafer_steps_down():
    wafer = Wafer(95.5)
    coarse, code, fh, results = search_coarse(wafer.trim_at)
    assert results[1][0] == 15 and results[1][1] < 142.5
    assert coarse == 0 and wafer.tried == [1, 0]
    assert fh == pytest.approx(150.0, abs=3.5)


def test_fast_wafer_steps_up_twice():
    wafer = Wafer(220.0)
    coarse, code, fh, _ = search_coarse(wafer.trim_at)
    assert wafer.tried == [1, 2, 3] and coarse == 3
    assert WINDOW[0] <= fh <= WINDOW[1]


def test_slow_end_of_range_keeps_c0_inside_the_window():
    wafer = Wafer(92.0)
    coarse, code, fh, _ = search_coarse(wafer.trim_at)
    assert (coarse, code) == (0, 15) and wafer.tried == [1, 0]
    assert 142.5 <= fh < 150.0


def test_fast_end_of_range_keeps_c3_inside_the_window():
    wafer = Wafer(236.0)
    coarse, code, fh, _ = search_coarse(wafer.trim_at)
    assert (coarse, code) == (3, 0) and wafer.tried == [1, 2, 3]
    assert 150.0 < fh <= 157.5


@pytest.mark.parametrize("fh_at_code_5_c1", [85.0, 280.0])
def test_no_setting_left_fails(fh_at_code_5_c1):
    with pytest.raises(TrimError, match="no setting left"):
        search_coarse(Wafer(fh_at_code_5_c1).trim_at)


def test_closest_setting_is_kept_and_no_setting_is_tried_twice():
    answers = {1: (15, 146.0), 0: (0, 158.0)}
    tried = []

    def trim_at(coarse):
        tried.append(coarse)
        return answers[coarse]

    coarse, code, fh, _ = search_coarse(trim_at)
    assert tried == [1, 0] and (coarse, code, fh) == (1, 15, 146.0)
    answers = {1: (15, 146.0), 0: (0, 153.0)}
    tried.clear()
    assert search_coarse(trim_at)[:2] == (0, 0)


def test_coarse_pins_are_written_by_weight():
    session = ScriptedSession([])
    channel = Channel(session)
    channel.write_coarse(2)
    assert session.commands[-2:] == ["alter vc0 dc=0.0", "alter vc1 dc=1.8"]
    channel.write_coarse(1)
    assert session.commands[-2:] == ["alter vc0 dc=1.8", "alter vc1 dc=0.0"]
    with pytest.raises(TrimError):
        channel.write_coarse(4)


def test_value_is_read():
    lines = (CASES / "ngspice_print_ok.txt").read_text().splitlines()
    assert parse_value(lines, "vdb(out)") == pytest.approx(39.87654)


@pytest.mark.parametrize("name", ["ngspice_print_missing.txt", "ngspice_print_garbled.txt",
                                  "ngspice_print_twice.txt"])
def test_bad_value_fails(name):
    lines = (CASES / name).read_text().splitlines()
    with pytest.raises(TrimError):
        parse_value(lines, "vdb(out)")


def test_table_is_read():
    lines = (CASES / "ngspice_table_ok.txt").read_text().splitlines()
    rows = parse_table(lines, 2)
    assert rows[0] == (10.0, 39.9)
    assert rows[-1][0] == pytest.approx(1000.0)


def test_empty_table_fails():
    with pytest.raises(TrimError):
        parse_table(["Index   frequency   vdb(out)", "no rows here"], 2)


# A failed simulation writes no code

class ScriptedSession:
    """Answers `print vdb(out)` from a script of lines, everything else with nothing."""

    def __init__(self, gain_lines):
        self.gain_lines = list(gain_lines)
        self.commands = []

    def command(self, text):
        self.commands.append(text)
        if text.startswith("print v("):
            node = text.split()[1]
            return [f"{node} = 8.1e-01"]
        if text == "print vdb(out)":
            return list(self.gain_lines.pop(0)) if self.gain_lines else []
        return []

    def value(self, expression):
        return parse_value(self.command(f"print {expression}"), expression)


TWO_TONES = ["0\t2.000000e+01\t3.990000e+01", "1\t8.500000e+01\t3.900000e+01",
             "2\t1.500000e+02\t3.700000e+01"]


def test_two_tones_give_the_drop():
    session = ScriptedSession([TWO_TONES])
    assert Channel(session).drop_db(5) == pytest.approx(2.9)
    assert "alter vt0 dc=1.8" in session.commands and "alter vt2 dc=1.8" in session.commands


def test_garbled_gain_stops_the_search():
    garbled = [TWO_TONES[0], "1\t8.5e+01\t###", TWO_TONES[2]]
    session = ScriptedSession([TWO_TONES, garbled, garbled])
    with pytest.raises(TrimError):
        trim(Channel(session), 50e-9)


def fake_ngspice(tmp_path, body):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return folder


def run_bench(tmp_path, monkeypatch, ngspice_body):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "netlist.spice"
    header.write_text("* header\n")
    netlist.write_text("* netlist\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    folder = fake_ngspice(tmp_path, ngspice_body)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    printed = io.StringIO()
    with redirect_stdout(printed):
        status = bench.main()
    return status, printed.getvalue()


def test_crashed_ngspice_fails_with_no_code(tmp_path, monkeypatch):
    status, printed = run_bench(tmp_path, monkeypatch, "exit 3\n")
    assert status != 0
    assert "error: trim:" in printed
    assert "code_i" not in printed


def test_ngspice_error_fails_with_no_code(tmp_path, monkeypatch):
    body = ('while read line; do\n'
            '  case "$line" in\n'
            '    "echo "*) echo "${line#echo }" ;;\n'
            '    "op") echo "Error: no convergence in operating point" ;;\n'
            '    "quit") exit 0 ;;\n'
            '  esac\n'
            'done\n')
    status, printed = run_bench(tmp_path, monkeypatch, body)
    assert status != 0
    assert "no convergence" in printed
    assert "code_i" not in printed


def test_missing_header_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    printed = io.StringIO()
    with redirect_stdout(printed):
        assert bench.main() != 0
    assert "code_i" not in printed.getvalue()


# Linear-point check of the trim procedure's own op

class HeldNodes:
    """A session whose nodes sit at given levels."""

    def __init__(self, levels):
        self.levels = levels

    def command(self, line):
        return []

    def value(self, name):
        return self.levels[name]


def held_channel(xn, xp, out, vcm, vdd=1.8):
    nodes = {"v(xn)": xn, "v(xp)": xp, "v(out)": out, "v(vcm)": vcm}
    return Channel(HeldNodes(nodes), vdd=vdd)


def test_point_at_the_reference_is_kept():
    assert held_channel(0.805, 0.80, 0.85, 0.81).linear_point()["vcm"] == 0.81


@pytest.mark.parametrize("level", [0.05, 0.85])
def test_loop_on_a_collapsed_or_high_reference_fails(level):
    with pytest.raises(TrimError):
        held_channel(level, level, level, level).linear_point()


@pytest.mark.parametrize("xn, xp", [(0.83, 0.81), (0.81, 0.83)])
def test_inputs_apart_in_either_order_fail(xn, xp):
    with pytest.raises(TrimError):
        held_channel(xn, xp, 0.81, 0.81).linear_point()


# Serial word

def test_default_code_is_sent_msb_first():
    assert serial_word(1, 5) == [0, 1, 0, 1, 0, 1]


def test_word_starts_with_c1_and_ends_with_t0():
    assert serial_word(2, 1) == [1, 0, 0, 0, 0, 1]
    assert serial_word(0, 8) == [0, 0, 1, 0, 0, 0]


def test_range_ends():
    assert serial_word(3, 15) == [1] * 6
    assert serial_word(0, 0) == [0] * 6


def test_chain_sends_the_last_channel_first():
    assert serial_chain([(2, 1), (0, 8), (1, 5)]) == [0, 1, 0, 1, 0, 1,
                                                    0, 0, 1, 0, 0, 0,
                                                    1, 0, 0, 0, 0, 1]


def test_chain_of_one_is_the_word():
    assert serial_chain([(3, 6)]) == serial_word(3, 6) == [1, 1, 0, 1, 1, 0]


@pytest.mark.parametrize("coarse, code", [(4, 5), (1, 16), (-1, 5), (1, -1), (1.0, 5), (True, 5)])
def test_full_code_out_of_range_fails(coarse, code):
    with pytest.raises(TrimError):
        serial_word(coarse, code)


def test_bad_code_inside_a_chain_fails():
    with pytest.raises(TrimError):
        serial_chain([(1, 5), (1, 16)])


def test_empty_chain_fails():
    with pytest.raises(TrimError):
        serial_chain([])
