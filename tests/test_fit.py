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


def test_fll_schedule_levels_and_warm_ups():
    schedule = fit.fll_schedule([(0.6, (-1.0e-9, 0.5e-9)), (0.9, (0.7e-9,)), (0.9, (-0.7e-9, -0.8e-9), 0.4e-9)],
                                centre=0.4e-9)
    assert [measured for _, _, measured, _ in schedule] == [False, False, False, True, True, False, False, True,
                                                            False, True, True]
    assert [level for *_, level in schedule] == [0.6] * 6 + [0.9] * 5
    assert [offset for _, offset, _, _ in schedule] == pytest.approx(
        [0.4e-9, 0.4e-9, -1e-9, -1e-9, 0.5e-9, 0.4e-9, 0.7e-9, 0.7e-9, 0.4e-9, -0.7e-9, -0.8e-9])
    assert np.diff([edge for edge, *_ in schedule]) == pytest.approx([fit.T_REF] * 10)
    # cp_out moves to 0.9 V after the later edge of the comparison at the zone's centre, before the next window
    text = fit._levels(schedule)
    values = [float(v) for v in text.replace("pwl(", "").replace(")", "").split()]
    times, levels = values[0::2], values[1::2]
    assert levels == [0.6, 0.6, 0.9]
    assert schedule[5][0] + 0.4e-9 < times[1] < times[2] < fit._window_starts(schedule)[6]
    with pytest.raises(BenchError):
        fit.fll_schedule([])
    with pytest.raises(BenchError):
        fit.fll_schedule([(0.6, ())])
    crowded = fit.fll_schedule([(0.6, (0.0,)), (0.9, (-2.4e-9,))], centre=2.0e-9)
    with pytest.raises(BenchError, match="cannot reach"):
        fit._levels(crowded)


def synthetic_helper(schedule, charge_of, active_of, far_of=lambda offset: 0.0, vdd=1.2, dt=2e-12):
    t = np.arange(0, fit._window_starts(schedule)[-1] + 0.5e-9, dt)
    ref = np.zeros_like(t)
    div = np.zeros_like(t)
    current = np.zeros_like(t)
    active = np.zeros_like(t)
    far = np.zeros_like(t)
    for edge, offset, _, level in schedule:
        ref[(t >= edge) & (t < edge + 2.5e-9)] = vdd
        div[(t >= edge + offset) & (t < edge + offset + 2.5e-9)] = vdd
        later = max(edge, edge + offset)
        width = 0.5e-9
        current[(t >= later) & (t < later + width)] = charge_of(offset, level) / width
        active[t >= later] = vdd * active_of(offset)
        far[t >= later] = vdd * far_of(offset)
    return t, ref, div, current, active, far


