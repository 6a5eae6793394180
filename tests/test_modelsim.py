import math
from pathlib import Path

import numpy as np
import pytest

from bench import modelsim
from bench.modelsim import ModelError

NOMINAL = Path(__file__).parent / "cases" / "model_params_nominal.txt"
F_REF = 200e6
F_VCO = 32 * F_REF


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    return modelsim.build(tmp_path_factory.mktemp("model_build"))


@pytest.fixture(scope="module")
def params():
    return modelsim.read_params(NOMINAL)


def run(binary, tmp_path, name="run", params_path=NOMINAL, **scenario):
    return modelsim.run(binary, params_path, scenario, tmp_path, name, timeout_s=120)


# oscillator

@pytest.mark.parametrize("vtune, code, units, temp", [
    (0.7, 29, 3, 60.0),
    (0.45, 35, 1, -40.0),
    (0.95, 32, 2, 150.0),
])
def test_open_loop_frequency_follows_the_inverse_square_composition(binary, params, tmp_path, vtune, code, units, temp):
    _, summary = run(binary, tmp_path, mode="levels", code=code, units=units, pd_en=0, fll_en=0, vtune=vtune,
                     vzero=vtune, temp=temp, cycles=400)
    expected = modelsim.vco_frequency(params, vtune, code, units, temp)
    assert summary["frequency_hz"] == pytest.approx(expected, rel=1e-8)
    assert abs(expected - F_VCO) > 1e6


def test_frequency_known_answers(params):
    # the nominal file was written for 6.4 GHz at 0.6 V and 27 degC, 76 MHz/V, 16 MHz a code, -0.35 MHz/degC
    assert modelsim.vco_frequency(params, 0.6, 32, 2, 27.0) == pytest.approx(F_VCO, rel=1e-9)
    slope = (modelsim.vco_frequency(params, 0.61, 32, 2, 27.0) - modelsim.vco_frequency(params, 0.59, 32, 2, 27.0)) / 0.02
    assert slope == pytest.approx(76e6, rel=0.01)
    assert modelsim.vco_frequency(params, 0.6, 33, 2, 27.0) - F_VCO == pytest.approx(-16e6, rel=0.02)
    assert modelsim.vco_frequency(params, 0.6, 32, 2, 125.0) - F_VCO == pytest.approx(-0.35e6 * 98, rel=0.01)


def test_phase_step_moves_the_sampled_phase_by_the_step(binary, tmp_path):
    step_s = 10e-12
    record, _ = run(binary, tmp_path, mode="levels", pd_en=0, fll_en=0, vtune=0.6, vzero=0.6, phase_deg=20.0,
                    step_s=step_s, step_cycle=50, cycles=100)
    moved = np.diff(record["error_deg"])
    assert record["sampled_deg"][0] == pytest.approx(20.0, abs=1e-6)
    assert moved[49] - moved[48] == pytest.approx(360 * F_VCO * step_s, rel=1e-4)
    assert np.abs(np.delete(moved, 49) - moved[0]).max() < 1e-6


# filter and detector

def test_filter_conserves_the_pump_charge(binary, params, tmp_path):
    record, summary = run(binary, tmp_path, mode="levels", pd_en=1, fll_en=0, vtune=0.6, vzero=0.6,
                          phase_deg=60.0, cycles=40)
    stored = params["lpf_c1"] * (summary["vzero"] - 0.6) + params["lpf_c2"] * (summary["vtune"] - 0.6)
    delivered = sum(modelsim.pd_charge(params, phase, 27.0) for phase in record["sampled_deg"][:-1])
    assert stored == pytest.approx(summary["pump_charge"], rel=1e-9)
    assert summary["pump_charge"] == pytest.approx(delivered, rel=1e-6)
    assert summary["pump_charge"] < -1e-13


def test_precharge_matches_the_two_node_solution(binary, params, tmp_path):
    record, _ = run(binary, tmp_path, mode="levels", loop_en=0, pd_en=0, fll_en=0, vtune=0.2, vzero=1.0, cycles=30)
    r, c1, c2 = params["lpf_r"], params["lpf_c1"], params["lpf_c2"]
    g_zero, g_tune = 1 / params["vmid_r_zero"], 1 / params["vmid_r"]
    a = np.array([[-(1 / r + g_zero) / c1, 1 / (r * c1)], [1 / (r * c2), -(1 / r + g_tune) / c2]])
    values, vectors = np.linalg.eig(a)
    start = np.linalg.solve(vectors, np.array([1.0, 0.2]) - params["vmid"])
    for k in (1, 5, 29):
        elapsed = record["time_s"][k] - record["time_s"][0]
        vzero, vtune = params["vmid"] + vectors @ (start * np.exp(values * elapsed))
        assert record["vtune"][k] == pytest.approx(vtune, abs=1e-6)
        assert record["vzero"][k] == pytest.approx(vzero, abs=1e-6)


