import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from pllmeas import measure
from pllmeas.measure import MeasureError

F_REF = 200e6
F_VCO = 32 * F_REF
# 1.37 ps does not divide the 156.25 ps VCO period or the 5 ns reference period.
DT = 1.37e-12


def grid(t_stop, dt=DT):
    return np.arange(0.0, t_stop + dt, dt)


def sine(t, f, phase_deg=0.0, centre=0.6, peak=0.35):
    return centre + peak * np.sin(2 * np.pi * f * t + np.deg2rad(phase_deg))


def clock(t, f, phase_deg=0.0, vdd=1.2):
    # A sharp but smooth square whose mid-level crossings sit exactly on those of the sine.
    return vdd / 2 * (1 + np.tanh(8 * np.sin(2 * np.pi * f * t + np.deg2rad(phase_deg))))


# input checks

@pytest.mark.parametrize("t, v, message", [
    ([0, 1, 2], [0, 1], r"crossings: t has 3 points but v has 2"),
    ([0, 1, 2], [0, math.nan, 1], r"crossings: v holds 1 NaN or infinite values, the first at index 1"),
    ([0, 2, 1], [0, 1, 0], r"crossings: time does not increase at index 2"),
    ([0, 1, 1], [0, 1, 0], r"crossings: time does not increase at index 2"),
    ([], [], r"crossings: t is empty"),
    ([0], [1], r"at least 2 points"),
])
def test_bad_waveform(t, v, message):
    with pytest.raises(MeasureError, match=message):
        measure.crossings(t, v, 0.5)


def test_every_waveform_function_checks_its_input():
    t = [0.0, 1.0, 1.0, 2.0]
    v = [0.0, 1.0, 0.0, 1.0]
    calls = {
        "frequency": lambda: measure.frequency(t, v, 0.5, 0, 2),
        "phase_per_reference": lambda: measure.phase_per_reference(t, v, 0.5, v, 0.5),
        "mean": lambda: measure.mean(t, v, 0, 2),
        "amplitude": lambda: measure.amplitude(t, v, 0, 2),
        "supply_power": lambda: measure.supply_power(t, v, 1.2, 0, 2),
        "swing_check": lambda: measure.swing_check(t, v, 1.2, 0, 2, 1),
        "acquire_time": lambda: measure.acquire_time(t, v, 0, 2, (1, 2), 5),
    }
    for name, call in calls.items():
        with pytest.raises(MeasureError, match=rf"^{name}: time does not increase at index 2"):
            call()


# crossings

def test_crossings_of_sine_rise_and_fall():
    t = grid(2e-9)
    v = sine(t, F_VCO, phase_deg=30)
    period = 1 / F_VCO
    # sin(wt + 30 deg) rises through its centre at 330 deg and falls at 150 deg.
    rise = (np.arange(13) + 330 / 360) * period
    fall = (np.arange(13) + 150 / 360) * period

    assert np.allclose(measure.crossings(t, v, 0.6, "rise"), rise[rise < t[-1]], rtol=0, atol=1e-15)
    assert np.allclose(measure.crossings(t, v, 0.6, "fall"), fall[fall < t[-1]], rtol=0, atol=1e-15)


def test_crossings_interpolate_and_count_a_touch_once():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 0.5, 0.0, 0.5])

    assert np.allclose(measure.crossings(t, v, 0.25, "rise"), [0.25, 3.5])
    assert np.allclose(measure.crossings(t, v, 0.25, "fall"), [2.5])
    assert np.allclose(measure.crossings(t, v, 0.5, "rise"), [0.5, 4.0])
    assert np.allclose(measure.crossings(t, v, 0.5, "fall"), [2.0])
    assert measure.crossings(t, v, 2.0).size == 0


def test_crossings_edge_name():
    with pytest.raises(MeasureError, match=r"edge must be 'rise' or 'fall', got 'rising'"):
        measure.crossings([0, 1], [0, 1], 0.5, edge="rising")


# frequency

@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_frequency_of_tank_sine(edge):
    t = grid(20e-9)
    f_true = F_VCO * (1 + 37e-6)
    f = measure.frequency(t, sine(t, f_true, phase_deg=71), 0.6, 2e-9, 20e-9, edge=edge)

    assert f == pytest.approx(f_true, rel=1e-8)
    assert measure.ppm_error(f, F_VCO) == pytest.approx(37, abs=0.05)


