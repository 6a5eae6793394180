"""Known-answer tests of the model bench's measurements on synthetic records."""
import math
from pathlib import Path

import numpy as np
import pytest

from bench import model, modelsim
from bench.ngspice import BenchError

NOMINAL = Path(__file__).parent / "cases" / "model_params_nominal.txt"
F_REF = 200e6
T_REF = 1 / F_REF
F_VCO = 32 * F_REF


@pytest.fixture(scope="module")
def params():
    return modelsim.read_params(NOMINAL)


def record(cycles=400, **columns):
    """A record of the model's columns, every level low and the phase still, with the given columns."""
    data = {name: np.zeros(cycles) for name in modelsim.COLUMNS}
    data["cycle"] = np.arange(cycles, dtype=float)
    data["time_s"] = 2e-9 + np.arange(cycles) * T_REF
    data["vtune"] = np.full(cycles, 0.6)
    for name, values in columns.items():
        data[name] = np.asarray(values, dtype=float) * np.ones(cycles)
    return data


def steps(cycles, at, before=0.0, after=1.0):
    return np.where(np.arange(cycles) >= at, after, before)


# lock time

def test_lock_time_is_the_later_of_lock_and_settling():
    phase = np.where(np.arange(400) < 150, 40.0 * np.exp(-np.arange(400) / 30.0) + 20.0, 20.0)
    phase[100] = 30.0
    data = record(error_deg=phase)
    summary = {"start_time_s": data["time_s"][10], "locked_time_s": data["time_s"][60]}
    # the phase last lies more than 5 degrees from 20 at cycle 100
    assert model.lock_time(data, summary, "x") == pytest.approx(91 * T_REF)
    summary["locked_time_s"] = data["time_s"][200]
    assert model.lock_time(data, summary, "x") == pytest.approx(190 * T_REF)
    assert model.lock_time(data, dict(summary, locked_time_s=-1.0), "x") is None
    with pytest.raises(BenchError, match="never wrote start"):
        model.lock_time(data, dict(summary, start_time_s=-1.0), "x")
    with pytest.raises(BenchError, match="settled stretch"):
        model.lock_time(data, dict(summary, locked_time_s=data["time_s"][350]), "x")


def test_a_phase_still_moving_at_the_end_is_no_lock():
    data = record(error_deg=np.linspace(0.0, 100.0, 400))
    summary = {"start_time_s": data["time_s"][0], "locked_time_s": data["time_s"][50]}
    assert model.lock_time(data, summary, "x") is None


# hand-over

def test_rises_of_a_level():
    assert model.rises([0, 1, 1, 0, 0, 1, 0, 1]) == [1, 5, 7]
    assert model.rises([1, 1, 0]) == []


@pytest.mark.parametrize("error_hz", [3e6, -7.5e6])
def test_handover_error_from_the_phase_slope(error_hz):
    cycles = np.arange(400)
    phase = 360 * error_hz / F_REF * cycles
    # after pd_en the detector holds the phase, which must not enter the figure
    phase[120:] = phase[120]
    data = record(error_deg=phase, pd_en=steps(400, 120) - steps(400, 300), fll_en=1 - steps(400, 120))
    data["pd_en"][350:] = 1.0
    errors = model.handover_errors(data)
    assert len(errors) == 2
    assert errors[0] == pytest.approx(error_hz, rel=1e-9)
    assert errors[1] == pytest.approx(0.0, abs=1.0)
    with pytest.raises(BenchError, match="fewer than"):
        model.handover_errors(record(pd_en=steps(400, 3)))


def test_both_pumps_cycles_count_only_with_the_loop_closed():
    data = record(pd_en=steps(400, 100), fll_en=1 - steps(400, 104), loop_en=steps(400, 102))
    assert model.both_pumps_cycles(data) == 2
    assert model.both_pumps_cycles(record(pd_en=steps(400, 100), fll_en=1 - steps(400, 100), loop_en=1)) == 0


def test_handover_slips_once_the_phase_is_held():
    cycles = 400
    k = np.arange(cycles)
    pd_en = steps(cycles, 100)
    # pulled in from 170 degrees beyond the lock point at 10: no slip
    phase = np.where(k < 100, 190.0, 10.0 + 170.0 * np.exp(-(k - 100) / 20.0))
    assert model.handover_slips(record(error_deg=phase, pd_en=pd_en), 10.0) == 0
    # from 175 degrees behind the point at 370 on to the point at 10 below it: the first neighbour, no slip
    phase = np.where(k < 100, 195.0, np.maximum(195.0 - 2.0 * (k - 100), 10.0))
    assert model.handover_slips(record(error_deg=phase, pd_en=pd_en), 10.0) == 0
    # held at 10, then carried on to the point at 730: two slips upwards
    phase = np.where(k < 100, 10.0, np.where(k < 150, 10.0, np.minimum(10.0 + 4.0 * (k - 150), 730.0)))
    assert model.handover_slips(record(error_deg=phase, pd_en=pd_en), 10.0) == 2
    # held at 10, then one slip downwards; nothing is counted while pd_en is low
    phase = np.where(k < 150, 10.0, np.maximum(10.0 - 3.0 * (k - 150), -350.0))
    assert model.handover_slips(record(error_deg=phase, pd_en=pd_en), 10.0) == 1
    assert model.handover_slips(record(error_deg=phase, pd_en=0), 10.0) == 0