def test_in_lock_start_places_the_phase_and_div32(binary, params, tmp_path):
    offset = modelsim.div32_offsets(params, 27.0)[30]
    record, _ = run(binary, tmp_path, mode="inlock", phase_deg=modelsim.lock_phase(params, 27.0),
                    div32_offset_s=offset + 20e-12, cycles=50)
    assert record["div32_offset_s"][1] == pytest.approx(offset, abs=1e-13)
    assert np.abs(record["error_deg"] - record["error_deg"][0]).max() < 0.01
    assert not record["fll_active"][1:].any()


def test_in_lock_start_with_a_divider_delay_below_zero(binary, params, tmp_path):
    extra = -100e-12
    offset = modelsim.div32_offsets(params, 27.0, extra)[31]
    record, _ = run(binary, tmp_path, mode="inlock", phase_deg=modelsim.lock_phase(params, 27.0), div_delay_s=extra,
                    div32_offset_s=offset, cycles=50)
    assert np.allclose(record["div32_offset_s"][1:], offset, atol=1e-13)
    assert np.abs(record["error_deg"] - record["error_deg"][0]).max() < 0.01


def test_hooks_offset_the_vco_and_stop_the_divider(binary, params, tmp_path):
    _, summary = run(binary, tmp_path, mode="levels", pd_en=0, fll_en=0, vtune=0.6, vzero=0.6, vco_offset_hz=2e6,
                     vco_offset_at=0.0, cycles=200)
    assert summary["frequency_hz"] == pytest.approx(modelsim.vco_frequency(params, 0.6, 32, 2, 27.0) + 2e6, rel=1e-8)
    record, _ = run(binary, tmp_path, mode="inlock", phase_deg=0.0, div32_offset_s=61e-12, div_stop_at=100e-9,
                    cycles=60)
    late = record["time_s"] > 115e-9
    assert record["fll_active"][late].all() and not record["fll_active"][1:15].any()


def test_preset_start_locks(binary, params, tmp_path):
    record, summary = run(binary, tmp_path, mode="preset", warm=1, vtune=0.6, vzero=0.6, start_at="close",
                          phase_deg=modelsim.lock_phase(params, 27.0),
                          div32_offset_s=modelsim.div32_offsets(params, 27.0)[31], cycles=600, after_lock=50)
    assert 0 < summary["locked_time_s"] - summary["start_time_s"] < 1e-6
    assert record["locked"][-1] == 1 and record["pd_en"][-1] == 1 and record["fll_en"][-1] == 0


# failures that must stop a run

@pytest.mark.parametrize("scenario, message", [
    (dict(mode="levels", loop_en=0, pd_en=1, fll_en=0, vtune=0.6), "loop switch is open"),
    (dict(mode="levels", pd_en=0, fll_en=0, vtune=1.3), "outside the rails"),
    (dict(mode="levels", pd_en=0, fll_en=0, vtune=0.6, max_steps=50), "time-out"),
])
def test_a_broken_rule_stops_the_run(binary, tmp_path, scenario, message):
    with pytest.raises(ModelError, match=message):
        run(binary, tmp_path, cycles=100, **scenario)


@pytest.mark.parametrize("edit, message, syntax", [
    (lambda lines: lines + ["lpf_r 0 2.6k"], "not a number", True),
    (lambda lines: lines + ["lpf_r 0 2600"], "given twice", True),
    (lambda lines: lines[:5] + [""] + lines[5:], "blank line", True),
    (lambda lines: lines + ["extra 0 1 2"], "name index value", True),
    (lambda lines: [line.replace("vco_vtune_t1 3 ", "vco_vtune_t1 7 ") for line in lines], "misses index 3", True),
    (lambda lines: [line for line in lines if not line.startswith("lpf_c2 ")], "no entry lpf_c2 0", False),
    (lambda lines: [line.replace("temp 2 125", "temp 2 0") for line in lines], "ascending temperatures", False),
])
def test_a_garbled_parameter_file_fails(binary, tmp_path, edit, message, syntax):
    path = tmp_path / "garbled.txt"
    path.write_text("\n".join(edit(NOMINAL.read_text().splitlines())) + "\n")
    with pytest.raises(ModelError, match=message):
        run(binary, tmp_path, params_path=path, mode="levels", pd_en=0, vtune=0.6, cycles=10)
    if syntax:
        with pytest.raises(ModelError):
            modelsim.read_params(path)


