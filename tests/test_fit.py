"""Known-answer tests of the block fits' pure functions."""
import math

import numpy as np
import pytest

from bench import fit, vco
from bench.ngspice import BenchError

F = 6.4e9
T = 1 / F


# parameter file

def test_params_round_trip(tmp_path):
    params = {"vdd": 1.2, "temp": [-40.0, 27.0, 125.0], "code_ref": 21, "vco_invf2_t0": [2.4613561249135416e-20, 2.45e-20],
              "pd_charge_t1": np.array([-1.5e-13, 0.0, 7.76457e-14])}
    path = fit.write_params(tmp_path / "p.txt", params)
    lines = path.read_text().splitlines()
    assert lines[0] == "vdd 0 1.2"
    assert "temp 2 125.0" in lines
    assert all(len(line.split()) == 3 for line in lines)
    back = fit.read_params(path)
    assert back["vdd"] == 1.2 and back["code_ref"] == 21.0
    assert back["temp"] == [-40.0, 27.0, 125.0]
    assert back["vco_invf2_t0"] == [2.4613561249135416e-20, 2.45e-20]
    assert back["pd_charge_t1"] == [-1.5e-13, 0.0, 7.76457e-14]


@pytest.mark.parametrize("text", [
    "",
    "vdd 0 1.2\n\ntemp 0 27\n",
    "# generated\nvdd 0 1.2\n",
    "vdd 1.2\n",
    "vdd 0 1.2 V\n",
    "Vdd 0 1.2\n",
    "vdd -1 1.2\n",
    "vdd 0 one\n",
    "vdd 0 nan\n",
    "vdd 0 1.2\nvdd 0 1.3\n",
    "temp 0 -40\ntemp 2 125\n",
    " vdd 0 1.2\n",
])
def test_read_params_refuses_garbled(tmp_path, text):
    path = tmp_path / "p.txt"
    path.write_text(text)
    with pytest.raises(BenchError):
        fit.read_params(path)


def test_read_params_missing_file(tmp_path):
    with pytest.raises(BenchError):
        fit.read_params(tmp_path / "none.txt")


@pytest.mark.parametrize("params", [{"Vdd": 1.2}, {"vdd": math.nan}, {"temp": []}, {"vdd-ref": 1.0}])
def test_write_params_refuses_bad_entries(tmp_path, params):
    with pytest.raises(BenchError):
        fit.write_params(tmp_path / "p.txt", params)


# divider delays

def test_unwrap_keeps_anchor_and_follows_continuity():
    periods = [156e-12, 156.25e-12, 156.5e-12]
    up = fit.unwrap_delays([150e-12, 5e-12, 20e-12], periods, 1)
    assert up == pytest.approx([-6.25e-12, 5e-12, 20e-12])
    down = fit.unwrap_delays([150e-12, 5e-12, 20e-12], periods, 0)
    assert down == pytest.approx([150e-12, 161.25e-12, 176.5e-12])
    reverse = fit.unwrap_delays([20e-12, 5e-12, 150e-12], periods[::-1], 1)
    assert reverse == pytest.approx([20e-12, 5e-12, -6.25e-12])
    assert fit.unwrap_delays([10e-12, 40e-12, 70e-12], periods, 1) == pytest.approx([10e-12, 40e-12, 70e-12])


@pytest.mark.parametrize("delays, periods, anchor", [
    ([160e-12, 5e-12, 20e-12], [156e-12] * 3, 1),
    ([-1e-12, 5e-12, 20e-12], [156e-12] * 3, 1),
    ([1e-12, 5e-12], [156e-12] * 3, 1),
    ([1e-12, 5e-12, 20e-12], [156e-12] * 3, 3),
])
def test_unwrap_refuses_bad_input(delays, periods, anchor):
    with pytest.raises(BenchError):
        fit.unwrap_delays(delays, periods, anchor)


