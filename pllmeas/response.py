import math

import numpy as np

from .measure import MeasureError, _array, _number, _waveform, _window_bounds

# step record limits
MIN_AFTER_STEP = 32
SETTLED_SHARE = 0.25
SETTLED_TOL = 0.005
FINAL_TOL = 0.03
PERIOD_TOL = 0.01
FFT_POINTS = 1 << 16
HALF_POWER_DB = 10 * math.log10(0.5)


def _rising(x, what, where):
    values = _array(x, what, where)
    steps = np.flatnonzero(np.diff(values) <= 0)
    if steps.size:
        i = steps[0]
        raise MeasureError(f"{where}: {what} does not increase at index {i + 1} ({values[i]:.6g} s then {values[i + 1]:.6g} s)")
    return values


def _step(step, where):
    step = _number(step, "step", where)
    if step == 0:
        raise MeasureError(f"{where}: step is zero")
    return step


# closed-loop response

def bandwidth_peaking(times, response, t_step, step):
    """Return (-3 dB frequency in Hz, peaking in dB) of the phase transfer from a sampled step response."""
    where = "bandwidth_peaking"
    t, y = _waveform(times, response, where, ("times", "response"))
    t_step = _number(t_step, "t_step", where)
    step = _step(step, where)

    period = np.diff(t)
    sample_time = float(np.median(period))
    uneven = np.flatnonzero(np.abs(period - sample_time) > PERIOD_TOL * sample_time)
    if uneven.size:
        i = uneven[0]
        raise MeasureError(f"{where}: samples must be evenly spaced, but {t[i]:.6g} s to {t[i + 1]:.6g} s is {period[i] / sample_time:.3g} periods of {sample_time:.6g} s")

    # split at the step
    first = int(np.searchsorted(t, t_step, side="left"))
    if first == 0:
        raise MeasureError(f"{where}: no sample before the step at {t_step:.6g} s, the record starts at {t[0]:.6g} s")
    after = y.size - first
    if after < MIN_AFTER_STEP:
        raise MeasureError(f"{where}: {after} samples after the step at {t_step:.6g} s, at least {MIN_AFTER_STEP} are needed")
    rise = y[first - 1:] - y[first - 1]

    # settled and at the step
    tail = rise[-max(int(SETTLED_SHARE * after), 8):]
    wander = (tail.max() - tail.min()) / abs(step)
    if wander > SETTLED_TOL:
        raise MeasureError(f"{where}: not settled, the last {tail.size} samples move by {100 * wander:.3g} % of the step (at most {100 * SETTLED_TOL:g} %), so the record must run longer")
    final = float(tail.mean())
    if abs(final / step - 1) > FINAL_TOL:
        raise MeasureError(f"{where}: the response settles at {final:.6g}, not within {100 * FINAL_TOL:g} % of the step {step:.6g}")

    # The record is closed on its final value so that H is exactly 1 at DC. The loop samples once a
    # reference cycle, so the differenced record is its impulse response and its DFT the transfer.
    impulse = np.diff(np.append(rise, final)) / final
    points = max(FFT_POINTS, 1 << (16 * impulse.size - 1).bit_length())
    gain_db = 20 * np.log10(np.maximum(np.abs(np.fft.rfft(impulse, points)), 1e-300))
    freq = np.fft.rfftfreq(points, sample_time)

    # first fall through -3 dB, interpolated between bins
    below = np.flatnonzero(gain_db < HALF_POWER_DB)
    if below.size == 0:
        raise MeasureError(f"{where}: the response never falls 3 dB below DC up to {freq[-1]:.6g} Hz")
    k = below[0]
    share = (gain_db[k - 1] - HALF_POWER_DB) / (gain_db[k - 1] - gain_db[k])
    bw_hz = freq[k - 1] + share * (freq[k] - freq[k - 1])
    return float(bw_hz), max(0.0, float(gain_db.max()))


# settled values

def final_value(times, values, t_from, t_to):
    """Return (mean, drift) over the window, the drift from a least-squares line across it."""
    where = "final_value"
    t, v = _waveform(times, values, where, ("times", "values"))
    t_from, t_to = _window_bounds(t, t_from, t_to, where)

    inside = (t >= t_from) & (t <= t_to)
    if inside.sum() < 2:
        raise MeasureError(f"{where}: {inside.sum()} samples between {t_from:.6g} s and {t_to:.6g} s, at least 2 are needed")
    tw, vw = t[inside], v[inside]
    centred = tw - tw.mean()
    slope = np.dot(centred, vw - vw.mean()) / np.dot(centred, centred)
    return float(vw.mean()), float(slope * (t_to - t_from))


def step_error_pct(a, b, step):
    """Return the largest |a[k] - b[k]| over the common length in percent of |step|."""
    where = "step_error_pct"
    a = _array(a, "a", where)
    b = _array(b, "b", where)
    step = _step(step, where)
    common = min(a.size, b.size)
    if common < 5:
        raise MeasureError(f"{where}: the records share {common} cycles, at least 5 are needed")
    return float(100 * np.max(np.abs(a[:common] - b[:common])) / abs(step))


# edge counts

def cycles_per_reference(ref_edges, osc_edges):
    """Return the number of oscillator rising edges in each reference period [ref_k, ref_k+1)."""
    where = "cycles_per_reference"
    ref = _rising(ref_edges, "ref_edges", where)
    osc = _rising(osc_edges, "osc_edges", where)
    if ref.size < 2:
        raise MeasureError(f"{where}: {ref.size} reference edge, at least 2 are needed for a period")
    return np.diff(np.searchsorted(osc, ref, side="left"))


def slips(phase_error_deg):
    """Count cycle slips in an unwrapped phase-error record in degrees, locked at its first value."""
    error = _array(phase_error_deg, "phase_error_deg", "slips")
    lock = error[0]
    count = 0
    for value in error:
        while value - lock > 180:
            lock += 360
            count += 1
        while value - lock < -180:
            lock -= 360
            count += 1
    return count
