import math
import subprocess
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


def test_noise_table_keeps_every_variable(tmp_path):
    path = tmp_path / "total.raw"
    path.write_text(raw_text(TOTALS, [VALUES]))
    table = loopnoise.noise_table(path, "Integrated Noise")
    assert table.plotname.startswith("Integrated Noise")
    assert table.names == TOTALS
    assert table.values[:, 0] == pytest.approx(VALUES)


def test_noise_table_of_a_spectrum(tmp_path):
    path = tmp_path / "spectrum.raw"
    names = ["frequency", "onoise_spectrum", "onoise_rref", "onoise_rref_thermal"]
    path.write_text(raw_text(names, [[1e3, 2e-16, 2e-16, 2e-16], [1e4, 1e-16, 1e-16, 1e-16]],
                             plot="Noise Spectral Density Curves - (V^2 or A^2)/Hz"))
    table = loopnoise.noise_table(path, "Noise Spectral Density")
    assert table.names == names
    assert table.values[0] == pytest.approx([1e3, 1e4])
    assert table.values[1] == pytest.approx([2e-16, 1e-16])


@pytest.mark.parametrize("garble", ["count", "points", "number", "order", "missing", "empty", "name", "nan", "plot"])
def test_noise_table_refuses_a_garbled_file(tmp_path, garble):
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
        "nan": text.replace("1e-16", "nan"),
        "plot": raw_text(names, rows, plot="Transient Analysis"),
    }[garble]
    path = tmp_path / "garbled.raw"
    path.write_text(text)
    with pytest.raises(BenchError):
        loopnoise.noise_table(path, "Integrated Noise")


def test_noise_table_needs_its_file(tmp_path):
    with pytest.raises(BenchError):
        loopnoise.noise_table(tmp_path / "absent.raw", "Integrated Noise")


