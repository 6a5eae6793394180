"""Impulse sensitivity function from charge kicks, and the oscillator's conversion of current noise into phase noise."""
import math

import numpy as np

from pllmeas.measure import MeasureError, _array, _number

# Phase is counted from the positive peak of the differential tank voltage (v = A cos(theta)), so a rising
# zero crossing sits at 3 pi / 2 and an ideal LC tank has Gamma = -sin(theta).
RISING_PHASE = 1.5 * math.pi
GRID = 720


def _pair(x, y, names, where):
    x = _array(x, names[0], where)
    y = _array(y, names[1], where)
    if x.size != y.size:
        raise MeasureError(f"{where}: {names[0]} has {x.size} values but {names[1]} has {y.size}")
    return x, y


def _window(pair, name, where):
    try:
        start, stop = pair
    except (TypeError, ValueError):
        raise MeasureError(f"{where}: {name} must be a (start, stop) pair, got {pair!r}") from None
    start, stop = _number(start, name, where), _number(stop, name, where)
    if not start < stop:
        raise MeasureError(f"{where}: {name} window {start:.6g} s to {stop:.6g} s is empty")
    return start, stop


# one kick

def _crossings(values, name, where):
    values = _array(values, name, where)
    if np.any(np.diff(values) <= 0):
        raise MeasureError(f"{where}: {name} are not in increasing order")
    return values


def kick_response(rises, t_kick, before, after, falls=None):
    """(theta, shift) of one charge kick from the zero crossings around it.

    The crossings inside the before and after windows are fitted together by one timing curve, a line
    with a slow curvature for drift of the free-running period, plus a step that starts at the kick.
    Falling crossings, when given, share the curve and the step with an intercept of their own, which
    doubles the data without assuming a duty cycle. theta (rad, 0 at the positive peak) is the
    oscillator's phase at t_kick on the unkicked curve, and shift (rad) is the phase the kick added,
    positive when the crossings come early.
    """
    where = "kick_response"
    sets = [_crossings(rises, "rises", where)]
    if falls is not None:
        sets.append(_crossings(falls, "falls", where))
    t_kick = _number(t_kick, "t_kick", where)
    before = _window(before, "before", where)
    after = _window(after, "after", where)
    if not before[1] <= t_kick <= after[0]:
        raise MeasureError(f"{where}: the kick at {t_kick:.6g} s does not lie between the before and after windows")

    windows = []
    for values in sets:
        early = values[(values >= before[0]) & (values <= before[1])]
        late = values[(values >= after[0]) & (values <= after[1])]
        if early.size < 2 or late.size < 2:
            raise MeasureError(f"{where}: {early.size} crossings before and {late.size} after the kick at "
                               f"{t_kick:.6g} s, at least 2 each are needed")
        windows.append((early, late))
    count = sum(early.size + late.size for early, late in windows)
    if count < 6:
        raise MeasureError(f"{where}: {count} crossings around the kick at {t_kick:.6g} s, at least 6 are needed")

    reference = windows[0][0][-1]
    period = float(np.median(np.diff(windows[0][0])))
    for early, late in windows:
        spans = np.concatenate([np.diff(early), np.diff(late)])
        if not np.allclose(spans, period, rtol=0.05):
            raise MeasureError(f"{where}: the period around the kick at {t_kick:.6g} s strays from "
                               f"{period:.6g} s by more than 5 %")
    kick_cycle = (t_kick - reference) / period
    whole = math.floor(kick_cycle)

    times, cycles, columns = [], [], []
    for index, (early, late) in enumerate(windows):
        values = np.concatenate([early, late])
        lag = np.median(np.mod((early - reference) / period, 1.0)) if index else 0.0
        cycles.append(np.round((values - reference) / period - lag) - whole)
        times.append(values)
        intercept = np.zeros((len(sets), values.size))
        intercept[index] = 1.0
        columns.append(np.vstack([intercept, np.concatenate([np.zeros(early.size), np.ones(late.size)])]))
    times = np.concatenate(times)
    cycles = np.concatenate(cycles)
    design = np.column_stack([np.hstack(columns).T, cycles, cycles ** 2])
    fit, *_ = np.linalg.lstsq(design, times, rcond=None)
    offset, delay, slope, curve = fit[0], fit[len(sets)], fit[-2], fit[-1]

    # Solve the unkicked rising curve for the cycle at t_kick, then its phase.
    cycle = kick_cycle - whole
    for _ in range(3):
        cycle -= (offset + slope * cycle + curve * cycle ** 2 - t_kick) / (slope + 2 * curve * cycle)
    local_period = slope + 2 * curve * cycle
    theta = (RISING_PHASE + 2 * math.pi * cycle) % (2 * math.pi)
    return float(theta), float(-2 * math.pi * delay / local_period)


