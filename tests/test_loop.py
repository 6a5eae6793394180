"""Known-answer tests of the loop bench's behavioural divider release."""
import numpy as np
import pytest

from bench import loop
from bench.ngspice import BenchError

FITTED = {"div32_release": 5.1e-9, "div32_delay": 70e-12, "div128_delay": 290e-12}


def test_release_params_known_answer():
    release = loop.release_params(FITTED)
    assert release["time"] == pytest.approx(5.1e-9)
    assert release["cycles"] == pytest.approx(0.448)
    assert release["cycles128"] == pytest.approx(0.448 + 48 + 1.408)


def test_release_params_follow_each_delay():
    slower = loop.release_params(dict(FITTED, div32_delay=100e-12))
    later = loop.release_params(dict(FITTED, div128_delay=390e-12))
    assert slower["cycles"] - loop.release_params(FITTED)["cycles"] == pytest.approx(0.192)
    assert slower["cycles128"] - loop.release_params(FITTED)["cycles128"] == pytest.approx(0.0)
    assert later["cycles128"] - loop.release_params(FITTED)["cycles128"] == pytest.approx(0.64)


@pytest.mark.parametrize("change", [dict(div32_release=0.0), dict(div32_release=-1e-9), dict(div32_release=10.5e-9),
                                    dict(div32_delay=-20e-12), dict(div32_delay=9e-9)])
def test_release_params_outside_two_reference_periods_fail(change):
    with pytest.raises(BenchError):
        loop.release_params(dict(FITTED, **change))


def test_release_params_missing_figure_fails():
    with pytest.raises(KeyError):
        loop.release_params({"div32_delay": 70e-12, "div128_delay": 290e-12})


def test_osc_params_keep_div2_phase_and_start():
    p = {"vco_bit": [0.0] * 6, "vco_track": 0.0, "code": 32, "units": 2, "vco_vtune": [0.5, 0.7],
         "vco_invf2": [1.0 / loop.F_VCO ** 2] * 2, "vco_amp": 0.3, **FITTED}
    text = loop.osc_params({"vdd": 1.2}, p, 0.0, 21.45)
    values = dict(line[len(".param "):].split("=") for line in text.splitlines() if line.startswith(".param"))
    clock, cycles, phase0 = (float(values[name]) for name in ("osc_clk2", "osc_release_cycles", "osc_phase0"))
    assert round((clock + cycles - 21.45) / 2, 9) % 1 == pytest.approx(0.0)
    assert round((clock + 1 + phase0 + cycles - 21.45) / 32, 9) % 1 == pytest.approx(0.0)
    assert float(values["osc_release_time"]) == pytest.approx(5.1e-9)
    assert float(values["osc_release_gate"]) == 0.0
    late = loop.osc_params({"vdd": 1.2}, dict(p, div32_delay=33.05 / loop.F_VCO), 0.0, 21.45)
    gate = [line for line in late.splitlines() if line.startswith(".param osc_release_gate=")][0]
    assert float(gate.split("=")[1]) == pytest.approx(9.05 / loop.F_VCO)


# settling run checks

REF_EDGES = 1e-9 + loop.T_REF * np.arange(20)
ZONE = (0.1e-9, 0.9e-9)


def test_release_landing_known_offset_and_margin():
    releases = [REF_EDGES[3] + 0.2e-9]
    offsets, margins = loop.release_landings(REF_EDGES, [REF_EDGES[4] + 0.3e-9, REF_EDGES[5] + 0.3e-9], releases, ZONE)
    assert offsets == [pytest.approx(0.3e-9)]
    assert margins == [pytest.approx(0.2e-9)]
    _, margins = loop.release_landings(REF_EDGES, [REF_EDGES[4] + 0.75e-9], releases, ZONE)
    assert margins == [pytest.approx(0.15e-9)]


def test_release_landing_outside_zone_is_negative_on_either_side():
    releases = [REF_EDGES[3] + 0.2e-9]
    _, early = loop.release_landings(REF_EDGES, [REF_EDGES[4] - 0.25e-9], releases, ZONE)
    _, late = loop.release_landings(REF_EDGES, [REF_EDGES[4] + 1.2e-9], releases, ZONE)
    assert early == [pytest.approx(-0.35e-9)]
    assert late == [pytest.approx(-0.3e-9)]