def test_frequency_of_clock():
    t = grid(30e-9)
    f = measure.frequency(t, clock(t, F_REF, phase_deg=-123), 0.6, 0, 30e-9)

    assert f == pytest.approx(F_REF, rel=1e-8)


def test_frequency_uses_only_the_window():
    t = grid(20e-9)
    v = np.where(t < 10e-9, sine(t, F_VCO), sine(t, F_VCO / 2))

    assert measure.frequency(t, v, 0.6, 0, 9.9e-9) == pytest.approx(F_VCO, rel=1e-6)
    assert measure.frequency(t, v, 0.6, 10.1e-9, 20e-9 - DT) == pytest.approx(F_VCO / 2, rel=1e-6)


def test_frequency_needs_three_crossings():
    t = grid(1e-9)
    v = sine(t, 2.2e9)
    with pytest.raises(MeasureError, match=r"frequency: 2 rise crossings of 0.6 V between 0 s and .* at least 3"):
        measure.frequency(t, v, 0.6, 0, t[-1])
    with pytest.raises(MeasureError, match=r"frequency: 0 rise crossings of 2 V"):
        measure.frequency(t, v, 2.0, 0, t[-1])


@pytest.mark.parametrize("t_start, t_stop, message", [
    (5e-9, 5e-9, r"frequency: empty window, t_start 5e-09 s is not before t_stop 5e-09 s"),
    (6e-9, 5e-9, r"frequency: empty window"),
    (0, 30e-9, r"frequency: window 0 s to 3e-08 s runs outside the data \(0 s to 2\.0.*e-08 s\)"),
    (-1e-9, 10e-9, r"runs outside the data"),
])
def test_frequency_window(t_start, t_stop, message):
    t = grid(20e-9)
    with pytest.raises(MeasureError, match=message):
        measure.frequency(t, sine(t, F_VCO), 0.6, t_start, t_stop)


def test_ppm_error():
    assert measure.ppm_error(6.4e9 + 6400, 6.4e9) == pytest.approx(1.0)
    assert measure.ppm_error(6.4e9 - 12800, 6.4e9) == pytest.approx(-2.0)
    assert np.allclose(measure.ppm_error([6.4e9, 6.40064e9], 6.4e9), [0, 100])
    with pytest.raises(MeasureError, match=r"ppm_error: f_target is zero"):
        measure.ppm_error(1e9, 0)
    with pytest.raises(MeasureError, match=r"ppm_error: f is nan"):
        measure.ppm_error(math.nan, 6.4e9)


# phase

@pytest.mark.parametrize("phase", [0.5, 72.0, 180.0, 288.0, 359.5])
def test_phase_per_reference_locked(phase):
    t = grid(39e-9)
    edges, measured = measure.phase_per_reference(t, clock(t, F_REF), 0.6, sine(t, F_VCO, phase), 0.6)

    assert np.allclose(edges, np.arange(1, 8) / F_REF, rtol=0, atol=1e-15)
    assert np.allclose(measured, phase, rtol=0, atol=0.01)


def test_phase_per_reference_drifts_and_wraps():
    t = grid(60e-9)
    offset = 3e6
    edges, measured = measure.phase_per_reference(t, clock(t, F_REF), 0.6, sine(t, F_VCO + offset, 340), 0.6)
    # The phase grows by 360 * offset / F_REF each reference cycle and wraps past 360.
    expected = np.mod(340 + 360 * offset * edges, 360)

    assert edges.size == 11
    assert np.all((measured >= 0) & (measured < 360))
    assert np.allclose(measure.wrap_deg(measured - expected), 0, atol=0.01)
    assert measured[-1] < measured[0]


def test_phase_per_reference_drops_edges_outside_oscillator():
    t = grid(40e-9)
    osc = np.where((t > 12e-9) & (t < 28e-9), sine(t, F_VCO, 45), 0.2)
    edges, measured = measure.phase_per_reference(t, clock(t, F_REF), 0.6, osc, 0.6)

    assert np.allclose(edges, [15e-9, 20e-9, 25e-9], rtol=0, atol=1e-15)
    assert np.allclose(measured, 45, atol=0.01)


