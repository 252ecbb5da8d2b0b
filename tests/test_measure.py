"""Short tests of the measurement scripts that the channel decks source."""
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)\s*$")


def run(case):
    """Figures that a case deck prints, and its whole output."""
    result = subprocess.run(["ngspice", "-b", str(CASES / case)], cwd=ROOT, capture_output=True,
                            text=True, timeout=120)
    output = result.stdout + result.stderr
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures, output


# Tone: gain and phase from a single-bin DFT

def test_tone_gain_and_phase():
    figures, _ = run("tone_40db_plus30.sp")
    assert figures["gain_db"] == pytest.approx(40.0, abs=0.05)
    assert figures["phase_deg"] == pytest.approx(30.0, abs=0.5)


def test_tone_double_amplitude_and_opposite_phase():
    figures, _ = run("tone_46db_minus150.sp")
    assert figures["gain_db"] == pytest.approx(46.02, abs=0.05)
    assert figures["phase_deg"] == pytest.approx(-150.0, abs=0.5)


def test_tone_without_out_prints_no_gain():
    figures, output = run("tone_missing_out.sp")
    assert "gain_db" not in figures
    assert "Error" in output


# Overshoot: both step directions against the late value

def test_overshoot_of_a_rising_step():
    figures, _ = run("overshoot_up_10pct.sp")
    assert figures["amp_step_mv"] == pytest.approx(10.0, rel=0.01)
    assert figures["amp_overshoot_pct"] == pytest.approx(10.0, abs=0.2)


def test_overshoot_of_a_falling_step():
    figures, _ = run("overshoot_down_20pct.sp")
    assert figures["amp_step_mv"] == pytest.approx(-10.0, rel=0.01)
    assert figures["amp_overshoot_pct"] == pytest.approx(20.0, abs=0.2)


def test_flat_signal_stops_with_an_error():
    figures, output = run("overshoot_no_step.sp")
    assert "amp_overshoot_pct" not in figures
    assert "error:" in output


# Band: both corners of a known band-pass, on the right edges

def test_band_corners():
    figures, _ = run("band_0p5_150.sp")
    assert figures["gain_db"] == pytest.approx(39.92, abs=0.05)
    assert figures["f_low_hz"] == pytest.approx(0.5, rel=0.03)
    assert figures["f_high_hz"] == pytest.approx(150.0, rel=0.03)


def test_missing_lower_corner_prints_none():
    figures, output = run("band_low_pass_only.sp")
    assert "f_low_hz" not in figures
    assert "failed" in output


# Linear point: vcm 20 mV about 0.45 vdd, |xn - xp| 10 mV, and out, xp 100 mV about vcm

def check(tmp_path, xn, xp, out, vcm=0.81, vdd=1.8):
    deck = tmp_path / "linear.sp"
    text = (CASES / "linear_check_template.sp").read_text()
    deck.write_text(text.replace("{xn}", str(xn)).replace("{xp}", str(xp)).replace("{out}", str(out))
                    .replace("{vcm}", str(vcm)).replace("{vdd}", str(vdd)))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=ROOT, capture_output=True, text=True,
                            timeout=60)
    output = result.stdout + result.stderr
    found = [FIGURE.match(line) for line in output.splitlines()]
    values = [float(match.group(2)) for match in found if match and match.group(1) == "op_ok"]
    return values, output


def test_point_inside_the_window_is_kept(tmp_path):
    assert check(tmp_path, 0.813, 0.805, 0.90)[0] == [1.0]


@pytest.mark.parametrize("xn, xp", [(0.825, 0.81), (0.81, 0.825)])
def test_inputs_apart_in_either_order_fail(tmp_path, xn, xp):
    assert check(tmp_path, xn, xp, 0.81)[0] == [0.0]


@pytest.mark.parametrize("out", [0.69, 0.93])
def test_output_off_on_either_side_fails(tmp_path, out):
    assert check(tmp_path, 0.81, 0.81, out)[0] == [0.0]