def test_divider_delay_of_a_known_edge_train():
    t = np.arange(0, 40e-9, 1e-12)
    tank_b = 0.6 + 0.4 * np.sin(2 * np.pi * F * t)
    delay = 1.3 * T
    rises = np.arange(0, 40e-9, 32 * T) + delay
    divided = np.where(((t[:, None] >= rises) & (t[:, None] < rises + 16 * T)).any(axis=1), 1.2, 0.0)
    found, period = fit.divider_delays(t, tank_b, divided, 1.2, 8e-9)
    assert period == pytest.approx(T, rel=1e-4)
    assert found == pytest.approx(0.3 * T, abs=1.5e-12)


def test_divider_delay_needs_edges():
    t = np.arange(0, 20e-9, 1e-12)
    tank_b = 0.6 + 0.4 * np.sin(2 * np.pi * F * t)
    with pytest.raises(BenchError):
        fit.divider_delays(t, tank_b, np.zeros_like(t), 1.2, 8e-9)


# oscillator

L_TANK = 1e-9
C_FIXED = 560e-15
C_UNIT = 10e-15
C_TRACK = 2.5e-15
KVAR = 40e-15


def tank_invf2(code, vtune, units):
    """1/f^2 of an ideal LC tank whose varactor falls linearly with vtune."""
    capacitance = C_FIXED + code * C_UNIT + units * C_TRACK + KVAR * (0.85 - vtune)
    return (2 * np.pi) ** 2 * L_TANK * capacitance


def test_compose_predicts_a_known_frequency():
    fitted = {"code": 21, "units": 2, "vtune": [0.35, 0.6, 0.85],
              "invf2": [tank_invf2(21, v, 2) for v in (0.35, 0.6, 0.85)],
              "bit": [(2 * np.pi) ** 2 * L_TANK * C_UNIT * 2 ** k for k in range(6)],
              "track": (2 * np.pi) ** 2 * L_TANK * C_TRACK}
    predicted = 1 / math.sqrt(fit.compose_invf2(26, 3, 0.7, fitted))
    expected = 1 / (2 * np.pi * math.sqrt(L_TANK * (C_FIXED + 26 * C_UNIT + 3 * C_TRACK + KVAR * 0.15)))
    assert predicted == pytest.approx(expected, rel=1e-12)
    assert 1 / math.sqrt(fit.compose_invf2(21, 2, 0.6, fitted)) > predicted


def test_vco_fit_recovers_the_tank():
    code, vtune = 21, 0.655
    settings = fit.vco_settings(code, vtune)
    assert settings[:8] == [(21, v, 2) for v in (0.2, 0.35, 0.475, 0.6, 0.655, 0.725, 0.85, 1.0)]
    assert len(settings) == len(set(settings)) == 20
    results = [(1 / math.sqrt(tank_invf2(c, v, u)), 0.4) for c, v, u in settings]
    fitted = fit.vco_fit(code, vtune, settings, results)
    bits = [(2 * np.pi) ** 2 * L_TANK * C_UNIT * 2 ** k for k in range(6)]
    assert fitted["bit"] == pytest.approx(bits, rel=1e-9)
    assert fitted["track"] == pytest.approx((2 * np.pi) ** 2 * L_TANK * C_TRACK, rel=1e-9)
    assert fitted["vtune"] == [0.2, 0.35, 0.475, 0.6, 0.655, 0.725, 0.85, 1.0]
    assert len(fitted["check_hz"]) == 2 and max(abs(x) for x in fitted["check_hz"]) < 1.0
    assert fitted["amp"] == 0.4
    short = fit.vco_settings(code, vtune, checks=False)
    assert short == settings[:-2]
    assert fit.vco_fit(code, vtune, short, results[:-2])["check_hz"] == []


def test_vco_fit_check_codes_show_bank_error():
    code, vtune = 21, 0.655
    settings = fit.vco_settings(code, vtune)
    extra = {26: 1e-15}
    results = [(1 / math.sqrt(tank_invf2(c, v, u) + (2 * np.pi) ** 2 * L_TANK * extra.get(c, 0.0)), 0.4)
               for c, v, u in settings]
    fitted = fit.vco_fit(code, vtune, settings, results)
    linear = 1 / math.sqrt(tank_invf2(26, vtune, 2))
    heavy = 1 / math.sqrt(tank_invf2(26, vtune, 2) + (2 * np.pi) ** 2 * L_TANK * 1e-15)
    assert fitted["check_hz"][0] == pytest.approx(0.0, abs=1.0)
    assert fitted["check_hz"][1] == pytest.approx(linear - heavy, rel=1e-6)
    assert fitted["check_hz"][1] > 3e6


