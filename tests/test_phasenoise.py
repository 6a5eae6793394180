import math
from pathlib import Path

import numpy as np
import pytest

from bench import modelsim
from pllmeas import phasenoise
from pllmeas.measure import MeasureError
from pllmeas.phasenoise import OFFSETS_HZ, budget, integrate_jitter, integrate_phase, shape

CASES = Path(__file__).parent / "cases"
F1, F2 = 1e4, 1e8
CARRIER = 6.4e9
TO_SECONDS = 1 / (2 * math.pi * CARRIER)


class FirstOrder:
    """G = f_c / (j f): the closed loop is a single pole at f_c."""

    def __init__(self, f_c, kv=2 * math.pi * 100e6):
        self.f_c = f_c
        self.kv = kv

    def gain(self, f):
        return self.f_c / (1j * np.asarray(f, dtype=float))


def band_atan(f_c, low=F1, high=F2):
    return math.atan(high / f_c) - math.atan(low / f_c)


# integration

def test_offset_grid():
    assert OFFSETS_HZ.size == 41
    assert OFFSETS_HZ[0] == pytest.approx(1e4)
    assert OFFSETS_HZ[10] == pytest.approx(1e5)
    assert OFFSETS_HZ[-1] == pytest.approx(1e8)


def test_flat_spectrum():
    s0 = 1e-14
    expected = math.sqrt(s0 * (F2 - F1)) * TO_SECONDS
    assert integrate_jitter(OFFSETS_HZ, np.full(41, s0), F1, F2, CARRIER) == pytest.approx(expected, rel=1e-9)
    assert integrate_jitter(OFFSETS_HZ, np.full(41, 2 * s0), F1, F2, CARRIER) == pytest.approx(math.sqrt(2) * expected,
                                                                                              rel=1e-9)
    assert integrate_jitter(OFFSETS_HZ, np.full(41, s0), F1, F2, CARRIER / 2) == pytest.approx(2 * expected, rel=1e-9)


def test_inverse_square_spectrum():
    a = 1e-4
    s = a / OFFSETS_HZ ** 2
    assert integrate_phase(OFFSETS_HZ, s, F1, F2) == pytest.approx(a * (1 / F1 - 1 / F2), rel=1e-9)
    # limits between grid points follow the same power law
    assert integrate_phase(OFFSETS_HZ, s, 2e4, 5e6) == pytest.approx(a * (1 / 2e4 - 1 / 5e6), rel=1e-9)


def test_inverse_spectrum():
    a = 1e-8
    assert integrate_phase(OFFSETS_HZ, a / OFFSETS_HZ, F1, F2) == pytest.approx(a * math.log(F2 / F1), rel=1e-9)


def test_zero_spectrum():
    assert integrate_phase(OFFSETS_HZ, np.zeros(41), F1, F2) == 0.0


@pytest.mark.parametrize("change", ["nan", "inf", "negative", "short", "empty"])
def test_bad_spectrum_fails(change):
    s = np.full(41, 1e-14)
    f = OFFSETS_HZ
    if change == "nan":
        s[7] = np.nan
    elif change == "inf":
        s[7] = np.inf
    elif change == "negative":
        s[7] = -1e-14
    elif change == "short":
        s = s[:-1]
    else:
        f, s = [], []
    with pytest.raises(MeasureError):
        integrate_jitter(f, s, F1, F2, CARRIER)


@pytest.mark.parametrize("low, high", [(1e3, 1e8), (1e4, 1e9), (1e6, 1e5)])
def test_limits_outside_the_spectrum_fail(low, high):
    with pytest.raises(MeasureError):
        integrate_phase(OFFSETS_HZ, np.full(41, 1e-14), low, high)


# shaping by a first-order loop

def test_white_input_source():
    f_c, s0 = 1e6, 1e-14
    out = shape("input", np.full(41, s0), OFFSETS_HZ, FirstOrder(f_c))
    variance = integrate_phase(OFFSETS_HZ, out, F1, F2)
    assert variance == pytest.approx(s0 * f_c * band_atan(f_c), rel=5e-3)
    assert variance == pytest.approx(s0 * math.pi / 2 * f_c, rel=2e-2)
    doubled = integrate_phase(OFFSETS_HZ, shape("input", np.full(41, s0), OFFSETS_HZ, FirstOrder(2 * f_c)), F1, F2)
    assert doubled == pytest.approx(s0 * 2 * f_c * band_atan(2 * f_c), rel=5e-3)


