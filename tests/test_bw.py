"""Tests of the bw bench: its loop-only fit, the idle stand-ins and the check that they stayed idle."""
from pathlib import Path

import numpy as np
import pytest

from bench import bw, fit, model, modelsim
from bench.ngspice import BenchError
from pllmeas import phasenoise

NOMINAL = Path(__file__).parent / "cases" / "model_params_nominal.txt"
LOOP_NAMES = ("vdd", "temp", "code_ref", "track_ref", "vtune_ref", "lpf_r", "lpf_c1", "lpf_c2", "vmid", "vmid_r",
              "vmid_r_zero")
LOOP_TABLES = ("vco_vtune", "vco_invf2", "vco_bit", "vco_track", "vco_amp", "pd_phase", "pd_charge", "div32_delay",
               "div128_delay")


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    return modelsim.build(tmp_path_factory.mktemp("bw_build"), fast_build=True)


def loop_part(params):
    """The nominal file's oscillator, detector, divider, filter and bias entries, at its middle temperature
    thrice."""
    kept = {name: params[name] for name in LOOP_NAMES}
    kept["temp"] = [params["temp"][1]] * 3
    for index in range(3):
        kept.update({f"{table}_t{index}": params[f"{table}_t1"] for table in LOOP_TABLES})
    return kept


# the stand-ins

def test_idle_stand_ins_complete_a_parameter_file(tmp_path):
    nominal = modelsim.read_params(NOMINAL)
    path = fit.write_params(tmp_path / "params.txt", loop_part(nominal) | bw.idle_entries(nominal["vdd"]))
    assert set(modelsim.read_params(path)) == set(nominal)


def test_step_on_idle_stand_ins_gives_the_full_file_figures(binary, tmp_path):
    nominal = modelsim.read_params(NOMINAL)
    path = fit.write_params(tmp_path / "params.txt", loop_part(nominal) | bw.idle_entries(nominal["vdd"]))
    short = bw.loop_figures(path, tmp_path / "short", 27.0)
    full = model.closed_loop(binary, NOMINAL, nominal, tmp_path / "full", 27.0)
    assert short[0] == pytest.approx(full[0] / 1e6, rel=1e-6)
    assert short[1] == pytest.approx(full[1], abs=1e-6)
    # the sampled loop lies near the continuous-time estimate, far from half or twice it
    estimate = phasenoise.bandwidth(phasenoise.loop_from_params(nominal, 27.0)) / 1e6
    assert 0.8 * estimate < short[0] < 1.25 * estimate
    assert 0 < short[1] < 3


def test_halving_c1_raises_the_peaking(binary, tmp_path):
    nominal = modelsim.read_params(NOMINAL)
    entries = loop_part(nominal) | bw.idle_entries(nominal["vdd"])
    base = bw.loop_figures(fit.write_params(tmp_path / "base.txt", entries), tmp_path / "base", 27.0)
    entries["lpf_c1"] = nominal["lpf_c1"] / 2
    half = bw.loop_figures(fit.write_params(tmp_path / "half.txt", entries), tmp_path / "half", 27.0)
    assert half[1] > base[1] + 0.3


# the idle check

def record(cycles=50, **columns):
    data = {name: np.zeros(cycles) for name in modelsim.COLUMNS}
    data.update({"code": np.full(cycles, 28.0), "units": np.full(cycles, 2.0), "loop_en": np.ones(cycles),
                 "pd_en": np.ones(cycles)})
    for name, values in columns.items():
        data[name] = np.asarray(values, dtype=float) * np.ones(cycles)
    return data


def test_idle_record_passes():
    bw.check_idle(record())


@pytest.mark.parametrize("column, values", [
    ("helper_charge_c", np.r_[np.zeros(49), 1e-15]),
    ("fll_active", np.r_[np.zeros(10), np.ones(40)]),
    ("win_lo", np.r_[np.zeros(49), 1.0]),
    ("win_hi", np.r_[np.zeros(2), np.ones(48)]),
    ("code", np.r_[np.full(25, 28.0), np.full(25, 29.0)]),
    ("units", np.r_[np.full(25, 3.0), np.full(25, 2.0)]),
    ("pd_en", np.r_[np.ones(30), np.zeros(20)]),
])
def test_idle_check_refuses_a_block_that_acted(column, values):
    with pytest.raises(BenchError, match=column):
        bw.check_idle(record(**{column: values}))


def test_idle_check_passes_the_helper_flag_of_the_start_row():
    bw.check_idle(record(fll_active=np.r_[1.0, np.zeros(49)]))


def test_idle_check_refuses_a_missing_column():
    data = record()
    del data["helper_charge_c"]
    with pytest.raises(BenchError, match="helper_charge_c"):
        bw.check_idle(data)


# the loop-only fit