def test_phase_per_reference_nothing_found():
    t = grid(39e-9)
    with pytest.raises(MeasureError, match=r"phase_per_reference: osc rises through 0.6 V only 0 times"):
        measure.phase_per_reference(t, clock(t, F_REF), 0.6, np.full(t.size, 0.2), 0.6)
    with pytest.raises(MeasureError, match=r"phase_per_reference: ref never rises through 1.5 V"):
        measure.phase_per_reference(t, clock(t, F_REF), 1.5, sine(t, F_VCO), 0.6)
    osc = np.where(t > 36e-9, sine(t, F_VCO), 0.2)
    with pytest.raises(MeasureError, match=r"no ref edge has an osc rising edge on both sides"):
        measure.phase_per_reference(t, clock(t, F_REF), 0.6, osc, 0.6)


def test_wrap_deg():
    assert measure.wrap_deg(190.0) == pytest.approx(-170.0)
    assert measure.wrap_deg(-190.0) == pytest.approx(170.0)
    assert measure.wrap_deg(180.0) == 180.0
    assert measure.wrap_deg(-180.0) == 180.0
    assert measure.wrap_deg(-1e-14) == pytest.approx(-1e-14)
    assert np.allclose(measure.wrap_deg([0, 359, 361, 720 + 45, -540]), [0, -1, 1, 45, 180])
    with pytest.raises(MeasureError, match=r"wrap_deg: x holds 1 NaN"):
        measure.wrap_deg([1.0, math.nan])


def test_circular_mean_deg():
    assert measure.circular_mean_deg([350, 10]) == pytest.approx(0, abs=1e-9)
    assert measure.circular_mean_deg([355, 5, 9]) == pytest.approx(3.0, abs=0.01)
    assert measure.circular_mean_deg([80, 100]) == pytest.approx(90)
    assert measure.circular_mean_deg([-90]) == pytest.approx(270)
    with pytest.raises(MeasureError, match=r"circular_mean_deg: the 2 phases cancel out"):
        measure.circular_mean_deg([0, 180])
    with pytest.raises(MeasureError, match=r"circular_mean_deg: phases is empty"):
        measure.circular_mean_deg([])


# acquire time

def settling_phase(final=2.0, start=90.0, tau=200e-9, count=400):
    edges = np.arange(count) / F_REF
    # The error alternates in sign and decays, so it wraps below 0 deg around a final phase of 2 deg.
    error = start * np.exp(-edges / tau) * (-1.0) ** np.arange(count)
    return edges, np.mod(final + error, 360), tau


def test_acquire_time():
    edges, phase, tau = settling_phase()
    t_begin = 100e-9
    # Error falls under 5 deg once 90 exp(-t / tau) <= 5.
    first = math.ceil(tau * math.log(90 / 5) * F_REF)

    got = measure.acquire_time(edges, phase, t_begin, edges[-1], (1.5e-6, 2e-6), 5.0)

    assert got == pytest.approx(first / F_REF - t_begin, rel=1e-9)


def test_acquire_time_late_slip_and_early_start():
    edges, phase, tau = settling_phase()
    phase[250] = np.mod(phase[250] + 20, 360)
    first = math.ceil(tau * math.log(90 / 5) * F_REF)

    assert measure.acquire_time(edges, phase, 0, edges[-1], (1.5e-6, 2e-6), 5.0) == pytest.approx(251 / F_REF)
    assert measure.acquire_time(edges, phase, 0, 1.2e-6, (1.5e-6, 2e-6), 5.0) == pytest.approx(first / F_REF)
    assert measure.acquire_time(edges, phase, 1.3e-6, edges[-1], (1.5e-6, 2e-6), 5.0) == pytest.approx(0, abs=1e-15)


def test_acquire_time_not_settled():
    edges, phase, _ = settling_phase(tau=2e-6)
    with pytest.raises(MeasureError, match=r"acquire_time: not settled, the last edge at 1.995e-06 s is .* deg from the final phase"):
        measure.acquire_time(edges, phase, 0, edges[-1], (1.9e-6, 2e-6), 5.0)


def test_acquire_time_windows():
    edges, phase, _ = settling_phase()
    with pytest.raises(MeasureError, match=r"no reference edges in the final window 2.5e-06 s to 3e-06 s"):
        measure.acquire_time(edges, phase, 0, edges[-1], (2.5e-6, 3e-6), 5.0)
    with pytest.raises(MeasureError, match=r"no reference edges between 2.5e-06 s and 3e-06 s"):
        measure.acquire_time(edges, phase, 2.5e-6, 3e-6, (1.5e-6, 2e-6), 5.0)
    with pytest.raises(MeasureError, match=r"acquire_time: tol_deg must be positive"):
        measure.acquire_time(edges, phase, 0, 2e-6, (1.5e-6, 2e-6), 0)
    with pytest.raises(MeasureError, match=r"acquire_time: edge_times has 400 points but phase_deg has 399"):
        measure.acquire_time(edges, phase[1:], 0, 2e-6, (1.5e-6, 2e-6), 5.0)