def test_release_landing_takes_the_first_edge_after_each_release():
    div32 = [REF_EDGES[2] + 0.5e-9, REF_EDGES[4] + 0.2e-9, REF_EDGES[10] - 0.05e-9, REF_EDGES[11] + 0.5e-9]
    offsets, margins = loop.release_landings(REF_EDGES, div32, [REF_EDGES[3], REF_EDGES[9]], ZONE)
    assert offsets == [pytest.approx(0.2e-9), pytest.approx(-0.05e-9)]
    assert min(margins) == pytest.approx(-0.15e-9)


@pytest.mark.parametrize("div32, releases, zone", [
    ([REF_EDGES[9]], [REF_EDGES[3]], ZONE),
    ([], [REF_EDGES[3]], ZONE),
    ([REF_EDGES[4]], [], ZONE),
    ([REF_EDGES[4], float("nan")], [REF_EDGES[3]], ZONE),
    ([REF_EDGES[4]], [REF_EDGES[3]], (0.9e-9, 0.1e-9)),
])
def test_release_landing_bad_input_fails(div32, releases, zone):
    with pytest.raises(BenchError):
        loop.release_landings(REF_EDGES, div32, releases, zone)


def test_handover_skew_sign_and_count():
    assert loop.handover_skew([500e-9], [500.04e-9]) == pytest.approx(40e-12)
    assert loop.handover_skew([500.04e-9], [500e-9]) == pytest.approx(-40e-12)
    for falls, rises in (([], [500e-9]), ([500e-9], []), ([400e-9, 500e-9], [500e-9]), ([float("inf")], [500e-9])):
        with pytest.raises(BenchError):
            loop.handover_skew(falls, rises)


def pulled(start, end, count=60):
    """Phase record pulled exponentially from start to end degrees, wrapped to +/-180 about end."""
    edges = 1e-9 + loop.T_REF * np.arange(count)
    path = end + (start - end) * np.exp(-np.arange(count) / 6.0)
    return edges, end + (path - end + 180.0) % 360.0 - 180.0


def test_cycle_slips_counts_whole_cycles_from_the_final_point():
    assert loop.cycle_slips(*pulled(60.0, 0.0), 0.0) == 0
    assert loop.cycle_slips(*pulled(-60.0, 0.0), 0.0) == 0
    assert loop.cycle_slips(*pulled(60.0, 360.0), 0.0) == 1
    assert loop.cycle_slips(*pulled(300.0, -360.0), 0.0) == 2


def test_cycle_slips_ignores_edges_before_the_start():
    edges, phase = pulled(60.0, 360.0)
    assert loop.cycle_slips(edges, phase, edges[40]) == 0


@pytest.mark.parametrize("edges, phase", [
    ([1e-9, 2e-9, 3e-9], [0.0, 1.0]),
    ([1e-9, 2e-9, 3e-9], [0.0, float("nan"), 1.0]),
    ([1e-9], [0.0]),
])
def test_cycle_slips_bad_input_fails(edges, phase):
    with pytest.raises(BenchError):
        loop.cycle_slips(edges, phase, 0.0)


def gates(count=1001, span=10e-9):
    t = np.linspace(0.0, span, count)
    high = np.full(count, 1.2)
    low = np.zeros(count)
    return t, high.copy(), low.copy(), low.copy(), high.copy(), high.copy()


def test_helper_pumping_up_and_down_while_armed():
    t, up_gate, down_enable, down_gate, armed, fll_en = gates()
    up_gate[(t >= 2e-9) & (t < 3e-9)] = 0.0
    down_enable[(t >= 5e-9) & (t < 7.5e-9)] = 1.2
    down_gate[(t >= 6e-9) & (t < 9e-9)] = 1.2
    total, stray = loop.helper_pumping(t, up_gate, down_enable, down_gate, armed, fll_en, 1.2)
    assert total == pytest.approx(2.5e-9, abs=0.02e-9)
    assert stray == 0.0


