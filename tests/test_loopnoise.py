import math
from pathlib import Path

import numpy as np
import pytest

from bench import loopnoise, modelsim
from bench.ngspice import BenchError

CASES = Path(__file__).resolve().parent / "cases"
F_REF = 200e6


def ramp_record(slope, level, at, span=1e-9, step=1e-12):
    t = np.arange(0.0, span, step)
    return t, level + slope * (t - at)


# kT/C and sampling

def test_ktc_of_one_picofarad():
    assert loopnoise.ktc_variance(1e-12, 27.0) == pytest.approx(4.1447e-9, rel=1e-4)


def test_ktc_doubles_on_half_the_capacitance():
    assert loopnoise.ktc_variance(0.5e-12, 27.0) == pytest.approx(2 * loopnoise.ktc_variance(1e-12, 27.0))


def test_ktc_follows_temperature():
    ratio = loopnoise.ktc_variance(20e-15, 125.0) / loopnoise.ktc_variance(20e-15, -40.0)
    assert ratio == pytest.approx(398.15 / 233.15)


@pytest.mark.parametrize("capacitance", [0.0, -1e-15, math.nan, math.inf])
def test_ktc_refuses_a_bad_capacitance(capacitance):
    with pytest.raises(BenchError):
        loopnoise.ktc_variance(capacitance, 27.0)


def test_aliased_white_spreads_the_variance_over_half_the_rate():
    density = loopnoise.aliased_white(1e-6, F_REF)
    assert density == pytest.approx(1e-14)
    assert density * F_REF / 2 == pytest.approx(1e-6)


@pytest.mark.parametrize("variance, rate", [(-1e-6, F_REF), (math.nan, F_REF), (1e-6, 0.0), (1e-6, math.inf)])
def test_aliased_white_refuses_bad_input(variance, rate):
    with pytest.raises(BenchError):
        loopnoise.aliased_white(variance, rate)


# gated pump noise

WIDE = np.logspace(4, 10, 61)


@pytest.mark.parametrize("duty", [0.5, 0.25, 0.6])
def test_gating_keeps_duty_of_a_white_density(duty):
    s_on = np.full(WIDE.size, 4e-22)
    low = loopnoise.gated_spectrum(np.full(3, 4e-22), WIDE, s_on, duty, F_REF)
    assert low == pytest.approx(np.full(3, duty * 4e-22), rel=1e-9)


def test_gating_keeps_duty_squared_of_slow_noise():
    # Flicker below the reference and a white floor of 1e-22 from the reference up: the offset keeps
    # duty^2 of its own density, and the floor folds down as duty(1 - duty).
    s_on = np.where(WIDE < 150e6, 1e-22 + 1e-16 / WIDE, 1e-22)
    low = loopnoise.gated_spectrum(np.array([1e-20, 2e-20]), WIDE, s_on, 0.5, F_REF)
    assert low == pytest.approx(0.25 * np.array([1e-20, 2e-20]) + 0.25 * 1e-22, rel=1e-9)


def test_gating_weights_the_first_harmonic():
    # Density only near 200 MHz: a half-duty gate carries 2/pi^2 of its power at the first harmonic.
    s_on = np.where(np.abs(WIDE - F_REF) < 30e6, 1e-22, 0.0)
    low = loopnoise.gated_spectrum(np.zeros(1), WIDE, s_on, 0.5, F_REF)
    assert low[0] == pytest.approx(2 / math.pi ** 2 * 1e-22, rel=1e-3)


@pytest.mark.parametrize("duty", [0.0, 1.0, -0.2, math.nan])
def test_gating_refuses_a_bad_duty(duty):
    with pytest.raises(BenchError):
        loopnoise.gated_spectrum(np.ones(2), WIDE, np.ones(WIDE.size), duty, F_REF)


def test_gating_needs_a_spectrum_past_the_reference():
    short = np.logspace(4, 8, 41)
    with pytest.raises(BenchError):
        loopnoise.gated_spectrum(np.ones(2), short, np.ones(short.size), 0.5, F_REF)


def test_gating_refuses_a_negative_density():
    with pytest.raises(BenchError):
        loopnoise.gated_spectrum(np.array([1e-22, -1e-22]), WIDE, np.ones(WIDE.size), 0.5, F_REF)


# edge timing

def test_timing_noise_adds_every_stage():
    # 1 mV at 10 V/ns and 2 mV at 20 V/ns are 100 fs each
    variance = loopnoise.timing_noise([1e-6, 4e-6], [10e9, -20e9])
    assert variance == pytest.approx(2e-26)