def fake_oscillator(temp, shift=0.0):
    fitted = {"vtune": [0.2, 0.6, 1.0], "invf2": [2.6e-20 + shift, 2.44e-20 + shift, 2.3e-20 + shift],
              "bit": [1e-22 * 2 ** k for k in range(6)], "track": 5e-23, "amp": 0.47 + shift * 1e20,
              "check_hz": [2e6, -3e6]}
    return {"fit": fitted, "lock_vtune": 0.63 + temp / 1e4, "inside": True, "frequency": 6.4e9,
            "pd_phase": [0.0, 120.0, 240.0], "pd_charge": [1e-13, -1e-13, 0.0], "lock_phase": 350.0,
            "kpd": 1.4e-13, "peak": 1.7e-13, "pd_rms": 1e-15, "lock_offset_hz": 4e5, "cpu_vco": 1.0,
            "cpu_lock": 1.5}


def fake_divider(temp):
    return {"div32": 18e-12 + temp * 0.15e-12, "div128": 100e-12 + temp * 0.15e-12, "period": 1 / 6.4e9, "cpu": 0.9}


def fake_runs(temps):
    return {"code": 28, "search_vtune": 0.64, "cpu_search": 1.2,
            "oscillator": {temp: fake_oscillator(temp, shift=temp * 1e-24) for temp in temps},
            "divider": {temp: fake_divider(temp) for temp in temps},
            "filter": {"figures": {"lpf_r": 2200.0, "lpf_c1": 62e-12, "lpf_c2": 1.4e-12, "vmid_r": 930.0,
                                   "vmid_r_zero": 460.0}, "cpu": 0.2},
            "bias": {"figures": {"vmid": 0.61, "vlo": 0.36, "vhi": 0.86}, "cpu": 0.3}}


def test_loop_entries_take_each_temperature_from_its_own_run():
    temps = [-40.0, 27.0, 125.0]
    env = {"vdd": 1.2, "temp": 27.0}
    entries = fit.loop_entries(env, temps, fake_runs(temps))
    assert entries["vtune_ref"] == pytest.approx(0.63 + 27.0 / 1e4)
    assert entries["vco_invf2_t0"][1] == pytest.approx(2.44e-20 - 40e-24)
    assert entries["vco_invf2_t2"][1] == pytest.approx(2.44e-20 + 125e-24)
    assert entries["lpf_c1"] == 62e-12 and entries["vmid"] == 0.61 and entries["code_ref"] == 28
    assert entries["temp"] == temps
    assert entries["div32_delay_t2"] == pytest.approx(18e-12 + 125 * 0.15e-12)
    assert entries["div128_delay_t0"] == pytest.approx(100e-12 - 40 * 0.15e-12)


# stand-ins for the simulation jobs, at module level so that the fit's worker pool can take them

def fake_search(*args):
    return 28, 0.64


def fake_oscillator_job(env, temp, *rest):
    return fake_oscillator(temp)


def fake_missing_oscillator_job(env, temp, *rest):
    return fake_oscillator(temp) | {"inside": False}


def fake_divider_job(env, temp, *rest):
    return fake_divider(temp)


def fake_development_job(env, temp, deck, names, folder):
    return {"figures": fake_runs([temp])["filter" if deck == "lpf_dev" else "bias"]["figures"], "cpu": 0.1}


def refused_job(*args):
    raise BenchError("a helper, window or release run was started")


@pytest.fixture
def fake_jobs(monkeypatch):
    monkeypatch.setattr(fit, "find_code", fake_search)
    monkeypatch.setattr(fit, "_oscillator_job", fake_oscillator_job)
    monkeypatch.setattr(fit, "_divider_job", fake_divider_job)
    monkeypatch.setattr(fit, "_development_job", fake_development_job)
    for name in ("_fll_job", "_window_job", "_release_job"):
        monkeypatch.setattr(fit, name, refused_job)
    return monkeypatch


def test_fit_loop_runs_only_the_loop_parts(tmp_path, fake_jobs):
    entries, notes = fit.fit_loop({"vdd": 1.14, "temp": 125.0}, 6e-12, tmp_path, workers=1)
    assert entries["temp"] == [125.0] * 3
    assert entries["vco_invf2_t0"] == entries["vco_invf2_t1"] == entries["vco_invf2_t2"]
    assert entries["vtune_ref"] == pytest.approx(0.6425)
    assert entries["div32_delay_t1"] == pytest.approx(18e-12 + 125 * 0.15e-12)
    assert not any(name.startswith(("fll_", "div32_release", "win_")) for name in entries)
    assert notes["lpf_c1_pf"] == pytest.approx(62.0)
    assert notes["check_error_mhz"] == pytest.approx(-3.0)


def test_fit_loop_fails_when_the_code_misses_the_frequency(tmp_path, fake_jobs):
    fake_jobs.setattr(fit, "_oscillator_job", fake_missing_oscillator_job)
    with pytest.raises(BenchError, match="does not reach"):
        fit.fit_loop({"vdd": 1.2, "temp": 27.0}, 6e-12, tmp_path, workers=1)


def test_the_whole_fit_would_start_the_refused_runs(tmp_path, fake_jobs):
    with pytest.raises(BenchError, match="was started"):
        fit.fit_corner({"vdd": 1.2, "temp": 27.0}, [27.0] * 3, 6e-12, tmp_path, workers=1)


def test_fit_runs_refuse_an_unknown_part(tmp_path):
    with pytest.raises(BenchError, match="fit parts"):
        fit._fit_runs(None, {"temp": 27.0}, [27.0], 6e-12, tmp_path, ("oscillator", "noise"))
