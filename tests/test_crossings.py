"""Known-answer tests of the crossing runs' log reading and judging."""
import math

import pytest

from tb import crossings
from tb.crossings import CrossingError

CORNER = """* ss_m40C_1v14, slow devices cold at low supply
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.temp -40
.param vdd=1.14
"""


def test_corner_values():
    assert crossings.corner_values(CORNER) == (1.14, -40.0)
    assert crossings.corner_values(CORNER.replace("-40", "125").replace("1.14", "1.26")) == (1.26, 125.0)


def test_corner_values_missing_line_fails():
    with pytest.raises(CrossingError):
        crossings.corner_values(CORNER.replace(".temp -40\n", ""))
    with pytest.raises(CrossingError):
        crossings.corner_values(CORNER.replace(".param vdd=1.14", ".param vdd=high"))


def test_first_error_skips_warnings():
    log = ("Warning: Dynamic gmin stepping failed\nNote: Transient op finished successfully\n"
           "fig vlo 0.35\nError: measure  tedge  (WHEN) : out of interval\nError: second\n")
    assert crossings.first_error(log) == "Error: measure  tedge  (WHEN) : out of interval"
    assert crossings.first_error("doAnalyses: TRAN:  Timestep too small; time = 1e-9") is not None
    assert crossings.first_error("bench failed: BenchError: vco: ngspice failed") is not None
    assert crossings.first_error("Warning: source stepping failed\nfig vhi 0.85\n") is None


def test_table_row_real_and_complex():
    assert crossings.table_row(["frequency", "q", "lz"], "5 6.400000e+09 1.002e+01 1.0e-09".split()) == \
        {"q_at_6.4e+09": 10.02, "lz_at_6.4e+09": 1.0e-9}
    row = "1\t6.400000e+09\t1.435e-14,\t0.000000e+00\t".split()
    assert crossings.table_row(["frequency", "load_a"], row) == {"load_a_at_6.4e+09": 1.435e-14}
    with pytest.raises(CrossingError):
        crossings.table_row(["frequency", "q", "lz"], "0 6.4e9 10.0".split())


DECK_LOG = """Note: Compatibility modes selected: hs a
fig vlo 3.51e-01
fig vhi 0.862
row lo: trip_rising_v=0.359 offset_mv=-2.5
row supply_ua_at_0v6=132.2
point -20 -19.9 8.6
point 20 20.1 -11.3
isup                =  -1.483675e-04 from=  8.000000e-08 to=  1.200000e-07
duty_pct            =  5.03264e+01
tedge               =  7.099762e-08
RESULT amp 0.30 fin 6.4e9
ratio32 = 3.200362e+01
RESULT amp 0.22 fin 5.8e9
ratio32 = 3.208e+01

--------------------------------------------------------------------------------
Index   frequency       q               lz
--------------------------------------------------------------------------------
0\t5.400000e+09\t8.653480e+00\t1.0e-09
1\t6.400000e+09\t1.002282e+01\t1.1e-09

famp = 1.876056e-01
"""


def test_deck_figures_every_line_kind():
    figures = crossings.deck_figures("refbuf", DECK_LOG)
    assert figures["vlo"] == pytest.approx(0.351)
    assert figures["vhi"] == pytest.approx(0.862)
    assert figures["lo_trip_rising_v"] == pytest.approx(0.359)
    assert figures["lo_offset_mv"] == pytest.approx(-2.5)
    assert figures["supply_ua_at_0v6"] == pytest.approx(132.2)
    assert figures["icp_ua_at_-20"] == pytest.approx(8.6)
    assert figures["icp_ua_at_20"] == pytest.approx(-11.3)
    assert figures["phase_at_20"] == pytest.approx(20.1)
    assert figures["isup"] == pytest.approx(-1.483675e-4)
    assert figures["duty_pct"] == pytest.approx(50.3264)
    assert figures["q_at_6.4e+09"] == pytest.approx(10.02282)
    assert figures["lz_at_5.4e+09"] == pytest.approx(1.0e-9)
    # meas results that the deck uses on the way are not figures
    assert "tedge" not in figures and "famp" not in figures


def test_deck_figures_clock_cases_keep_their_own_values():
    figures = crossings.deck_figures("clockpath", DECK_LOG)
    assert figures["ratio32 (6.4 GHz, 0.30 V)"] == pytest.approx(32.00362)
    assert figures["ratio32 (5.8 GHz, 0.22 V)"] == pytest.approx(32.08)


def test_deck_figures_garbled_value_fails():
    with pytest.raises(ValueError):
        crossings.deck_figures("bias", "fig vlo 0.35V\n")
    with pytest.raises(ValueError):
        crossings.deck_figures("wincmp", "row lo: offset_mv=nothing\n")


