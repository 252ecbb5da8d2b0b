"""Measurements and fits of the model bench: block runs in, model parameters and figures out."""
import math

Q_E = 1.602176634e-19
K_B = 1.380649e-23


class FitError(Exception):
    pass


def thermal_voltage(temp_c):
    return K_B * (temp_c + 273.15) / Q_E


def _finite(values, what):
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise FitError(f"{what} is empty or not finite")
    return values


# Pseudoresistor

def pseudo_current(volts, i_f, n_f, i_r, n_r, ut):
    return i_f * (math.exp(volts / (n_f * ut)) - 1) - i_r * (math.exp(-volts / (n_r * ut)) - 1)


def _pseudo_amplitudes(volts, amps, n_f, n_r, ut):
    """Least-squares I_f and I_r for fixed slopes, on the relative error of every point."""
    saa = sab = sbb = sai = sbi = 0.0
    for v, i in zip(volts, amps):
        a = (math.exp(v / (n_f * ut)) - 1) / abs(i)
        b = -(math.exp(-v / (n_r * ut)) - 1) / abs(i)
        y = i / abs(i)
        saa += a * a
        sab += a * b
        sbb += b * b
        sai += a * y
        sbi += b * y
    det = saa * sbb - sab * sab
    if det <= 0:
        return None
    i_f = (sai * sbb - sbi * sab) / det
    i_r = (sbi * saa - sai * sab) / det
    return i_f, i_r


def _pseudo_amplitudes_at(volts, amps, n_f, n_r, ut, g0):
    """As above with the conductance at 0 V held: I_f / n_f + I_r / n_r = g0 UT."""
    sxx = sxy = 0.0
    for v, i in zip(volts, amps):
        a = (math.exp(v / (n_f * ut)) - 1) / abs(i)
        b = -(math.exp(-v / (n_r * ut)) - 1) / abs(i)
        x = a - b * n_r / n_f
        y = i / abs(i) - b * n_r * g0 * ut
        sxx += x * x
        sxy += x * y
    if sxx <= 0:
        return None
    i_f = sxy / sxx
    return i_f, n_r * (g0 * ut - i_f / n_f)


def _pseudo_cost(volts, amps, n_f, n_r, ut, g0=None):
    if n_f <= 0.3 or n_r <= 0.3 or n_f > 20 or n_r > 20:
        return math.inf, None
    if g0 is None:
        found = _pseudo_amplitudes(volts, amps, n_f, n_r, ut)
    else:
        found = _pseudo_amplitudes_at(volts, amps, n_f, n_r, ut, g0)
    if found is None or found[0] <= 0 or found[1] <= 0:
        return math.inf, None
    i_f, i_r = found
    cost = sum(((pseudo_current(v, i_f, n_f, i_r, n_r, ut) - i) / i) ** 2 for v, i in zip(volts, amps))
    return cost, found


def fit_pseudo(volts, amps, temp_c, g0=None):
    """I = I_f (exp(V/(n_f UT)) - 1) - I_r (exp(-V/(n_r UT)) - 1) fitted on relative error.

    Needs points of both signs; the point at 0 V carries no information and is dropped.
    With g0, the fit keeps that conductance at 0 V exactly, because it sets the lower corner
    and the element's thermal noise.
    Returns I_f, n_f, I_r, n_r and the worst relative error of the fit.
    """
    volts = _finite(volts, "pseudoresistor voltages")
    amps = _finite(amps, "pseudoresistor currents")
    if len(volts) != len(amps):
        raise FitError("pseudoresistor sweep has unequal columns")
    points = [(v, i) for v, i in zip(volts, amps) if v != 0]
    if sum(v > 0 for v, _ in points) < 2 or sum(v < 0 for v, _ in points) < 2:
        raise FitError("pseudoresistor sweep needs two points of each sign")
    for v, i in points:
        if i == 0 or (i > 0) != (v > 0):
            raise FitError(f"pseudoresistor current {i:.3g} A at {v:+.3f} V has the wrong sign")
    volts = [v for v, _ in points]
    amps = [i for _, i in points]
    ut = thermal_voltage(temp_c)

    # coarse grid on the slopes, then a few rounds of shrinking steps around the best
    grid = [0.5 * 1.08 ** k for k in range(40)]
    best = (math.inf, None, None)
    for n_f in grid:
        for n_r in grid:
            cost, _ = _pseudo_cost(volts, amps, n_f, n_r, ut, g0)
            if cost < best[0]:
                best = (cost, n_f, n_r)
    cost, n_f, n_r = best
    if not math.isfinite(cost):
        raise FitError("no pseudoresistor fit with positive currents")
    step = 0.04
    while step > 1e-7:
        moved = False
        for d_f, d_r in ((step, 0), (-step, 0), (0, step), (0, -step)):
            trial = _pseudo_cost(volts, amps, n_f * (1 + d_f), n_r * (1 + d_r), ut, g0)[0]
            if trial < cost:
                cost, n_f, n_r = trial, n_f * (1 + d_f), n_r * (1 + d_r)
                moved = True
        if not moved:
            step /= 2
    i_f, i_r = _pseudo_cost(volts, amps, n_f, n_r, ut, g0)[1]
    worst = max(abs(pseudo_current(v, i_f, n_f, i_r, n_r, ut) / i - 1) for v, i in zip(volts, amps))
    return {"i_f": i_f, "n_f": n_f, "i_r": i_r, "n_r": n_r, "worst_rel": worst}