def test_vco_fit_refuses_a_dead_bit():
    code, vtune = 21, 0.6
    settings = fit.vco_settings(code, vtune)
    assert (21, 0.6, 2) in settings[:7] and len(settings) == 19
    results = [(1 / math.sqrt(tank_invf2(c & ~0b100, v, u)), 0.4) for c, v, u in settings]
    with pytest.raises(BenchError, match="bit 2"):
        fit.vco_fit(code, vtune, settings, results)


def test_lock_vtune_and_kvco_on_a_known_curve():
    points = [0.35, 0.6, 0.85]
    invf2 = [1 / (F - 20e6) ** 2, 1 / F ** 2 + 1e-23, 1 / (F + 30e6) ** 2]
    vtune, inside = fit.lock_vtune(points, invf2)
    assert inside and 0.6 < vtune < 0.85
    assert fit.interp_invf2(vtune, points, invf2) == pytest.approx(1 / F ** 2, rel=1e-12)
    slope = (invf2[2] - invf2[1]) / 0.25
    assert fit.kvco(0.7, points, invf2) == pytest.approx(-0.5 * fit.interp_invf2(0.7, points, invf2) ** -1.5 * slope)
    assert fit.kvco(0.7, points, invf2) > 0
    assert fit.lock_vtune(points, [1 / (F + 50e6) ** 2, 1 / (F + 60e6) ** 2, 1 / (F + 70e6) ** 2]) == (0.35, False)
    assert fit.lock_vtune(points, [1 / (F - 70e6) ** 2, 1 / (F - 60e6) ** 2, 1 / (F - 50e6) ** 2]) == (0.85, False)
    with pytest.raises(BenchError):
        fit.lock_vtune(points, invf2[::-1])


def test_vco_deck_steps_the_tracking_bank_only_when_asked():
    env = {"header": "H", "stdcells": "S", "netlist": "N", "corner": "tt", "vdd": 1.2}
    plain = vco.deck(env, [(21, 0.6, 0.0), (22, 0.6, 5e-9)], 10e-9)
    assert "code0 0 0 vdd vdd vbn" in plain and "Vtrack" not in plain and ".temp" not in plain
    stepped = vco.deck(env, [(21, 0.6, 0.0, 1), (21, 0.6, 5e-9, 4)], 10e-9, temp=-40, quick_start=True)
    assert "code0 track3 track2 track1 track0 vbn" in stepped
    assert "Vtrack0 track0 0 pwl(0 1.2)" in stepped
    assert "Vtrack1 track1 0 pwl(0 0 5e-09 0 5.05e-09 1.2)" in stepped
    assert stepped.index(".include H\n.temp -40\n") < stepped.index(".include N")
    with pytest.raises(BenchError):
        vco.deck(env, [(21, 0.6, 0.0, 5)], 10e-9)


# detector

def charge_curve(phase_deg, lock_deg, peak, second=0.0, sign=1.0):
    x = np.deg2rad(np.asarray(phase_deg) - lock_deg)
    return -sign * peak * (np.sin(x) + second * np.sin(2 * x))


def test_lock_point_of_a_known_curve():
    phase = (17.0 + 24.3 * np.arange(16)) % 360
    lock, kpd, peak = fit.lock_point(phase, charge_curve(phase, 350.0, 190e-15, 0.2))
    assert lock == pytest.approx(350.0, abs=0.05)
    assert kpd == pytest.approx(1.4 * 190e-15, rel=1e-3)
    assert peak <= 1.25 * 190e-15
    shuffled = np.random.default_rng(1).permutation(16)
    assert fit.lock_point(phase[shuffled], charge_curve(phase, 350.0, 190e-15, 0.2)[shuffled])[0] == pytest.approx(lock)


