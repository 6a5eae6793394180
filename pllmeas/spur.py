import math

import numpy as np

from pllmeas.measure import MeasureError, _number, _waveform

# A record must hold at least this many points in every period of the frequency it is read at, or the
# straight lines between its points no longer describe the waveform.
POINTS_PER_PERIOD = 8


def _record(t, v, where):
    if t is None or v is None:
        raise MeasureError(f"{where}: the {'time' if t is None else 'signal'} vector is missing")
    try:
        t = np.asarray(t, dtype=float)
        v = np.asarray(v, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{where}: t and v must hold numbers") from None
    return _waveform(t, v, where)


def fourier_coefficient(t, v, frequency, periods=None):
    """Complex amplitude c of the component Re(c exp(j w t)) of v at frequency, over the last whole periods.

    The record is taken as straight lines between its points, which are integrated exactly against the
    complex exponential, so the time axis may be non-uniform. Without periods, as many whole periods as
    the record holds are used.
    """
    where = "fourier_coefficient"
    t, v = _record(t, v, where)
    frequency = _number(frequency, "frequency", where)
    if frequency <= 0:
        raise MeasureError(f"{where}: frequency must be positive, got {frequency:.6g} Hz")
    period = 1 / frequency
    fits = int(math.floor((t[-1] - t[0]) / period * (1 + 1e-9)))
    if periods is None:
        periods = fits
    elif int(periods) != periods or periods < 1:
        raise MeasureError(f"{where}: periods must be a whole number of at least 1, got {periods!r}")
    periods = int(periods)
    if fits < 1 or periods > fits:
        raise MeasureError(f"{where}: the record spans {(t[-1] - t[0]) / period:.3g} periods of "
                           f"{frequency:.6g} Hz, {max(periods, 1)} whole periods are needed")

    start = t[-1] - periods * period
    first = np.searchsorted(t, start, side="right")
    tw = np.concatenate(([start], t[first:]))
    vw = np.concatenate(([np.interp(start, t, v)], v[first:]))
    coarsest = np.max(np.diff(tw))
    if coarsest > period / POINTS_PER_PERIOD:
        raise MeasureError(f"{where}: a step of {coarsest:.3g} s is too coarse for {frequency:.6g} Hz "
                           f"(at most {period / POINTS_PER_PERIOD:.3g} s)")

    # exact integral of each straight segment times exp(-j w t), with time taken from the window's start
    w = 2 * math.pi * frequency
    h = np.diff(tw)
    slope = np.diff(vw) / h
    e0 = np.exp(-1j * w * (tw[:-1] - start))
    e1 = np.exp(-1j * w * (tw[1:] - start))
    pieces = vw[:-1] * 1j * (e1 - e0) / w + slope * (h * 1j * e1 / w + (e1 - e0) / w ** 2)
    return complex(2 * np.sum(pieces) / (periods * period) * np.exp(-1j * w * start))


def fourier_amplitude(t, v, frequency, periods=None):
    """Amplitude of the component of v at frequency, over the last whole periods of the record."""
    return abs(fourier_coefficient(t, v, frequency, periods))


def spur_dbc(kvco_hz_per_v, ripple_v, f_ref):
    """Reference spur in dBc of a sine ripple on the tuning voltage, by narrow-band FM.

    The ripple modulates the oscillator by kvco * ripple in Hz at f_ref, an index of kvco * ripple / f_ref,
    and each first sideband is half the index.
    """
    where = "spur_dbc"
    kvco = _number(kvco_hz_per_v, "kvco_hz_per_v", where)
    ripple = _number(ripple_v, "ripple_v", where)
    f_ref = _number(f_ref, "f_ref", where)
    if kvco <= 0 or ripple <= 0 or f_ref <= 0:
        raise MeasureError(f"{where}: kvco {kvco:.6g} Hz/V, ripple {ripple:.6g} V and f_ref {f_ref:.6g} Hz "
                           f"must all be positive")
    return 20 * math.log10(kvco * ripple / f_ref / 2)


def sampling_offsets(reference_edges, tank_edges):
    """Time from the nearest tank edge to each reference edge, positive when the reference edge is later.

    Every reference edge must have tank edges on both sides of it.
    """
    where = "sampling_offsets"
    if reference_edges is None or tank_edges is None:
        raise MeasureError(f"{where}: the {'reference' if reference_edges is None else 'tank'} edges are missing")
    reference = np.atleast_1d(np.asarray(reference_edges, dtype=float))
    tank = np.atleast_1d(np.asarray(tank_edges, dtype=float))
    for name, values in (("reference_edges", reference), ("tank_edges", tank)):
        if values.ndim != 1 or values.size == 0:
            raise MeasureError(f"{where}: {name} is empty")
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"{where}: {name} holds NaN or infinite values")
        if np.any(np.diff(values) <= 0):
            raise MeasureError(f"{where}: {name} do not increase")
    after = np.searchsorted(tank, reference, side="left")
    if after.min() == 0 or after.max() == tank.size:
        raise MeasureError(f"{where}: a reference edge lies outside the tank edges "
                           f"({tank[0]:.6g} s to {tank[-1]:.6g} s)")
    late = reference - tank[after - 1]
    early = reference - tank[after]
    return np.where(late <= -early, late, early)