# tuning bands

def test_band_overlap():
    f_low = [6.00e9, 6.20e9, 6.45e9]
    f_high = [6.30e9, 6.50e9, 6.70e9]
    # Steps of 200 and 225 MHz, overlaps of 100 and 50 MHz.
    assert np.allclose(measure.band_overlaps(f_low, f_high), [50.0, 100 * 50 / 225])
    assert measure.band_overlap_pct(f_low, f_high) == pytest.approx(100 * 50 / 225)
    assert measure.worst_band_pair(f_low, f_high) == (1, pytest.approx(100 * 50 / 225))


def test_band_overlap_worst_first_and_falling_codes():
    f_low = [6.45e9, 6.20e9, 6.00e9]
    f_high = [6.70e9, 6.50e9, 6.30e9]

    assert measure.worst_band_pair(f_low, f_high) == (0, pytest.approx(100 * 50 / 225))
    assert measure.worst_band_pair(f_high, f_low) == (0, pytest.approx(100 * 50 / 225))


def test_band_gap_is_negative():
    f_low = [6.0e9, 6.2e9, 6.3e9]
    f_high = [6.1e9, 6.3e9, 6.5e9]

    assert np.allclose(measure.band_overlaps(f_low, f_high), [-50.0, 0.0])
    assert measure.worst_band_pair(f_low, f_high) == (0, pytest.approx(-50.0))


def test_band_overlap_bad_input():
    with pytest.raises(MeasureError, match=r"band_overlaps: codes 1 and 2 have the same centre frequency 6.25e\+09 Hz"):
        measure.band_overlap_pct([6.0e9, 6.2e9, 6.3e9], [6.1e9, 6.3e9, 6.2e9])
    with pytest.raises(MeasureError, match=r"band_overlaps: f_low has 3 codes but f_high has 2"):
        measure.band_overlap_pct([6.0e9, 6.2e9, 6.3e9], [6.1e9, 6.3e9])
    with pytest.raises(MeasureError, match=r"band_overlaps: need at least 2 codes, got 1"):
        measure.band_overlap_pct([6.0e9], [6.1e9])
    with pytest.raises(MeasureError, match=r"band_overlaps: f_high holds 1 NaN"):
        measure.band_overlap_pct([6.0e9, 6.2e9], [6.1e9, math.nan])


def test_band_edges():
    assert measure.band_edges([6.3e9, 6.0e9, 5.9e9], [6.5e9, 6.6e9, 6.1e9]) == (5.9e9, 6.6e9)
    assert measure.band_edges([6.5e9, 6.6e9, 6.1e9], [6.3e9, 6.0e9, 5.9e9]) == (5.9e9, 6.6e9)
    with pytest.raises(MeasureError, match=r"band_edges: f_low is empty"):
        measure.band_edges([], [])


# levels and power

def test_mean_and_amplitude():
    t = grid(10e-9)
    v = sine(t, F_VCO, phase_deg=20)
    t_start, t_stop = 1.234e-9, 9.1e-9
    w = 2 * np.pi * F_VCO
    phi = np.deg2rad(20)
    exact = 0.6 - 0.35 * (np.cos(w * t_stop + phi) - np.cos(w * t_start + phi)) / (w * (t_stop - t_start))

    assert measure.mean(t, v, t_start, t_stop) == pytest.approx(exact, abs=2e-6)
    assert measure.mean(t, v, t_start, t_stop) != pytest.approx(0.6, abs=1e-4)
    assert measure.amplitude(t, v, t_start, t_stop) == pytest.approx(0.35, abs=2e-4)


def test_amplitude_of_window_only():
    t = grid(10e-9)
    v = np.where(t < 5e-9, sine(t, F_VCO, peak=0.1), sine(t, F_VCO, peak=0.3))

    assert measure.amplitude(t, v, 0, 4.9e-9) == pytest.approx(0.1, abs=1e-4)
    assert measure.amplitude(t, v, 5.1e-9, 9.9e-9) == pytest.approx(0.3, abs=2e-4)
    assert measure.mean(t, np.where(t < 5e-9, 0.0, 1.0), 2.5e-9, 7.5e-9) == pytest.approx(0.5, abs=DT / 5e-9)


