import math

import numpy as np
import pytest

from pllmeas import raw, spur
from pllmeas.measure import MeasureError

F_REF = 200e6
T_REF = 1 / F_REF
T_VCO = T_REF / 32


def ripple(t, amplitude=2e-3, phase=0.3):
    """A 200 MHz ripple on 0.6 V, with a larger 400 MHz term and a small 600 MHz one."""
    return (0.6 + amplitude * np.sin(2 * np.pi * F_REF * t + phase) + 5e-3 * np.cos(2 * np.pi * 2 * F_REF * t)
            + 0.4e-3 * np.sin(2 * np.pi * 3 * F_REF * t))


def uneven_grid(t_stop, seed=7):
    """Steps of 2 to 20 ps, as an adaptive simulator leaves them."""
    steps = np.random.default_rng(seed).uniform(2e-12, 20e-12, int(t_stop / 2e-12))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= t_stop]


# Fourier amplitude

@pytest.mark.parametrize("amplitude", [2e-3, 0.5e-3])
def test_amplitude_of_the_reference_term(amplitude):
    t = uneven_grid(4.3 * T_REF)
    assert spur.fourier_amplitude(t, ripple(t, amplitude), F_REF) == pytest.approx(amplitude, rel=1e-3)


@pytest.mark.parametrize("phase", [0.0, 1.0, -2.5])
def test_coefficient_phase(phase):
    # Re(c exp(j w t)) = 2 mV cos(w t + phase), read over a record that starts part way into a period
    t = uneven_grid(4.3 * T_REF) + 0.37 * T_REF
    v = 0.6 + 2e-3 * np.cos(2 * np.pi * F_REF * t + phase)
    c = spur.fourier_coefficient(t, v, F_REF)
    assert c.real == pytest.approx(2e-3 * math.cos(phase), abs=2e-6)
    assert c.imag == pytest.approx(2e-3 * math.sin(phase), abs=2e-6)


def test_second_and_third_harmonics():
    t = uneven_grid(4.3 * T_REF)
    v = ripple(t)
    assert spur.fourier_amplitude(t, v, 2 * F_REF) == pytest.approx(5e-3, rel=1e-3)
    assert spur.fourier_amplitude(t, v, 3 * F_REF) == pytest.approx(0.4e-3, rel=1e-2)


def test_uniform_grid_and_whole_periods_at_the_end():
    t = np.arange(0.0, 3.5 * T_REF, 1e-12)
    v = ripple(t)
    assert spur.fourier_amplitude(t, v, F_REF) == pytest.approx(2e-3, rel=1e-3)
    assert spur.fourier_amplitude(t, v, F_REF, periods=1) == pytest.approx(2e-3, rel=1e-3)


def test_only_the_last_periods_count():
    t = np.arange(0.0, 4 * T_REF, 1e-12)
    v = np.where(t < 2 * T_REF, 0.6 + 10e-3 * np.sin(2 * np.pi * F_REF * t), ripple(t))
    assert spur.fourier_amplitude(t, v, F_REF, periods=2) == pytest.approx(2e-3, rel=1e-3)


def test_a_ramp_adds_little():
    t = uneven_grid(4 * T_REF)
    v = ripple(t) + 1e4 * t  # 0.2 mV over the record
    assert spur.fourier_amplitude(t, v, F_REF) == pytest.approx(2e-3, abs=2e-5)


@pytest.mark.parametrize("t, v, frequency, message", [
    (np.arange(0.0, 0.9 * T_REF, 1e-12), None, F_REF, r"signal vector is missing"),
    (None, [0.0, 1.0], F_REF, r"time vector is missing"),
    (np.arange(0.0, 0.9 * T_REF, 1e-12), "ripple", F_REF, r"0.9 periods of 2e\+08 Hz, 1 whole periods"),
    (np.arange(0.0, 2 * T_REF, 1e-12), "ripple", -F_REF, r"frequency must be positive"),
    (np.arange(0.0, 2 * T_REF, 1e-12), "ripple", math.nan, r"frequency is nan"),
    (np.linspace(0.0, 2 * T_REF, 12), "ripple", F_REF, r"too coarse"),
])
def test_bad_records(t, v, frequency, message):
    if isinstance(v, str):
        v = ripple(t)
    with pytest.raises(MeasureError, match=message):
        spur.fourier_amplitude(t, v, frequency)


