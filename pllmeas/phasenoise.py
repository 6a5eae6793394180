"""Phase-noise budget: loop shaping of each source and the random jitter it integrates to."""
import math
from dataclasses import dataclass

import numpy as np

from .measure import MeasureError, _array, _number

OFFSETS_HZ = np.logspace(4, 8, 41)
F_LOW = 1e4
F_HIGH = 1e8
F_REF = 200e6
N = 32
F_CARRIER = N * F_REF
KINDS = ("vco", "input", "vtune")
BOLTZMANN = 1.380649e-23

# the system figure's stated sources: a 200 MHz reference (offset in Hz, dBc/Hz, flat beyond the last
# point) and white noise on vdd
REFERENCE_MASK = ((1e4, -130.0), (1e5, -150.0), (1e6, -160.0))
SUPPLY_NOISE_V = 30e-9

# steps for the slopes at the lock point
PHASE_STEP_DEG = 0.25
VTUNE_STEP_V = 1e-3
LOCK_GRID_DEG = 0.01


# integration

def _spectrum(f, s, where, what="S"):
    f = _array(f, "f", where)
    s = _array(s, what, where)
    if f.size != s.size:
        raise MeasureError(f"{where}: f has {f.size} points but {what} has {s.size}")
    if f.size < 2:
        raise MeasureError(f"{where}: a spectrum needs at least 2 points, got {f.size}")
    if f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise MeasureError(f"{where}: f must be positive and rise strictly")
    negative = np.flatnonzero(s < 0)
    if negative.size:
        raise MeasureError(f"{where}: {what} is negative at {f[negative[0]]:.6g} Hz")
    return f, s


def _segment(f0, s0, f1, s1, x0, x1):
    """Integral over [x0, x1] inside [f0, f1] of the power law through both end points."""
    if s0 == 0 or s1 == 0:
        # a zero end has no power law, so the segment is taken as a straight line
        y0, y1 = np.interp([x0, x1], [f0, f1], [s0, s1])
        return 0.5 * (y0 + y1) * (x1 - x0)
    slope = math.log(s1 / s0) / math.log(f1 / f0)
    start = s0 * (x0 / f0) ** slope
    span = math.log(x1 / x0)
    exponent = (slope + 1) * span
    if abs(exponent) < 1e-12:
        return start * x0 * span
    return start * x0 * math.expm1(exponent) / (slope + 1)


def integrate_phase(f, s_phi, f_low=F_LOW, f_high=F_HIGH):
    """Phase variance (rad^2) of a one-sided spectrum between f_low and f_high, power law between points."""
    where = "integrate_phase"
    f, s = _spectrum(f, s_phi, where, "S_phi")
    f_low = _number(f_low, "f_low", where)
    f_high = _number(f_high, "f_high", where)
    if not f_low < f_high:
        raise MeasureError(f"{where}: f_low {f_low:.6g} Hz is not below f_high {f_high:.6g} Hz")
    slack = 1e-9 * f_high
    if f_low < f[0] - slack or f_high > f[-1] + slack:
        raise MeasureError(f"{where}: {f_low:.6g} to {f_high:.6g} Hz runs outside the spectrum "
                           f"({f[0]:.6g} to {f[-1]:.6g} Hz)")
    f_low, f_high = max(f_low, f[0]), min(f_high, f[-1])

    total = 0.0
    for k in range(f.size - 1):
        x0, x1 = max(f[k], f_low), min(f[k + 1], f_high)
        if x1 > x0:
            total += _segment(f[k], s[k], f[k + 1], s[k + 1], x0, x1)
    return total


def integrate_jitter(f, s_phi, f_low=F_LOW, f_high=F_HIGH, f_carrier=F_CARRIER):
    """rms jitter (s) of a one-sided phase spectrum (rad^2/Hz) at the carrier."""
    carrier = _number(f_carrier, "f_carrier", "integrate_jitter")
    if carrier <= 0:
        raise MeasureError(f"integrate_jitter: f_carrier is {carrier:.6g} Hz")
    return math.sqrt(integrate_phase(f, s_phi, f_low, f_high)) / (2 * math.pi * carrier)


# the loop

@dataclass(frozen=True)
class Loop:
    """Continuous-time loop: Kpd in A per rad of VCO phase, Kv in rad/s/V, the filter in ohm and F."""
    kpd: float
    kv: float
    r: float
    c1: float
    c2: float

    def impedance(self, f):
        """Filter seen by the pump: C2 on vtune beside R in series with C1."""
        s = 2j * math.pi * np.asarray(f, dtype=float)
        return (1 + s * self.r * self.c1) / (s * (self.c1 + self.c2 + s * self.r * self.c1 * self.c2))

    def gain(self, f):
        s = 2j * math.pi * np.asarray(f, dtype=float)
        return self.kpd * self.impedance(f) * self.kv / s


def closed_loop(loop, f):
    """|G/(1+G)|^2, the phase transfer from the detector's input to the output."""
    gain = loop.gain(f)
    return np.abs(gain / (1 + gain)) ** 2


