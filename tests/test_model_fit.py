"""Short tests of the model bench's fits and measurements."""
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))
import fit  # noqa: E402
from fit import FitError  # noqa: E402

TEMP = 27.0
UT = fit.thermal_voltage(TEMP)
STEPS = (0.01, 0.02, 0.03, 0.05, 0.07, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5)
VOLTS = sorted([-s for s in STEPS] + [0.0] + list(STEPS))
KNOWN = {"i_f": 4e-16, "n_f": 2.8, "i_r": 2e-17, "n_r": 2.5}


def synthetic(i_f, n_f, i_r, n_r, volts=VOLTS):
    return [fit.pseudo_current(v, i_f, n_f, i_r, n_r, UT) for v in volts]


# Pseudoresistor I-V

def test_pseudo_fit_recovers_known_parameters():
    found = fit.fit_pseudo(VOLTS, synthetic(**KNOWN), TEMP)
    for name, value in KNOWN.items():
        assert found[name] == pytest.approx(value, rel=0.01)
    assert found["worst_rel"] < 1e-3


def test_pseudo_fit_sees_a_factor_of_two():
    doubled = dict(KNOWN, i_f=2 * KNOWN["i_f"])
    found = fit.fit_pseudo(VOLTS, synthetic(**doubled), TEMP)
    assert found["i_f"] == pytest.approx(8e-16, rel=0.01)
    assert found["i_r"] == pytest.approx(2e-17, rel=0.01)


def test_pseudo_fit_follows_a_mirrored_curve():
    mirrored = [-fit.pseudo_current(-v, **KNOWN, ut=UT) for v in VOLTS]
    found = fit.fit_pseudo(VOLTS, mirrored, TEMP)
    assert found["i_f"] == pytest.approx(KNOWN["i_r"], rel=0.01)
    assert found["n_f"] == pytest.approx(KNOWN["n_r"], rel=0.01)
    assert found["i_r"] == pytest.approx(KNOWN["i_f"], rel=0.01)


def test_pseudo_fit_holds_the_conductance_at_zero():
    amps = synthetic(**KNOWN)
    exact = 1 / fit.pseudo_resistance(ut=UT, **KNOWN)
    for g0 in (exact, 0.8 * exact):
        found = fit.fit_pseudo(VOLTS, amps, TEMP, g0)
        fitted = 1 / fit.pseudo_resistance(found["i_f"], found["n_f"], found["i_r"], found["n_r"], UT)
        assert fitted == pytest.approx(g0, rel=1e-6)
    found = fit.fit_pseudo(VOLTS, amps, TEMP, exact)
    assert found["i_f"] == pytest.approx(KNOWN["i_f"], rel=0.05)


def test_pseudo_fit_about_its_rest_keeps_the_conductance_there():
    # a curve leaking 20 % of its 0.1 V current rests off 0 V; shifted to that rest, the fit
    # must hold the curve's own slope there, not the slope at 0 V
    leak = 0.2 * fit.pseudo_current(0.1, ut=UT, **KNOWN)
    low, high = -0.3, 0.3
    for _ in range(80):
        middle = 0.5 * (low + high)
        if fit.pseudo_current(middle, ut=UT, **KNOWN) - leak > 0:
            high = middle
        else:
            low = middle
    rest = 0.5 * (low + high)
    assert abs(rest) > 0.01
    volts = VOLTS
    amps = [fit.pseudo_current(rest + v, ut=UT, **KNOWN) - leak for v in volts]
    slope = KNOWN["i_f"] / (KNOWN["n_f"] * UT) * math.exp(rest / (KNOWN["n_f"] * UT)) \
        + KNOWN["i_r"] / (KNOWN["n_r"] * UT) * math.exp(-rest / (KNOWN["n_r"] * UT))
    found = fit.fit_pseudo(volts, amps, TEMP, slope)
    fitted = 1 / fit.pseudo_resistance(found["i_f"], found["n_f"], found["i_r"], found["n_r"], UT)
    assert fitted == pytest.approx(slope, rel=1e-6)
    assert abs(fitted * fit.pseudo_resistance(ut=UT, **KNOWN) - 1) > 0.1


def test_pseudo_resistance_is_ut_over_the_slopes():
    assert fit.pseudo_resistance(1e-15, 1.0, 1e-15, 1.0, 0.025) == pytest.approx(1.25e13)


@pytest.mark.parametrize("volts, amps", [
    ([], []),
    ([0.1, 0.2, -0.1, -0.2], [1e-15, float("nan"), -1e-16, -2e-16]),
    ([0.1, 0.2, 0.3], [1e-15, 2e-15, 3e-15]),
    ([0.1, 0.2, -0.1, -0.2], [1e-15, 2e-15, 1e-16, -2e-16]),
    ([0.1, 0.2, -0.1], [1e-15, 2e-15, -1e-16, -2e-16]),
])
def test_pseudo_fit_refuses_bad_sweeps(volts, amps):
    with pytest.raises(FitError):
        fit.fit_pseudo(volts, amps, TEMP)


