import math
from pathlib import Path

import numpy as np
import pytest

from bench import vconoise
from bench.ngspice import BenchError
from pllmeas import phasenoise
from pllmeas.phasenoise import OFFSETS_HZ

CASES = Path(__file__).resolve().parent / "cases"
BOLTZMANN_T = 1.380649e-23 * 300.15


# step response of the frequency

def fm_record(k0, tau, dv=10e-3, f0=6.4e9, at=vconoise.FM_AT, step=0.5e-12, ripple=0.0):
    """A sine whose frequency answers a step of dv at `at` as f0 + k0 dv (1 - exp(-t / tau)), and the node."""
    stop = at + vconoise.FM_SETTLE + vconoise.FM_WINDOW
    t = np.arange(0.0, stop + step / 2, step)
    after = np.clip(t - at, 0.0, None)
    settled = after - tau * (1 - np.exp(-after / tau))
    phase = 2 * math.pi * (f0 * t + k0 * dv * settled)
    node = 0.6 + dv * (t >= at) + ripple * np.sin(2 * math.pi * f0 * t)
    return t, np.sin(phase), node


@pytest.mark.parametrize("k0, tau", [(-300e6, 5e-9), (120e6, 2e-9)])
def test_step_gives_a_first_order_transfer(k0, tau):
    t, diff, node = fm_record(k0, tau)
    response = vconoise.fm_response(t, diff, node)
    assert response["k0"] == pytest.approx(k0, rel=2e-3)
    assert response["dv"] == pytest.approx(10e-3, rel=1e-3)
    gain = vconoise.fm_transfer(response, OFFSETS_HZ)
    expected = k0 / (1 + 2j * math.pi * OFFSETS_HZ * tau)
    assert np.abs(gain) == pytest.approx(np.abs(expected), rel=0.01)
    assert np.angle(gain[30]) == pytest.approx(np.angle(expected[30]), abs=0.02)


def test_step_reads_the_node_and_not_its_nominal_step():
    t, diff, node = fm_record(-300e6, 3e-9, ripple=5e-3)
    response = vconoise.fm_response(t, diff, node * 0.5 + 0.3)
    assert response["dv"] == pytest.approx(5e-3, rel=2e-3)
    assert response["k0"] == pytest.approx(-600e6, rel=2e-3)


def test_a_step_that_has_not_settled_fails():
    t, diff, node = fm_record(-300e6, 30e-9)
    with pytest.raises(BenchError, match="not settled after"):
        vconoise.fm_response(t, diff, node)


def test_a_node_that_did_not_move_fails():
    t, diff, node = fm_record(-300e6, 3e-9)
    with pytest.raises(BenchError, match="moved by"):
        vconoise.fm_response(t, diff, np.full(t.size, 0.6))


def test_a_record_without_the_windows_fails():
    t, diff, node = fm_record(-300e6, 3e-9)
    keep = t < vconoise.FM_AT + 5e-9
    with pytest.raises(BenchError):
        vconoise.fm_response(t[keep], diff[keep], node[keep])


def test_fm_phase_of_a_white_node():
    gain = np.full(OFFSETS_HZ.size, 100e6 + 0j)
    s_phi = vconoise.fm_phase(gain, np.full(OFFSETS_HZ.size, 1e-16))
    assert s_phi == pytest.approx(1e16 * 1e-16 / OFFSETS_HZ ** 2)


def test_step_decks_step_only_their_node():
    env = {"header": "h.sp", "stdcells": "c.sp", "netlist": "n.sp", "corner": "tt", "vdd": 1.2, "temp": 27.0}
    vbn = vconoise.step_deck(env, 29, 2, 0.6, "vbn", "step_vbn")
    assert " vbn_core vdd_vco 0 vco_core" in vbn and "\nVstep vbn_core vbn pwl(" in vbn
    assert "\nVdd vdd 0 1.2\n" in vbn and "Chold_vbn" not in vbn
    vdd = vconoise.step_deck(env, 29, 2, 0.6, "vdd", "step_vdd")
    assert "\nVdd vdd 0 dc 1.2 pwl(" in vdd and "\nVddvco vdd_vco 0 dc 1.2 pwl(" in vdd
    assert "\nChold_vbn vbn 0 1\n" in vdd and "vbn_core" not in vdd.split(".control")[0]
    with pytest.raises(BenchError):
        vconoise.step_deck(env, 29, 2, 0.6, "vtune", "step_vtune")


# Leeson's formula as the budget's check

TANK = {"f0": 6.4e9, "q": 10.0, "power": 1e-3, "temp": 27.0, "r": 400.0, "amplitude": 0.9}


@pytest.mark.parametrize("offset_db", [0.9, -0.9])
def test_leeson_check_passes_within_1_db(offset_db):
    leeson = phasenoise.leeson(OFFSETS_HZ, 6.4e9, 10.0, 1e-3, 27.0)
    assert vconoise.leeson_check(leeson * 10 ** (offset_db / 10), TANK) == pytest.approx(offset_db)


@pytest.mark.parametrize("low, high", [(0.5, 1.5), (-1.5, -0.5)])
def test_leeson_check_fails_beyond_1_db_in_either_order(low, high):
    leeson = phasenoise.leeson(OFFSETS_HZ, 6.4e9, 10.0, 1e-3, 27.0)
    coil = leeson * 10 ** (np.linspace(low, high, OFFSETS_HZ.size) / 10)
    with pytest.raises(BenchError, match="from Leeson's formula"):
        vconoise.leeson_check(coil, TANK)
    with pytest.raises(BenchError, match="from Leeson's formula"):
        vconoise.leeson_check(coil[::-1], TANK)