def test_inverse_square_vco_source():
    f_c, a = 1e6, 1e-2
    out = shape("vco", a / OFFSETS_HZ ** 2, OFFSETS_HZ, FirstOrder(f_c))
    variance = integrate_phase(OFFSETS_HZ, out, F1, F2)
    assert variance == pytest.approx(a / f_c * band_atan(f_c), rel=5e-3)
    assert variance == pytest.approx(a * math.pi / (2 * f_c), rel=2e-2)
    # far outside the loop the VCO is free-running
    assert out[-1] == pytest.approx(a / F2 ** 2, rel=1e-3)


def test_white_vtune_source():
    f_c, s_v = 1e6, 1e-17
    loop = FirstOrder(f_c, kv=2 * math.pi * 150e6)
    out = shape("vtune", np.full(41, s_v), OFFSETS_HZ, loop)
    expected = s_v * (150e6 / f_c) ** 2 * f_c * band_atan(f_c)
    assert integrate_phase(OFFSETS_HZ, out, F1, F2) == pytest.approx(expected, rel=5e-3)


def test_unknown_kind_fails():
    with pytest.raises(MeasureError):
        shape("output", np.full(41, 1e-14), OFFSETS_HZ, FirstOrder(1e6))


# the model's loop

def test_loop_from_nominal_params():
    # 7.76457e-14 C over 15 degrees at the 0 degree lock point, 5 ns a period: 59.317 uA/rad.
    # 1/f^2 falls 1.4496743e-22 s^2 from 0.475 to 0.725 V through 6.4 GHz at 0.6 V: 76.005 MHz/V.
    # The closed loop of those with 2.6 kohm, 62 pF and 1.2 pF falls 3 dB at 15.506 MHz.
    params = modelsim.read_params(CASES / "model_params_nominal.txt")
    loop = phasenoise.loop_from_params(params, 27.0)
    assert phasenoise.lock_phase(params, 27.0) == pytest.approx(0.0, abs=1e-6)
    assert loop.kpd == pytest.approx(59.317e-6, rel=1e-4)
    assert loop.kv == pytest.approx(2 * math.pi * 76.005e6, rel=1e-4)
    assert (loop.r, loop.c1, loop.c2) == (2600.0, 62e-12, 1.2e-12)
    assert phasenoise.bandwidth(loop) == pytest.approx(15.506e6, rel=1e-3)


def test_loop_shaping_limits():
    loop = phasenoise.Loop(kpd=59.317e-6, kv=2 * math.pi * 76.005e6, r=2600.0, c1=62e-12, c2=1.2e-12)
    ones = np.ones(41)
    assert shape("input", ones, OFFSETS_HZ, loop)[0] == pytest.approx(1.0, rel=1e-3)
    assert shape("input", ones, OFFSETS_HZ, loop)[-1] < 0.05
    assert shape("vco", ones, OFFSETS_HZ, loop)[0] < 1e-4
    s = 2j * math.pi * F2
    gain = loop.kpd * loop.kv * (1 + s * 2600 * 62e-12) / (s ** 2 * (63.2e-12 + s * 2600 * 62e-12 * 1.2e-12))
    assert shape("vco", ones, OFFSETS_HZ, loop)[-1] == pytest.approx(1 / abs(1 + gain) ** 2, rel=1e-9)


def synthetic_params(lock_deg=90.0, harmonic=1):
    phases = np.arange(0.0, 360.0, 10.0)
    charge = -3e-13 * np.sin(harmonic * np.radians(phases - lock_deg))
    params = {"temp": [-40.0, 27.0, 125.0], "vtune_ref": 0.6, "lpf_r": 2600.0, "lpf_c1": 62e-12, "lpf_c2": 1.2e-12}
    for i in range(3):
        params[f"pd_phase_t{i}"] = list(phases)
        params[f"pd_charge_t{i}"] = list(charge * (1 + i))
        params[f"vco_vtune_t{i}"] = [0.35, 0.85]
        params[f"vco_invf2_t{i}"] = [1 / 6.3e9 ** 2, 1 / 6.5e9 ** 2]
    return params