def test_helper_pumping_while_unarmed_or_disabled():
    t, up_gate, down_enable, down_gate, armed, fll_en = gates()
    up_gate[(t >= 2e-9) & (t < 4e-9)] = 0.0
    armed[t < 3e-9] = 0.0
    total, stray = loop.helper_pumping(t, up_gate, down_enable, down_gate, armed, fll_en, 1.2)
    assert (total, stray) == (pytest.approx(2e-9, abs=0.02e-9), pytest.approx(1e-9, abs=0.02e-9))
    t, up_gate, down_enable, down_gate, armed, fll_en = gates()
    down_enable[(t >= 6e-9) & (t < 8e-9)] = 1.2
    down_gate[(t >= 6e-9) & (t < 8e-9)] = 1.2
    fll_en[t >= 7.5e-9] = 0.0
    _, stray = loop.helper_pumping(t, up_gate, down_enable, down_gate, armed, fll_en, 1.2)
    assert stray == pytest.approx(0.5e-9, abs=0.02e-9)


def test_helper_pumping_bad_input_fails():
    t, up_gate, down_enable, down_gate, armed, fll_en = gates()
    with pytest.raises(BenchError):
        loop.helper_pumping(t, up_gate[:-1], down_enable, down_gate, armed, fll_en, 1.2)
    up_gate[5] = float("nan")
    with pytest.raises(BenchError):
        loop.helper_pumping(t, up_gate, down_enable, down_gate, armed, fll_en, 1.2)


def test_held_deviation_reads_both_signs_inside_the_window():
    t = np.linspace(0.0, 100e-9, 1001)
    vtune = np.full(t.size, 0.6)
    vtune[(t > 40e-9) & (t < 41e-9)] = 0.603
    vtune[(t > 60e-9) & (t < 61e-9)] = 0.594
    vtune[t > 90e-9] = 0.7
    assert loop.held_deviation(t, vtune, 10e-9, 50e-9, 0.6) == pytest.approx(3e-3)
    assert loop.held_deviation(t, vtune, 10e-9, 80e-9, 0.6) == pytest.approx(6e-3)
    with pytest.raises(BenchError):
        loop.held_deviation(t, vtune, 10e-9, 120e-9, 0.6)


def test_acquisition_from_pd_en_and_from_fll_en():
    edges = 1e-9 + loop.T_REF * np.arange(100)
    phase = np.full(100, 20.0)
    phase[:60] = 0.0
    phase[60:85] = 60.0
    phase[85] = 30.0
    final = (edges[90], edges[-1])
    detector, whole = loop.acquisition(edges, phase, edges[10] + 1e-9, edges[58] + 1e-9, final)
    assert detector == pytest.approx(edges[86] - edges[58] - 1e-9)
    assert whole == pytest.approx(edges[86] - edges[10] - 1e-9)
    with pytest.raises(BenchError):
        loop.acquisition(edges, phase, edges[58] + 1e-9, edges[10] + 1e-9, final)


def test_overlap_cycles_counts_each_cycle_once_above_the_least_time():
    t = np.linspace(0.0, 50e-9, 50001)
    edges = np.arange(0.0, 50.1e-9, 5e-9)
    first = (t >= 7e-9) & (t < 9e-9) | (t >= 21e-9) & (t < 23e-9) | (t >= 40e-9) & (t < 40.05e-9)
    second = t >= 8e-9
    # 1 ns in the cycle from 5 ns, 2 ns in the cycle from 20 ns, 50 ps in the cycle from 40 ns
    assert loop.overlap_cycles(t, first, second, edges, 0.1e-9) == 2
    assert loop.overlap_cycles(t, second, first, edges, 1.5e-9) == 1
    assert loop.overlap_cycles(t, first, ~second, edges, 0.1e-9) == 1
    with pytest.raises(BenchError):
        loop.overlap_cycles(t, first[:-1], second, edges, 0.1e-9)
    with pytest.raises(BenchError):
        loop.overlap_cycles(t, first, second, edges[::-1], 0.1e-9)


