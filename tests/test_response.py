import math

import numpy as np
import pytest

from pllmeas import response
from pllmeas.measure import MeasureError

F_REF = 200e6
T_REF = 1 / F_REF
T_VCO = T_REF / 32
T_STEP = 1e-6
STEP_DEG = 45.0


# analytic loops

def second_order(bw, zeta):
    """Return (num, den, peaking_db) of the type-2 loop with the given -3 dB frequency and damping."""
    x3 = 1 + 2 * zeta**2 + math.sqrt((1 + 2 * zeta**2) ** 2 + 1)
    wn = 2 * math.pi * bw / math.sqrt(x3)
    a = 4 * zeta**2
    x_peak = (math.sqrt(1 + 2 * a) - 1) / a
    peaking = 10 * math.log10((1 + a * x_peak) / ((1 - x_peak) ** 2 + a * x_peak))
    return [2 * zeta * wn, wn**2], [1, 2 * zeta * wn, wn**2], peaking


def third_order(f_cross, spread):
    """Return (num, den) of a type-2 loop with its zero and shunt-C pole spread either side of f_cross."""
    wc = 2 * math.pi * f_cross
    wz, wp = wc / spread, wc * spread
    k = wc**2 * abs(1 + 1j * wc / wp) / abs(1 + 1j * wc / wz)
    return [k / wz, k], [1 / wp, 1, k / wz, k]


def gain_db(num, den, f):
    s = 2j * math.pi * np.asarray(f)
    return 20 * np.log10(np.abs(np.polyval(num, s) / np.polyval(den, s)))


def exact_bw_peaking(num, den):
    f = np.linspace(1e3, 100e6, 200001)
    db = gain_db(num, den, f)
    low, high = 1e3, f[np.flatnonzero(db < -3.0103)[0]]
    for _ in range(60):
        middle = (low + high) / 2
        if gain_db(num, den, middle) > 10 * math.log10(0.5):
            low = middle
        else:
            high = middle
    return low, max(0.0, db.max())


def step_record(num, den, step=STEP_DEG, t_stop=4e-6, offset=12.0):
    """Return per-reference-cycle times and the output phase for an input step at T_STEP."""
    # Residues of the phase error (1 - H) / s. The poles must be distinct, which rules out a
    # third-order spread of exactly 3 (a triple pole).
    error_num = np.polysub(den, num)[:-1]
    poles = np.roots(den).astype(complex)
    residues = np.polyval(error_num, poles) / np.polyval(np.polyder(den), poles)

    t = np.arange(0, t_stop, T_REF)
    since = np.clip(t - T_STEP, 0, None)
    error = np.real(np.exp(np.outer(since, poles)) @ residues)
    return t, offset + step * np.where(t < T_STEP, 0.0, 1 - error)


# bandwidth and peaking

@pytest.mark.parametrize("bw, zeta, near_db", [(8e6, 1.6, 0.5), (11e6, 0.85, 1.5), (16e6, 0.56, 3.0)])
def test_bandwidth_peaking_second_order(bw, zeta, near_db):
    num, den, peaking = second_order(bw, zeta)
    assert peaking == pytest.approx(near_db, abs=0.15)

    got_bw, got_peaking = response.bandwidth_peaking(*step_record(num, den), T_STEP, STEP_DEG)

    # A sampled loop reads within about 0.5 % of its continuous-time model at these bandwidths.
    assert got_bw == pytest.approx(bw, rel=0.015)
    assert got_peaking == pytest.approx(peaking, abs=0.02)


def test_bandwidth_peaking_third_order():
    num, den = third_order(7e6, 4.0)
    bw, peaking = exact_bw_peaking(num, den)
    assert 10e6 < bw < 12e6 and peaking > 1

    got_bw, got_peaking = response.bandwidth_peaking(*step_record(num, den), T_STEP, STEP_DEG)

    assert got_bw == pytest.approx(bw, rel=0.015)
    assert got_peaking == pytest.approx(peaking, abs=0.02)


def test_bandwidth_of_discrete_first_order_loop():
    # y[k] = 1 - r^k is exactly H(z) = (1 - r) z / (z - r), whose half-power point is known.
    r = 0.7
    t = np.arange(300) * T_REF
    k = np.arange(300) - 49
    y = np.where(k > 0, 1 - r ** np.clip(k, 0, None), 0.0)
    cos_theta = (1 + r**2 - 2 * (1 - r) ** 2) / (2 * r)
    bw = math.acos(cos_theta) / (2 * math.pi * T_REF)

    got_bw, got_peaking = response.bandwidth_peaking(t, y, t[49] + T_REF / 2, 1.0)

    assert got_bw == pytest.approx(bw, rel=1e-6)
    assert got_peaking == pytest.approx(0.0, abs=1e-9)