@pytest.mark.parametrize("inputs", [0.69, 0.93])
def test_inputs_off_vcm_together_fail(tmp_path, inputs):
    assert check(tmp_path, inputs, inputs, 0.81)[0] == [0.0]


def test_reference_a_little_off_is_kept(tmp_path):
    assert check(tmp_path, 0.82, 0.82, 0.82, vcm=0.82)[0] == [1.0]


@pytest.mark.parametrize("level", [0.05, 0.85])
def test_loop_following_a_collapsed_or_high_reference_fails(tmp_path, level):
    assert check(tmp_path, level, level, level, vcm=level)[0] == [0.0]


def test_reference_judged_against_its_own_supply(tmp_path):
    # 0.729 V is 0.45 of 1.62 V: kept at 1.62 V, 81 mV low at 1.8 V
    assert check(tmp_path, 0.729, 0.729, 0.729, vcm=0.729, vdd=1.62)[0] == [1.0]
    assert check(tmp_path, 0.729, 0.729, 0.729, vcm=0.729, vdd=1.8)[0] == [0.0]


def test_missing_node_name_is_an_error(tmp_path):
    deck = tmp_path / "linear.sp"
    text = (CASES / "linear_check_template.sp").read_text().replace("set op_xn = x_n\n", "")
    deck.write_text(text.replace("{xn}", "0.81").replace("{xp}", "0.81").replace("{out}", "0.81")
                    .replace("{vcm}", "0.81").replace("{vdd}", "1.8"))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=ROOT, capture_output=True, text=True,
                            timeout=60)
    output = (result.stdout + result.stderr).lower()
    assert "op_ok = 1" not in output
    assert "error" in output


# THD: harmonics 2 to 5 against the fundamental, and the mean

def test_thd_of_second_and_third_harmonics():
    figures, _ = run("thd_1pct_hd2_half_hd3.sp")
    assert figures["thd_pct"] == pytest.approx(1.118, abs=0.01)
    assert figures["thd_fundamental_mv"] == pytest.approx(100.0, rel=0.001)
    assert figures["out_mean_v"] == pytest.approx(0.8, abs=1e-4)


def test_thd_of_the_fifth_harmonic_alone():
    figures, _ = run("thd_2pct_hd5.sp")
    assert figures["thd_pct"] == pytest.approx(2.0, abs=0.01)
    assert figures["out_mean_v"] == pytest.approx(0.7, abs=1e-4)


def test_thd_without_out_prints_no_figure():
    figures, output = run("thd_missing_out.sp")
    assert "thd_pct" not in figures
    assert "Error" in output


# Power-up: settling with settle held, then out against vcm and xp after the release

def power_up(tmp_path, out_at=0.8, out_after=0.803, xp_after=0.801, sign=1, gap_at=0, vdd=1.78,
             drop=None, start=None):
    text = (CASES / "power_up_template.sp").read_text()
    if drop:
        text = text.replace(drop, "")
    levels = {"{vcm0}": 0, "{out0}": 0, "{xp0}": 0, "{gap0}": 0}
    if start:
        levels["{" + start[0] + "}"] = start[1]
    for key, value in levels.items():
        text = text.replace(key, str(value))
    deck = tmp_path / "power_up.sp"
    deck.write_text(text.replace("{out_at}", str(out_at)).replace("{out_after}", str(out_after))
                    .replace("{xp_after}", str(xp_after)).replace("{sign}", str(sign))
                    .replace("{gap_at}", str(gap_at)).replace("{vdd}", str(vdd)))
    return run(deck)


@pytest.mark.parametrize("sign", [1, -1])
def test_power_up_settling_and_release(tmp_path, sign):
    figures, output = power_up(tmp_path, sign=sign)
    assert "error" not in output
    assert figures["out_settle_ms"] == pytest.approx(1.2, abs=0.02)
    assert figures["xp_settle_ms"] == pytest.approx(2.0, abs=0.02)
    assert figures["xn_xp_settle_ms"] == pytest.approx(2.5, abs=0.02)
    assert figures["out_vcm_mv"] == pytest.approx(3.0, abs=0.05)
    assert figures["xp_shift_mv"] == pytest.approx(1.0, abs=0.05)