def test_lock_point_follows_the_sign():
    phase = np.arange(0.0, 360.0, 20.0)
    lock, kpd, _ = fit.lock_point(phase, charge_curve(phase, 30.0, 100e-15, sign=-1.0))
    assert lock == pytest.approx(210.0, abs=0.05)
    assert kpd == pytest.approx(100e-15, rel=1e-3)


@pytest.mark.parametrize("charge", [np.zeros(18), np.full(18, np.nan), np.cos(np.deg2rad(np.arange(0, 360, 20)) * 2)])
def test_lock_point_refuses_curves_without_one_lock(charge):
    with pytest.raises(BenchError):
        fit.lock_point(np.arange(0.0, 360.0, 20.0), charge)


def test_charge_table_is_smooth_and_needs_a_whole_turn():
    phase = (5.0 + 23.0 * np.arange(17)) % 360
    grid, table = fit.charge_table(phase, charge_curve(phase, 350.0, 190e-15))
    assert list(grid) == pytest.approx(list(np.arange(36) * 10.0))
    assert table == pytest.approx(charge_curve(grid, 350.0, 190e-15), abs=1e-18)
    with pytest.raises(BenchError, match="gap"):
        fit.charge_table(phase[:12], charge_curve(phase[:12], 350.0, 190e-15))


def test_sampled_charge_of_synthetic_waveforms():
    """A tank slipping 24 degrees a reference cycle and a pump whose pulse follows the sampled phase."""
    f_ref = F / (32 + 1 / 15)
    t_ref = 1 / f_ref
    t = np.arange(0, 100e-9, 1e-12)
    tank_b = 0.6 + 0.4 * np.sin(2 * np.pi * F * t)
    rises = 1e-9 + t_ref * np.arange(20)
    corners = [(0.0, 0.0)]
    for rise in rises:
        corners += [(rise - 10e-12, 0.0), (rise + 10e-12, 1.2), (rise + t_ref / 2 - 10e-12, 1.2),
                    (rise + t_ref / 2 + 10e-12, 0.0)]
    ref_clk = np.interp(t, *zip(*corners))
    high = ref_clk > 0.6
    edge = rises[np.clip(np.searchsorted(rises, t) - 1, 0, None)]
    phase = 360 * ((edge * F) % 1)
    current = np.where(high, -80e-6 * np.sin(np.deg2rad(phase - 350)), 0.0)
    phases, charges = fit.sampled_charge(t, tank_b, ref_clk, current, 1.2, 10e-9)
    assert len(phases) >= 15
    assert charges == pytest.approx(-80e-6 * t_ref / 2 * np.sin(np.deg2rad(phases - 350)), abs=0.3e-15)
    lock, kpd, _ = fit.lock_point(phases, charges)
    assert lock == pytest.approx(350.0, abs=0.5)
    assert kpd == pytest.approx(80e-6 * t_ref / 2, rel=0.01)


# helper

def test_fll_table_and_zone_edges():
    rows = [(0.5e-9, 200e-15, 1.2, 0.0), (-0.5e-9, -190e-15, 1.19, 0.0), (0.0, 0.0, 0.0, 0.0),
            (0.3e-9, 0.0, 0.01, 0.0), (-0.3e-9, 0.0, 0.0, 0.0), (1.0e-9, 650e-15, 1.2, 1.2),
            (-1.0e-9, -640e-15, 1.2, 1.1)]
    offsets, charge, active, far = fit.fll_table(rows, 1.2)
    assert list(offsets) == pytest.approx([-1e-9, -0.5e-9, -0.3e-9, 0.0, 0.3e-9, 0.5e-9, 1e-9])
    assert list(active) == [1, 1, 0, 0, 0, 1, 1]
    assert list(far) == [1, 0, 0, 0, 0, 0, 1]
    assert fit.zone_edges(offsets, active, "fll_active") == pytest.approx((-0.4e-9, 0.4e-9))
    assert fit.zone_edges(offsets, far, "fll_far") == pytest.approx((-0.75e-9, 0.75e-9))
    with pytest.raises(BenchError, match="fll_far stays low"):
        fit.zone_edges(offsets, np.zeros(7), "fll_far")
    with pytest.raises(BenchError):
        fit.zone_edges(offsets, np.ones(7), "fll_active")
    with pytest.raises(BenchError):
        fit.zone_edges(offsets, np.array([1, 0, 0, 1, 0, 0, 1]), "fll_active")