def test_bandwidth_peaking_negative_step():
    num, den, peaking = second_order(11e6, 0.85)
    t, y = step_record(num, den, step=-STEP_DEG)

    got_bw, got_peaking = response.bandwidth_peaking(t, y, T_STEP, -STEP_DEG)

    assert got_bw == pytest.approx(11e6, rel=0.015)
    assert got_peaking == pytest.approx(peaking, abs=0.02)


def test_bandwidth_peaking_wrong_step():
    num, den, _ = second_order(11e6, 0.85)
    t, y = step_record(num, den)
    with pytest.raises(MeasureError, match=r"bandwidth_peaking: the response settles at 45, not within 3 % of the step -45"):
        response.bandwidth_peaking(t, y, T_STEP, -STEP_DEG)
    with pytest.raises(MeasureError, match=r"settles at 45, not within 3 % of the step 90"):
        response.bandwidth_peaking(t, y, T_STEP, 2 * STEP_DEG)
    with pytest.raises(MeasureError, match=r"bandwidth_peaking: step is zero"):
        response.bandwidth_peaking(t, y, T_STEP, 0)


def test_bandwidth_peaking_not_settled():
    num, den, _ = second_order(8e6, 1.6)
    t, y = step_record(num, den, t_stop=T_STEP + 0.6e-6)
    with pytest.raises(MeasureError, match=r"bandwidth_peaking: not settled, the last 30 samples move by 0.7.* % of the step"):
        response.bandwidth_peaking(t, y, T_STEP, STEP_DEG)

    t, y = step_record(num, den, t_stop=T_STEP + 30 * T_REF)
    with pytest.raises(MeasureError, match=r"bandwidth_peaking: 30 samples after the step at 1e-06 s, at least 32 are needed"):
        response.bandwidth_peaking(t, y, T_STEP, STEP_DEG)


def test_bandwidth_peaking_record_and_step_time():
    num, den, _ = second_order(11e6, 0.85)
    t, y = step_record(num, den)
    with pytest.raises(MeasureError, match=r"bandwidth_peaking: no sample before the step at 0 s"):
        response.bandwidth_peaking(t, y, 0.0, STEP_DEG)
    with pytest.raises(MeasureError, match=r"bandwidth_peaking: samples must be evenly spaced, but 1.5e-06 s to 1.51e-06 s is 2 periods"):
        response.bandwidth_peaking(np.delete(t, 301), np.delete(y, 301), T_STEP, STEP_DEG)


def test_bandwidth_peaking_all_pass():
    t = np.arange(100) * T_REF
    y = np.where(t < 100e-9, 0.0, 1.0)
    with pytest.raises(MeasureError, match=r"bandwidth_peaking: the response never falls 3 dB below DC up to 1e\+08 Hz"):
        response.bandwidth_peaking(t, y, 99e-9, 1.0)


@pytest.mark.parametrize("t, y, message", [
    ([0, 1, 2], [0, 1], r"bandwidth_peaking: times has 3 points but response has 2"),
    ([0, 1, 2], [0, math.nan, 1], r"bandwidth_peaking: response holds 1 NaN or infinite values"),
    ([0, 2, 1], [0, 1, 1], r"bandwidth_peaking: time does not increase at index 2"),
    ([], [], r"bandwidth_peaking: times is empty"),
])
def test_bandwidth_peaking_bad_input(t, y, message):
    with pytest.raises(MeasureError, match=message):
        response.bandwidth_peaking(t, y, 0.5, 1.0)


# final value

def test_final_value_of_ramp():
    t = np.arange(600) * T_REF
    slope = -4e6
    v = 20.0 + slope * t
    # Window edges between samples, so float rounding cannot drop an end sample.
    t_from, t_to = 1e-6 - T_REF / 4, 2e-6 + T_REF / 4

    mean, drift = response.final_value(t, v, t_from, t_to)

    assert mean == pytest.approx(20.0 + slope * 1.5e-6, abs=1e-9)
    assert drift == pytest.approx(slope * (t_to - t_from), abs=1e-9)
    assert drift == pytest.approx(-4.01, abs=1e-9)
    assert response.final_value(t, -v, t_from, t_to)[1] == pytest.approx(4.01, abs=1e-9)


def test_final_value_uses_only_the_window():
    t = np.arange(0, 3e-6, T_REF)
    v = np.where(t < 1e-6, 100 * np.sin(2 * np.pi * 3e6 * t), 7.5)

    assert response.final_value(t, v, 1e-6, t[-1]) == (pytest.approx(7.5), pytest.approx(0.0, abs=1e-9))


@pytest.mark.parametrize("t_from, t_to, message", [
    (2e-6, 1e-6, r"final_value: empty window, t_start 2e-06 s is not before t_stop 1e-06 s"),
    (1e-6, 5e-6, r"final_value: window 1e-06 s to 5e-06 s runs outside the data"),
    (1.001e-6, 1.004e-6, r"final_value: 0 samples between 1.001e-06 s and 1.004e-06 s, at least 2"),
])
def test_final_value_bad_window(t_from, t_to, message):
    t = np.arange(0, 3e-6, T_REF)
    with pytest.raises(MeasureError, match=message):
        response.final_value(t, np.zeros(t.size), t_from, t_to)