def bandwidth(loop, f_from=1e3, f_to=1e10):
    """The -3 dB frequency (Hz) of the closed loop, the first fall below half power above f_from."""
    grid = np.logspace(math.log10(f_from), math.log10(f_to), 20001)
    below = np.flatnonzero(closed_loop(loop, grid) < 0.5)
    if below.size == 0 or below[0] == 0:
        raise MeasureError(f"bandwidth: the closed loop does not fall through -3 dB between {f_from:.3g} and "
                           f"{f_to:.3g} Hz")
    low, high = grid[below[0] - 1], grid[below[0]]
    for _ in range(60):
        middle = math.sqrt(low * high)
        if closed_loop(loop, middle) < 0.5:
            high = middle
        else:
            low = middle
    return math.sqrt(low * high)


def _table(params, name):
    if name not in params:
        raise MeasureError(f"loop parameters: {name} is missing")
    values = np.atleast_1d(np.asarray(params[name], dtype=float))
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError(f"loop parameters: {name} is empty or not finite")
    return values


def _scalar(params, name):
    values = _table(params, name)
    if values.size != 1:
        raise MeasureError(f"loop parameters: {name} holds {values.size} values, not one")
    return float(values[0])


def temp_weights(params, temp):
    """Weights of the three fit temperatures, blended as the model does."""
    t0, t1, t2 = (float(value) for value in _table(params, "temp"))
    if temp <= t0:
        return (0.0, 1.0, 0.0) if t0 == t1 else (1.0, 0.0, 0.0)
    if temp >= t2:
        return (0.0, 1.0, 0.0) if t1 == t2 else (0.0, 0.0, 1.0)
    if temp < t1:
        share = (temp - t0) / (t1 - t0)
        return (1 - share, share, 0.0)
    share = (temp - t1) / (t2 - t1)
    return (0.0, 1 - share, share)


def detector_charge(params, phase_deg, temp):
    """Charge a reference period (C) at the sampled phase, interpolated around the circle as the model does."""
    phase = np.asarray(phase_deg, dtype=float) % 360
    total = np.zeros_like(phase)
    for i, weight in enumerate(temp_weights(params, temp)):
        if weight:
            total = total + weight * np.interp(phase, _table(params, f"pd_phase_t{i}"),
                                               _table(params, f"pd_charge_t{i}"), period=360)
    return total


def lock_phase(params, temp):
    """Sampled phase (degrees) where the charge falls through zero, the stable lock point."""
    grid = np.arange(0.0, 360.0, LOCK_GRID_DEG)
    charge = detector_charge(params, grid, temp)
    after = np.roll(charge, -1)
    falling = np.flatnonzero((charge >= 0) & (after < 0))
    if falling.size != 1:
        raise MeasureError(f"lock_phase: the detector's charge falls through zero {falling.size} times at "
                           f"{temp:g} degC, not once")
    k = falling[0]
    return float((grid[k] + LOCK_GRID_DEG * charge[k] / (charge[k] - after[k])) % 360)


def vco_frequency(params, vtune, temp):
    """Frequency (Hz) at the fit's own code and tracking units, from the blended 1/f^2 curve."""
    total = 0.0
    for i, weight in enumerate(temp_weights(params, temp)):
        if weight:
            total += weight * np.interp(vtune, _table(params, f"vco_vtune_t{i}"), _table(params, f"vco_invf2_t{i}"))
    if total <= 0:
        raise MeasureError(f"vco_frequency: 1/f^2 is {total:.6g} at {vtune:.4g} V")
    return 1 / math.sqrt(total)


def loop_from_params(params, temp):
    """The loop at the fit's lock point (code_ref, track_ref, vtune_ref) from a model parameter dict."""
    temp = _number(temp, "temp", "loop_from_params")
    lock = lock_phase(params, temp)
    # Both slopes are central differences because the lock phase and vtune_ref often sit on a fitted
    # point, where the model's straight segments change slope; the loop sees the mean of the two.
    rising = detector_charge(params, [lock - PHASE_STEP_DEG, lock + PHASE_STEP_DEG], temp)
    kpd = -(rising[1] - rising[0]) / math.radians(2 * PHASE_STEP_DEG) * F_REF
    vtune = _scalar(params, "vtune_ref")
    kv = 2 * math.pi * (vco_frequency(params, vtune + VTUNE_STEP_V, temp)
                        - vco_frequency(params, vtune - VTUNE_STEP_V, temp)) / (2 * VTUNE_STEP_V)
    loop = Loop(kpd=kpd, kv=kv, r=_scalar(params, "lpf_r"), c1=_scalar(params, "lpf_c1"),
                c2=_scalar(params, "lpf_c2"))
    for name in ("kpd", "kv", "r", "c1", "c2"):
        if not getattr(loop, name) > 0:
            raise MeasureError(f"loop_from_params: {name} is {getattr(loop, name):.6g} at the lock point, "
                               f"not positive")
    return loop


# shaping and the budget