# OTA

def test_gm_per_current():
    assert fit.gm_per_current(2.72e-6, 196e-9) == pytest.approx(13.878, rel=1e-4)
    with pytest.raises(FitError):
        fit.gm_per_current(-2.72e-6, 196e-9)


def test_short_circuit_current_is_the_mean_magnitude():
    assert fit.short_circuit_current(190e-9, -170e-9) == pytest.approx(180e-9)


@pytest.mark.parametrize("high, low", [(-190e-9, 170e-9), (190e-9, 170e-9), (float("nan"), -1e-9)])
def test_short_circuit_current_needs_opposite_signs(high, low):
    with pytest.raises(FitError):
        fit.short_circuit_current(high, low)


def falling(volts, middle, edge, sign):
    return [sign * 1e-7 / (1 + math.exp((abs(v - middle) - edge) / 0.02)) for v in volts]


def test_swing_edge_on_both_sides():
    volts = [0.81 + 0.01 * k for k in range(100)]
    assert fit.swing_edge(volts, falling(volts, 0.81, 0.6, 1), 0.81) == pytest.approx(0.6, abs=0.002)
    volts = [0.81 - 0.01 * k for k in range(82)]
    assert fit.swing_edge(volts, falling(volts, 0.81, 0.3, -1), 0.81) == pytest.approx(0.3, abs=0.002)


def test_swing_edge_fails_when_the_current_never_falls():
    volts = [0.81 + 0.01 * k for k in range(20)]
    with pytest.raises(FitError):
        fit.swing_edge(volts, [1e-7] * len(volts), 0.81)


# Noise

def density(white, flicker, frequencies):
    return [math.sqrt(white + flicker / f) for f in frequencies]


FREQUENCIES = [10 ** (k / 5) for k in range(16)]


def test_noise_fit_recovers_white_and_flicker():
    found = fit.fit_noise(FREQUENCIES, density(1.35e-14, 1.18e-12, FREQUENCIES))
    assert found["white"] == pytest.approx(1.35e-14, rel=1e-6)
    assert found["flicker"] == pytest.approx(1.18e-12, rel=1e-6)


def test_noise_fit_sees_a_factor_of_two_in_flicker():
    found = fit.fit_noise(FREQUENCIES, density(1.35e-14, 2.36e-12, FREQUENCIES))
    assert found["flicker"] == pytest.approx(2.36e-12, rel=1e-6)
    assert found["white"] == pytest.approx(1.35e-14, rel=1e-6)


@pytest.mark.parametrize("frequencies, densities", [
    ([1, 10], [1e-7, 1e-7]),
    ([1, 10, 100], [1e-7, 0.0, 1e-7]),
    ([1, 10, 100], [1e-7, float("inf"), 1e-7]),
    ([1, 10, 100], [1e-9, 1e-7, 1e-5]),
])
def test_noise_fit_refuses_bad_spectra(frequencies, densities):
    with pytest.raises(FitError):
        fit.fit_noise(frequencies, densities)


# Frequency response

def band_pass(f_low, f_high, gain_db=40.0):
    frequencies = [1e-3 * 10 ** (k / 20) for k in range(141)]
    gains = []
    for f in frequencies:
        high_pass = (f / f_low) / math.sqrt(1 + (f / f_low) ** 2)
        low_pass = 1 / math.sqrt(1 + (f / f_high) ** 2)
        gains.append(gain_db + 20 * math.log10(high_pass * low_pass))
    return frequencies, gains


def test_band_corners_of_a_known_band():
    # the reference at 20 Hz already sits 0.08 dB down the upper corner's slope
    gain, low, high = fit.band_corners(*band_pass(0.28, 148.6), 20.0)
    assert gain == pytest.approx(39.921, abs=0.002)
    assert low == pytest.approx(0.28, rel=0.02)
    assert high == pytest.approx(148.6, rel=0.02)


def test_band_corners_need_both_crossings():
    frequencies, gains = band_pass(0.28, 1e9)
    with pytest.raises(FitError):
        fit.band_corners(frequencies, gains, 20.0)
    with pytest.raises(FitError):
        fit.band_corners(list(reversed(frequencies)), gains, 20.0)


def test_worst_difference_in_both_orders():
    chan = {(1, 0): 116.0, (1, 15): 210.0}
    assert fit.worst_difference_pct({(1, 0): 121.8, (1, 15): 210.0}, chan) == (pytest.approx(5.0), (1, 0))
    assert fit.worst_difference_pct({(1, 0): 116.0, (1, 15): 199.5}, chan) == (pytest.approx(-5.0), (1, 15))


def test_worst_difference_needs_the_same_settings():
    with pytest.raises(FitError):
        fit.worst_difference_pct({(1, 0): 116.0}, {(1, 0): 116.0, (1, 15): 210.0})
    with pytest.raises(FitError):
        fit.worst_difference_pct({(1, 0): 116.0}, {(1, 0): 0.0})