def test_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(ModelError, match="no record"):
        modelsim.read_record(tmp_path / "absent.csv")
    path = tmp_path / "garbled.csv"
    path.write_text(",".join(modelsim.COLUMNS) + "\n" + ",".join(["1"] * len(modelsim.COLUMNS)) + "\n1,2,x\n")
    with pytest.raises(ModelError, match="garbled"):
        modelsim.read_record(path)


def test_a_scenario_setting_must_be_a_plusarg():
    with pytest.raises(ModelError, match="plusarg"):
        modelsim.plusargs({"phase": 1})
    with pytest.raises(ModelError):
        modelsim.plusargs({"step_s": math.nan})


# lock points and zones of the nominal file

def test_lock_points_and_zones(params):
    assert modelsim.lock_phase(params, 27.0) == pytest.approx(0.0, abs=0.02) or \
        modelsim.lock_phase(params, 27.0) == pytest.approx(360.0, abs=0.02)
    assert modelsim.zone_edges(params, "active", 27.0) == pytest.approx((-0.4e-9, 0.4e-9), abs=2e-12)
    assert modelsim.zone_edges(params, "far", 27.0) == pytest.approx((-0.8e-9, 0.8e-9), abs=2e-12)
    offsets = modelsim.div32_offsets(params, 27.0)
    assert min(offsets, key=abs) == pytest.approx(61e-12, abs=1e-15)
    assert offsets[1] - offsets[0] == pytest.approx(1 / F_VCO)


# helper charge, clamp and compliance

def stiff_params(tmp_path):
    """The nominal file with 1 nF on vtune, so that a helper kick barely moves the voltage it meets."""
    path = tmp_path / "stiff.txt"
    path.write_text(NOMINAL.read_text().replace("lpf_c2 0 1.2e-12", "lpf_c2 0 1e-09"))
    return path


def kicks(binary, params, tmp_path, offset, vtune):
    """(offset, delivered charge) of the first comparisons of a helper alone with div32 at this offset."""
    period = 1 / F_VCO
    phase = ((modelsim.blend(params, "div32_delay", 27.0) - offset) / period * 360) % 360
    correction = F_VCO - modelsim.vco_frequency(params, vtune, 32, 2, 27.0)
    record, _ = run(binary, tmp_path, params_path=stiff_params(tmp_path), mode="inlock", pd_en=0, fll_en=1,
                    phase_deg=phase, div32_offset_s=offset, vtune=vtune, vzero=vtune, vco_offset_hz=correction,
                    vco_offset_at=0.0, cycles=8)
    # a comparison that ends on div32 delivers before the next reference edge, one that ends on ref_clk after it
    late = 1 if offset < 0 else 0
    return [(record["div32_offset_s"][k], record["helper_charge_c"][k + late]) for k in range(2, 6)]


@pytest.mark.parametrize("offset, vtune, expected_fc", [
    (0.398e-9, 0.6, 0.0),
    (-0.398e-9, 0.6, 0.0),
    (0.402e-9, 0.6, 450.3 + 119.4 * 0.002 / 0.399),
    (-0.402e-9, 0.6, -(450.3 + 119.4 * 0.002 / 0.399)),
    (0.6e-9, 0.82, (450.3 + 119.4 * 0.2 / 0.399) * (0.9 - 0.2 * 0.07 / 0.15)),
    (-0.6e-9, 0.82, -(450.3 + 119.4 * 0.2 / 0.399)),
    (0.6e-9, 0.87, 0.0),
    (-0.6e-9, 0.87, -(450.3 + 119.4 * 0.2 / 0.399)),
    (-0.6e-9, 0.34, 0.0),
    (0.6e-9, 0.34, 450.3 + 119.4 * 0.2 / 0.399),
])
def test_helper_charge_follows_its_flag_its_compliance_and_the_clamp(binary, params, tmp_path, offset, vtune,
                                                                     expected_fc):
    for at, charge in kicks(binary, params, tmp_path, offset, vtune):
        assert at == pytest.approx(offset, abs=0.5e-12)
        assert charge * 1e15 == pytest.approx(expected_fc, rel=5e-3, abs=0.5)
        assert charge * 1e15 == pytest.approx(modelsim.fll_charge(params, at, vtune, 27.0) * 1e15
                                              * (not (vtune > 0.85 and at > 0 or vtune < 0.35 and at < 0)), rel=5e-3,
                                              abs=0.5)