def pseudo_resistance(i_f, n_f, i_r, n_r, ut):
    """Small-signal resistance at 0 V."""
    return 1 / (i_f / (n_f * ut) + i_r / (n_r * ut))


# OTA

def gm_per_current(gm, current):
    if not (gm > 0 and current > 0):
        raise FitError(f"Gm {gm:.3g} S at {current:.3g} A is not positive")
    return gm / current


def short_circuit_current(i_high, i_low):
    """I_max from the output current at a large positive and a large negative vid.

    The two must have opposite signs (out sources current for a positive vid); the mean
    magnitude is returned.
    """
    i_high, i_low = _finite((i_high, i_low), "short-circuit currents")
    if not (i_high > 0 > i_low):
        raise FitError(f"short-circuit currents {i_high:.3g} and {i_low:.3g} A do not have opposite signs")
    return 0.5 * (i_high - i_low)


def swing_edge(volts, amps, middle):
    """Output level where the output current of a saturated OTA has fallen to half its
    value at `middle`, searching away from `middle` along a sweep of out.

    Returns the distance from `middle` in volts (positive), or raises when the sweep
    never falls that far.
    """
    volts = _finite(volts, "swing sweep voltages")
    amps = _finite(amps, "swing sweep currents")
    if len(volts) != len(amps) or len(volts) < 3:
        raise FitError("swing sweep has too few points")
    order = sorted(range(len(volts)), key=lambda k: volts[k])
    volts = [volts[k] for k in order]
    amps = [amps[k] for k in order]
    start = min(range(len(volts)), key=lambda k: abs(volts[k] - middle))
    full = amps[start]
    if full == 0:
        raise FitError("no output current at the middle of the swing sweep")
    direction = 1 if full > 0 else -1
    indices = range(start, len(volts)) if direction > 0 else range(start, -1, -1)
    previous = None
    for k in indices:
        if amps[k] / full <= 0.5:
            if previous is None:
                raise FitError("swing sweep starts below half current")
            v0, v1 = volts[previous], volts[k]
            r0, r1 = amps[previous] / full, amps[k] / full
            edge = v0 + (0.5 - r0) * (v1 - v0) / (r1 - r0)
            return abs(edge - middle)
        previous = k
    raise FitError("output current never falls to half inside the swing sweep")


# Switched load units

def switch_conductances(closed, opened, c_unit, w):
    """On-resistance and open conductance of the CL switches, from each bottom plate's AC
    voltage over out's: |v| = w Cu R_on with the switch closed, and v = Cu / (Cu + Cp - j g / w)
    with it open, so g = w Cu Im(v) / |v|^2. Returns the mean R_on and the mean g."""
    closed = _finite(closed, "closed plate ratios")
    opened = [_finite(ratio, "open plate ratio") for ratio in opened]
    if not closed or len(closed) != len(opened) or any(len(ratio) != 2 for ratio in opened):
        raise FitError("plate ratios do not cover the same switches")
    if not (c_unit > 0 and w > 0):
        raise FitError("the unit capacitance and frequency must be positive")
    r_on = [ratio / (w * c_unit) for ratio in closed]
    g_open = [w * c_unit * im / (re * re + im * im) for re, im in opened]
    if min(r_on) <= 0 or min(g_open) <= 0:
        raise FitError(f"switch figures are not positive: R_on {r_on}, open conductance {g_open}")
    return sum(r_on) / len(r_on), sum(g_open) / len(g_open)