def test_fll_rows_read_offsets_charge_and_level_at_the_pins():
    schedule = fit.fll_schedule([(0.6, (-1.0e-9, 0.5e-9)), (0.9, (0.7e-9,))])
    waves = synthetic_helper(schedule, lambda offset, level: 1e-12 * offset / 1e-9 * (1.5 - level),
                             lambda offset: float(abs(offset) > 0.4e-9))
    rows = fit.fll_rows(*waves, 1.2, schedule)
    assert [row[0] for row in rows] == [0.6, 0.6, 0.9]
    assert [row[1] for row in rows] == pytest.approx([-1e-9, 0.5e-9, 0.7e-9], abs=3e-12)
    assert [row[2] for row in rows] == pytest.approx([-0.9e-12, 0.45e-12, 0.42e-12], rel=0.01)
    assert [row[3] for row in rows] == pytest.approx([1.2, 1.2, 1.2])
    with pytest.raises(BenchError, match="ends at"):
        fit.fll_rows(*(wave[: wave.size // 2] for wave in waves), 1.2, schedule)
    shifted = list(waves)
    shifted[2] = np.roll(waves[2], 200)
    with pytest.raises(BenchError, match="lost the clock edges"):
        fit.fll_rows(*shifted, 1.2, schedule)


def test_ladder_and_its_edge():
    rungs = fit.ladder(0.35e-9, 0.375e-9, 8e-12)
    assert rungs[0] == 0.35e-9 and rungs[-1] == 0.375e-9
    assert np.diff(rungs) == pytest.approx([6.25e-12] * 4)
    down = fit.ladder(-0.35e-9, -0.4e-9, 2e-12)
    assert np.diff(down) == pytest.approx([-2e-12] * 25)
    assert fit.ladder_edge(rungs, [0, 0, 1, 1, 1], "x") == pytest.approx((0.359375e-9, 6.25e-12))
    assert fit.ladder_edge(down[:4], [0, 0, 0, 1], "x") == pytest.approx((-0.355e-9, 2e-12))
    # a flag that sets, clears and sets again right at the edge gives the middle of that stretch
    assert fit.ladder_edge(rungs, [0, 1, 0, 1, 1], "x") == pytest.approx((0.359375e-9, 18.75e-12))
    assert fit.ladder_edge(down[:6], [0, 0, 1, 0, 1, 1], "x") == pytest.approx((-0.355e-9, 6e-12))
    for flags in ([1, 1, 1, 1, 1], [0, 0, 0, 0, 0]):
        with pytest.raises(BenchError):
            fit.ladder_edge(rungs, flags, "x")
    with pytest.raises(BenchError, match="more than 10 ps"):
        fit.ladder_edge(rungs, [0, 1, 0, 1, 1], "x", widest=10e-12)
    with pytest.raises(BenchError):
        fit.ladder(0.3e-9, 0.3e-9, 2e-12)


def test_ladder_bounds_keep_the_ladder_direction():
    # an edge found beyond the coarse bound still gives inside before outside along the ladder
    assert fit.ladder_bounds([1.49e-9, 1.50e-9, 1.61e-9], 1.605e-9, 10e-12) == pytest.approx((1.6e-9, 1.61e-9))
    assert fit.ladder_bounds([0.2e-9, 0.19e-9, 0.1e-9], 0.145e-9, 10e-12) == pytest.approx((0.15e-9, 0.14e-9))


def test_zone_intervals_bracket_each_edge():
    offsets = [-1e-9, -0.5e-9, -0.3e-9, 0.0, 0.3e-9, 0.5e-9, 1e-9]
    assert fit.zone_intervals(offsets, [1, 1, 0, 0, 0, 1, 1], "a") == ((-0.5e-9, -0.3e-9), (0.3e-9, 0.5e-9))
    assert fit.zone_intervals(offsets, [1, 0, 0, 0, 0, 0, 1], "a") == ((-1e-9, -0.5e-9), (0.5e-9, 1e-9))
    with pytest.raises(BenchError):
        fit.zone_intervals(offsets[::-1], [1, 1, 0, 0, 0, 1, 1], "a")
    # a zone off centre, as the PFD's reference delay puts it
    late = [-0.2e-9, 0.0, 0.1e-9, 0.4e-9, 0.8e-9, 0.9e-9]
    assert fit.zone_intervals(late, [1, 1, 0, 0, 0, 1], "a") == ((0.0, 0.1e-9), (0.8e-9, 0.9e-9))
    with pytest.raises(BenchError, match="one stretch"):
        fit.zone_intervals(late, [1, 0, 1, 0, 0, 1], "a")


def level_rows():
    """Rows of a pump whose up charge falls above 0.75 V and down charge below 0.45 V."""
    rows = []
    for level, up, down in ((0.3, 1.0, 0.5), (0.6, 1.0, 1.0), (0.9, 0.6, 1.0)):
        for offset in (0.6e-9, 1.0e-9, 2.0e-9):
            rows.append((level, offset + 1e-12 * level, 1e-12 * offset / 1e-9 * up, 1.2, 0.0))
            rows.append((level, -offset, -1e-12 * offset / 1e-9 * down, 1.2, 0.0))
    return rows


def test_level_ratios_of_a_known_pump():
    ratios = fit.level_ratios(level_rows(), (0.3, 0.6, 0.9), 0.6)
    offsets, columns = ratios[1]
    assert list(offsets) == pytest.approx([0.6003e-9, 1.0003e-9, 2.0003e-9])
    assert columns[0] == pytest.approx([1, 1, 1], rel=1e-3)
    assert columns[1] == pytest.approx([1, 1, 1], rel=1e-3)
    assert columns[2] == pytest.approx([0.6, 0.6, 0.6], rel=1e-3)
    _, columns = ratios[-1]
    assert columns[0] == pytest.approx([0.5] * 3) and columns[2] == pytest.approx([1.0] * 3)
    shifted = [(level, offset + 0.4e-9, charge, a, f) for level, offset, charge, a, f in level_rows()]
    moved = fit.level_ratios(shifted, (0.3, 0.6, 0.9), 0.6, centre=0.4e-9)
    assert moved[1][1][2] == pytest.approx([0.6] * 3, rel=1e-3) and moved[-1][1][0] == pytest.approx([0.5] * 3)
    with pytest.raises(BenchError, match="no comparison at 0.45"):
        fit.level_ratios(level_rows(), (0.3, 0.45, 0.9), 0.6)
    flipped = [(level, offset, -charge if level == 0.9 else charge, a, f) for level, offset, charge, a, f in level_rows()]
    with pytest.raises(BenchError, match="times that"):
        fit.level_ratios(flipped, (0.3, 0.6, 0.9), 0.6)


def test_side_table_starts_at_the_edge_with_the_least_pulse():
    ratios = fit.level_ratios(level_rows(), (0.3, 0.6, 0.9), 0.6)
    offsets = np.array([-1e-9, -0.5e-9, -0.36e-9, -0.34e-9, 0.0, 0.34e-9, 0.36e-9, 0.5e-9, 1e-9])
    charge = np.array([-800, -600, -450, 0, 0, 0, 460, 610, 810]) * 1e-15
    active = np.array([1, 1, 1, 0, 0, 0, 1, 1, 1])
    points, levels = fit.side_table(offsets, charge, active, 0.35e-9, 1, ratios[1])
    assert list(points) == pytest.approx([0.35e-9, 0.36e-9, 0.5e-9, 1e-9])
    assert levels[1] * 1e15 == pytest.approx([460, 460, 610, 810])
    assert levels[2] * 1e15 == pytest.approx([276, 276, 366, 486], rel=2e-3)
    points, levels = fit.side_table(offsets, charge, active, -0.35e-9, -1, ratios[-1])
    assert list(points) == pytest.approx([-1e-9, -0.5e-9, -0.36e-9, -0.35e-9])
    assert levels[0] * 1e15 == pytest.approx([-400, -300, -225, -225])
    assert levels[2] * 1e15 == pytest.approx([-800, -600, -450, -450])
    # a clear comparison in the edge's stretch is left out, one further beyond is refused
    fuzzy = active.copy()
    fuzzy[6] = 0
    points, levels = fit.side_table(offsets, charge, fuzzy, 0.35e-9, 1, ratios[1])
    assert list(points) == pytest.approx([0.35e-9, 0.5e-9, 1e-9]) and levels[1][0] == pytest.approx(610e-15)
    fuzzy[7] = 0
    with pytest.raises(BenchError, match="clear more than"):
        fit.side_table(offsets, charge, fuzzy, 0.35e-9, 1, ratios[1])
    wrong = charge.copy()
    wrong[7] = -wrong[7]
    with pytest.raises(BenchError, match="does not always pump up"):
        fit.side_table(offsets, wrong, active, 0.35e-9, 1, ratios[1])
    with pytest.raises(BenchError, match="no comparison beyond"):
        fit.side_table(offsets, charge, active, 1.5e-9, 1, ratios[1])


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


def test_comparator_pole_of_a_known_single_pole():
    tau = 2e-9
    delay = tau * math.log(0.35 / 0.1)
    assert fit.comparator_pole(delay, 0.6, 0.25, 0.35) == pytest.approx(tau)
    assert fit.comparator_pole(tau * math.log(0.35 / 0.05), 0.6, 0.95, 0.9) == pytest.approx(tau)
    for args in ((delay, 0.6, 0.25, 0.2), (delay, 0.6, 0.95, 0.5), (0.0, 0.6, 0.25, 0.35)):
        with pytest.raises(BenchError):
            fit.comparator_pole(*args)


def test_window_poles_from_a_filtered_comparator():
    t = np.arange(0, fit.WINDOW_STEP_STOP, 5e-12)
    vtune = np.full_like(t, 0.6)
    for at, level, _ in fit.WINDOW_STEPS:
        vtune[(t >= at) & (t < at + 30e-9)] = level
    seen = {}
    for which, tau in (("lo", 1.5e-9), ("hi", 4e-9)):
        filtered = np.empty_like(t)
        value = 0.6
        for k, v in enumerate(vtune):
            value += (1 - math.exp(-5e-12 / tau)) * (v - value)
            filtered[k] = value
        seen[which] = filtered
    win_lo = 1.2 * (seen["lo"] < 0.345)
    win_hi = 1.2 * (seen["hi"] > 0.87)
    assert fit.window_poles(t, win_lo, win_hi, 1.2, (0.345, 0.87)) == pytest.approx((1.5e-9, 4e-9), rel=0.01)
    with pytest.raises(BenchError, match="0 times"):
        fit.window_poles(t, win_lo, np.zeros_like(t), 1.2, (0.345, 0.87))


def test_release_schedule_walks_over_one_clk_div2_period():
    edges, holds, releases = fit.release_schedule()
    assert len(releases) == fit.RELEASE_EVENTS and len(edges) == 2 * fit.RELEASE_EVENTS
    drift = np.diff([release % (2 / F) for release in releases]) % (2 / F)
    assert drift == pytest.approx([2 / F / fit.RELEASE_EVENTS] * (fit.RELEASE_EVENTS - 1))
    for (rise, fall), release in zip(holds, releases):
        assert rise < release - fit.RELEASE_HOLD < fall < release
    assert min(np.diff(releases)) > fit.RELEASE_HOLD + fit.RELEASE_WAIT
    with pytest.raises(BenchError):
        fit.release_schedule(events=1)


def release_waves(latency_of):
    edges, holds, releases = fit.release_schedule()
    t = np.arange(0, edges[-1] + fit.RELEASE_WAIT, 2e-12)
    ref = np.zeros_like(t)
    div = np.zeros_like(t)
    for edge in edges:
        ref[(t >= edge) & (t < edge + fit.RELEASE_HOLD / 2)] = 1.2
    for release in releases:
        first = release + latency_of(release)
        div[(t >= first) & (t < first + 1e-9)] = 1.2
    return t, ref, div, releases


def test_release_latencies_and_time_of_a_known_divider():
    # first div32 at the first clk_div2 edge (period 2T, phase 0 at t = 0) 4.6 ns or later after the
    # release, then 40 ps of delay
    clock = 2 * T

    def latency(release):
        wait = math.ceil((release + 4.6e-9) / clock - 1e-12) * clock - release
        return wait + 40e-12

    t, ref, div, releases = release_waves(latency)
    found = fit.release_latencies(t, ref, div, 1.2, releases)
    assert found == pytest.approx([latency(release) for release in releases], abs=3e-12)
    assert max(found) - min(found) == pytest.approx(clock * (1 - 1 / fit.RELEASE_EVENTS), abs=4e-12)
    # with a divider delay of 40 ps, crossings of the active phase fall on the clk_div2 edges
    time, spread = fit.release_time(found, 40e-12)
    assert abs(time - 4.6e-9) <= spread + 3e-12
    assert spread == pytest.approx(clock / fit.RELEASE_EVENTS / 2, abs=3e-12)
    shifted, _ = fit.release_time(found, 40e-12 + T)
    assert shifted == pytest.approx(time - T)
    with pytest.raises(BenchError, match="more than one clk_div2 period"):
        fit.release_time(found + [max(found) + 0.5 * clock], 40e-12)
    with pytest.raises(BenchError, match="did not walk"):
        fit.release_time(found[:3], 40e-12)
    t, ref, div, _ = release_waves(lambda release: fit.RELEASE_WAIT)
    with pytest.raises(BenchError, match="beyond the run"):
        fit.release_latencies(t, ref, div, 1.2, releases)
    with pytest.raises(BenchError, match="no reference edge"):
        fit.release_latencies(t, np.zeros_like(t), div, 1.2, releases)