def test_helper_flags_step_at_the_fitted_edges(binary, params, tmp_path):
    for offset, active, far in ((0.398e-9, 0, 0), (0.402e-9, 1, 0), (-0.402e-9, 1, 0), (0.79e-9, 1, 0),
                                (0.81e-9, 1, 1), (-0.81e-9, 1, 1)):
        period = 1 / F_VCO
        phase = ((modelsim.blend(params, "div32_delay", 27.0) - offset) / period * 360) % 360
        record, _ = run(binary, tmp_path, params_path=stiff_params(tmp_path), mode="inlock", pd_en=0, fll_en=0,
                        phase_deg=phase, div32_offset_s=offset, cycles=6)
        assert list(record["fll_active"][2:]) == [active] * 4
        assert list(record["fll_far"][2:]) == [far] * 4


def test_python_helper_charge_known_answers(params):
    assert modelsim.fll_charge(params, 0.3e-9, 0.6, 27.0) == 0.0
    assert modelsim.fll_charge(params, 0.4e-9, 0.6, 27.0) == pytest.approx(450.3e-15)
    assert modelsim.fll_charge(params, 3e-9, 0.6, 27.0) == pytest.approx(1080e-15)
    # beyond the fitted levels the charge falls to zero at the rail it drives towards
    assert modelsim.fll_charge(params, 2.5e-9, 1.05, 27.0) == pytest.approx(1080e-15 * 0.7 * 0.5)
    assert modelsim.fll_charge(params, -2.5e-9, 0.15, 27.0) == pytest.approx(-1080e-15 * 0.7 * 0.5)
    assert modelsim.fll_charge(params, -2.5e-9, 1.1, 27.0) == pytest.approx(-1080e-15)


# divider hold and release

def test_release_lands_div32_in_the_fitted_window(binary, params, tmp_path):
    period = 1 / F_VCO
    early, late = modelsim.release_window(params, 27.0)
    assert late - early == pytest.approx(2 * period)
    firsts = []
    for state in (0, 1):
        for phase in (0.0, 45.0, 90.0, 135.0, 180.0, 225.0, 270.0, 315.0):
            record, _ = run(binary, tmp_path, mode="levels", pd_en=0, fll_en=0, vtune=0.6, vzero=0.6, phase_deg=phase,
                            div_state=state, hold_at=50e-9, cycles=40)
            held = np.flatnonzero(record["div_rst"])
            assert held.size == 4 and np.all(np.diff(held) == 1)
            # the flags reach the record, as the logic, just after the edge that sets them
            assert record["fll_active"][held[0] + 1:held[-1] + 2].all()
            assert not record["helper_charge_c"][held[0] + 1:held[-1] + 2].any()
            release = held[-1] + 1
            after = np.flatnonzero(record["div32_offset_s"][release:])
            first = record["div32_offset_s"][release + after[0]]
            # the first edge is started by a whole number of VCO cycles from the releasing edge
            cycles = (first + 1 / F_REF - modelsim.blend(params, "div32_delay", 27.0)) * F_VCO \
                + record["sampled_deg"][release] / 360
            assert cycles == pytest.approx(round(cycles), abs=1e-4)
            assert early - 1e-13 <= first + 1 / F_REF <= late + 1e-13
            firsts.append(first)
    assert max(firsts) - min(firsts) > 1.5 * period


def test_divider_held_gives_no_edges_and_no_charge(binary, params, tmp_path):
    record, _ = run(binary, tmp_path, mode="inlock", pd_en=0, fll_en=1, phase_deg=0.0, div32_offset_s=1.0e-9,
                    hold_at=30e-9, hold_cycles=6, cycles=30)
    held = np.flatnonzero(record["div_rst"])
    assert held.size == 12
    assert np.abs(record["helper_charge_c"][2:held[0]]).min() > 100e-15
    assert not record["helper_charge_c"][held[0] + 1:held[-1] + 2].any()
    assert record["fll_active"][held[0] + 1:held[-1] + 2].all()


def test_detector_delay_hook_moves_the_sampled_phase(binary, params, tmp_path):
    delay = 20e-12
    record, summary = run(binary, tmp_path, params_path=stiff_params(tmp_path), mode="levels", pd_en=1, fll_en=0,
                          vtune=0.6, vzero=0.6, phase_deg=60.0, pd_delay_s=delay, cycles=20)
    shift = 360 * F_VCO * delay
    delivered = sum(modelsim.pd_charge(params, phase + shift, 27.0) for phase in record["sampled_deg"][:-1])
    assert summary["pump_charge"] == pytest.approx(delivered, rel=1e-4)
    assert abs(modelsim.pd_charge(params, 60.0 + shift, 27.0) - modelsim.pd_charge(params, 60.0, 27.0)) > 1e-15
    offsets = modelsim.div32_offsets(params, 27.0, pd_delay=delay)
    assert offsets[3] - modelsim.div32_offsets(params, 27.0)[3] == pytest.approx(delay)