def test_final_phase_in_one_turn():
    assert model.final_phase(record(error_deg=-710.0)) == pytest.approx(10.0)
    assert model.final_phase(record(error_deg=725.0)) == pytest.approx(5.0)


def test_worst_in_either_order_and_on_a_tie():
    a, b, c = {"name": "a", "time": 1.0}, {"name": "b", "time": 2.0}, {"name": "c", "time": 2.0}
    assert model.worst([a, b], lambda r: r["time"]) is b
    assert model.worst([b, a], lambda r: r["time"]) is b
    assert model.worst([b, c, a], lambda r: r["time"]) is b
    with pytest.raises(BenchError):
        model.worst([], lambda r: r["time"])


def test_report_handover_picks_the_largest_error_of_either_sign(params):
    results = [{"name": "a", "handover_hz": [2e6, -5e6], "both_on": 0, "slips": 0},
               {"name": "b", "handover_hz": [4e6], "both_on": 3, "slips": 1}]
    for order in (results, results[::-1]):
        found = model.report_handover(order, params, 27.0)
        assert found["handover_error_mhz"] == pytest.approx(5.0)
        assert found["both_pumps_cycles"] == 3 and found["handover_slips"] == 1
    with pytest.raises(BenchError, match="never rose"):
        model.report_handover([dict(results[0], handover_hz=[])], params, 27.0)


def test_events_of_a_sequence():
    data = record(loop_en=steps(400, 10), fll_en=steps(400, 10) - steps(400, 200), pd_en=steps(400, 200),
                  div_rst=steps(400, 12) - steps(400, 16))
    assert model.events(data)[:4] == [(10, data["time_s"][10], "fll_en", 1), (10, data["time_s"][10], "loop_en", 1),
                                      (12, data["time_s"][12], "div_rst", 1), (16, data["time_s"][16], "div_rst", 0)]
    assert (200, data["time_s"][200], "pd_en", 1) in model.events(data)


# set-ups from the nominal parameter file (16 MHz a code, 76 MHz/V, vmid at the fit's vtune)

def test_lattice_steps_cover_one_period_in_20_ps():
    delays = model.lattice_delays()
    assert delays[0] == 0.0 and max(np.diff(delays)) <= 20e-12
    assert delays[-1] + delays[1] == pytest.approx(1 / F_VCO)


def test_close_errors_and_lock_in_of_the_nominal_file(params):
    assert model.lsb_hz(params, 27.0) == pytest.approx(16e6, rel=0.03)
    largest, precharge = model.close_errors(params, 27.0)
    assert precharge == pytest.approx(0.0, abs=1e3)
    assert largest == pytest.approx(model.lsb_hz(params, 27.0) / 2)
    lock = modelsim.lock_phase(params, 27.0)
    kpd = -(modelsim.pd_charge(params, lock + 1, 27.0) - modelsim.pd_charge(params, lock - 1, 27.0)) \
        / math.radians(2) * F_REF
    assert model.lock_in_hz(params, 27.0) == pytest.approx(kpd * params["lpf_r"] * 76e6, rel=0.02)


def test_preset_and_cold_cases_sweep_the_lattice_and_the_error(params, tmp_path):
    shifted = tmp_path / "low_vmid.txt"
    shifted.write_text(NOMINAL.read_text().replace("vmid 0 0.6", "vmid 0 0.55"))
    low = modelsim.read_params(shifted)
    largest, precharge = model.close_errors(low, 27.0)
    assert precharge == pytest.approx(-76e6 * 0.05, rel=0.03)
    assert largest == pytest.approx(model.lsb_hz(low, 27.0) / 2 - precharge)
    cases = dict(model.preset_cases(low, 27.0))
    assert len(cases) == 2 * model.LATTICE_STEPS * len(model.ERROR_SHARES) * len(model.PRESET_PHASES)
    warm, cold = cases["preset_w1_l3_e+1.0_p90"], cases["preset_w0_l3_e-1.0_p90"]
    assert warm["vco_offset_hz"] == pytest.approx(largest) and warm["warm"] == 1
    # with the precharge the offset makes up the difference, so the error at Close is the share asked for
    assert cold["vco_offset_hz"] + precharge == pytest.approx(-largest) and cold["warm"] == 0
    assert warm["pd_delay_s"] == pytest.approx(3 / (model.LATTICE_STEPS * F_VCO))
    colds = dict(model.cold_cases(params, 27.0))
    assert len(colds) == model.LATTICE_STEPS * len(model.COLD_CASES)
    assert {round(case["vco_offset_hz"] / (model.lsb_hz(params, 27.0) / 2), 3) for case in colds.values()} == \
        {round(share, 3) for _, share in model.COLD_CASES}


def test_report_locks_counts_failures_and_locks_outside_the_zone(params, capsys):
    results = [{"name": "a", "time": 1e-6, "locked": True, "offset": 0.0, "helper": 0.0},
               {"name": "b", "time": 8e-6, "locked": False, "offset": 0.0, "helper": 0.0},
               {"name": "c", "time": 2e-6, "locked": True, "offset": 0.45e-9, "helper": -3e-15}]
    longest, outside, charge = model.report_locks("preset", results, params, 27.0)
    assert longest == 8e-6 and outside == 1 and charge == pytest.approx(3e-15)
    assert "1 without lock: b" in capsys.readouterr().out