def test_supply_power():
    t = grid(20e-9)
    current = 2e-3 + 1e-3 * np.sin(2 * np.pi * F_VCO * t) + 0.5e-3 * (t > 10e-9)

    assert measure.supply_power(t, current, 1.2, 0, 10e-9) == pytest.approx(2.4e-3, rel=1e-4)
    assert measure.supply_power(t, current, 1.2, 12e-9, 12e-9 + 44 / F_VCO) == pytest.approx(3.0e-3, rel=1e-4)
    assert measure.supply_power(t, current, np.full(t.size, 1.1), 0, 10e-9) == pytest.approx(2.2e-3, rel=1e-4)


def test_supply_power_swapped_sign():
    t = grid(20e-9)
    with pytest.raises(MeasureError, match=r"supply_power: average power is negative \(-0.0024 W\).*pass -i\(vdd\)"):
        measure.supply_power(t, np.full(t.size, -2e-3), 1.2, 0, 10e-9)


def test_swing_check():
    t = grid(40e-9)
    period = 1 / F_REF
    peak = np.where(t < 20e-9, 0.5, 0.4)
    v = 0.6 + peak * np.sin(2 * np.pi * F_REF * t)

    low, high = measure.swing_check(t, v, 1.2, 0, 40e-9 - DT, period)

    assert low == pytest.approx(0.2, abs=1e-4)
    assert high == pytest.approx(1.0, abs=1e-4)


def test_swing_check_stuck_window():
    t = grid(40e-9)
    period = 1 / F_REF
    v = clock(t, F_REF)
    high_stuck = np.where((t > 10e-9) & (t < 15e-9), 1.2, v)
    low_stuck = np.where(t > 30e-9, 0.1, v)

    with pytest.raises(MeasureError, match=r"swing_check: window 2 \(1e-08 s to 1.5e-08 s\) never goes below 0.24 V"):
        measure.swing_check(t, high_stuck, 1.2, 0, 39e-9, period)
    with pytest.raises(MeasureError, match=r"swing_check: window 6 \(3e-08 s to 3.5e-08 s\) never goes above 0.96 V"):
        measure.swing_check(t, low_stuck, 1.2, 0, 39e-9, period)
    with pytest.raises(MeasureError, match=r"swing_check: the window 0 s to 4e-09 s is shorter than one period"):
        measure.swing_check(t, v, 1.2, 0, 4e-9, period)


# corners

def test_worst():
    assert measure.worst([3.0, -7.0, 5.0], "max") == (2, 5.0)
    assert measure.worst([5.0, -7.0, 3.0], "max") == (0, 5.0)
    assert measure.worst([3.0, -7.0, 5.0], "min") == (1, -7.0)
    assert measure.worst([-7.0, 3.0, 5.0], "min") == (0, -7.0)
    assert measure.worst({"tt": 12.0, "ss": -40.0, "ff": 25.0}, "absmax") == ("ss", -40.0)
    assert measure.worst({"tt": 12.0, "ss": 25.0, "ff": -40.0}, "absmax") == ("ff", -40.0)
    with pytest.raises(MeasureError, match=r"worst: key must be 'max', 'min' or 'absmax', got 'mean'"):
        measure.worst([1.0], "mean")
    with pytest.raises(MeasureError, match=r"worst: values is empty"):
        measure.worst([])


# clock shape

PERIOD = 1 / F_VCO


def trapezoid(t, duty=0.5, rise=30e-12, fall=50e-12, low=0.05, high=1.15, period=PERIOD, first=20e-12):
    """Clock whose rising mid-level crossings fall at first + k period and falling ones duty periods later.

    rise and fall are the full ramps, so the 20 to 80 % times are 0.6 of them."""
    count = int(np.ceil((t[-1] - first) / period)) + 2
    corners, levels = [], []
    for k in range(-1, count):
        up = first + k * period
        down = up + duty * period
        corners += [up - rise / 2, up + rise / 2, down - fall / 2, down + fall / 2]
        levels += [low, high, high, low]
    return np.interp(t, corners, levels)