def test_zone_edges_halfway():
    points = [(-1.0, True), (-0.5, True), (-0.3, False), (0.0, False), (0.3, False), (0.6, True)]
    assert crossings.zone_edges(points) == pytest.approx((-0.4, 0.45))
    assert crossings.zone_edges(points[::-1]) == pytest.approx((-0.4, 0.45))


def test_zone_edges_open_or_split_zone_fails():
    with pytest.raises(CrossingError):
        crossings.zone_edges([(-1.0, True), (0.0, False), (0.3, False)])
    with pytest.raises(CrossingError):
        crossings.zone_edges([(-1.0, True), (-0.2, False), (0.0, True), (0.3, False), (0.6, True)])
    with pytest.raises(CrossingError):
        crossings.zone_edges([(-1.0, True), (1.0, True)])


def helper_log(rows):
    lines = [f"row dly_ns={d} q_fc={q} fll_active={a} fll_far={f}" for d, q, a, f in rows]
    lines += ["off dly_ns=0 q_fc=0.6 fll_active=0 fll_far=0", "off dly_ns=1 q_fc=-0.2 fll_active=1.2 fll_far=1.2",
              "idd dly_ns=0 idd_ua=120", "idd dly_ns=1 idd_ua=410",
              "current             =  -1.2e-04 from=  1e-08 to=  2e-08"]
    return "\n".join(lines)


HELPER_ROWS = [(-1.0, -1200.0, 1.2, 1.2), (-0.6, -900.0, 1.2, 0.0), (-0.3, -0.4, 0.0, 0.0),
               (0.3, 0.2, 0.0, 0.0), (0.5, 800.0, 1.2, 0.0), (0.9, 1100.0, 1.2, 1.2)]


def test_helper_figures_known_answer():
    figures = crossings.helper_figures(helper_log(HELPER_ROWS), 0.6)
    assert figures["acquire_low_ns"] == pytest.approx(-0.45)
    assert figures["acquire_high_ns"] == pytest.approx(0.4)
    assert figures["far_low_ns"] == pytest.approx(-0.8)
    assert figures["far_high_ns"] == pytest.approx(0.7)
    assert figures["q_min_active_fc"] == pytest.approx(800.0)
    assert figures["q_max_inside_fc"] == pytest.approx(0.4)
    assert figures["q_max_gated_fc"] == pytest.approx(0.6)
    assert figures["idd_max_ua"] == pytest.approx(410.0)


def test_helper_figures_least_charge_in_either_order():
    swapped = [(d, -q, a, f) for d, q, a, f in HELPER_ROWS[::-1]]
    swapped[1] = (0.5, -700.0, 1.2, 0.0)
    assert crossings.helper_figures(helper_log(swapped), 0.6)["q_min_active_fc"] == pytest.approx(700.0)
    reordered = list(HELPER_ROWS)
    reordered[1] = (-0.6, -650.0, 1.2, 0.0)
    assert crossings.helper_figures(helper_log(reordered), 0.6)["q_min_active_fc"] == pytest.approx(650.0)


def test_helper_figures_missing_or_garbled_fails():
    with pytest.raises(CrossingError):
        crossings.helper_figures("fig vlo 0.35\n", 0.6)
    rows_only = "\n".join(line for line in helper_log(HELPER_ROWS).splitlines() if not line.startswith("off"))
    with pytest.raises(CrossingError):
        crossings.helper_figures(rows_only, 0.6)
    with pytest.raises(CrossingError):
        crossings.helper_figures(helper_log(HELPER_ROWS).replace("q_fc=800.0", "q_fc=x"), 0.6)
    with pytest.raises(CrossingError):
        crossings.helper_figures(helper_log(HELPER_ROWS).replace("q_fc=800.0 ", ""), 0.6)


def test_command_figures():
    log = "fmin_ghz = 5.78\nfmax_ghz = 6.84\nbench note, not a figure\namp_ratio = 1.25\n"
    assert crossings.command_figures(log) == {"fmin_ghz": 5.78, "fmax_ghz": 6.84, "amp_ratio": 1.25}
    assert crossings.command_figures("bench failed: BenchError\n") == {}


@pytest.mark.parametrize("bench, name, value, miss", [
    ("vco", "fmin_ghz", 6.20, False), ("vco", "fmin_ghz", 6.30, True),
    ("vco", "fmax_ghz", 6.60, False), ("vco", "fmax_ghz", 6.50, True),
    ("vco", "amp_ratio_max", 1.05, False), ("vco", "amp_ratio_max", 1.25, True), ("vco", "amp_ratio_min", 0.85, True),
    ("bias", "vlo", 0.36, False), ("bias", "vlo", 0.375, True), ("bias", "vhi", 0.82, True),
    ("lpf", "settle_from_0_s", 0.25e-6, False), ("lpf", "settle_from_0_s", 0.5e-6, True),
    ("clockpath", "ratio32 (6.4 GHz, 0.30 V)", 32.004, False), ("clockpath", "ratio32 (7 GHz, 0.30 V)", 32.09, True),
    ("vco", "fmin_ghz", math.nan, True), ("coil", "q_at_6.4e+09", 3.0, False),
])
def test_judge(bench, name, value, miss):
    assert crossings.judge(bench, name, value)[1] is miss