# the function itself

def from_kicks(theta, shift, charge, q_max):
    """(theta, gamma) sorted by phase: Gamma = shift * q_max / charge at each kick."""
    where = "from_kicks"
    theta, shift = _pair(theta, shift, ("theta", "shift"), where)
    charge = _number(charge, "charge", where)
    q_max = _number(q_max, "q_max", where)
    if charge == 0:
        raise MeasureError(f"{where}: the kick charge is zero")
    if q_max <= 0:
        raise MeasureError(f"{where}: q_max must be positive, got {q_max:.6g} C")
    if theta.size < 8:
        raise MeasureError(f"{where}: {theta.size} kicks, at least 8 are needed over a cycle")
    theta = np.mod(theta, 2 * math.pi)
    order = np.argsort(theta)
    theta = theta[order]
    if np.any(np.diff(theta) <= 0):
        raise MeasureError(f"{where}: two kicks fall on the same phase")
    gaps = np.diff(np.append(theta, theta[0] + 2 * math.pi))
    if gaps.max() > math.pi / 2:
        raise MeasureError(f"{where}: the kicks leave a gap of {math.degrees(gaps.max()):.0f} degrees in the cycle")
    return theta, shift[order] * q_max / charge


def _periodic(theta, values, where):
    theta, values = _pair(theta, values, ("theta", "values"), where)
    if theta.size < 2:
        raise MeasureError(f"{where}: at least 2 phases are needed, got {theta.size}")
    if np.any(np.diff(theta) <= 0) or theta[0] < 0 or theta[-1] >= 2 * math.pi:
        raise MeasureError(f"{where}: theta must rise strictly inside [0, 2 pi)")
    return theta, values


def at(theta, gamma, phases):
    """Gamma at other phases, linear between the kicks and wrapped around the cycle."""
    theta, gamma = _periodic(theta, gamma, "at")
    phases = np.mod(np.atleast_1d(_array(np.atleast_1d(phases), "phases", "at")), 2 * math.pi)
    return np.interp(phases, theta, gamma, period=2 * math.pi)


def rms(theta, gamma):
    """RMS over the cycle of the straight lines between the kicks."""
    theta, gamma = _periodic(theta, gamma, "rms")
    gaps = np.diff(np.append(theta, theta[0] + 2 * math.pi))
    following = np.roll(gamma, -1)
    square = np.sum(gaps * (gamma ** 2 + gamma * following + following ** 2) / 3)
    return math.sqrt(square / (2 * math.pi))


def mean(theta, gamma):
    """Mean over the cycle of the straight lines between the kicks (the ISF's DC term, c0 / 2)."""
    theta, gamma = _periodic(theta, gamma, "mean")
    gaps = np.diff(np.append(theta, theta[0] + 2 * math.pi))
    return float(np.sum(gaps * (gamma + np.roll(gamma, -1)) / 2) / (2 * math.pi))


# conversion into phase noise

def _offsets(offsets, where):
    offsets = _array(offsets, "offsets", where)
    if np.any(offsets <= 0):
        raise MeasureError(f"{where}: offsets must be positive")
    return offsets