def shape(kind, s, f, loop):
    """Output phase spectrum (rad^2/Hz) of one source by where it enters the loop."""
    where = "shape"
    f, s = _spectrum(f, s, where)
    gain = loop.gain(f)
    error = 1 / np.abs(1 + gain) ** 2
    if kind == "vco":
        return s * error
    if kind == "input":
        return s * np.abs(gain) ** 2 * error
    if kind == "vtune":
        return s * (loop.kv / (2 * math.pi * f)) ** 2 * error
    raise MeasureError(f"{where}: kind must be one of {', '.join(KINDS)}, got {kind!r}")


def budget(sources, loop, f=OFFSETS_HZ, f_low=F_LOW, f_high=F_HIGH, f_carrier=F_CARRIER):
    """Shaped spectra and jitter of named sources, each one (kind, S) pair or a list of them.

    Returns {"output": {name: S_phi}, "total": S_phi, "rj_s": {name: s}, "rj_total_s": s,
    "share": {name: fraction of the total variance}}. Parts under one name are summed after shaping.
    """
    if not sources:
        raise MeasureError("budget: no sources")
    output = {}
    for name, parts in sources.items():
        if isinstance(parts, tuple) and parts and isinstance(parts[0], str):
            parts = [parts]
        if not parts:
            raise MeasureError(f"budget: source {name} has no parts")
        shaped = 0.0
        for part in parts:
            if len(part) != 2:
                raise MeasureError(f"budget: source {name} needs (kind, S) pairs")
            kind, s = part
            try:
                shaped = shaped + shape(kind, s, f, loop)
            except MeasureError as error:
                raise MeasureError(f"budget: source {name}: {error}") from None
        output[name] = shaped
    total = sum(output.values())
    variance = {name: integrate_phase(f, s, f_low, f_high) for name, s in output.items()}
    whole = sum(variance.values())
    if not whole > 0:
        raise MeasureError("budget: the sources integrate to no noise at all")
    to_seconds = 1 / (2 * math.pi * f_carrier)
    return {"output": output, "total": total,
            "rj_s": {name: math.sqrt(value) * to_seconds for name, value in variance.items()},
            "rj_total_s": math.sqrt(whole) * to_seconds,
            "share": {name: value / whole for name, value in variance.items()}}


# textbook and stated sources

def leeson(offsets, f0, q, power, temp_c):
    """One-sided S_phi (rad^2/Hz) of Leeson's formula with F = 1, in its 1/f^2 region.

    L(f) = (2kT / P) (f0 / (2 Q f))^2, where P is the power that the tank's loss resistance takes at the
    oscillator's amplitude.
    """
    where = "leeson"
    offsets = _array(np.atleast_1d(offsets), "offsets", where)
    values = {name: _number(value, name, where) for name, value in
              (("f0", f0), ("q", q), ("power", power), ("temp_c", temp_c))}
    kelvin = values["temp_c"] + 273.15
    if np.any(offsets <= 0) or values["f0"] <= 0 or values["q"] <= 0 or values["power"] <= 0 or kelvin <= 0:
        raise MeasureError(f"{where}: offsets, f0, Q, power and the absolute temperature must be positive")
    return 2 * (2 * BOLTZMANN * kelvin / values["power"]) * (values["f0"] / (2 * values["q"] * offsets)) ** 2


def reference_dbc(offsets, mask=REFERENCE_MASK):
    """L(f) of the reference in dBc/Hz: straight in dB against log f between the mask's points, flat outside."""
    offsets = _array(np.atleast_1d(offsets), "offsets", "reference_dbc")
    points = np.asarray(mask, dtype=float)
    if points.ndim != 2 or points.shape[1] != 2 or points.shape[0] < 1 or np.any(points[:, 0] <= 0) \
            or np.any(np.diff(points[:, 0]) <= 0):
        raise MeasureError("reference_dbc: the mask must be (offset, dBc/Hz) pairs at rising offsets")
    if np.any(offsets <= 0):
        raise MeasureError("reference_dbc: offsets must be positive")
    return np.interp(np.log10(offsets), np.log10(points[:, 0]), points[:, 1])


def reference_phase(offsets, n=N, mask=REFERENCE_MASK):
    """One-sided S_phi (rad^2/Hz) of the reference's phase noise at the detector's input, in VCO phase."""
    return n ** 2 * 2 * 10 ** (reference_dbc(offsets, mask) / 10)


def system_sources(offsets, supply_gain, supply_noise=SUPPLY_NOISE_V, n=N, mask=REFERENCE_MASK):
    """The stated reference and supply as budget sources.

    The reference enters at the detector's input, N^2 times its own phase noise. The supply's white noise
    (V/sqrt(Hz)) moves the oscillator through its complex pushing supply_gain (Hz/V) at each offset.
    """
    offsets = _array(np.atleast_1d(offsets), "offsets", "system_sources")
    gain = np.asarray(supply_gain)
    if gain.shape != offsets.shape or not np.all(np.isfinite(gain)):
        raise MeasureError(f"system_sources: the pushing needs one finite value at each of {offsets.size} offsets")
    noise = _number(supply_noise, "supply_noise", "system_sources")
    if noise < 0:
        raise MeasureError("system_sources: a negative supply noise")
    return {"reference": ("input", reference_phase(offsets, n, mask)),
            "supply": ("vco", np.abs(gain) ** 2 * noise ** 2 / offsets ** 2)}