def test_lock_phase_and_temperature_blend():
    params = synthetic_params(lock_deg=90.0)
    slope = 3e-13 * math.sin(math.radians(10)) / math.radians(10) * 200e6
    assert phasenoise.lock_phase(params, 27.0) == pytest.approx(90.0, abs=1e-6)
    assert phasenoise.loop_from_params(params, 27.0).kpd == pytest.approx(2 * slope, rel=1e-6)
    # halfway from 27 to 125 degC the charge tables blend to 2.5 times the first
    assert phasenoise.loop_from_params(params, 76.0).kpd == pytest.approx(2.5 * slope, rel=1e-6)


def test_two_lock_points_fail():
    with pytest.raises(MeasureError):
        phasenoise.loop_from_params(synthetic_params(harmonic=2), 27.0)


@pytest.mark.parametrize("name", ["lpf_c1", "vtune_ref", "pd_charge_t1"])
def test_missing_parameter_fails(name):
    params = synthetic_params()
    del params[name]
    with pytest.raises(MeasureError):
        phasenoise.loop_from_params(params, 27.0)


def test_rising_detector_fails():
    params = synthetic_params()
    for i in range(3):
        params[f"pd_charge_t{i}"] = [-value for value in params[f"pd_charge_t{i}"]]
    params["vco_invf2_t1"] = params["vco_invf2_t1"][::-1]
    with pytest.raises(MeasureError):
        phasenoise.loop_from_params(params, 27.0)


# the budget

@pytest.mark.parametrize("first, second", [(1e-14, 2e-14), (2e-14, 1e-14)])
def test_budget_shares(first, second):
    loop = FirstOrder(1e6)
    result = budget({"a": ("input", np.full(41, first)), "b": ("input", np.full(41, second))}, loop)
    assert result["share"]["a"] == pytest.approx(first / (first + second), rel=1e-9)
    assert result["share"]["b"] == pytest.approx(second / (first + second), rel=1e-9)
    total = integrate_jitter(OFFSETS_HZ, result["total"], F1, F2, CARRIER)
    assert result["rj_total_s"] == pytest.approx(total, rel=1e-9)
    assert result["rj_s"]["a"] ** 2 + result["rj_s"]["b"] ** 2 == pytest.approx(total ** 2, rel=1e-9)


def test_budget_sums_parts_of_one_source():
    loop = FirstOrder(1e6)
    vco, pump = 1e-2 / OFFSETS_HZ ** 2, np.full(41, 1e-14)
    result = budget({"bias": [("vco", vco), ("input", pump)]}, loop)
    expected = shape("vco", vco, OFFSETS_HZ, loop) + shape("input", pump, OFFSETS_HZ, loop)
    assert np.allclose(result["output"]["bias"], expected, rtol=1e-12, atol=0)
    assert result["share"]["bias"] == 1.0


@pytest.mark.parametrize("sources", [{}, {"a": []}, {"a": ("input", np.full(40, 1e-14))},
                                     {"a": ("input", np.full(41, np.nan))}, {"a": ("pump", np.full(41, 1e-14))}])
def test_bad_budget_fails(sources):
    with pytest.raises(MeasureError):
        budget(sources, FirstOrder(1e6))


# Leeson's formula

def test_leeson_of_a_known_tank():
    # 2kT/P (f0 / 2Qf)^2 at 300.15 K, 1 mW, Q 10, 6.4 GHz and 1 MHz: 8.2898e-18 * 1.024e5 = -120.72 dBc/Hz
    s_phi = phasenoise.leeson([1e6], 6.4e9, 10.0, 1e-3, 27.0)
    assert s_phi[0] / 2 == pytest.approx(2 * 1.380649e-23 * 300.15 / 1e-3 * (6.4e9 / 2e7) ** 2, rel=1e-12)
    assert 10 * math.log10(s_phi[0] / 2) == pytest.approx(-120.72, abs=0.01)