def test_settled_levels_of_trapezoid_with_overshoot():
    t = grid(5e-9)
    v = trapezoid(t)
    # A 0.12 V spike just after each rising edge and a dip after each fall.
    phase = np.mod(t - 20e-12, PERIOD)
    ringing = 0.12 * ((phase > 16e-12) & (phase < 24e-12)) - 0.12 * ((phase > 0.5 * PERIOD + 26e-12) & (phase < 0.5 * PERIOD + 34e-12))

    assert measure.settled_levels(t, v, 1e-9, 4e-9) == (pytest.approx(0.05, abs=1e-9), pytest.approx(1.15, abs=1e-9))
    low, high = measure.settled_levels(t, v + ringing, 1e-9, 4e-9)
    assert low == pytest.approx(0.05, abs=1e-9)
    assert high == pytest.approx(1.15, abs=1e-9)
    assert measure.amplitude(t, v + ringing, 1e-9, 4e-9) == pytest.approx(0.67, abs=1e-3)


def test_settled_levels_ignore_fine_steps_on_edges():
    # Steps of 0.01 ps on both edges and 2 ps on the flat parts, so that most samples lie on the edges.
    coarse = np.arange(0, 5e-9, 2e-12)
    fine = np.concatenate([np.arange(k * PERIOD + start, k * PERIOD + start + 60e-12, 0.01e-12)
                           for k in range(32) for start in (0, 78e-12)])
    t = np.unique(np.concatenate([coarse, fine]))
    t = t[t < 5e-9]
    v = trapezoid(t, rise=60e-12, fall=60e-12, first=30e-12, low=0.1, high=1.0)

    low, high = measure.settled_levels(t, v, 0.5e-9, 4.5e-9)
    assert low == pytest.approx(0.1, abs=1e-9)
    assert high == pytest.approx(1.0, abs=1e-9)


@pytest.mark.parametrize("duty", [0.4, 0.5, 0.55])
def test_duty_cycle_of_trapezoid(duty):
    t = grid(5e-9)
    v = trapezoid(t, duty=duty)

    assert measure.duty_cycle_pct(t, v, 0.5e-9, 4.9e-9) == pytest.approx(100 * duty, abs=0.01)
    assert measure.duty_cycle_pct(t, v, 0.5e-9, 4.9e-9, level=0.6) == pytest.approx(100 * duty, abs=0.01)


def test_duty_cycle_at_a_given_level():
    t = grid(5e-9)
    v = trapezoid(t, duty=0.4, rise=30e-12, fall=50e-12, low=0.0, high=1.0)
    # At 80 % the high time loses 0.3 of each ramp: 62.5 - 9 - 15 ps of 156.25 ps.
    expected = 100 * (0.4 * PERIOD - 0.3 * 30e-12 - 0.3 * 50e-12) / PERIOD

    assert measure.duty_cycle_pct(t, v, 0.5e-9, 4.9e-9, level=0.8) == pytest.approx(expected, abs=0.01)
    assert measure.duty_cycle_pct(t, 1.0 - v, 0.5e-9, 4.9e-9) == pytest.approx(60.0, abs=0.01)


def test_duty_cycle_uses_whole_periods_only():
    t = grid(5e-9)
    v = np.where(t < 2.5e-9, trapezoid(t, duty=0.4), trapezoid(t, duty=0.6))
    # The window holds 8 periods of each, whatever part periods lie at its ends.
    begin = 20e-12 + 8 * PERIOD - 50e-12
    stop = 20e-12 + 24 * PERIOD + 70e-12

    assert measure.duty_cycle_pct(t, v, begin, stop) == pytest.approx(50.0, abs=0.01)
    assert measure.duty_cycle_pct(t, v, begin, 20e-12 + 16 * PERIOD - 1e-12) == pytest.approx(40.0, abs=0.01)


def test_edge_times_of_trapezoid():
    t = grid(5e-9)
    v = trapezoid(t, rise=30e-12, fall=50e-12)

    rise, fall = measure.edge_times(t, v, 0.5e-9, 4.9e-9)
    assert rise == pytest.approx(18e-12, abs=0.05e-12)
    assert fall == pytest.approx(30e-12, abs=0.05e-12)
    rise, fall = measure.edge_times(t, 1.2 - v, 0.5e-9, 4.9e-9)
    assert rise == pytest.approx(30e-12, abs=0.05e-12)
    assert fall == pytest.approx(18e-12, abs=0.05e-12)
    rise, fall = measure.edge_times(t, v, 0.5e-9, 4.9e-9, low=0.1, high=0.9)
    assert rise == pytest.approx(24e-12, abs=0.05e-12)
    assert fall == pytest.approx(40e-12, abs=0.05e-12)