def test_nan_and_garbled_time():
    t = np.arange(0.0, 2 * T_REF, 1e-12)
    v = ripple(t)
    v[500] = math.nan
    with pytest.raises(MeasureError, match=r"v holds 1 NaN"):
        spur.fourier_amplitude(t, v, F_REF)

    t = uneven_grid(3 * T_REF)
    garbled = t.copy()
    garbled[[200, 201]] = garbled[[201, 200]]
    with pytest.raises(MeasureError, match=r"time does not increase at index 201"):
        spur.fourier_amplitude(garbled, ripple(t), F_REF)
    repeated = t.copy()
    repeated[300] = repeated[299]
    with pytest.raises(MeasureError, match=r"time does not increase at index 300"):
        spur.fourier_amplitude(repeated, ripple(t), F_REF)


def test_text_in_place_of_numbers():
    with pytest.raises(MeasureError, match=r"must hold numbers"):
        spur.fourier_amplitude([0.0, 1e-9, "x"], [0.0, 1.0, 2.0], F_REF)


def test_too_many_periods_asked():
    t = np.arange(0.0, 2.5 * T_REF, 1e-12)
    with pytest.raises(MeasureError, match=r"3 whole periods are needed"):
        spur.fourier_amplitude(t, ripple(t), F_REF, periods=3)
    with pytest.raises(MeasureError, match=r"whole number"):
        spur.fourier_amplitude(t, ripple(t), F_REF, periods=1.5)


def test_missing_vector_in_raw_data():
    data = {"time": np.arange(3.0), "v(vtune)": np.zeros(3)}
    with pytest.raises(raw.RawError, match=r"no vector 'v\(cp_out\)'"):
        raw.vector(data, "v(cp_out)")


# dBc

def test_spur_known_answer():
    # 100 MHz/V and 1 mV: 100 kHz of deviation at 200 MHz, index 5e-4, sideband 2.5e-4
    assert spur.spur_dbc(100e6, 1e-3, F_REF) == pytest.approx(20 * math.log10(2.5e-4), abs=1e-9)
    assert spur.spur_dbc(100e6, 1e-3, F_REF) == pytest.approx(-72.04, abs=0.01)


def test_spur_scales_with_gain_and_ripple():
    base = spur.spur_dbc(76e6, 2e-3, F_REF)
    assert spur.spur_dbc(2 * 76e6, 2e-3, F_REF) - base == pytest.approx(6.0206, abs=1e-4)
    assert spur.spur_dbc(76e6, 1e-3, F_REF) - base == pytest.approx(-6.0206, abs=1e-4)
    assert spur.spur_dbc(76e6, 2e-3, 2 * F_REF) - base == pytest.approx(-6.0206, abs=1e-4)


@pytest.mark.parametrize("kvco, ripple_v, f_ref, message", [
    (0.0, 1e-3, F_REF, r"must all be positive"),
    (76e6, -1e-3, F_REF, r"must all be positive"),
    (76e6, math.nan, F_REF, r"ripple_v is nan"),
    (None, 1e-3, F_REF, r"kvco_hz_per_v must be a number"),
])
def test_spur_bad_inputs(kvco, ripple_v, f_ref, message):
    with pytest.raises(MeasureError, match=message):
        spur.spur_dbc(kvco, ripple_v, f_ref)


# sampling offset

def test_offsets_both_signs():
    tank = 10e-9 + np.arange(200) * T_VCO
    late = tank[[40, 72, 104]] + 3e-12
    early = tank[[40, 72, 104]] - 5e-12
    assert spur.sampling_offsets(late, tank) == pytest.approx([3e-12] * 3, abs=1e-16)
    assert spur.sampling_offsets(early, tank) == pytest.approx([-5e-12] * 3, abs=1e-16)


def test_offsets_take_the_nearest_tank_edge():
    tank = np.arange(50) * T_VCO
    reference = tank[[10, 20]] + np.array([0.45, 0.55]) * T_VCO
    assert spur.sampling_offsets(reference, tank) == pytest.approx([0.45 * T_VCO, -0.45 * T_VCO], abs=1e-16)