# Noise

def fit_noise(frequencies, densities):
    """S(f) = S_w + K_f / f on relative error, from an input-referred density in V/rtHz.

    Returns S_w in V2/Hz and K_f in V2.
    """
    frequencies = _finite(frequencies, "noise frequencies")
    densities = _finite(densities, "noise densities")
    if len(frequencies) != len(densities) or len(frequencies) < 3:
        raise FitError("noise spectrum has too few points")
    if min(frequencies) <= 0 or min(densities) <= 0:
        raise FitError("noise spectrum has a point at or below zero")
    saa = sab = sbb = say = sby = 0.0
    for f, d in zip(frequencies, densities):
        power = d * d
        a, b = 1 / power, 1 / (f * power)
        saa += a * a
        sab += a * b
        sbb += b * b
        say += a
        sby += b
    det = saa * sbb - sab * sab
    if det <= 0:
        raise FitError("noise spectrum does not separate white from flicker")
    white = (say * sbb - sby * sab) / det
    flicker = (sby * saa - say * sab) / det
    if white < 0 or flicker < 0:
        raise FitError(f"noise fit gives a negative term (white {white:.3g}, flicker {flicker:.3g})")
    worst = max(abs(math.sqrt(white + flicker / f) / d - 1) for f, d in zip(frequencies, densities))
    return {"white": white, "flicker": flicker, "worst_rel": worst}


# Frequency response

def _check_sweep(frequencies, gains_db):
    frequencies = _finite(frequencies, "sweep frequencies")
    gains_db = _finite(gains_db, "sweep gains")
    if len(frequencies) != len(gains_db) or len(frequencies) < 2:
        raise FitError("sweep has too few points")
    if any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise FitError("sweep frequencies do not rise")
    return frequencies, gains_db


def _crossing(f0, f1, g0, g1, level):
    x0, x1 = math.log10(f0), math.log10(f1)
    return 10 ** (x0 + (level - g0) * (x1 - x0) / (g1 - g0))


def band_corners(frequencies, gains_db, reference_hz):
    """Gain at reference_hz and both -3 dB corners around it, from a log sweep."""
    frequencies, gains_db = _check_sweep(frequencies, gains_db)
    if not frequencies[0] < reference_hz < frequencies[-1]:
        raise FitError("the reference frequency is outside the sweep")
    upper = next(k for k, f in enumerate(frequencies) if f >= reference_hz)
    reference = gains_db[upper - 1] + (gains_db[upper] - gains_db[upper - 1]) * (
        math.log10(reference_hz / frequencies[upper - 1])
        / math.log10(frequencies[upper] / frequencies[upper - 1]))
    level = reference - 3.0
    low = high = None
    for k in range(upper - 1, 0, -1):
        if gains_db[k - 1] <= level < gains_db[k]:
            low = _crossing(frequencies[k - 1], frequencies[k], gains_db[k - 1], gains_db[k], level)
            break
    for k in range(upper, len(frequencies)):
        if gains_db[k] <= level < gains_db[k - 1]:
            high = _crossing(frequencies[k - 1], frequencies[k], gains_db[k - 1], gains_db[k], level)
            break
    if low is None or high is None:
        raise FitError("the sweep does not hold both -3 dB corners")
    return reference, low, high


def worst_difference_pct(model, transistors):
    """Worst relative difference of the model's f_H from the transistors', over the settings
    that both have; returns the percentage (signed, model high is positive) and its setting."""
    if not model or set(model) != set(transistors):
        raise FitError("model and transistor results do not cover the same settings")
    worst = None
    for setting in model:
        reference = float(transistors[setting])
        if not (reference > 0 and math.isfinite(float(model[setting]))):
            raise FitError(f"no valid f_H at {setting}")
        difference = 100 * (float(model[setting]) / reference - 1)
        if worst is None or abs(difference) > abs(worst[0]):
            worst = (difference, setting)
    return worst


def relative_pct(model, reference):
    """How far the model's figure lies from the reference, in percent (model high is positive)."""
    model, reference = _finite((model, reference), "compared figures")
    if not reference > 0:
        raise FitError(f"reference {reference:.3g} is not positive")
    return 100 * (model / reference - 1)