def test_judge_limit_text():
    assert crossings.judge("vco", "fmin_ghz", 6.0)[0] == "at most 6.24"
    assert crossings.judge("vco", "overlap_pct", 100)[0] == "at least 30"
    assert crossings.judge("bias", "vlo", 0.35)[0] == "0.33 to 0.37"
    assert crossings.judge("coil", "q_at_6.4e+09", 10)[0] == ""


def test_summary_marks_misses_and_failures():
    results = {
        ("ss_m40C_1v14", "vco"): ({"fmin_ghz": 5.6, "fmax_ghz": 6.5}, 17.0, None),
        ("ff_125C_1v14", "vco"): ({}, 2.0, "Error: Transient op failed, timestep too small"),
    }
    table, misses = crossings.summary(results, "0123456789ab")
    assert misses == 1
    assert "| vco | fmax_ghz | at least 6.56 | **6.5 miss** |" in table
    assert "| vco | fmin_ghz | at most 6.24 | 5.6 |" in table
    assert "FAILED: Error: Transient op failed, timestep too small" in table
    assert "| vco | CPU minutes | | 17.0 | 2.0 |  |  |" in table


def test_run_that_cannot_start_fails(tmp_path):
    figures, minutes, error = crossings.guarded("no_such_corner", "bias", "deck", tmp_path)
    assert figures == {} and minutes == 0.0
    assert error.startswith("FileNotFoundError")


def test_landing_margin_takes_the_nearer_edge():
    helper = {"zone_low_ps": -300.0, "zone_high_ps": 500.0}
    assert crossings.landing_margin(helper, {"window_low_ps": -100.0, "window_high_ps": 212.0}) == pytest.approx(200.0)
    assert crossings.landing_margin(helper, {"window_low_ps": 150.0, "window_high_ps": 462.0}) == pytest.approx(38.0)
    assert crossings.landing_margin(helper, {"window_low_ps": -350.0, "window_high_ps": -38.0}) == pytest.approx(-50.0)


def test_landing_margin_missing_or_empty_fails():
    with pytest.raises(CrossingError):
        crossings.landing_margin({"zone_low_ps": -300.0}, {"window_low_ps": 0.0, "window_high_ps": 312.0})
    with pytest.raises(CrossingError):
        crossings.landing_margin({"zone_low_ps": -300.0, "zone_high_ps": 500.0}, {"window_low_ps": 0.0})
    with pytest.raises(CrossingError):
        crossings.landing_margin({"zone_low_ps": 500.0, "zone_high_ps": -300.0},
                                 {"window_low_ps": 0.0, "window_high_ps": 312.0})


def test_add_margins_only_from_the_same_corner():
    results = {
        ("tt", "fll"): ({"zone_low_ps": -400.0, "zone_high_ps": 400.0}, 3.0, None),
        ("tt", "realign"): ({"window_low_ps": -200.0, "window_high_ps": 112.0}, 5.0, None),
        ("ss_m40C_1v14", "fll"): ({"zone_low_ps": 100.0, "zone_high_ps": 900.0}, 3.0, None),
        ("ss_m40C_1v14", "realign"): ({"window_low_ps": -200.0, "window_high_ps": 112.0}, 5.0, None),
        ("ff_125C_1v14", "fll"): ({}, 1.0, "Error: timestep too small"),
        ("ff_125C_1v14", "realign"): ({"window_low_ps": 0.0, "window_high_ps": 312.0}, 5.0, None),
        ("ss_125C_1v14_passive_bcs", "realign"): ({"window_high_ps": 312.0}, 5.0, None),
        ("ss_125C_1v14_passive_bcs", "fll"): ({"zone_low_ps": -400.0, "zone_high_ps": 400.0}, 3.0, None),
    }
    corners = ["tt", "ss_m40C_1v14", "ff_125C_1v14", "ss_125C_1v14_passive_bcs"]
    crossings.add_margins(results, corners)
    assert results[("tt", "realign")][0]["zone_margin_ps"] == pytest.approx(200.0)
    assert results[("ss_m40C_1v14", "realign")][0]["zone_margin_ps"] == pytest.approx(-300.0)
    assert "zone_margin_ps" not in results[("ff_125C_1v14", "realign")][0]
    assert "window_low_ps" in results[("ss_125C_1v14_passive_bcs", "realign")][2]
    table, misses = crossings.summary(results, "0123456789ab", corners)
    assert misses == 1
    assert "| realign | zone_margin_ps | at least 50 | 200 | **-300 miss** |  |  |" in table