@pytest.mark.parametrize("reference, tank, message", [
    ([1e-9], [2e-9, 3e-9], r"outside the tank edges"),
    ([4e-9], [2e-9, 3e-9], r"outside the tank edges"),
    ([], [2e-9, 3e-9], r"reference_edges is empty"),
    ([2.5e-9], [3e-9, 2e-9], r"tank_edges do not increase"),
    ([math.nan], [2e-9, 3e-9], r"reference_edges holds NaN"),
    (None, [2e-9, 3e-9], r"reference edges are missing"),
])
def test_offsets_bad_inputs(reference, tank, message):
    with pytest.raises(MeasureError, match=message):
        spur.sampling_offsets(reference, tank)


# phase modulation from crossings

F_VCO = 32 * F_REF
START = 3.3e-9
WINDOW = (START, START + 10 * T_REF)


def modulated_phase(beta, f_mod=F_REF, offset=0.4, drift=None):
    def phase(t):
        value = beta * np.sin(2 * np.pi * f_mod * t + offset)
        return value + (drift(t) if drift else 0.0)
    return phase


def exact_crossings(phase, t_stop=WINDOW[1] + 2e-9):
    """Rising zero crossings of sin(2 pi F_VCO t + phase(t)), by Newton from the unmodulated ones."""
    edges = np.arange(1, int(t_stop * F_VCO) + 1) / F_VCO
    target = 2 * np.pi * np.arange(1, edges.size + 1)
    for _ in range(6):
        step = 1e-15
        slope = 2 * np.pi * F_VCO + (phase(edges + step) - phase(edges - step)) / (2 * step)
        edges = edges - (2 * np.pi * F_VCO * edges + phase(edges) - target) / slope
    return edges


def quadratic_drift(t):
    # 0.2 rad over the window, some 11 degrees, as a loop still pulling in
    return 0.2 * ((t - WINDOW[0]) / (WINDOW[1] - WINDOW[0])) ** 2


@pytest.mark.parametrize("beta", [1e-3, 3e-3])
def test_modulation_known_answer(beta):
    result = spur.phase_modulation(exact_crossings(modulated_phase(beta)), F_REF, *WINDOW)
    assert result.rad == pytest.approx(beta, rel=1e-3)
    assert result.dbc == pytest.approx(20 * math.log10(beta / 2), abs=0.01)
    assert result.residual_rad < 1e-6


def test_modulation_sign_and_phase():
    # phase(t) = beta sin(w t) = Re(-j beta exp(j w t)), and a leading phase is positive
    result = spur.phase_modulation(exact_crossings(modulated_phase(2e-3, offset=0.0)), F_REF, *WINDOW)
    assert result.coefficient.real == pytest.approx(0.0, abs=2e-6)
    assert result.coefficient.imag == pytest.approx(-2e-3, rel=1e-3)


@pytest.mark.parametrize("beta", [1e-3, 3e-3])
def test_modulation_under_a_quadratic_drift(beta):
    edges = exact_crossings(modulated_phase(beta, drift=quadratic_drift))
    result = spur.phase_modulation(edges, F_REF, *WINDOW)
    assert result.rad == pytest.approx(beta, rel=1e-3)
    # a straight line leaves the drift in, and it leaks into the modulation
    linear = spur.phase_modulation(edges, F_REF, *WINDOW, degree=1)
    assert linear.residual_rad > 5e-3
    assert abs(linear.coefficient - result.coefficient) > 1e-4


def test_frequency_offset_of_the_carrier_is_drift():
    def shifted(t):
        return 2 * np.pi * 3e6 * t + 1e-3 * np.sin(2 * np.pi * F_REF * t)
    assert spur.phase_modulation(exact_crossings(shifted), F_REF, *WINDOW).rad == pytest.approx(1e-3, rel=1e-3)


@pytest.mark.parametrize("f_mod", [F_REF / 2, 2 * F_REF])
def test_modulation_at_another_frequency(f_mod):
    edges = exact_crossings(modulated_phase(3e-3, f_mod))
    assert spur.phase_modulation(edges, F_REF, *WINDOW).rad < 0.05 * 3e-3
    assert spur.phase_modulation(edges, f_mod, *WINDOW).rad == pytest.approx(3e-3, rel=1e-3)