def test_timing_noise_of_spectra():
    density = loopnoise.timing_noise([[1e-12, 4e-12], [2e-12, 2e-12]], [1e9, 2e9])
    assert density == pytest.approx([1.5e-30, 4.5e-30])


@pytest.mark.parametrize("noise, slopes", [([1e-6], [0.0]), ([1e-6, 1e-6], [1e9]), ([-1e-6], [1e9]),
                                           ([math.nan], [1e9]), ([], [])])
def test_timing_noise_refuses_bad_input(noise, slopes):
    with pytest.raises(BenchError):
        loopnoise.timing_noise(noise, slopes)


@pytest.mark.parametrize("slope, edge", [(30e9, "rise"), (-12e9, "fall")])
def test_edge_slope_of_a_ramp(slope, edge):
    t, v = ramp_record(slope, 0.6, 0.4e-9)
    time, measured = loopnoise.edge_slope(t, v, 0.6, edge, 1e-9)
    assert time == pytest.approx(0.4e-9, abs=1e-15)
    assert measured == pytest.approx(slope, rel=1e-9)


def test_edge_slope_of_a_sine_at_its_mean():
    t = np.arange(0.0, 1e-9, 0.1e-12)
    v = 0.5 + 0.3 * np.sin(2 * math.pi * 6.4e9 * t)
    time, slope = loopnoise.edge_slope(t, v, 0.5, "rise", 0.5e-9)
    assert time == pytest.approx(3 / 6.4e9, abs=1e-15)
    assert slope == pytest.approx(0.3 * 2 * math.pi * 6.4e9, rel=1e-3)


def test_edge_slope_takes_the_last_edge_before():
    t = np.arange(0.0, 1e-9, 0.1e-12)
    v = 0.5 + 0.3 * np.sin(2 * math.pi * 6.4e9 * t) * (1 + t / 1e-9)
    early, _ = loopnoise.edge_slope(t, v, 0.5, "rise", 0.4e-9)
    late, slope = loopnoise.edge_slope(t, v, 0.5, "rise", 0.9e-9)
    assert early == pytest.approx(2 / 6.4e9, abs=1e-15)
    assert late == pytest.approx(5 / 6.4e9, abs=1e-15)
    assert slope == pytest.approx(0.3 * (1 + late / 1e-9) * 2 * math.pi * 6.4e9, rel=2e-3)


def test_edge_slope_refuses_the_wrong_edge():
    t, v = ramp_record(30e9, 0.6, 0.4e-9)
    with pytest.raises(BenchError):
        loopnoise.edge_slope(t, v, 0.6, "fall", 1e-9)
    with pytest.raises(BenchError):
        loopnoise.edge_slope(t, v, 0.6, "rise", 0.3e-9)


def square(duty, periods=4, period=5e-9, step=1e-12, edge=50e-12):
    t = np.arange(0.0, periods * period, step)
    phase = (t % period) / period
    v = np.clip(np.minimum(phase, duty - phase + edge / period) * period / edge, 0, 1) * 1.2
    return t, v


@pytest.mark.parametrize("duty", [0.5, 0.3, 0.7])
def test_duty_of_a_square(duty):
    t, v = square(duty)
    assert loopnoise.duty_cycle(t, v, 0.6) == pytest.approx(duty, abs=1e-3)


def test_duty_needs_a_whole_period():
    t, v = square(0.5, periods=1)
    with pytest.raises(BenchError):
        loopnoise.duty_cycle(t, v, 0.6)
    with pytest.raises(BenchError):
        loopnoise.duty_cycle(t, np.full(t.size, 0.2), 0.6)


# spectra on the budget's grid

GRID = np.logspace(4, 8, 41)


def test_grid_follows_a_power_law():
    f = np.logspace(3, 9, 7)
    s = 1e-12 * (1e4 / f) ** 1.5
    assert loopnoise.on_grid(f, s, GRID) == pytest.approx(1e-12 * (1e4 / GRID) ** 1.5, rel=1e-9)


def test_grid_takes_simulated_points_as_they_are():
    f = np.logspace(3, 9, 61)
    s = np.random.default_rng(3).uniform(1, 2, f.size) * 1e-15
    assert loopnoise.on_grid(f, s, GRID) == pytest.approx(s[10:51], rel=1e-9)


def test_grid_with_a_zero_density_is_linear():
    f = np.array([1e3, 1e5, 1e9])
    assert loopnoise.on_grid(f, np.array([0.0, 2.0, 2.0]), [1e4, 1e6]) == pytest.approx([2 * 9 / 99, 2.0])