def test_edge_times_are_the_mean_over_edges():
    t = grid(5e-9)
    v = np.where(t < 2.5e-9, trapezoid(t, rise=20e-12), trapezoid(t, rise=40e-12))
    begin = 20e-12 + 8 * PERIOD - 60e-12
    stop = 20e-12 + 23 * PERIOD + 60e-12

    rise, _ = measure.edge_times(t, v, begin, stop)
    # 8 rises of 12 ps and 8 of 24 ps.
    assert rise == pytest.approx(18e-12, abs=0.05e-12)


def test_edge_times_levels_from_settled_not_peaks():
    t = grid(5e-9)
    v = trapezoid(t, rise=30e-12, fall=30e-12, low=0.0, high=1.0)
    phase = np.mod(t - 20e-12, PERIOD)
    spiked = v + 0.3 * ((phase > 20e-12) & (phase < 24e-12))

    rise, fall = measure.edge_times(t, spiked, 0.5e-9, 4.9e-9)
    assert rise == pytest.approx(18e-12, abs=0.05e-12)
    assert fall == pytest.approx(18e-12, abs=0.05e-12)


def test_clock_shape_picks_farthest_duty_and_slowest_edge_in_either_order():
    t = grid(5e-9)
    p = trapezoid(t, duty=0.47, rise=20e-12, fall=25e-12)
    n = trapezoid(t, duty=0.54, rise=30e-12, fall=22e-12, first=20e-12 + 0.47 * PERIOD)

    for waves in ({"clk_out_p": p, "clk_out_n": n}, {"clk_out_n": n, "clk_out_p": p}):
        shape = measure.clock_shape(t, waves, 0.5e-9, 4.9e-9)
        assert shape["duty_name"] == "clk_out_n"
        assert shape["duty_pct"] == pytest.approx(54.0, abs=0.01)
        assert shape["edge_name"] == "clk_out_n rise"
        assert shape["edge_s"] == pytest.approx(18e-12, abs=0.05e-12)
        assert shape["clocks"]["clk_out_p"]["duty_pct"] == pytest.approx(47.0, abs=0.01)
        assert shape["clocks"]["clk_out_p"]["fall_s"] == pytest.approx(15e-12, abs=0.05e-12)

    low = trapezoid(t, duty=0.46)
    high = trapezoid(t, duty=0.53)
    for waves in ({"a": low, "b": high}, {"b": high, "a": low}):
        shape = measure.clock_shape(t, waves, 0.5e-9, 4.9e-9)
        assert (shape["duty_name"], shape["duty_pct"]) == ("a", pytest.approx(46.0, abs=0.01))