def test_groups_of_the_kit_with_a_repeated_generator(tmp_path):
    # Both flicker generators of the PSP device count, and the rppd's generators with spaces in their names.
    done = subprocess.run(["bash", str(CASES / "make_raw.sh"), str(tmp_path)], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    table = loopnoise.noise_table(tmp_path / "noise_names.raw", "Noise Spectral Density")
    sums, total = loopnoise.noise_groups(table.names, table.values, "onoise_spectrum",
                                         (("xm1",), ("xr1",), ("rload",)))
    assert sums[("xm1",)] == pytest.approx([1.99777133e-13, 2.01007988e-14, 2.13316541e-15], rel=1e-7)
    assert sums[("xr1",)] == pytest.approx([2.34117032e-16, 8.15021618e-17, 6.61100979e-17], rel=1e-7)
    assert sum(sums.values()) == pytest.approx(total, rel=1e-6)
    slow, _ = loopnoise.noise_groups(table.names, table.values, "onoise_spectrum", (("xm1",), ("xr1",)),
                                     flicker=True)
    assert slow[("xm1",)] == pytest.approx([1.99640371e-13, 1.99640371e-14, 1.99640370e-15], rel=1e-7)
    assert slow[("xr1",)] == pytest.approx([1.69733437e-16, 1.71185669e-17, 1.72650326e-18], rel=1e-7)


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


# the detector's parts

BOLTZMANN_T = 1.380649e-23 * 300.15
T_REF = 1 / F_REF
TO_PHASE = (2 * math.pi * 32 * F_REF) ** 2


def test_held_slope_is_kpd_over_the_charge_a_volt():
    # 30 uA/rad against 1.25 pC a volt each 5 ns period: 0.12 V/rad
    assert loopnoise.held_slope(30e-6, 1.25e-12) == pytest.approx(0.12)
    assert loopnoise.held_slope(30e-6, -1.25e-12) == pytest.approx(0.12)
    assert loopnoise.held_slope(60e-6, 2.5e-12) == pytest.approx(0.12)


@pytest.mark.parametrize("kpd, charge", [(0.0, 1e-12), (-1e-6, 1e-12), (1e-6, 0.0), (1e-6, math.nan)])
def test_held_slope_refuses_bad_input(kpd, charge):
    with pytest.raises(BenchError):
        loopnoise.held_slope(kpd, charge)


def test_detector_parts_of_known_sources():
    kpd, slope = 30e-6, 0.12
    parts = loopnoise.detector_parts(kpd, slope, (1e-8, np.array([1e-16, 2e-17])), np.array([4e-24, 4e-24]),
                                     np.array([9e-22, 9e-24]), (1e-28, np.array([1e-40, 1e-41])))
    assert list(parts) == list(loopnoise.DETECTOR_PARTS)
    assert parts["sampled"] == pytest.approx((2 * 1e-8 / F_REF + np.array([1e-16, 2e-17])) / 0.0144)
    assert parts["pump_thermal"] == pytest.approx([4e-24 / 9e-10] * 2)
    assert parts["pump_flicker"] == pytest.approx([1.0e-12, 1.0e-14])
    assert parts["clock"] == pytest.approx(TO_PHASE * (2 * 1e-28 / F_REF + np.array([1e-40, 1e-41])))


@pytest.mark.parametrize("change", ["slope", "kpd", "grid", "negative"])
def test_detector_parts_refuse_bad_input(change):
    args = dict(kpd=30e-6, slope=0.12, sampled=(1e-8, np.zeros(2)), thermal=np.ones(2) * 1e-24,
                flicker=np.zeros(2), clock=(1e-28, np.zeros(2)))
    args.update({"slope": {"slope": 0.0}, "kpd": {"kpd": math.inf}, "grid": {"flicker": np.zeros(3)},
                 "negative": {"thermal": -np.ones(2)}}[change])
    with pytest.raises(BenchError):
        loopnoise.detector_parts(**args)


def pulsed_current(charges, duty=0.5, step=1e-12):
    """A pump current that carries each charge in a pulse of duty T_REF, pulses starting at T_REF / 2."""
    t = np.arange(0.0, T_REF / 2 + len(charges) * T_REF, step)
    current = np.zeros(t.size)
    for index, charge in enumerate(charges):
        start = T_REF / 2 + index * T_REF
        current[(t >= start) & (t < start + duty * T_REF)] = charge / (duty * T_REF)
    return t, current


@pytest.mark.parametrize("per_volt", [-1.25e-12, 2e-12])
def test_pulse_charge_of_known_charges(per_volt):
    signs = loopnoise.PULSE_SIGNS
    charges = [3e-15 + per_volt * sign * loopnoise.PULSE_OFFSET_V for sign in signs]
    charges[0] = 40e-15  # the first period settles and is not read
    t, current = pulsed_current(charges)
    assert loopnoise.pulse_charge(t, current, 0.5) == pytest.approx(per_volt, rel=2e-3)


def test_pulse_charge_needs_every_period():
    t, current = pulsed_current([1e-15] * (len(loopnoise.PULSE_SIGNS) - 1))
    with pytest.raises(BenchError):
        loopnoise.pulse_charge(t, current, 0.5)


# the detector's decks on a behavioural detector: 20 fF behind 10 kohm on each held node, a 500 uS pump
# with 100 kohm on its output, and a clock stage of 5 kohm on 10 fF (tests/cases/behavioural.sp)

def behavioural_env(folder):
    (folder / "header.sp").write_text("* no kit\n")
    (folder / "cells.sp").write_text("* no cells\n")
    return {"header": str(folder / "header.sp"), "stdcells": str(folder / "cells.sp"),
            "netlist": str(CASES / "behavioural.sp"), "corner": "behavioural", "vdd": 1.2, "temp": 27.0}


def band_share(ohm, farad, span=loopnoise.WIDE_SWEEP):
    """Share of an RC's kT/C inside the sweep."""
    corner = 1 / (2 * math.pi * ohm * farad)
    return 2 / math.pi * (math.atan(span[1] / corner) - math.atan(span[0] / corner))


@pytest.fixture(scope="module")
def behavioural_detector(tmp_path_factory):
    folder = tmp_path_factory.mktemp("detector")
    env = behavioural_env(folder)
    setting = {"tank_ohm": 200.0, "vtune": 0.6, "vtune_load": 100e-15}
    grid = np.logspace(4, 8, 41)
    track, sampled = loopnoise.sampling(env, folder, setting, grid)
    setting.update(follower_v=track["follower_v"], mean_v=track["mean_v"])
    figures, currents = loopnoise.pump(env, folder, setting, grid, 0.5)
    charge = loopnoise.pump_charge(env, folder, setting, 0.5)
    clock = loopnoise.clock_stage(env, folder, setting, grid, 50e9)
    return {"track": track, "sampled": sampled, "figures": figures, "currents": currents, "charge": charge,
            "clock": clock}


def test_sampled_noise_is_ktc_of_both_held_nodes(behavioural_detector):
    white, slow = behavioural_detector["sampled"][loopnoise.DETECTOR]
    assert white == pytest.approx(2 * BOLTZMANN_T / 20e-15 * band_share(10e3, 20e-15), rel=5e-3)
    assert slow == pytest.approx(np.zeros(41), abs=1e-30)
    assert behavioural_detector["sampled"][loopnoise.BIAS][0] == 0
    assert behavioural_detector["track"]["follower_v"] == pytest.approx(0.6)
    assert behavioural_detector["track"]["mean_v"] == pytest.approx(0.48)


def test_pump_reads_its_gm_and_its_output_noise(behavioural_detector):
    figures, currents = behavioural_detector["figures"], behavioural_detector["currents"]
    assert figures["pump_gm"] == pytest.approx(500e-6, rel=1e-3)
    assert figures["hold_c"] == pytest.approx(20e-15, rel=0.01)
    # 100 kohm on the output for half of every period
    assert currents["thermal"] == pytest.approx(np.full(41, 0.5 * 4 * BOLTZMANN_T / 100e3), rel=1e-3)
    assert currents["flicker"] == pytest.approx(np.zeros(41), abs=1e-35)


def test_pulsed_pump_charge_a_volt(behavioural_detector):
    # 500 uS for half of a 5 ns period, sinking as the held node rises
    assert behavioural_detector["charge"] == pytest.approx(-500e-6 * 0.5 * T_REF, rel=0.01)


def test_clock_stage_is_its_own_ktc_over_its_slope(behavioural_detector):
    white, slow, slope, level = behavioural_detector["clock"]
    assert level == pytest.approx(0.6, abs=0.01)
    assert slope < 0
    assert white * slope ** 2 == pytest.approx(BOLTZMANN_T / 10e-15 * band_share(5e3, 10e-15), rel=5e-3)
    assert slow == pytest.approx(np.zeros(41), abs=1e-50)


def test_detector_parts_of_the_behavioural_detector(behavioural_detector):
    kpd = 30e-6
    slope = loopnoise.held_slope(kpd, behavioural_detector["charge"])
    currents = behavioural_detector["currents"]
    white, slow, *_ = behavioural_detector["clock"]
    parts = loopnoise.detector_parts(kpd, slope, behavioural_detector["sampled"][loopnoise.DETECTOR],
                                     currents["thermal"], currents["flicker"], (white, slow))
    sampled = 2 * BOLTZMANN_T / 20e-15 * band_share(10e3, 20e-15)
    expected_slope = kpd / (500e-6 * 0.5)
    assert slope == pytest.approx(expected_slope, rel=0.01)
    assert parts["sampled"] == pytest.approx(np.full(41, 2 * sampled / F_REF / expected_slope ** 2), rel=0.02)
    assert parts["pump_thermal"] == pytest.approx(np.full(41, 2 * BOLTZMANN_T / 100e3 / kpd ** 2), rel=1e-3)