@pytest.mark.parametrize("f, s", [(np.logspace(5, 9, 5), np.ones(5)), (np.logspace(3, 7, 5), np.ones(5)),
                                  (np.logspace(3, 9, 7), np.array([1, 1, math.nan, 1, 1, 1, 1.0])),
                                  (np.logspace(3, 9, 7), -np.ones(7)), (np.logspace(3, 9, 7), np.ones(6)),
                                  (np.logspace(9, 3, 7), np.ones(7))])
def test_grid_refuses_a_short_or_bad_spectrum(f, s):
    with pytest.raises(BenchError):
        loopnoise.on_grid(f, s, GRID)


# reading .noise output

def raw_text(names, rows, plot="Integrated Noise - V^2 or A^2", points=None, count=None):
    lines = ["Title: * test", "Date: today", f"Plotname: {plot}", "Flags: real",
             f"No. Variables: {len(names) if count is None else count}",
             f"No. Points: {len(rows) if points is None else points}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage^2" for k, name in enumerate(names)]
    lines.append("Values:")
    for point, row in enumerate(rows):
        lines.append(f" {point}\t{row[0]!r}")
        lines += [f"\t{value!r}" for value in row[1:]]
    return "\n".join(lines) + "\n"


TOTALS = ["onoise_total", "onoise_total_n.xpd.xm1.nsg13_lv_pmos", "onoise_total_n.xpd.xm1.nsg13_lv_pmos_flicker",
          "onoise_total_n.xpd.xm1.nsg13_lv_pmos_flicker", "onoise_total_n.xpd.xm1.nsg13_lv_pmos_idid",
          "onoise_total_n.xbias.xmo1.nsg13_lv_pmos", "onoise_total_n.xbias.xmo1.nsg13_lv_pmos_idid",
          "onoise_total_r.xpd.xcm.r1", "onoise_total_r.xpd.xcm.r1_thermal",
          "onoise_total_n.xpd.xrb.nr1", "onoise_total_n.xpd.xrb.nr1_body 1/f noise",
          "onoise_total_n.xpd.xrb.nr1_body thermal noise", "onoise_total_rref", "onoise_total_rref_thermal",
          "inoise_total"]
# device totals carry the sums of their generators, so counting them as well would double a group
VALUES = [10.0, 6.0, 1.0, 0.5, 4.5, 2.0, 2.0, 0.25, 0.25, 1.5, 0.5, 1.0, 0.25, 0.25, 99.0]


def test_read_noise_keeps_every_variable(tmp_path):
    path = tmp_path / "total.raw"
    path.write_text(raw_text(TOTALS, [VALUES]))
    plot, names, values = loopnoise.read_noise(path)
    assert plot.startswith("Integrated Noise")
    assert names == TOTALS
    assert values[:, 0] == pytest.approx(VALUES)


def test_read_noise_of_a_spectrum(tmp_path):
    path = tmp_path / "spectrum.raw"
    names = ["frequency", "onoise_spectrum", "onoise_rref", "onoise_rref_thermal"]
    path.write_text(raw_text(names, [[1e3, 2e-16, 2e-16, 2e-16], [1e4, 1e-16, 1e-16, 1e-16]],
                             plot="Noise Spectral Density Curves - (V^2 or A^2)/Hz"))
    _, read_names, values = loopnoise.read_noise(path)
    assert read_names == names
    assert values[0] == pytest.approx([1e3, 1e4])
    assert values[1] == pytest.approx([2e-16, 1e-16])


@pytest.mark.parametrize("garble", ["count", "points", "number", "order", "missing", "empty", "name"])
def test_read_noise_refuses_a_garbled_file(tmp_path, garble):
    names = ["frequency", "onoise_spectrum"]
    rows = [[1e3, 2e-16], [1e4, 1e-16]]
    text = raw_text(names, rows)
    text = {
        "count": raw_text(names, rows, count=3),
        "points": raw_text(names, rows, points=3),
        "number": text.replace("1e-16", "1e-1x"),
        "order": text.replace(" 1\t", " 7\t"),
        "missing": text.rsplit("\n", 2)[0] + "\n",
        "empty": "",
        "name": text.replace("\t1\tonoise_spectrum", "\t1\t"),
    }[garble]
    path = tmp_path / "garbled.raw"
    path.write_text(text)
    with pytest.raises(BenchError):
        loopnoise.read_noise(path)


def test_read_noise_needs_its_file(tmp_path):
    with pytest.raises(BenchError):
        loopnoise.read_noise(tmp_path / "absent.raw")