@pytest.mark.parametrize("out_after, offset", [(0.75, -50.0), (0.85, 50.0)])
def test_power_up_output_off_vcm_after_release_fails(tmp_path, out_after, offset):
    figures, output = power_up(tmp_path, out_after=out_after)
    assert figures["out_vcm_mv"] == pytest.approx(offset, abs=0.05)
    assert "error: power_up: out more than 10 mV" in output


@pytest.mark.parametrize("out_at", [0.78, 0.82])
def test_power_up_output_not_settled_at_release_fails(tmp_path, out_at):
    figures, output = power_up(tmp_path, out_at=out_at, out_after=out_at)
    assert "out_settle_ms" not in figures
    assert "error: power_up: out still more than 10 mV" in output


@pytest.mark.parametrize("sign", [1, -1])
def test_power_up_inputs_apart_at_release_fail(tmp_path, sign):
    figures, output = power_up(tmp_path, sign=sign, gap_at=0.2e-3)
    assert "xn_xp_settle_ms" not in figures
    assert "error: power_up: xn more than 0.1 mV from xp" in output


@pytest.mark.parametrize("xp_after, shift", [(0.792, -8.0), (0.808, 8.0)])
def test_power_up_xp_moving_after_release_fails(tmp_path, xp_after, shift):
    figures, output = power_up(tmp_path, xp_after=xp_after)
    assert figures["xp_shift_mv"] == pytest.approx(shift, abs=0.05)
    assert "error: power_up: xp moved" in output


# 0.8 V is 0.45 of 1.78 V; at 1.62 V it is 71 mV high and at 1.95 V 77.5 mV low
@pytest.mark.parametrize("vdd", [1.62, 1.95])
def test_power_up_reference_off_either_side_fails(tmp_path, vdd):
    figures, output = power_up(tmp_path, vdd=vdd)
    assert figures["out_vcm_mv"] == pytest.approx(3.0, abs=0.05)
    assert "error: power_up: vcm" in output


@pytest.mark.parametrize("line", ["let pu_xp = v(x_p)\n", "let pu_xn = v(x_n)\n"])
def test_power_up_without_an_input_is_an_error(tmp_path, line):
    figures, output = power_up(tmp_path, drop=line)
    assert "xp_settle_ms" not in figures
    assert "error" in output.lower()


# A start from nodes already near their level (the fixture's nodesets under uic) must fail; 5 mV
# at the first point is still a chip that was off.
@pytest.mark.parametrize("start", [("vcm0", 0.05), ("vcm0", -0.05), ("out0", 0.05), ("out0", -0.05),
                                   ("xp0", 0.05), ("xp0", -0.05), ("gap0", 0.05), ("gap0", -0.05)])
def test_power_up_not_from_off_fails(tmp_path, start):
    figures, output = power_up(tmp_path, start=start)
    assert "xp_settle_ms" not in figures
    assert "error: power_up: xp, xn, out or vcm more than 10 mV from 0 V" in output


@pytest.mark.parametrize("start", [("vcm0", 0.005), ("out0", -0.005), ("xp0", 0.005), ("gap0", -0.005)])
def test_power_up_small_start_levels_pass(tmp_path, start):
    figures, output = power_up(tmp_path, start=start)
    assert "error" not in output
    assert figures["xn_xp_settle_ms"] == pytest.approx(2.5, abs=0.02)


@pytest.mark.parametrize("line", ["let pu_out_node = v(out)\n", "let pu_vcm_node = v(vcm)\n"])
def test_power_up_without_a_start_input_is_an_error(tmp_path, line):
    figures, output = power_up(tmp_path, drop=line)
    assert "xp_settle_ms" not in figures
    assert "error: power_up: xp, xn, out or vcm more than 10 mV from 0 V" in output


def test_power_up_without_the_reference_is_an_error(tmp_path):
    figures, output = power_up(tmp_path, drop="let pu_vcm = v(vcm) - 0.45*v(vdd)\n")
    assert "error: power_up: vcm" in output