def test_leeson_scales_as_the_textbook_says():
    base = phasenoise.leeson(OFFSETS_HZ, 6.4e9, 10.0, 1e-3, 27.0)
    assert phasenoise.leeson(OFFSETS_HZ, 6.4e9, 20.0, 1e-3, 27.0) == pytest.approx(base / 4)
    assert phasenoise.leeson(OFFSETS_HZ, 6.4e9, 10.0, 2e-3, 27.0) == pytest.approx(base / 2)
    assert base[:-1] / base[1:] == pytest.approx(np.full(40, 10 ** 0.2))


@pytest.mark.parametrize("args", [([1e6], 6.4e9, 0.0, 1e-3, 27.0), ([1e6], 6.4e9, 10.0, -1e-3, 27.0),
                                  ([0.0], 6.4e9, 10.0, 1e-3, 27.0), ([1e6], 6.4e9, 10.0, 1e-3, -300.0),
                                  ([1e6], math.nan, 10.0, 1e-3, 27.0)])
def test_leeson_refuses_bad_input(args):
    with pytest.raises(MeasureError):
        phasenoise.leeson(*args)


# the stated reference and supply of the system figure

def test_reference_mask_points_and_between():
    offsets = [1e3, 1e4, math.sqrt(1e4 * 1e5), 1e5, math.sqrt(1e5 * 1e6), 1e6, 1e7, 1e8]
    assert phasenoise.reference_dbc(offsets) == pytest.approx([-130, -130, -140, -150, -155, -160, -160, -160])


def test_reference_at_the_output_is_n_squared():
    assert phasenoise.reference_phase([1e6]) == pytest.approx([32 ** 2 * 2e-16])
    assert phasenoise.reference_phase([1e5], n=64) == pytest.approx([64 ** 2 * 2e-15])


def test_reference_mask_integrates_to_its_known_jitter():
    # 2e-13 (1e4 / f)^2 to 100 kHz, 2e-15 (1e5 / f) to 1 MHz, 2e-16 to 100 MHz: 2.20605e-8 rad^2 at 200 MHz
    variance = 2e-13 * 1e4 * 0.9 + 2e-15 * 1e5 * math.log(10) + 2e-16 * (1e8 - 1e6)
    jitter = math.sqrt(variance) / (2 * math.pi * 200e6)
    wide = FirstOrder(1e13)
    result = budget(phasenoise.system_sources(OFFSETS_HZ, np.zeros(41), supply_noise=0.0), wide)
    assert result["rj_s"]["reference"] == pytest.approx(jitter, rel=1e-5)
    assert jitter == pytest.approx(0.11820e-12, rel=1e-4)


def test_reference_is_low_passed_and_supply_high_passed():
    loop = FirstOrder(1e6)
    sources = phasenoise.system_sources(OFFSETS_HZ, np.full(41, 100e6), supply_noise=30e-9)
    result = budget(sources, loop)
    closed = 1 / (1 + (OFFSETS_HZ / 1e6) ** 2)
    assert result["output"]["reference"] == pytest.approx(phasenoise.reference_phase(OFFSETS_HZ) * closed)
    assert result["output"]["supply"] == pytest.approx(1e16 * 9e-16 / OFFSETS_HZ ** 2 * (1 - closed))


def test_supply_through_a_flat_pushing():
    # 30 nV/rtHz through 100 MHz/V is 9 / f^2 rad^2/Hz: 8.9991e-4 rad^2 from 10 kHz to 100 MHz
    result = budget(phasenoise.system_sources(OFFSETS_HZ, np.full(41, -100e6 + 0j)), FirstOrder(1e-6))
    assert result["rj_s"]["supply"] == pytest.approx(math.sqrt(9 * (1e-4 - 1e-8)) * TO_SECONDS, rel=1e-6)
    assert result["rj_s"]["supply"] == pytest.approx(0.74597e-12, rel=1e-4)


@pytest.mark.parametrize("gain, noise", [(np.full(40, 1e8), 30e-9), (np.full(41, np.nan), 30e-9),
                                         (np.full(41, 1e8), -30e-9)])
def test_system_sources_refuse_bad_input(gain, noise):
    with pytest.raises(MeasureError):
        phasenoise.system_sources(OFFSETS_HZ, gain, supply_noise=noise)