def test_fll_table_refuses_a_wrong_sign_or_few_rows():
    rows = [(-1e-9, 600e-15, 1.2, 1.2), (0.0, 0.0, 0.0, 0.0), (1e-9, -600e-15, 1.2, 1.2)]
    with pytest.raises(BenchError, match="not down then up"):
        fit.fll_table(rows, 1.2)
    with pytest.raises(BenchError):
        fit.fll_table(rows[:2], 1.2)


def test_fll_rows_read_offsets_at_the_pins():
    schedule = fit.fll_schedule((-1.0, 0.5))
    assert [measured for _, _, measured in schedule] == [False, False, True, True]
    t = np.arange(0, schedule[-1][0] + fit.T_REF, 2e-12)
    ref = np.zeros_like(t)
    div = np.zeros_like(t)
    current = np.zeros_like(t)
    for edge, offset, _ in schedule:
        ref[(t >= edge) & (t < edge + 2.5e-9)] = 1.2
        div[(t >= edge + offset) & (t < edge + offset + 2.5e-9)] = 1.2
        lead, lag = sorted((edge, edge + offset))
        current[(t >= lead) & (t < lag)] = 500e-6 if offset > 0 else -500e-6
    active = np.full_like(t, 1.2)
    rows = fit.fll_rows(t, ref, div, current, active, np.zeros_like(t), 1.2, schedule)
    assert [row[0] for row in rows] == pytest.approx([-1e-9, 0.5e-9], abs=3e-12)
    assert [row[1] for row in rows] == pytest.approx([-500e-15, 250e-15], abs=3e-15)
    assert [row[2] for row in rows] == [1.2, 1.2]


# window comparator and figures

def test_window_thresholds_of_a_known_comparator():
    t = np.arange(0, 27e-6, 2e-9)
    vtune = np.interp(t, [p[0] for p in fit.RAMP], [p[1] for p in fit.RAMP])
    win_lo = np.zeros_like(t)
    win_hi = np.zeros_like(t)
    state_lo = state_hi = False
    for k, v in enumerate(vtune):
        state_lo = v < 0.34 if not state_lo else v < 0.36
        state_hi = v > 0.87 if not state_hi else v > 0.84
        win_lo[k], win_hi[k] = 1.2 * state_lo, 1.2 * state_hi
    found = fit.window_thresholds(t, vtune, win_lo, win_hi, 1.2, fit.RAMP_LOW, fit.RAMP_HIGH)
    assert found == pytest.approx((0.34, 0.36, 0.87, 0.84), abs=2e-4)
    chatter = win_hi.copy()
    chatter[(t > 20e-6) & (t < 20.1e-6)] = 0.0
    with pytest.raises(BenchError, match="2 times"):
        fit.window_thresholds(t, vtune, win_lo, chatter, 1.2, fit.RAMP_LOW, fit.RAMP_HIGH)
    with pytest.raises(BenchError, match="0 times"):
        fit.window_thresholds(t, vtune, win_lo, np.zeros_like(t), 1.2, fit.RAMP_LOW, fit.RAMP_HIGH)


def test_parse_figures():
    text = "switch 0.3 rloop 90\nfig lpf_r 2592.4\nfig lpf_c1 6.2186E-11\nfig other 1\n"
    assert fit.parse_figures(text, ("lpf_r", "lpf_c1")) == {"lpf_r": 2592.4, "lpf_c1": 6.2186e-11}
    for bad in (text + "fig lpf_r 1\n", text.replace("2592.4", "2592.4 ohm"), text.replace("2592.4", "x"),
                text.replace("lpf_c1", "lpf_c")):
        with pytest.raises(BenchError):
            fit.parse_figures(bad, ("lpf_r", "lpf_c1"))