def test_high_at_edges_counts_only_from_its_start():
    t = np.linspace(0.0, 100e-9, 10001)
    far = np.where((t > 12e-9) & (t < 28e-9) | (t > 68e-9) & (t < 72e-9), 1.2, 0.0)
    edges = np.arange(0.0, 100e-9, 5e-9)
    assert loop.high_at_edges(edges, t, far, 0.6, 0.0) == 4
    assert loop.high_at_edges(edges, t, far, 0.6, 30e-9) == 1
    assert loop.high_at_edges(edges, t, far, 0.6, 75e-9) == 0
    with pytest.raises(BenchError):
        loop.high_at_edges(edges, t[:-1], far, 0.6, 0.0)


def test_zone_margin_nearer_edge_and_sign():
    zone = (-0.3e-9, 1.2e-9)
    assert loop.zone_margin(0.1e-9, zone) == pytest.approx(0.4e-9)
    assert loop.zone_margin(1.0e-9, zone) == pytest.approx(0.2e-9)
    assert loop.zone_margin(-0.5e-9, zone) == pytest.approx(-0.2e-9)
    assert loop.zone_margin(1.5e-9, zone) == pytest.approx(-0.3e-9)
    with pytest.raises(BenchError):
        loop.zone_margin(0.0, (1e-9, -1e-9))


def tuning(kvco=128e6):
    # 1/f^2 straight in vtune, as the fit interpolates it, with df/dvtune = kvco at 0.6 V
    vtune = np.linspace(0.2, 1.0, 9)
    slope = 2 * kvco / loop.F_VCO
    return {"vco_vtune": list(vtune), "vco_invf2": list((1 - slope * (vtune - 0.6)) / loop.F_VCO ** 2), "vtune": 0.6}


@pytest.mark.parametrize("kvco", [128e6, 64e6])
def test_trimmed_vtune_moves_against_the_error(kvco):
    # 490 ppm slow is about 24.5 mV up at 128 MHz/V and twice that at 64 MHz/V
    slope = 2 * kvco / loop.F_VCO
    for ppm in (-490, 300):
        expected = (1 - (1 + ppm * 1e-6) ** 2) / slope
        assert loop.trimmed_vtune(tuning(kvco), ppm) - 0.6 == pytest.approx(expected, rel=1e-6)
    assert loop.trimmed_vtune(tuning(kvco), -490) - 0.6 == pytest.approx(490e-6 * loop.F_VCO / kvco, rel=2e-3)


def test_trimmed_vtune_bad_input_fails():
    p = tuning()
    with pytest.raises(BenchError):
        loop.trimmed_vtune(p, float("nan"))
    with pytest.raises(BenchError):
        loop.trimmed_vtune(p, 2e5)
    p["vco_invf2"] = p["vco_invf2"][::-1]
    with pytest.raises(BenchError):
        loop.trimmed_vtune(p, 100)


def test_trimmed_edge_moves_with_the_error_from_the_kick():
    kick = loop.KICK_TIME
    assert loop.trimmed_edge(kick + 30e-9, -500) == pytest.approx(kick + 30e-9 - 15e-12, abs=1e-15)
    assert loop.trimmed_edge(kick + 30e-9, 250) == pytest.approx(kick + 30e-9 + 7.5e-12, abs=1e-15)
    with pytest.raises(BenchError):
        loop.trimmed_edge(kick / 2, 100)
    with pytest.raises(BenchError):
        loop.trimmed_edge(30e-9, float("nan"))


@pytest.mark.parametrize("beta", [2e-3, 4e-3])
def test_reference_modulation_reads_the_tank_sideband(beta):
    t = np.arange(0.0, 62e-9, 2e-12)
    drift = 0.3 * (t / 60e-9) ** 2
    tank_b = 0.6 + 0.4 * np.sin(2 * np.pi * loop.F_VCO * t + beta * np.sin(2 * np.pi * loop.F_REF * t) + drift)
    modulation = loop.reference_modulation(t, tank_b, 0.6, 5e-9, 55e-9)
    assert modulation.rad == pytest.approx(beta, rel=0.03)
    assert modulation.dbc == pytest.approx(20 * np.log10(beta / 2), abs=0.3)


def test_reference_modulation_fails_on_a_short_record():
    t = np.arange(0.0, 20e-9, 2e-12)
    tank_b = 0.6 + 0.4 * np.sin(2 * np.pi * loop.F_VCO * t)
    with pytest.raises(BenchError):
        loop.reference_modulation(t, tank_b, 0.6, 5e-9, 55e-9)