def test_leeson_check_needs_a_positive_share():
    with pytest.raises(BenchError):
        vconoise.leeson_check(np.zeros(OFFSETS_HZ.size), TANK)


# The whole measurement on a behavioural oscillator (tests/cases/behavioural.sp): 1 nH with 3.8 ohm in
# series, 600 fF moved by 50 fF a volt of vbn and 20 fF a volt of vdd, a noiseless limiter, and vbn a
# quarter of vdd behind 10 kohm.

def behavioural_env(folder):
    (folder / "header.sp").write_text("* no kit\n")
    (folder / "cells.sp").write_text("* no cells\n")
    return {"header": str(folder / "header.sp"), "stdcells": str(folder / "cells.sp"),
            "netlist": str(CASES / "behavioural.sp"), "corner": "behavioural", "vdd": 1.2, "temp": 27.0}


@pytest.fixture(scope="module")
def tank_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tank")
    return vconoise.vco_sources(behavioural_env(folder), folder / "run", 32, 2, 0.6)


def tank_capacitance(run):
    return 1 / ((2 * math.pi * run["f_osc_hz"]) ** 2 * 1e-9)


def test_behavioural_tank_oscillates_as_built(tank_run):
    assert tank_run["f_osc_hz"] == pytest.approx(1 / (2 * math.pi * math.sqrt(1e-9 * 608e-15)), rel=0.01)
    assert tank_run["gamma_rms"] == pytest.approx(1 / math.sqrt(2), rel=0.03)
    assert abs(tank_run["gamma_dc"]) < 0.02
    assert tank_run["tank"]["c"] == pytest.approx(tank_capacitance(tank_run), rel=0.01)
    assert tank_run["tank"]["r"] == pytest.approx((2 * math.pi * tank_run["f_osc_hz"] * 1e-9) ** 2 / 3.8, rel=0.01)


def test_coil_share_agrees_with_leeson(tank_run):
    tank = tank_run["tank"]
    leeson = phasenoise.leeson(OFFSETS_HZ, tank["f0"], tank["q"], tank["power"], 27.0)
    assert tank_run["parts"]["coil"] == pytest.approx(leeson, rel=0.05)
    assert abs(tank_run["leeson_db"]) < 0.2
    for part in ("core", "vcobuf", "sspd", "bias"):
        assert np.all(tank_run["parts"][part] == 0)


def test_slow_fm_gains_of_the_behavioural_tank(tank_run):
    fm = tank_run["fm"]
    half = tank_run["f_osc_hz"] / 2 / tank_capacitance(tank_run)
    assert fm["vbn"]["k0"] == pytest.approx(-half * 50e-15, rel=0.02)
    assert fm["direct"]["k0"] == pytest.approx(-half * 20e-15, rel=0.02)
    assert fm["supply_to_vbn"] == pytest.approx(np.full(OFFSETS_HZ.size, 0.25), rel=1e-6)
    supply = -half * (20e-15 + 0.25 * 50e-15) * np.ones(OFFSETS_HZ.size)
    # The crossings' numerical noise grows in K(f) with the offset squared.
    assert fm["supply_gain"][:37] == pytest.approx(supply[:37], rel=0.05)
    assert fm["supply_gain"][37:] == pytest.approx(supply[37:], rel=0.2)
    assert fm["vbn"]["k"][:37] == pytest.approx(fm["vbn"]["k0"] * np.ones(37), rel=0.05)


def test_vbn_path_counts_once(tank_run):
    # vbn's only noise is 10 kohm; the ISF sum holds none of it, the FM path all of it
    fm = tank_run["fm"]
    assert fm["vbn_density"] == pytest.approx(np.full(OFFSETS_HZ.size, 4 * BOLTZMANN_T * 10e3), rel=1e-3)
    assert np.all(tank_run["sources"]["bias"] == 0)
    expected = np.abs(fm["vbn"]["k"]) ** 2 * 4 * BOLTZMANN_T * 10e3 / OFFSETS_HZ ** 2
    assert tank_run["sources"]["vbn"] == pytest.approx(expected, rel=1e-3)


def test_a_kick_into_one_node_fails_the_leeson_check(tmp_path, monkeypatch):
    differential = vconoise.kick_source

    def one_node(times, charge=vconoise.KICK_CHARGE):
        return differential(times, charge).replace("Iisf tank_b tank_a", "Iisf 0 tank_a")

    monkeypatch.setattr(vconoise, "kick_source", one_node)
    with pytest.raises(BenchError, match="from Leeson's formula"):
        vconoise.vco_sources(behavioural_env(tmp_path), tmp_path / "run", 32, 2, 0.6)


def test_twice_the_sense_gain_fails_the_leeson_check(tmp_path, monkeypatch):
    monkeypatch.setattr(vconoise, "SENSE_GAIN", 2 * vconoise.SENSE_GAIN)
    with pytest.raises(BenchError, match="from Leeson's formula"):
        vconoise.vco_sources(behavioural_env(tmp_path), tmp_path / "run", 32, 2, 0.6)