@pytest.mark.parametrize("beta", [1e-3, 3e-3])
def test_modulation_of_a_waveform(beta):
    t = np.arange(0.0, WINDOW[1] + 1e-9, 1e-12)
    phase = modulated_phase(beta, drift=quadratic_drift)
    v = 0.6 + 0.47 * np.sin(2 * np.pi * F_VCO * t + phase(t))
    result = spur.waveform_phase_modulation(t, v, 0.6, F_REF, *WINDOW)
    assert result.rad == pytest.approx(beta, rel=5e-3)


@pytest.mark.parametrize("window, message", [
    ((START, START + 9.5 * T_REF), r"9.5000 periods .* a whole number of at least 2"),
    ((START, START + T_REF), r"1.0000 periods .* a whole number of at least 2"),
    ((0.0, 2 * T_REF), r"runs outside the crossings"),
    ((START, START + 20 * T_REF), r"runs outside the crossings"),
    ((START + T_REF, START), r"empty window"),
    ((math.nan, START), r"t_start is nan"),
])
def test_modulation_bad_windows(window, message):
    with pytest.raises(MeasureError, match=message):
        spur.phase_modulation(exact_crossings(modulated_phase(1e-3)), F_REF, *window)


def test_modulation_bad_crossings():
    edges = exact_crossings(modulated_phase(1e-3))
    with pytest.raises(MeasureError, match=r"crossings are missing"):
        spur.phase_modulation(None, F_REF, *WINDOW)
    with pytest.raises(MeasureError, match=r"crossings must be numbers"):
        spur.phase_modulation(["1e-9", "x"], F_REF, *WINDOW)
    with pytest.raises(MeasureError, match=r"edges holds 1 NaN"):
        spur.phase_modulation(np.where(np.arange(edges.size) == 100, math.nan, edges), F_REF, *WINDOW)
    swapped = edges.copy()
    swapped[[100, 101]] = swapped[[101, 100]]
    with pytest.raises(MeasureError, match=r"do not increase at index 101"):
        spur.phase_modulation(swapped, F_REF, *WINDOW)
    with pytest.raises(MeasureError, match=r"1.99 carrier periods apart"):
        spur.phase_modulation(np.delete(edges, 150), F_REF, *WINDOW)
    with pytest.raises(MeasureError, match=r"must be a number"):
        spur.phase_modulation(edges, "200 MHz", *WINDOW)
    with pytest.raises(MeasureError, match=r"degree must be a whole number"):
        spur.phase_modulation(edges, F_REF, *WINDOW, degree=2.5)
    with pytest.raises(MeasureError, match=r"degree must be a whole number"):
        spur.phase_modulation(edges, F_REF, *WINDOW, degree=None)


def test_modulation_needs_enough_crossings():
    # a 1 GHz carrier gives only 5 crossings a modulation period
    edges = START - 1e-9 + np.arange(60) * 1e-9
    with pytest.raises(MeasureError, match=r"50 crossings in the window, at least 80 are needed"):
        spur.phase_modulation(edges, F_REF, *WINDOW)


def test_modulation_of_a_bad_waveform():
    t = np.arange(0.0, WINDOW[1] + 1e-9, 1e-12)
    v = 0.6 + 0.47 * np.sin(2 * np.pi * F_VCO * t)
    with pytest.raises(MeasureError, match=r"runs outside the data"):
        spur.waveform_phase_modulation(t, v, 0.6, F_REF, WINDOW[0], WINDOW[1] + 2e-9)
    with pytest.raises(MeasureError, match=r"only 0 times"):
        spur.waveform_phase_modulation(t, v, 2.0, F_REF, *WINDOW)
    with pytest.raises(MeasureError, match=r"signal vector is missing"):
        spur.waveform_phase_modulation(t, None, 0.6, F_REF, *WINDOW)
    garbled = v.copy()
    garbled[5000] = math.nan
    with pytest.raises(MeasureError, match=r"v holds 1 NaN"):
        spur.waveform_phase_modulation(t, garbled, 0.6, F_REF, *WINDOW)