def span(fh_by_code, low=0, high=15):
    if low not in fh_by_code or high not in fh_by_code:
        raise FitError(f"f_H at code {low} or {high} is missing")
    if not fh_by_code[low] > 0:
        raise FitError(f"f_H at code {low} is not positive")
    return fh_by_code[high] / fh_by_code[low]


# Tone records

def resample(times, values, start, period, points_per_cycle, cycles, phase=0.0):
    """Values at uniform steps from start over whole cycles, by linear interpolation.

    phase shifts every sample by that fraction of a step (0.5 for midpoints).
    """
    times = _finite(times, "record times")
    values = _finite(values, "record values")
    if len(times) != len(values) or len(times) < 2:
        raise FitError("record has too few points")
    end = start + cycles * period
    if start < times[0] or end > times[-1] + 1e-12 * period:
        raise FitError("record does not cover the cycles asked for")
    out = []
    k = 0
    step = period / points_per_cycle
    for n in range(cycles * points_per_cycle):
        t = start + (n + phase) * step
        while k + 1 < len(times) - 1 and times[k + 1] < t:
            k += 1
        t0, t1 = times[k], times[k + 1]
        v0, v1 = values[k], values[k + 1]
        out.append(v0 if t1 == t0 else v0 + (v1 - v0) * (t - t0) / (t1 - t0))
    return out


def cycle_means(times, values, start, period, points_per_cycle=64):
    """Mean of each whole cycle from start to the end of the record."""
    cycles = int((times[-1] - start) / period + 1e-9)
    if cycles < 1:
        raise FitError("record holds no whole cycle after its start")
    samples = resample(times, values, start, period, points_per_cycle, cycles, 0.5)
    return [sum(samples[c * points_per_cycle:(c + 1) * points_per_cycle]) / points_per_cycle
            for c in range(cycles)]


def settled_block(means, block, bound, count):
    """First cycle of the block after which the output's mean has stopped moving.

    Cycle means are averaged over blocks of `block` cycles. The drift still to come after a
    block is projected from the last two block-to-block steps as a geometric series; the
    mean has stopped when the last step plus that projection stays under `bound` for `count`
    blocks in a row. A step that does not shrink projects no end, so it never counts.
    Returns the cycle index after the last of those blocks, or None.
    """
    if block < 1 or count < 1 or not bound > 0:
        raise FitError("settling needs a positive block, count and bound")
    blocks = [sum(means[k:k + block]) / block for k in range(0, len(means) - block + 1, block)]
    run = 0
    for j in range(2, len(blocks)):
        before, last = blocks[j - 1] - blocks[j - 2], blocks[j] - blocks[j - 1]
        if abs(last) < 1e-3 * bound:
            remaining = 0.0
        elif before != 0 and 0 < last / before < 1:
            ratio = last / before
            remaining = abs(last) * ratio / (1 - ratio)
        else:
            remaining = math.inf
        if abs(last) + remaining < bound:
            run += 1
            if run == count:
                return (j + 1) * block
        else:
            run = 0
    return None


def harmonics(samples, cycles, orders=range(1, 10)):
    """Amplitude of each harmonic of a record of whole cycles, by its own DFT bin."""
    n = len(samples)
    if n % cycles or n // cycles <= 2 * max(orders):
        raise FitError("record is too short or not whole cycles")
    mean = sum(samples) / n
    amplitudes = {}
    for order in orders:
        bin_index = order * cycles
        if bin_index >= n / 2:
            raise FitError(f"harmonic {order} is above half the sampling rate")
        re = im = 0.0
        for k, x in enumerate(samples):
            angle = 2 * math.pi * bin_index * k / n
            re += (x - mean) * math.cos(angle)
            im -= (x - mean) * math.sin(angle)
        amplitudes[order] = 2 * math.hypot(re, im) / n
    return amplitudes


def thd_pct(samples, cycles, highest=9):
    amplitudes = harmonics(samples, cycles, range(1, highest + 1))
    if not amplitudes[1] > 0.1 * (max(samples) - min(samples)) > 0:
        raise FitError("no fundamental in the record")
    return 100 * math.sqrt(sum(amplitudes[k] ** 2 for k in range(2, highest + 1))) / amplitudes[1]