def test_final_value_bad_input():
    with pytest.raises(MeasureError, match=r"final_value: values holds 1 NaN"):
        response.final_value([0, 1, 2], [0, math.nan, 0], 0, 2)


# step error

def test_step_error_pct():
    a = np.zeros(40)
    b = np.zeros(30)
    a[3] = -2.0
    b[20] = 4.5
    # Beyond the common length, so it does not count.
    a[35] = 100.0

    assert response.step_error_pct(a, b, 45.0) == pytest.approx(10.0)
    assert response.step_error_pct(b, a, 45.0) == pytest.approx(10.0)
    assert response.step_error_pct(a, b, -45.0) == pytest.approx(10.0)

    b[20], b[3] = 0.0, 2.0
    assert response.step_error_pct(a, b, 45.0) == pytest.approx(100 * 4 / 45)


def test_step_error_pct_bad_input():
    with pytest.raises(MeasureError, match=r"step_error_pct: step is zero"):
        response.step_error_pct(np.zeros(10), np.zeros(10), 0.0)
    with pytest.raises(MeasureError, match=r"step_error_pct: the records share 4 cycles, at least 5"):
        response.step_error_pct(np.zeros(10), np.zeros(4), 1.0)
    with pytest.raises(MeasureError, match=r"step_error_pct: b holds 1 NaN"):
        response.step_error_pct(np.zeros(10), [0, 0, 0, 0, 0, math.nan], 1.0)
    with pytest.raises(MeasureError, match=r"step_error_pct: a is empty"):
        response.step_error_pct([], np.zeros(10), 1.0)


# cycles per reference

def reference_edges(count=11, start=3.1e-9):
    return start + np.arange(count) * T_REF


def test_cycles_per_reference():
    ref = reference_edges()
    osc = ref[0] - 40e-12 + np.arange(360) * T_VCO

    assert np.array_equal(response.cycles_per_reference(ref, osc), np.full(10, 32))


def test_cycles_per_reference_edge_on_reference_counts_forward():
    ref = reference_edges()
    osc = (ref[:-1, None] + np.arange(32) * T_VCO).ravel()

    assert np.array_equal(response.cycles_per_reference(ref, osc), np.full(10, 32))


def test_cycles_per_reference_missed_and_extra():
    ref = reference_edges()
    osc = ref[0] - 40e-12 + np.arange(360) * T_VCO
    osc = np.delete(osc, 3 * 32 + 10)
    osc = np.sort(np.append(osc, ref[6] + 1e-12))

    expected = np.full(10, 32)
    expected[3], expected[6] = 31, 33
    assert np.array_equal(response.cycles_per_reference(ref, osc), expected)


def test_cycles_per_reference_bad_input():
    ref = reference_edges()
    with pytest.raises(MeasureError, match=r"cycles_per_reference: 1 reference edge, at least 2"):
        response.cycles_per_reference(ref[:1], ref)
    with pytest.raises(MeasureError, match=r"cycles_per_reference: osc_edges is empty"):
        response.cycles_per_reference(ref, [])
    with pytest.raises(MeasureError, match=r"cycles_per_reference: ref_edges does not increase at index 4"):
        response.cycles_per_reference(np.delete(ref, 3)[[0, 1, 2, 4, 3, 5]], ref)
    with pytest.raises(MeasureError, match=r"cycles_per_reference: osc_edges holds 1 NaN"):
        response.cycles_per_reference(ref, [1e-9, math.nan])


# cycle slips

def test_slips_none_in_wobble():
    k = np.arange(2000)
    assert response.slips(150 * np.sin(2 * np.pi * k / 97)) == 0
    assert response.slips(37 + 150 * np.sin(2 * np.pi * k / 97)) == 0


@pytest.mark.parametrize("sign", [1, -1])
def test_slips_one_each_way(sign):
    settle = np.linspace(0, 360, 50)
    record = sign * np.concatenate((np.zeros(20), settle, np.full(20, 360.0)))

    assert response.slips(record) == 1
    assert response.slips(np.concatenate((record, record[::-1]))) == 2


@pytest.mark.parametrize("sign", [1, -1])
def test_slips_in_steady_drift(sign):
    assert response.slips(sign * np.linspace(0, 3 * 360, 1000)) == 3
    # Exactly 180 from the lock point is not yet a slip.
    assert response.slips(sign * np.linspace(0, 900, 1000)) == 2
    assert response.slips(sign * np.array([0.0, 720.0])) == 2


def test_slips_bad_input():
    with pytest.raises(MeasureError, match=r"slips: phase_error_deg is empty"):
        response.slips([])
    with pytest.raises(MeasureError, match=r"slips: phase_error_deg holds 1 NaN"):
        response.slips([0.0, math.nan])