def test_span_is_code_15_over_code_0():
    assert fit.span({0: 116.0, 5: 148.0, 15: 210.0}) == pytest.approx(210.0 / 116.0)
    with pytest.raises(FitError):
        fit.span({0: 116.0, 5: 148.0})


# Tone records

def tone(cycles, points, parts, offset=0.81):
    n = cycles * points
    return [offset + sum(a * math.sin(2 * math.pi * order * cycles * k / n) for order, a in parts.items())
            for k in range(n)]


def test_thd_of_known_harmonics():
    samples = tone(10, 256, {1: 0.2, 2: 2e-3, 3: 1e-3})
    assert fit.thd_pct(samples, 10) == pytest.approx(100 * math.hypot(0.01, 0.005), rel=1e-6)


def test_thd_sees_a_factor_of_two():
    samples = tone(10, 256, {1: 0.2, 3: 4e-3})
    assert fit.thd_pct(samples, 10) == pytest.approx(2.0, rel=1e-6)


def test_thd_needs_whole_cycles_and_a_fundamental():
    with pytest.raises(FitError):
        fit.thd_pct(tone(10, 256, {1: 0.2})[:-3], 10)
    with pytest.raises(FitError):
        fit.thd_pct([0.81] * 2560, 10)


def test_resample_and_cycle_means_of_a_drifting_tone():
    period = 0.1
    times = [k * period / 200 for k in range(200 * 30 + 1)]
    values = [0.81 + 0.01 * t + 0.2 * math.sin(2 * math.pi * t / period) for t in times]
    means = fit.cycle_means(times, values, 0.0, period)
    assert len(means) == 30
    assert means[0] == pytest.approx(0.81 + 0.01 * 0.05, abs=1e-6)
    assert means[-1] - means[0] == pytest.approx(0.01 * 29 * period, abs=1e-6)
    with pytest.raises(FitError):
        fit.resample(times, values, 0.0, period, 64, 31)


def exponential_means(shift, tau_cycles, count):
    return [shift * (1 - math.exp(-k / tau_cycles)) for k in range(count)]


def test_mean_settles_once_the_projected_drift_is_small():
    means = exponential_means(0.06, 100.0, 3000)
    settled = fit.settled_block(means, 10, 0.5e-3, 3)
    remaining = 0.06 * math.exp(-settled / 100.0)
    assert remaining < 0.5e-3
    assert remaining > 0.05e-3


def test_mean_settling_scales_with_the_time_constant():
    fast = fit.settled_block(exponential_means(0.06, 50.0, 3000), 10, 0.5e-3, 3)
    slow = fit.settled_block(exponential_means(0.06, 100.0, 3000), 10, 0.5e-3, 3)
    assert slow == pytest.approx(2 * fast, rel=0.1)


def test_a_steady_ramp_never_settles():
    assert fit.settled_block([1e-5 * k for k in range(3000)], 10, 0.5e-3, 3) is None


def test_a_short_record_does_not_settle():
    assert fit.settled_block(exponential_means(0.06, 100.0, 200), 10, 0.5e-3, 3) is None


def test_a_flat_record_settles_at_once():
    assert fit.settled_block([0.81] * 100, 10, 0.5e-3, 3) == 50


def test_settling_refuses_a_zero_bound():
    with pytest.raises(FitError):
        fit.settled_block([0.81] * 100, 10, 0.0, 3)


# Model against the transistors

def test_relative_difference_in_both_orders():
    assert fit.relative_pct(0.11, 0.1) == pytest.approx(10.0)
    assert fit.relative_pct(0.1, 0.11) == pytest.approx(-9.0909, rel=1e-4)
    assert fit.relative_pct(2e-4, 1e-4) == pytest.approx(100.0)


@pytest.mark.parametrize("model, reference", [(0.1, 0.0), (0.1, -0.1), (float("nan"), 0.1), (0.1, None)])
def test_relative_difference_refuses_a_bad_reference(model, reference):
    with pytest.raises((FitError, TypeError)):
        fit.relative_pct(model, reference)


# Switched load units

def test_switch_conductances_of_known_plates():
    w, c_unit, c_plate = 2 * math.pi * 150, 2e-12, 20e-15
    closed = [w * c_unit * 5e3, w * c_unit * 7e3]
    opened = []
    for g in (1e-13, 3e-13):
        ratio = c_unit / complex(c_unit + c_plate, -g / w)
        opened.append((ratio.real, ratio.imag))
    r_on, g_open = fit.switch_conductances(closed, opened, c_unit, w)
    assert r_on == pytest.approx(6e3)
    assert g_open == pytest.approx(2e-13)


@pytest.mark.parametrize("closed, opened", [
    ([1e-5], [(0.99, -1e-4)]),
    ([1e-5, 2e-5], [(0.99, 1e-4)]),
    ([], []),
    ([float("nan")], [(0.99, 1e-4)]),
])
def test_switch_conductances_refuse_bad_plates(closed, opened):
    with pytest.raises(FitError):
        fit.switch_conductances(closed, opened, 2e-12, 942.0)
