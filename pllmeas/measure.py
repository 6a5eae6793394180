import math

import numpy as np


class MeasureError(Exception):
    """Raised when a measurement cannot be made from its inputs."""


# input checks

def _array(x, what, where):
    values = np.asarray(x, dtype=float)
    if values.ndim != 1:
        raise MeasureError(f"{where}: {what} must be one-dimensional, got shape {values.shape}")
    if values.size == 0:
        raise MeasureError(f"{where}: {what} is empty")
    bad = np.flatnonzero(~np.isfinite(values))
    if bad.size:
        raise MeasureError(f"{where}: {what} holds {bad.size} NaN or infinite values, the first at index {bad[0]}")
    return values


def _number(x, what, where):
    try:
        value = float(x)
    except (TypeError, ValueError):
        raise MeasureError(f"{where}: {what} must be a number, got {x!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"{where}: {what} is {value}")
    return value


def _waveform(t, v, where, names=("t", "v")):
    t = _array(t, names[0], where)
    v = _array(v, names[1], where)
    if t.size != v.size:
        raise MeasureError(f"{where}: {names[0]} has {t.size} points but {names[1]} has {v.size}")
    if t.size < 2:
        raise MeasureError(f"{where}: a waveform needs at least 2 points, got {t.size}")
    steps = np.flatnonzero(np.diff(t) <= 0)
    if steps.size:
        i = steps[0]
        raise MeasureError(f"{where}: time does not increase at index {i + 1} ({t[i]:.6g} s then {t[i + 1]:.6g} s)")
    return t, v


def _window_bounds(t, t_start, t_stop, where):
    t_start = _number(t_start, "t_start", where)
    t_stop = _number(t_stop, "t_stop", where)
    if not t_start < t_stop:
        raise MeasureError(f"{where}: empty window, t_start {t_start:.6g} s is not before t_stop {t_stop:.6g} s")
    # Allow a hair of slack so a window ending at the simulator's stop time is not refused over rounding.
    slack = 1e-9 * (t[-1] - t[0])
    if t_start < t[0] - slack or t_stop > t[-1] + slack:
        raise MeasureError(f"{where}: window {t_start:.6g} s to {t_stop:.6g} s runs outside the data ({t[0]:.6g} s to {t[-1]:.6g} s)")
    return max(t_start, t[0]), min(t_stop, t[-1])


def _clip(t, v, t_start, t_stop):
    """Return the samples inside the window with interpolated end points."""
    first = np.searchsorted(t, t_start, side="right")
    last = np.searchsorted(t, t_stop, side="left")
    near = slice(max(first - 1, 0), min(last + 1, t.size))
    ends = np.interp([t_start, t_stop], t[near], v[near])
    tw = np.concatenate(([t_start], t[first:last], [t_stop]))
    vw = np.concatenate(([ends[0]], v[first:last], [ends[1]]))
    return tw, vw


# edges and frequency

def crossings(t, v, level, edge="rise"):
    """Return the linearly interpolated times where v crosses level on the given edge."""
    where = "crossings"
    if edge not in ("rise", "fall"):
        raise MeasureError(f"{where}: edge must be 'rise' or 'fall', got {edge!r}")
    t, v = _waveform(t, v, where)
    level = _number(level, "level", where)

    # A sample exactly on the level counts as above it, so rises and falls still alternate.
    above = v >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(t, v, level, t_start, t_stop, edge="rise"):
    """Return the frequency in Hz from the crossings of level inside the window."""
    where = "frequency"
    t, v = _waveform(t, v, where)
    t_start, t_stop = _window_bounds(t, t_start, t_stop, where)
    found = crossings(t, v, level, edge)
    found = found[(found >= t_start) & (found <= t_stop)]
    if found.size < 3:
        raise MeasureError(f"{where}: {found.size} {edge} crossings of {level:.6g} V between {t_start:.6g} s and {t_stop:.6g} s, at least 3 are needed")
    return (found.size - 1) / (found[-1] - found[0])


def ppm_error(f, f_target):
    """Return the signed error of f against f_target in ppm."""
    where = "ppm_error"
    f_target = _number(f_target, "f_target", where)
    if f_target == 0:
        raise MeasureError(f"{where}: f_target is zero")
    if np.ndim(f):
        f = _array(f, "f", where)
    else:
        f = _number(f, "f", where)
    return 1e6 * (f - f_target) / f_target


# phase

def phase_per_reference(t, ref, ref_level, osc, osc_level):
    """Return each reference rising edge time and the oscillator phase there in degrees."""
    where = "phase_per_reference"
    t, ref = _waveform(t, ref, where, ("t", "ref"))
    t, osc = _waveform(t, osc, where, ("t", "osc"))
    ref_edges = crossings(t, ref, ref_level, "rise")
    osc_edges = crossings(t, osc, osc_level, "rise")
    if ref_edges.size == 0:
        raise MeasureError(f"{where}: ref never rises through {ref_level:.6g} V")
    if osc_edges.size < 2:
        raise MeasureError(f"{where}: osc rises through {osc_level:.6g} V only {osc_edges.size} times")

    after = np.searchsorted(osc_edges, ref_edges, side="right")
    keep = (after > 0) & (after < osc_edges.size)
    if not keep.any():
        raise MeasureError(f"{where}: no ref edge has an osc rising edge on both sides")
    edge_times = ref_edges[keep]
    t_prev = osc_edges[after[keep] - 1]
    t_next = osc_edges[after[keep]]
    phase = 360.0 * (edge_times - t_prev) / (t_next - t_prev)
    return edge_times, np.where(phase >= 360.0, 0.0, phase)


def wrap_deg(x):
    """Wrap angles in degrees into (-180, 180]."""
    where = "wrap_deg"
    scalar = np.ndim(x) == 0
    values = np.atleast_1d(_number(x, "x", where) if scalar else _array(x, "x", where))
    wrapped = 180.0 - np.mod(180.0 - values, 360.0)
    wrapped = np.where(wrapped <= -180.0, wrapped + 360.0, wrapped)
    return float(wrapped[0]) if scalar else wrapped


def circular_mean_deg(phases):
    """Return the circular mean of angles in degrees, in [0, 360)."""
    where = "circular_mean_deg"
    radians = np.deg2rad(_array(np.atleast_1d(phases), "phases", where))
    s, c = np.mean(np.sin(radians)), np.mean(np.cos(radians))
    if math.hypot(s, c) < 1e-9:
        raise MeasureError(f"{where}: the {radians.size} phases cancel out and have no mean")
    mean = math.degrees(math.atan2(s, c)) % 360.0
    return 0.0 if mean >= 360.0 else mean


def acquire_time(edge_times, phase_deg, t_begin, t_end, final_window, tol_deg):
    """Return the time from t_begin until the phase stays within tol_deg of its final value."""
    where = "acquire_time"
    edges, phase = _waveform(edge_times, phase_deg, where, ("edge_times", "phase_deg"))
    t_begin = _number(t_begin, "t_begin", where)
    t_end = _number(t_end, "t_end", where)
    tol_deg = _number(tol_deg, "tol_deg", where)
    if not t_begin < t_end:
        raise MeasureError(f"{where}: empty window, t_begin {t_begin:.6g} s is not before t_end {t_end:.6g} s")
    if tol_deg <= 0:
        raise MeasureError(f"{where}: tol_deg must be positive, got {tol_deg}")
    a, b = (_number(x, "final_window", where) for x in final_window)

    final = (edges >= a) & (edges <= b)
    if not final.any():
        raise MeasureError(f"{where}: no reference edges in the final window {a:.6g} s to {b:.6g} s")
    settled_phase = circular_mean_deg(phase[final])

    span = np.flatnonzero((edges >= t_begin) & (edges <= t_end))
    if span.size == 0:
        raise MeasureError(f"{where}: no reference edges between {t_begin:.6g} s and {t_end:.6g} s")
    error = np.abs(wrap_deg(phase[span] - settled_phase))
    outside = np.flatnonzero(error > tol_deg)
    if outside.size and outside[-1] == span.size - 1:
        last = span[-1]
        raise MeasureError(f"{where}: not settled, the last edge at {edges[last]:.6g} s is {error[-1]:.3g} deg from the final phase {settled_phase:.3g} deg (tolerance {tol_deg:g} deg)")
    first = span[outside[-1] + 1] if outside.size else span[0]
    return edges[first] - t_begin


# tuning bands

def _bands(f_low, f_high, where):
    f_low = _array(f_low, "f_low", where)
    f_high = _array(f_high, "f_high", where)
    if f_low.size != f_high.size:
        raise MeasureError(f"{where}: f_low has {f_low.size} codes but f_high has {f_high.size}")
    return np.minimum(f_low, f_high), np.maximum(f_low, f_high)


def band_overlaps(f_low, f_high):
    """Return the overlap of each pair of adjacent bands k, k+1 in percent of their step."""
    where = "band_overlaps"
    bottom, top = _bands(f_low, f_high, where)
    if bottom.size < 2:
        raise MeasureError(f"{where}: need at least 2 codes, got {bottom.size}")
    centre = (bottom + top) / 2
    step = np.abs(np.diff(centre))
    flat = np.flatnonzero(step == 0)
    if flat.size:
        raise MeasureError(f"{where}: codes {flat[0]} and {flat[0] + 1} have the same centre frequency {centre[flat[0]]:.6g} Hz")
    overlap = np.minimum(top[:-1], top[1:]) - np.maximum(bottom[:-1], bottom[1:])
    return 100.0 * overlap / step


def worst_band_pair(f_low, f_high):
    """Return (k, percent) for the adjacent pair k, k+1 with the least overlap."""
    overlaps = band_overlaps(f_low, f_high)
    k = int(np.argmin(overlaps))
    return k, float(overlaps[k])


def band_overlap_pct(f_low, f_high):
    """Return the least overlap of adjacent bands in percent of their step."""
    return worst_band_pair(f_low, f_high)[1]


def band_edges(f_low, f_high):
    """Return the lowest and highest frequency reached by any band."""
    bottom, top = _bands(f_low, f_high, "band_edges")
    return float(bottom.min()), float(top.max())


# levels and power

def mean(t, v, t_start, t_stop):
    """Return the trapezoid time average of v over the window."""
    t, v = _waveform(t, v, "mean")
    t_start, t_stop = _window_bounds(t, t_start, t_stop, "mean")
    tw, vw = _clip(t, v, t_start, t_stop)
    return float(np.trapezoid(vw, tw) / (t_stop - t_start))


def amplitude(t, v, t_start, t_stop):
    """Return half the peak-to-peak of v over the window."""
    t, v = _waveform(t, v, "amplitude")
    t_start, t_stop = _window_bounds(t, t_start, t_stop, "amplitude")
    _, vw = _clip(t, v, t_start, t_stop)
    return float((vw.max() - vw.min()) / 2)


def supply_power(t, current_into_circuit, vdd, t_start, t_stop):
    """Return the average power in watts drawn from the supply over the window."""
    where = "supply_power"
    t, current = _waveform(t, current_into_circuit, where, ("t", "current_into_circuit"))
    if np.ndim(vdd):
        t, vdd = _waveform(t, vdd, where, ("t", "vdd"))
    else:
        vdd = _number(vdd, "vdd", where)
    t_start, t_stop = _window_bounds(t, t_start, t_stop, where)
    tw, pw = _clip(t, vdd * current, t_start, t_stop)
    power = float(np.trapezoid(pw, tw) / (t_stop - t_start))
    if power < 0:
        raise MeasureError(f"{where}: average power is negative ({power:.6g} W), so the current sign looks swapped; ngspice reports i(vdd) into the + terminal, pass -i(vdd)")
    return power


def swing_check(t, v, vdd, t_start, t_stop, period, low=0.2, high=0.8):
    """Return (highest low level, lowest high level) over one-period windows, raising on a missed swing."""
    where = "swing_check"
    t, v = _waveform(t, v, where)
    vdd = _number(vdd, "vdd", where)
    period = _number(period, "period", where)
    if period <= 0:
        raise MeasureError(f"{where}: period must be positive, got {period:.6g} s")
    t_start, t_stop = _window_bounds(t, t_start, t_stop, where)
    count = int(math.floor((t_stop - t_start) / period + 1e-9))
    if count < 1:
        raise MeasureError(f"{where}: the window {t_start:.6g} s to {t_stop:.6g} s is shorter than one period of {period:.6g} s")

    lows, highs = [], []
    for k in range(count):
        begin = t_start + k * period
        end = min(begin + period, t_stop)
        _, vw = _clip(t, v, begin, end)
        lows.append(vw.min())
        highs.append(vw.max())
        if lows[-1] >= low * vdd:
            raise MeasureError(f"{where}: window {k} ({begin:.6g} s to {end:.6g} s) never goes below {low * vdd:.4g} V, lowest {lows[-1]:.4g} V")
        if highs[-1] <= high * vdd:
            raise MeasureError(f"{where}: window {k} ({begin:.6g} s to {end:.6g} s) never goes above {high * vdd:.4g} V, highest {highs[-1]:.4g} V")
    return float(max(lows)), float(min(highs))


# corners

def worst(values, key="max"):
    """Return (index or dict key, value) of the worst entry by 'max', 'min' or 'absmax'."""
    where = "worst"
    if key not in ("max", "min", "absmax"):
        raise MeasureError(f"{where}: key must be 'max', 'min' or 'absmax', got {key!r}")
    if isinstance(values, dict):
        labels = list(values)
        numbers = _array([values[label] for label in labels], "values", where)
    else:
        numbers = _array(values, "values", where)
        labels = list(range(numbers.size))
    score = {"max": numbers, "min": -numbers, "absmax": np.abs(numbers)}[key]
    i = int(np.argmax(score))
    return labels[i], float(numbers[i])


# clock shape

def settled_levels(t, v, t_start, t_stop):
    """Return (low, high), the levels where v rests longest below and above its mid-range, from a time-weighted histogram."""
    where = "settled_levels"
    t, v = _waveform(t, v, where)
    t_start, t_stop = _window_bounds(t, t_start, t_stop, where)
    tw, vw = _clip(t, v, t_start, t_stop)
    bottom, top = vw.min(), vw.max()
    if not top > bottom:
        raise MeasureError(f"{where}: v is flat at {bottom:.6g} V between {t_start:.6g} s and {t_stop:.6g} s")

    # Each step between samples counts with its duration at its mean value, so the short steps that the
    # simulator takes on the edges do not weigh more than the long ones on the flat parts.
    value = (vw[:-1] + vw[1:]) / 2
    weight = np.diff(tw)
    # bins of 1 % of the swing
    counts, bounds = np.histogram(value, bins=100, range=(bottom, top), weights=weight)
    half = 50
    levels = []
    for k in (int(np.argmax(counts[:half])), half + int(np.argmax(counts[half:]))):
        # time-weighted median of the modal bin, which is exact where the waveform rests on a flat level
        inside = (value >= bounds[k]) & (value <= bounds[k + 1])
        order = np.argsort(value[inside])
        held = np.cumsum(weight[inside][order])
        levels.append(float(value[inside][order][np.searchsorted(held, held[-1] / 2)]))
    return levels[0], levels[1]


def duty_cycle_pct(t, v, t_start, t_stop, level=None):
    """Return the share of time v spends above level, in percent, over the whole periods inside the window.

    The periods run from rising crossing to rising crossing. Without a level the mid level between the
    settled low and high is used."""
    where = "duty_cycle_pct"
    t, v = _waveform(t, v, where)
    t_start, t_stop = _window_bounds(t, t_start, t_stop, where)
    if level is None:
        low, high = settled_levels(t, v, t_start, t_stop)
        level = (low + high) / 2
    level = _number(level, "level", where)

    rises = crossings(t, v, level, "rise")
    rises = rises[(rises >= t_start) & (rises <= t_stop)]
    if rises.size < 2:
        raise MeasureError(f"{where}: {rises.size} rising crossings of {level:.6g} V between {t_start:.6g} s and {t_stop:.6g} s, at least 2 are needed for a whole period")
    falls = crossings(t, v, level, "fall")
    falls = falls[(falls > rises[0]) & (falls < rises[-1])]
    if falls.size != rises.size - 1:
        raise MeasureError(f"{where}: {falls.size} falling crossings of {level:.6g} V in {rises.size - 1} whole periods from {rises[0]:.6g} s, one a period expected")
    high_time = np.sum(falls - rises[:-1])
    return float(100.0 * high_time / (rises[-1] - rises[0]))


def _rising_edges(t, v, low, middle, high, t_start, t_stop, where, name):
    """Durations from low to high of the edges that rise through middle inside the window and lie wholly in it."""
    into_middle = crossings(t, v, middle, "rise")
    out_of_middle = crossings(t, v, middle, "fall")
    from_low = crossings(t, v, low, "rise")
    to_high = crossings(t, v, high, "rise")
    durations = []
    for m in into_middle[(into_middle >= t_start) & (into_middle <= t_stop)]:
        before = from_low[from_low <= m]
        after = to_high[to_high >= m]
        previous = out_of_middle[out_of_middle < m]
        following = out_of_middle[out_of_middle > m]
        if before.size == 0 or after.size == 0:
            continue
        start, stop = before[-1], after[0]
        if start < t_start or stop > t_stop:
            continue
        if previous.size and start < previous[-1]:
            raise MeasureError(f"{where}: the {name} edge through {abs(middle):.6g} V at {m:.6g} s starts above {abs(low):.6g} V")
        if following.size and stop > following[0]:
            raise MeasureError(f"{where}: the {name} edge through {abs(middle):.6g} V at {m:.6g} s turns back before {abs(high):.6g} V")
        durations.append(stop - start)
    if not durations:
        raise MeasureError(f"{where}: no whole {name} edge between {t_start:.6g} s and {t_stop:.6g} s")
    return np.array(durations)


def edge_times(t, v, t_start, t_stop, low=0.2, high=0.8):
    """Return (rise, fall), the mean low-to-high and high-to-low times of the whole edges inside the window.

    low and high are shares of the way from the settled low to the settled high, 20 and 80 % by default."""
    where = "edge_times"
    t, v = _waveform(t, v, where)
    t_start, t_stop = _window_bounds(t, t_start, t_stop, where)
    low = _number(low, "low", where)
    high = _number(high, "high", where)
    if not 0 < low < 0.5 < high < 1:
        raise MeasureError(f"{where}: low {low:g} and high {high:g} must lie either side of 0.5, inside 0 to 1")
    bottom, top = settled_levels(t, v, t_start, t_stop)
    span = top - bottom
    levels = bottom + span * np.array([low, 0.5, high])

    # A fall of v is a rise of -v through the same levels in the reverse order.
    rise = _rising_edges(t, v, *levels, t_start, t_stop, where, "rising")
    fall = _rising_edges(t, -v, *(-levels[::-1]), t_start, t_stop, where, "falling")
    return float(rise.mean()), float(fall.mean())


def clock_shape(t, waves, t_start, t_stop, level=None):
    """Return the duty cycle farthest from 50 % and the slowest 20 to 80 % edge of several clocks over the window.

    waves maps each clock's name to its samples on t. The result holds duty_pct and duty_name, edge_s and
    edge_name (the clock and edge, such as 'clk_out_n fall'), and each clock's own figures under clocks."""
    where = "clock_shape"
    if not isinstance(waves, dict) or not waves:
        raise MeasureError(f"{where}: waves must be a non-empty dict of name to samples, got {type(waves).__name__}")
    each, duties, edges = {}, {}, {}
    for name, v in waves.items():
        duty = duty_cycle_pct(t, v, t_start, t_stop, level)
        rise, fall = edge_times(t, v, t_start, t_stop)
        each[name] = {"duty_pct": duty, "rise_s": rise, "fall_s": fall}
        duties[name] = duty - 50.0
        edges[f"{name} rise"] = rise
        edges[f"{name} fall"] = fall
    duty_name, offset = worst(duties, "absmax")
    edge_name, edge = worst(edges, "max")
    return {"duty_pct": 50.0 + offset, "duty_name": duty_name, "edge_s": edge, "edge_name": edge_name, "clocks": each}