def white(offsets, gamma_rms, density, q_max):
    """One-sided S_phi (rad^2/Hz) of white current noise (A^2/Hz, one-sided) into the tank."""
    where = "white"
    offsets = _offsets(offsets, where)
    gamma_rms = _number(gamma_rms, "gamma_rms", where)
    density = _number(density, "density", where)
    q_max = _number(q_max, "q_max", where)
    if density < 0 or q_max <= 0:
        raise MeasureError(f"{where}: density must be at least 0 and q_max positive")
    return gamma_rms ** 2 * density / (q_max * 2 * math.pi * offsets) ** 2


def flicker(offsets, gamma_dc, density, q_max):
    """One-sided S_phi (rad^2/Hz) of low-frequency current noise, density on the offsets, through the ISF's mean."""
    where = "flicker"
    offsets = _offsets(offsets, where)
    density = _array(np.atleast_1d(density), "density", where)
    if density.size != offsets.size:
        raise MeasureError(f"{where}: density has {density.size} values for {offsets.size} offsets")
    gamma_dc = _number(gamma_dc, "gamma_dc", where)
    q_max = _number(q_max, "q_max", where)
    if np.any(density < 0) or q_max <= 0:
        raise MeasureError(f"{where}: density must be at least 0 and q_max positive")
    return gamma_dc ** 2 * density / (q_max * 2 * math.pi * offsets) ** 2


def cyclostationary(offsets, q_max, theta, gamma, bias_theta, high, low):
    """One-sided S_phi (rad^2/Hz) of one noise source whose density follows the cycle.

    high holds the density (A^2/Hz) near the carrier at each bias point, and low (bias points by offsets)
    the density at each offset. The source's amplitude alpha is the square root of its density, so
    Gamma_eff = Gamma * alpha, and a source whose path to the tank changes sign over the cycle is taken
    at its magnitude. The carrier and its harmonics convert through Gamma_eff less its mean,
    and the offset band converts through the mean of Gamma_eff at that offset. For a density that is
    flat in both phase and frequency this is white() with the ISF's own rms.
    """
    where = "cyclostationary"
    offsets = _offsets(offsets, where)
    q_max = _number(q_max, "q_max", where)
    if q_max <= 0:
        raise MeasureError(f"{where}: q_max must be positive, got {q_max:.6g} C")
    theta, gamma = _periodic(theta, gamma, where)
    bias_theta, high = _pair(bias_theta, high, ("bias_theta", "high"), where)
    low = np.asarray(low, dtype=float)
    if low.shape != (bias_theta.size, offsets.size):
        raise MeasureError(f"{where}: low has shape {low.shape}, not {bias_theta.size} bias points by {offsets.size} offsets")
    if not np.all(np.isfinite(low)):
        raise MeasureError(f"{where}: low holds NaN or infinite values")
    if np.any(high < 0) or np.any(low < 0):
        raise MeasureError(f"{where}: a noise density is negative")
    bias_theta = np.mod(bias_theta, 2 * math.pi)
    order = np.argsort(bias_theta)
    bias_theta, high, low = bias_theta[order], high[order], low[order]
    if bias_theta.size < 4 or np.any(np.diff(bias_theta) <= 0):
        raise MeasureError(f"{where}: at least 4 distinct bias points are needed")

    grid = (np.arange(GRID) + 0.5) * 2 * math.pi / GRID
    shape = np.interp(grid, theta, gamma, period=2 * math.pi)
    amplitude = np.interp(grid, bias_theta, np.sqrt(high), period=2 * math.pi)
    effective = shape * amplitude
    carrier = np.mean(effective ** 2) - np.mean(effective) ** 2
    baseband = np.array([np.mean(shape * np.interp(grid, bias_theta, np.sqrt(column), period=2 * math.pi)) ** 2
                         for column in low.T])
    return (carrier + baseband) / (q_max * 2 * math.pi * offsets) ** 2


def dbc(s_phi):
    """Single-sideband L(f) in dBc/Hz from one-sided S_phi in rad^2/Hz."""
    s_phi = _array(np.atleast_1d(s_phi), "s_phi", "dbc")
    if np.any(s_phi <= 0):
        raise MeasureError("dbc: S_phi must be positive")
    return 10 * np.log10(s_phi / 2)
