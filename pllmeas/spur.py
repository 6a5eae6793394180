import math
from typing import NamedTuple

import numpy as np

from pllmeas.measure import MeasureError, _array, _number, _waveform, _window_bounds, crossings

# A record must hold at least this many points in every period of the frequency it is read at, or the
# straight lines between its points no longer describe the waveform.
POINTS_PER_PERIOD = 8

# A cubic drift takes up much of a single modulation period, so the phase fit wants two at least. The window
# may miss a whole number of periods by this share of one, as a window between two measured reference edges
# does by a few femtoseconds.
LEAST_PERIODS = 2
PERIOD_SLACK = 1e-3
# Neighbouring crossings further apart than this share of their mean spacing mean a missed carrier cycle
# (or a spurious one), which would step the counted phase by 2 pi.
SPACING_LIMIT = 0.5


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


class PhaseModulation(NamedTuple):
    """Sine phase modulation read from a carrier's crossings.

    The phase is taken as leading when positive, and phase(t) is about Re(coefficient exp(j w t)) plus the
    drift. residual_rad is the RMS of what the drift and the sine leave.
    """
    rad: float
    dbc: float
    coefficient: complex
    residual_rad: float


def phase_modulation(edges, frequency, t_start, t_stop, degree=3):
    """Amplitude of the phase modulation at frequency of a carrier given by its rising crossings.

    Each crossing inside the window is one more carrier cycle, so the phase there is 2 pi times its count
    less the mean carrier frequency times the time. A polynomial of degree in time (the slow drift) and a
    cosine and sine at frequency are fitted to it together over the window, which must hold whole
    modulation periods. The sideband is the single sideband of narrow-band PM, 20 log10(beta / 2).
    """
    where = "phase_modulation"
    if edges is None:
        raise MeasureError(f"{where}: the crossings are missing")
    try:
        edges = np.atleast_1d(np.asarray(edges, dtype=float))
    except (TypeError, ValueError):
        raise MeasureError(f"{where}: the crossings must be numbers") from None
    edges = _array(edges, "edges", where)
    steps = np.flatnonzero(np.diff(edges) <= 0)
    if steps.size:
        i = steps[0]
        raise MeasureError(f"{where}: the crossings do not increase at index {i + 1} "
                           f"({edges[i]:.6g} s then {edges[i + 1]:.6g} s)")
    frequency = _number(frequency, "frequency", where)
    if frequency <= 0:
        raise MeasureError(f"{where}: frequency must be positive, got {frequency:.6g} Hz")
    if isinstance(degree, bool) or not isinstance(degree, (int, np.integer)) or degree < 0:
        raise MeasureError(f"{where}: degree must be a whole number of at least 0, got {degree!r}")
    t_start = _number(t_start, "t_start", where)
    t_stop = _number(t_stop, "t_stop", where)
    if not t_start < t_stop:
        raise MeasureError(f"{where}: empty window, t_start {t_start:.6g} s is not before t_stop {t_stop:.6g} s")
    if t_start < edges[0] or t_stop > edges[-1]:
        raise MeasureError(f"{where}: window {t_start:.6g} s to {t_stop:.6g} s runs outside the crossings "
                           f"({edges[0]:.6g} s to {edges[-1]:.6g} s)")

    periods = (t_stop - t_start) * frequency
    whole = round(periods)
    if abs(periods - whole) > PERIOD_SLACK or whole < LEAST_PERIODS:
        raise MeasureError(f"{where}: the window spans {periods:.4f} periods of {frequency:.6g} Hz, a whole number "
                           f"of at least {LEAST_PERIODS} is needed")

    inside = edges[(edges >= t_start) & (edges <= t_stop)]
    terms = degree + 3
    least = max(POINTS_PER_PERIOD * whole, 2 * terms)
    if inside.size < least:
        raise MeasureError(f"{where}: {inside.size} crossings in the window, at least {least} are needed "
                           f"for {whole} periods of {frequency:.6g} Hz")
    spacing = np.diff(inside)
    typical = (inside[-1] - inside[0]) / (inside.size - 1)
    odd = np.flatnonzero(np.abs(spacing / typical - 1) > SPACING_LIMIT)
    if odd.size:
        i = odd[0]
        raise MeasureError(f"{where}: crossings {inside[i]:.6g} s and {inside[i + 1]:.6g} s lie "
                           f"{spacing[i] / typical:.2f} carrier periods apart, so a cycle was missed or split")

    # phase against the mean carrier, fitted with the drift and the modulation together
    count = np.arange(inside.size)
    phase = 2 * math.pi * (count - (inside - inside[0]) / typical)
    scaled = 2 * (inside - t_start) / (t_stop - t_start) - 1
    angle = 2 * math.pi * frequency * inside
    basis = np.column_stack([scaled ** power for power in range(degree + 1)] + [np.cos(angle), np.sin(angle)])
    solution, _, rank, _ = np.linalg.lstsq(basis, phase, rcond=None)
    if rank < terms:
        raise MeasureError(f"{where}: the drift and the modulation cannot be told apart over this window")
    coefficient = complex(solution[-2], -solution[-1])
    beta = abs(coefficient)
    if beta == 0:
        raise MeasureError(f"{where}: no modulation at all at {frequency:.6g} Hz, so no sideband in dBc")
    residual = float(np.sqrt(np.mean((phase - basis @ solution) ** 2)))
    return PhaseModulation(beta, 20 * math.log10(beta / 2), coefficient, residual)


def waveform_phase_modulation(t, v, level, frequency, t_start, t_stop, degree=3):
    """phase_modulation of a waveform from its rising crossings of level, over a window inside the record."""
    where = "waveform_phase_modulation"
    t, v = _record(t, v, where)
    t_start, t_stop = _window_bounds(t, t_start, t_stop, where)
    edges = crossings(t, v, level, "rise")
    if edges.size < 2:
        raise MeasureError(f"{where}: v rises through {float(level):.6g} V only {edges.size} times")
    return phase_modulation(edges, frequency, t_start, t_stop, degree)