@pytest.mark.parametrize("leaf, path", [("n.xpd.xm1.nsg13_lv_pmos_idid", "xpd.xm1"),
                                        ("n.xrefbuf.xrfb.nr1_body thermal noise", "xrefbuf.xrfb"),
                                        ("r.xpd.xcm.r1_thermal", "xpd.xcm"), ("rref_thermal", "rref"),
                                        ("rpd_en_1overf", "rpd_en")])
def test_instance_of_a_generator(leaf, path):
    assert loopnoise.instance(leaf) == path


def test_groups_count_generators_once():
    values = np.array(VALUES)[:, None]
    sums, total = loopnoise.noise_groups(TOTALS, values, "onoise_total", (("xpd",), ("xbias",), ("rref", "xpd.xcm")))
    assert total == pytest.approx([10.0])
    assert sums[("xpd",)] == pytest.approx([7.75])
    assert sums[("xbias",)] == pytest.approx([2.0])
    assert sums[("rref", "xpd.xcm")] == pytest.approx([0.5])


def test_groups_split_flicker():
    values = np.array(VALUES)[:, None]
    slow, _ = loopnoise.noise_groups(TOTALS, values, "onoise_total", (("xpd",),), flicker=True)
    white, _ = loopnoise.noise_groups(TOTALS, values, "onoise_total", (("xpd",),), flicker=False)
    assert slow[("xpd",)] == pytest.approx([2.0])
    assert white[("xpd",)] == pytest.approx([5.75])


def test_groups_of_a_spectrum():
    names = ["frequency", "onoise_spectrum", "onoise_n.xlpf.xr1.nr1", "onoise_n.xlpf.xr1.nr1_body thermal noise",
             "onoise_n.xpd.xmwp.nsg13_lv_pmos", "onoise_n.xpd.xmwp.nsg13_lv_pmos_idid"]
    values = np.array([[1e4, 1e5], [4e-17, 3e-17], [3.9e-17, 2.9e-17], [3.9e-17, 2.9e-17], [1e-18, 1e-18],
                       [1e-18, 1e-18]])
    sums, total = loopnoise.noise_groups(names, values, "onoise_spectrum", (("xlpf",),))
    assert sums[("xlpf",)] == pytest.approx([3.9e-17, 2.9e-17])
    assert total == pytest.approx([4e-17, 3e-17])


def test_groups_refuse_a_lost_generator():
    names = [name for name in TOTALS if name != "onoise_total_n.xpd.xm1.nsg13_lv_pmos_idid"]
    values = np.array([value for name, value in zip(TOTALS, VALUES) if name in names])[:, None]
    with pytest.raises(BenchError):
        loopnoise.noise_groups(names, values, "onoise_total", (("xpd",),))


def test_groups_need_one_total():
    values = np.array(VALUES)[:, None]
    with pytest.raises(BenchError):
        loopnoise.noise_groups(TOTALS, values, "onoise_spectrum", (("xpd",),))
    with pytest.raises(BenchError):
        loopnoise.noise_groups(TOTALS + ["onoise_total"], np.vstack([values, [[10.0]]]), "onoise_total",
                               (("xpd",),))


# detector gain from the fit

def test_detector_gain_of_the_nominal_fit():
    # -0.3 pC sin(phase) on a 15 degree table: the chord either side of 0 degrees, at 200 MHz
    params = modelsim.read_params(CASES / "model_params_nominal.txt")
    lock, kpd = loopnoise.detector_gain(params, 27.0)
    assert lock == pytest.approx(0.0, abs=1e-6) or lock == pytest.approx(360.0, abs=1e-6)
    chord = 0.3e-12 * math.sin(math.radians(15)) / math.radians(15)
    assert kpd == pytest.approx(chord * F_REF, rel=1e-6)


def test_detector_gain_scales_with_the_charge():
    params = modelsim.read_params(CASES / "model_params_nominal.txt")
    half = dict(params)
    for index in range(3):
        half[f"pd_charge_t{index}"] = [value / 2 for value in params[f"pd_charge_t{index}"]]
    assert loopnoise.detector_gain(half, 27.0)[1] == pytest.approx(loopnoise.detector_gain(params, 27.0)[1] / 2)


def test_detector_gain_refuses_a_flat_detector():
    params = modelsim.read_params(CASES / "model_params_nominal.txt")
    flat = dict(params)
    for index in range(3):
        flat[f"pd_charge_t{index}"] = [0.0] * len(params[f"pd_charge_t{index}"])
    with pytest.raises(BenchError):
        loopnoise.detector_gain(flat, 27.0)
    missing = {name: value for name, value in params.items() if not name.startswith("pd_charge")}
    with pytest.raises(BenchError):
        loopnoise.detector_gain(missing, 27.0)
