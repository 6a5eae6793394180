import math

import numpy as np

from pllmeas.measure import MeasureError, _array, _number, _waveform, _window_bounds, crossings

# FM over fewer whole tone periods cannot separate the tone from the drift fitted beside it.
LEAST_PERIODS = 2
# Over two periods a drift term is not orthogonal to the tone's harmonics, so 500 kHz of FM at twice the
# tone read as 29 kHz at the tone. They are fitted too, up to the fourth (200 MHz for a 50 MHz tone,
# where the detector's sampler switches the tank's load).
HARMONICS = 4
PERIOD_SLACK = 1e-6


def _record(t, v, where, names=("t", "v")):
    if t is None or v is None:
        raise MeasureError(f"{where}: the {names[0] if t is None else names[1]} vector is missing")
    try:
        t = np.asarray(t, dtype=float)
        v = np.asarray(v, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{where}: {names[0]} and {names[1]} must hold numbers") from None
    return _waveform(t, v, where, names)


# pushing

def pushing(f_low, f_high, vdd_low, vdd_high):
    """Signed df/dvdd in Hz/V between two settled runs at two supplies."""
    where = "pushing"
    f_low = _number(f_low, "f_low", where)
    f_high = _number(f_high, "f_high", where)
    vdd_low = _number(vdd_low, "vdd_low", where)
    vdd_high = _number(vdd_high, "vdd_high", where)
    if f_low <= 0 or f_high <= 0:
        raise MeasureError(f"{where}: frequencies must be positive, got {f_low:.6g} and {f_high:.6g} Hz")
    if not vdd_high > vdd_low:
        raise MeasureError(f"{where}: vdd_high {vdd_high:.6g} V must lie above vdd_low {vdd_low:.6g} V")
    return (f_high - f_low) / (vdd_high - vdd_low)


# FM from zero crossings

def instantaneous_frequency(t, v, level=0.0):
    """(mid-times, frequencies) of each carrier cycle, from consecutive rising crossings of level."""
    where = "instantaneous_frequency"
    t, v = _record(t, v, where)
    edges = crossings(t, v, _number(level, "level", where), "rise")
    if edges.size < 3:
        raise MeasureError(f"{where}: {edges.size} rising crossings of {level:.6g} V, at least 3 are needed")
    return (edges[1:] + edges[:-1]) / 2, 1 / np.diff(edges)


def fm_tone(t, v, tone, t_start, t_stop, level=0.0):
    """Complex deviation c in Hz of the carrier's frequency f0 + drift + Re(c exp(j w t)) at the tone.

    The instantaneous frequency of every carrier cycle is fitted by least squares with a quadratic drift
    and the tone and its harmonics in phase and quadrature, over the whole tone periods that end at t_stop.
    """
    where = "fm_tone"
    t, v = _record(t, v, where)
    tone = _number(tone, "tone", where)
    if tone <= 0:
        raise MeasureError(f"{where}: the tone must be positive, got {tone:.6g} Hz")
    t_start, t_stop = _window_bounds(t, t_start, t_stop, where)
    periods = math.floor((t_stop - t_start) * tone + PERIOD_SLACK)
    if periods < LEAST_PERIODS:
        raise MeasureError(f"{where}: {t_start:.6g} s to {t_stop:.6g} s holds {(t_stop - t_start) * tone:.3g} "
                           f"periods of {tone:.6g} Hz, at least {LEAST_PERIODS} whole ones are needed")
    begin = t_stop - periods / tone

    times, frequency = instantaneous_frequency(t, v, level)
    keep = (times >= begin) & (times <= t_stop)
    if np.count_nonzero(keep) < 8 * periods:
        raise MeasureError(f"{where}: {np.count_nonzero(keep)} carrier cycles in {periods} tone periods, "
                           f"at least 8 a period are needed")
    times, frequency = times[keep], frequency[keep]

    w = 2 * math.pi * tone
    drift = (times - (begin + t_stop) / 2) * tone
    columns = [np.ones_like(times), drift, drift ** 2]
    for harmonic in range(1, HARMONICS + 1):
        columns += [np.cos(harmonic * w * times), np.sin(harmonic * w * times)]
    solution = np.linalg.lstsq(np.column_stack(columns), frequency, rcond=None)[0]
    return complex(solution[3], -solution[4])


def fm_amplitude(t, v, tone, t_start, t_stop, level=0.0):
    """Peak frequency deviation in Hz at the tone, over the whole tone periods that end at t_stop."""
    return abs(fm_tone(t, v, tone, t_start, t_stop, level))


def sideband_dbc(deviation, tone):
    """Each first FM sideband in dBc for a peak deviation at a tone: 20 log10(deviation / (2 tone))."""
    where = "sideband_dbc"
    deviation = _number(deviation, "deviation", where)
    tone = _number(tone, "tone", where)
    if deviation <= 0 or tone <= 0:
        raise MeasureError(f"{where}: deviation {deviation:.6g} Hz and tone {tone:.6g} Hz must be positive")
    return 20 * math.log10(deviation / (2 * tone))


# settling

def settling_time(t, v, t_from, band, final_window, horizon, final=None):
    """Time from t_from until v enters, for the last time, the band (a share) around its final value.

    Without a final value given, it is the mean over the record's last final_window, and the record counts
    as settled when the slope of a line fitted over that window, carried on for the horizon, moves v by
    less than a quarter of the band. A given final value (an operating point, say) needs no slope: the
    record counts as settled when its last final_window lies within a quarter of the band of it.
    """
    where = "settling_time"
    t, v = _record(t, v, where)
    t_from = _number(t_from, "t_from", where)
    band = _number(band, "band", where)
    final_window = _number(final_window, "final_window", where)
    horizon = _number(horizon, "horizon", where)
    if not 0 < band < 1:
        raise MeasureError(f"{where}: the band is a share between 0 and 1, got {band:g}")
    if final_window <= 0 or horizon <= 0:
        raise MeasureError(f"{where}: final_window and horizon must be positive")
    if not t[0] <= t_from < t[-1] - final_window:
        raise MeasureError(f"{where}: t_from {t_from:.6g} s must lie in the record ({t[0]:.6g} to {t[-1]:.6g} s) "
                           f"ahead of its final window")

    tail = t >= t[-1] - final_window
    if np.count_nonzero(tail) < 3:
        raise MeasureError(f"{where}: the final window holds {np.count_nonzero(tail)} points, at least 3 are needed")
    if final is None:
        slope = np.polyfit(t[tail] - t[-1], v[tail], 1)[0]
        final = float(np.mean(v[tail]))
        half = band * abs(final)
        if half == 0:
            raise MeasureError(f"{where}: the final value is zero, so a relative band has no width")
        if abs(slope) * horizon > half / 4:
            raise MeasureError(f"{where}: not settled, the final value {final:.6g} still moves {slope * 1e-6:.3g} "
                               f"a us over the last {final_window:.3g} s")
    else:
        final = _number(final, "final", where)
        half = band * abs(final)
        if half == 0:
            raise MeasureError(f"{where}: the final value is zero, so a relative band has no width")
        worst = float(np.max(np.abs(v[tail] - final)))
        if worst > half / 4:
            raise MeasureError(f"{where}: not settled, the last {final_window:.3g} s come within {worst:.3g} of "
                               f"the final value {final:.6g}, more than a quarter of the band")

    error = np.abs(v - final)
    outside = np.flatnonzero((error > half) & (t >= t_from))
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == t.size - 1:
        raise MeasureError(f"{where}: not settled, the last point is {error[-1]:.3g} from the final value {final:.6g}")
    # interpolate the band edge between the last point outside and the first one inside
    edge = final + math.copysign(half, v[last] - final)
    t_edge = t[last] + (edge - v[last]) * (t[last + 1] - t[last]) / (v[last + 1] - v[last])
    return float(max(t_edge, t_from) - t_from)


def moving_mean(t, v, span):
    """Mean of v over the span ending at each point, from the first point a whole span into the record."""
    where = "moving_mean"
    t, v = _record(t, v, where)
    span = _number(span, "span", where)
    if not 0 < span < t[-1] - t[0]:
        raise MeasureError(f"{where}: the span {span:.6g} s must be positive and shorter than the record")
    area = np.concatenate(([0.0], np.cumsum(np.diff(t) * (v[1:] + v[:-1]) / 2)))
    keep = t >= t[0] + span
    back = np.interp(t[keep] - span, t, area)
    return t[keep], (area[keep] - back) / span


# device stress

PAIRS = (("gs", 1, 2), ("gd", 1, 0), ("ds", 0, 2))


def peak_stress(t, nodes, devices, t_start, t_stop, ground=("0",)):
    """(volts, device, pair) of the largest |Vgs|, |Vgd| or |Vds| of any device over the window.

    nodes maps a node name to its waveform on the time axis t; devices maps a device name to its
    (drain, gate, source) nodes. Nodes named in ground sit at 0 V.
    """
    where = "peak_stress"
    t = _array(t, "t", where)
    t_start, t_stop = _window_bounds(t, t_start, t_stop, where)
    inside = (t >= t_start) & (t <= t_stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"{where}: fewer than 2 points between {t_start:.6g} s and {t_stop:.6g} s")
    if not devices:
        raise MeasureError(f"{where}: no devices")

    def level(node):
        if node in ground:
            return np.zeros(np.count_nonzero(inside))
        if node not in nodes:
            raise MeasureError(f"{where}: no waveform for node {node}")
        values = _array(nodes[node], node, where)
        if values.size != t.size:
            raise MeasureError(f"{where}: node {node} has {values.size} points but t has {t.size}")
        return values[inside]

    worst = (-1.0, None, None)
    for name, terminals in devices.items():
        if len(terminals) != 3:
            raise MeasureError(f"{where}: device {name} needs (drain, gate, source), got {terminals!r}")
        levels = [level(node) for node in terminals]
        for pair, first, second in PAIRS:
            peak = float(np.max(np.abs(levels[first] - levels[second])))
            if peak > worst[0]:
                worst = (peak, name, pair)
    return worst