def test_clock_shape_of_an_ngspice_record(tmp_path):
    from pllmeas import raw
    (tmp_path / "clock.cir").write_bytes((Path(__file__).parent / "cases" / "clock.cir").read_bytes())
    done = subprocess.run(["ngspice", "-b", "clock.cir"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    data = raw.read(tmp_path / "clock.raw")
    t = raw.vector(data, "time")
    waves = {name: raw.vector(data, f"v({name})") for name in ("clk_p", "clk_n")}

    shape = measure.clock_shape(t, waves, 0.3e-9, 3.1e-9)
    # clk_p is high from 25 to 105 ps of each 156.25 ps, clk_n from 112 ps to 30 ps of the next.
    assert shape["clocks"]["clk_p"]["duty_pct"] == pytest.approx(100 * 80 / 156.25, abs=0.01)
    assert shape["clocks"]["clk_n"]["duty_pct"] == pytest.approx(100 * 74.25 / 156.25, abs=0.01)
    assert shape["duty_name"] == "clk_n"
    assert shape["clocks"]["clk_n"]["rise_s"] == pytest.approx(14.4e-12, abs=0.05e-12)
    assert shape["clocks"]["clk_n"]["fall_s"] == pytest.approx(24e-12, abs=0.05e-12)
    assert (shape["edge_name"], shape["edge_s"]) == ("clk_p fall", pytest.approx(30e-12, abs=0.05e-12))


# clock shape on bad input

def test_clock_functions_check_their_input():
    t = [0.0, 1.0, 1.0, 2.0]
    v = [0.0, 1.0, 0.0, 1.0]
    calls = {
        "settled_levels": lambda: measure.settled_levels(t, v, 0, 2),
        "duty_cycle_pct": lambda: measure.duty_cycle_pct(t, v, 0, 2),
        "edge_times": lambda: measure.edge_times(t, v, 0, 2),
        "clock_shape": lambda: measure.clock_shape(t, {"clk_out_p": v}, 0, 2),
    }
    for name, call in calls.items():
        with pytest.raises(MeasureError, match=r"time does not increase at index 2"):
            call()
    t = grid(2e-9)
    v = trapezoid(t)
    v[700] = math.nan
    with pytest.raises(MeasureError, match=r"duty_cycle_pct: v holds 1 NaN"):
        measure.duty_cycle_pct(t, v, 0.1e-9, 1.9e-9)
    with pytest.raises(MeasureError, match=r"edge_times: t has 1461 points but v has 1460"):
        measure.edge_times(t, trapezoid(t)[1:], 0.1e-9, 1.9e-9)
    with pytest.raises(MeasureError, match=r"duty_cycle_pct: window .* runs outside the data"):
        measure.duty_cycle_pct(t, trapezoid(t), 0.1e-9, 3e-9)


def test_clock_functions_refuse_a_flat_or_short_record():
    t = grid(2e-9)
    with pytest.raises(MeasureError, match=r"settled_levels: v is flat at 1.2 V"):
        measure.edge_times(t, np.full(t.size, 1.2), 0.1e-9, 1.9e-9)
    with pytest.raises(MeasureError, match=r"duty_cycle_pct: 1 rising crossings of 0.6 V .* at least 2"):
        measure.duty_cycle_pct(t, trapezoid(t), 0.1e-9, 0.25e-9)
    with pytest.raises(MeasureError, match=r"duty_cycle_pct: 0 rising crossings of 1.5 V"):
        measure.duty_cycle_pct(t, trapezoid(t), 0.1e-9, 1.9e-9, level=1.5)
    with pytest.raises(MeasureError, match=r"edge_times: no whole rising edge"):
        measure.edge_times(t, trapezoid(t, rise=30e-12), 0.03e-9, 0.16e-9)
    with pytest.raises(MeasureError, match=r"duty_cycle_pct: level must be a number, got 'mid'"):
        measure.duty_cycle_pct(t, trapezoid(t), 0.1e-9, 1.9e-9, level="mid")


def test_edge_times_refuse_a_runt():
    t = grid(3e-9)
    v = trapezoid(t, low=0.0, high=1.0)
    phase = np.mod(t - 20e-12, PERIOD)
    cycle = np.floor((t - 20e-12) / PERIOD)
    # In cycle 8 the high part is cut to 0.7 V, so that rise turns back before 80 %.
    short_high = np.where(cycle == 8, np.minimum(v, 0.7), v)
    # In cycle 12 the low part before the rise stops at 0.3 V, so that rise starts above 20 %.
    short_low = np.where((cycle == 11) & (phase > 0.5 * PERIOD), np.maximum(v, 0.3), v)

    with pytest.raises(MeasureError, match=r"edge_times: the rising edge through 0.5 V at .* turns back before 0.8 V"):
        measure.edge_times(t, short_high, 0.1e-9, 2.9e-9)
    with pytest.raises(MeasureError, match=r"edge_times: the rising edge through 0.5 V at .* starts above 0.2 V"):
        measure.edge_times(t, short_low, 0.1e-9, 2.9e-9)


@pytest.mark.parametrize("low, high", [(0.8, 0.2), (0.5, 0.8), (0.2, 1.0), (0.0, 0.8)])
def test_edge_times_refuse_bad_shares(low, high):
    t = grid(2e-9)
    with pytest.raises(MeasureError, match=r"edge_times: low .* and high .* must lie either side of 0.5"):
        measure.edge_times(t, trapezoid(t), 0.1e-9, 1.9e-9, low=low, high=high)


@pytest.mark.parametrize("waves, message", [
    ({}, r"clock_shape: waves must be a non-empty dict"),
    ([1.0, 2.0], r"clock_shape: waves must be a non-empty dict of name to samples, got list"),
])
def test_clock_shape_refuses_no_clocks(waves, message):
    with pytest.raises(MeasureError, match=message):
        measure.clock_shape(grid(1e-9), waves, 0, 1e-9)


def test_clock_shape_fails_when_one_clock_is_stuck():
    t = grid(2e-9)
    with pytest.raises(MeasureError, match=r"settled_levels: v is flat at 0 V"):
        measure.clock_shape(t, {"clk_out_p": trapezoid(t), "clk_out_n": np.zeros(t.size)}, 0.1e-9, 1.9e-9)
