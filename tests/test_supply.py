import math
from pathlib import Path

import numpy as np
import pytest

from bench import ngspice, supply as bench
from pllmeas import supply
from pllmeas.measure import MeasureError

F0 = 6.4e9
TONE = 50e6


def fm_carrier(deviation, phase=0.0, tone=TONE, stop=70e-9, step=1e-12, chirp=0.0):
    """Sine carrier whose frequency is F0 + chirp * t + deviation * cos(2 pi tone t + phase)."""
    t = np.arange(0.0, stop + step / 2, step)
    w = 2 * math.pi * tone
    angle = 2 * math.pi * (F0 * t + chirp * t ** 2 / 2) + deviation / tone * np.sin(w * t + phase)
    return t, np.sin(angle)


# FM at the tone

@pytest.mark.parametrize("deviation", [200e3, 600e3])
@pytest.mark.parametrize("phase", [0.0, 1.2, -2.5])
def test_fm_amplitude_and_phase(deviation, phase):
    t, v = fm_carrier(deviation, phase)
    c = supply.fm_tone(t, v, TONE, 30e-9, 70e-9)
    assert abs(c) == pytest.approx(deviation, rel=0.01)
    assert math.remainder(math.atan2(c.imag, c.real) - phase, 2 * math.pi) == pytest.approx(0, abs=0.02)
    assert supply.fm_amplitude(t, v, TONE, 30e-9, 70e-9) == pytest.approx(deviation, rel=0.01)


def test_fm_ignores_a_drifting_carrier():
    t, v = fm_carrier(300e3, 0.4, chirp=2e6 / 40e-9)
    assert supply.fm_amplitude(t, v, TONE, 30e-9, 70e-9) == pytest.approx(300e3, rel=0.01)


@pytest.mark.parametrize("other", [2 * TONE, 3 * TONE, 4 * TONE])
def test_fm_at_a_harmonic_reads_nothing(other):
    t, v = fm_carrier(500e3, 0.7, tone=other)
    assert supply.fm_amplitude(t, v, TONE, 30e-9, 70e-9) < 5e3


def test_fm_at_twice_the_tone_misses_it():
    # not zero: the drift terms take up part of the tone's FM, which the fit at twice the tone then sees
    t, v = fm_carrier(500e3, 0.7)
    assert supply.fm_amplitude(t, v, 2 * TONE, 30e-9, 70e-9) < 50e3


def test_fm_uses_the_periods_that_end_the_window():
    # a deviation that doubles at 30 ns: only the last two periods count
    t, v = fm_carrier(200e3, 0.0, stop=30e-9)
    t_late, v_late = fm_carrier(400e3, 0.0, stop=70e-9)
    late = t_late > 30e-9
    t = np.concatenate((t, t_late[late]))
    v = np.concatenate((v, v_late[late]))
    assert supply.fm_amplitude(t, v, TONE, 25e-9, 70e-9) == pytest.approx(400e3, rel=0.02)


def test_fm_needs_two_whole_periods():
    t, v = fm_carrier(200e3)
    with pytest.raises(MeasureError, match="whole ones are needed"):
        supply.fm_amplitude(t, v, TONE, 40e-9, 70e-9)


def test_fm_refuses_bad_input():
    t, v = fm_carrier(200e3)
    with pytest.raises(MeasureError, match="missing"):
        supply.fm_amplitude(t, None, TONE, 30e-9, 70e-9)
    garbled = v.copy()
    garbled[100] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        supply.fm_amplitude(t, garbled, TONE, 30e-9, 70e-9)
    with pytest.raises(MeasureError, match="does not increase"):
        supply.fm_amplitude(t[::-1], v, TONE, 30e-9, 70e-9)
    with pytest.raises(MeasureError, match="crossings"):
        supply.fm_amplitude(t, np.full_like(t, 0.5), TONE, 30e-9, 70e-9)
    with pytest.raises(MeasureError, match="tone must be positive"):
        supply.fm_amplitude(t, v, -TONE, 30e-9, 70e-9)


def test_instantaneous_frequency():
    t = np.arange(0.0, 5e-9, 1e-12)
    times, frequency = supply.instantaneous_frequency(t, np.sin(2 * math.pi * F0 * t + 0.3))
    assert frequency == pytest.approx(np.full(frequency.size, F0), rel=1e-5)
    assert np.diff(times) == pytest.approx(np.full(times.size - 1, 1 / F0), rel=1e-5)


def test_sideband():
    assert supply.sideband_dbc(250e3, TONE) == pytest.approx(20 * math.log10(0.0025), abs=1e-9)
    assert supply.sideband_dbc(500e3, TONE) - supply.sideband_dbc(250e3, TONE) == pytest.approx(6.0206, abs=1e-3)
    assert supply.sideband_dbc(250e3, 2 * TONE) == pytest.approx(-58.06, abs=0.01)
    for deviation, tone in ((0.0, TONE), (-1e3, TONE), (1e3, 0.0), ("x", TONE)):
        with pytest.raises(MeasureError):
            supply.sideband_dbc(deviation, tone)


# DC pushing

def test_pushing_sign_and_magnitude():
    assert supply.pushing(6.402e9, 6.398e9, 1.18, 1.22) == pytest.approx(-100e6, rel=1e-9)
    assert supply.pushing(6.398e9, 6.399e9, 1.18, 1.22) == pytest.approx(25e6, rel=1e-9)


def test_pushing_refuses_bad_input():
    with pytest.raises(MeasureError, match="must lie above"):
        supply.pushing(6.402e9, 6.398e9, 1.22, 1.18)
    with pytest.raises(MeasureError, match="positive"):
        supply.pushing(0.0, 6.398e9, 1.18, 1.22)
    with pytest.raises(MeasureError):
        supply.pushing(None, 6.398e9, 1.18, 1.22)
    with pytest.raises(MeasureError):
        supply.pushing(float("nan"), 6.398e9, 1.18, 1.22)


# settling

def exponential(final, start, tau, t_from=2e-9, stop=0.4e-6, step=0.2e-9):
    t = np.arange(0.0, stop, step)
    v = np.where(t < t_from, start, final + (start - final) * np.exp(-(t - t_from) / tau))
    return t, v


@pytest.mark.parametrize("start", [0.0, 1.35])
def test_settling_of_an_exponential(start):
    # within 1 % of 0.9 V after tau ln(|start - final| / 9 mV)
    tau = 20e-9
    t, v = exponential(0.9, start, tau)
    expected = tau * math.log(abs(start - 0.9) / 0.009)
    assert supply.settling_time(t, v, 2e-9, 0.01, 60e-9, 1e-6) == pytest.approx(expected, abs=0.1e-9)


def test_settling_counts_from_t_from():
    t, v = exponential(0.9, 0.0, 20e-9, t_from=50e-9)
    assert supply.settling_time(t, v, 50e-9, 0.01, 60e-9, 1e-6) == pytest.approx(20e-9 * math.log(100), abs=0.1e-9)


def test_settling_counts_the_last_exit():
    t, v = exponential(0.9, 0.0, 20e-9)
    v = np.where((t > 200e-9) & (t < 205e-9), 0.95, v)
    assert supply.settling_time(t, v, 2e-9, 0.01, 60e-9, 1e-6) == pytest.approx(205e-9 - 2e-9, abs=0.3e-9)


def test_settled_from_the_start():
    t = np.linspace(0.0, 0.4e-6, 2001)
    assert supply.settling_time(t, np.full_like(t, 0.9), 2e-9, 0.01, 60e-9, 1e-6) == 0.0


def test_a_slow_record_never_settles():
    t, v = exponential(0.9, 0.0, 1e-6)
    with pytest.raises(MeasureError, match="not settled"):
        supply.settling_time(t, v, 2e-9, 0.01, 60e-9, 1e-6)


def test_a_record_ending_outside_the_band_never_settles():
    t, v = exponential(0.9, 0.0, 5e-9)
    v[-1] = 1.0
    with pytest.raises(MeasureError, match="not settled"):
        supply.settling_time(t, v, 2e-9, 0.01, 60e-9, 1e-6)


def test_settling_to_a_given_final_value():
    # fast to 0.7 % short of 0.9 V, then a creep with tau 0.3 us: 1.7 mV short at the end, a quarter band
    # being 2.25 mV, but still rising 5.5 mV a us
    t = np.arange(0.0, 0.4e-6, 0.2e-9)
    v = 0.9 * (1 - 0.007 * np.exp(-t / 0.3e-6)) * (1 - np.exp(-t / 20e-9))
    expected = 0.0
    for _ in range(4):
        expected = 20e-9 * math.log(1 / (1 - 0.99 / (1 - 0.007 * math.exp(-expected / 0.3e-6))))
    assert supply.settling_time(t, v, 0.0, 0.01, 60e-9, 1e-6, final=0.9) == pytest.approx(expected, abs=0.3e-9)
    with pytest.raises(MeasureError, match="not settled"):
        supply.settling_time(t, v, 0.0, 0.01, 60e-9, 1e-6)


def test_settling_to_a_given_final_value_it_never_reaches():
    t, v = exponential(0.9, 0.0, 20e-9)
    with pytest.raises(MeasureError, match="not settled"):
        supply.settling_time(t, v, 2e-9, 0.01, 60e-9, 1e-6, final=0.92)
    with pytest.raises(MeasureError, match="final"):
        supply.settling_time(t, v, 2e-9, 0.01, 60e-9, 1e-6, final="garbled")


def test_settling_refuses_bad_input():
    t, v = exponential(0.9, 0.0, 20e-9)
    with pytest.raises(MeasureError, match="t_from"):
        supply.settling_time(t, v, 0.39e-6, 0.01, 60e-9, 1e-6)
    with pytest.raises(MeasureError, match="band"):
        supply.settling_time(t, v, 2e-9, 1.0, 60e-9, 1e-6)
    with pytest.raises(MeasureError, match="missing"):
        supply.settling_time(None, v, 2e-9, 0.01, 60e-9, 1e-6)
    with pytest.raises(MeasureError, match="points"):
        supply.settling_time(t, v[:-1], 2e-9, 0.01, 60e-9, 1e-6)
    with pytest.raises(MeasureError, match="zero"):
        supply.settling_time(t, np.zeros_like(t), 2e-9, 0.01, 60e-9, 1e-6)


def test_moving_mean_removes_whole_cycles():
    t = np.arange(0.0, 10e-9, 1e-12)
    v = 0.9 + 0.02 * np.sin(2 * math.pi * F0 * t) + 1e6 * t
    smooth_t, smooth = supply.moving_mean(t, v, 8 / F0)
    assert smooth_t[0] == pytest.approx(8 / F0, abs=1e-12)
    assert smooth == pytest.approx(0.9 + 1e6 * (smooth_t - 4 / F0), abs=1e-5)
    with pytest.raises(MeasureError, match="span"):
        supply.moving_mean(t, v, 20e-9)


# device stress

def stress_record():
    t = np.linspace(0.0, 10e-9, 1001)
    swing = np.sin(2 * math.pi * 1e9 * t)
    nodes = {"a": 0.6 + 0.9 * swing, "b": 0.6 - 0.9 * swing, "g": np.full_like(t, 1.2), "d": 0.2 + 1.1 * swing}
    return t, nodes


def test_peak_stress_picks_the_worst_in_both_orders():
    t, nodes = stress_record()
    first = {"m1": ("a", "g", "b"), "m2": ("d", "0", "b")}
    # m1: |Vds| reaches 1.8 V; m2: |Vgd| 1.3 V and |Vds| 2.4 V, with d at its trough where b peaks
    volts, device, pair = supply.peak_stress(t, nodes, first, 0.0, 10e-9)
    assert (device, pair) == ("m2", "ds")
    assert volts == pytest.approx(2.4, abs=1e-3)
    second = dict(reversed(list(first.items())))
    assert supply.peak_stress(t, nodes, second, 0.0, 10e-9) == (volts, device, pair)

    smaller = {"m1": ("a", "g", "b"), "m3": ("g", "0", "g")}
    assert supply.peak_stress(t, nodes, smaller, 0.0, 10e-9)[1:] == ("m1", "ds")
    assert supply.peak_stress(t, nodes, dict(reversed(list(smaller.items()))), 0.0, 10e-9)[1:] == ("m1", "ds")


@pytest.mark.parametrize("pair, terminals", [("gs", ("h", "a", "0")), ("gd", ("0", "a", "h")), ("ds", ("a", "h", "0"))])
def test_peak_stress_names_the_pair(pair, terminals):
    # the named pair reaches 1.5 V, the other two 0.9 and 0.6 V
    t, nodes = stress_record()
    nodes["h"] = np.full_like(t, 0.6)
    volts = 1.5
    assert supply.peak_stress(t, nodes, {"m": terminals}, 0.0, 10e-9) == pytest.approx((volts, "m", pair), abs=1e-3)


def test_peak_stress_reads_only_the_window():
    t, nodes = stress_record()
    nodes["g"] = np.where(t < 2e-9, 5.0, 1.2)
    volts, _, _ = supply.peak_stress(t, nodes, {"m": ("g", "0", "0")}, 3e-9, 10e-9)
    assert volts == pytest.approx(1.2)


def test_peak_stress_refuses_bad_input():
    t, nodes = stress_record()
    with pytest.raises(MeasureError, match="no waveform for node x"):
        supply.peak_stress(t, nodes, {"m": ("a", "x", "b")}, 0.0, 10e-9)
    with pytest.raises(MeasureError, match="no devices"):
        supply.peak_stress(t, nodes, {}, 0.0, 10e-9)
    with pytest.raises(MeasureError, match="drain, gate, source"):
        supply.peak_stress(t, nodes, {"m": ("a", "b")}, 0.0, 10e-9)
    nodes["a"] = nodes["a"][:-1]
    with pytest.raises(MeasureError, match="points"):
        supply.peak_stress(t, nodes, {"m": ("a", "g", "b")}, 0.0, 10e-9)
    nodes["a"] = np.full_like(t, np.nan)
    with pytest.raises(MeasureError, match="NaN"):
        supply.peak_stress(t, nodes, {"m": ("a", "g", "b")}, 0.0, 10e-9)


# the bench's netlist and deck helpers

NETLIST = """* test cells
.subckt top a b vdd vss
XM1 a g src vss sg13_lv_nmos w=1u
+ l=0.13u ng=2 ; pair
XR1 src vss vss rppd w=1u l=1u
Xs1 a b g vdd vss slice units=4
XC1 a b cap_cmim w=1u l=1u
* XM9 a a a a sg13_lv_nmos
.ends top
.subckt slice p q control vdd vss units=1
XMsw p gate q vss sg13_lv_nmos w=5u l=0.13u m={units}
XMinv gate control vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends slice
"""


def test_lv_devices_flattens_and_maps_nets():
    devices = bench.lv_devices(NETLIST, "xcore", ["tank_a", "tank_b", "vdd_core", "0"], cell="top")
    assert devices == {
        "xcore.xm1": ("tank_a", "xcore.g", "xcore.src"),
        "xcore.xs1.xmsw": ("tank_a", "xcore.xs1.gate", "tank_b"),
        "xcore.xs1.xminv": ("xcore.xs1.gate", "xcore.g", "vdd_core"),
    }


def test_lv_devices_refuses_a_wrong_netlist():
    with pytest.raises(ngspice.BenchError, match="no vco_core"):
        bench.lv_devices(NETLIST, "xcore", ["a", "b", "c", "d"])
    with pytest.raises(ngspice.BenchError, match="ports"):
        bench.lv_devices(NETLIST, "xcore", ["a", "b", "c"], cell="top")
    with pytest.raises(ngspice.BenchError, match="no lv MOS"):
        bench.lv_devices(".subckt top a b\nXC1 a b cap_cmim\n.ends\n", "xcore", ["a", "b"], cell="top")
    with pytest.raises(ngspice.BenchError, match="drain gate source bulk"):
        bench.lv_devices(".subckt top a b\nXM1 a b a sg13_lv_nmos\n.ends\n", "xcore", ["a", "b"], cell="top")


def test_core_schematic_devices():
    # every lv MOS of the schematic core: 7 of its own, 5 in each of the 10 slices
    text = (Path(__file__).resolve().parent.parent / "spice" / "vco_core.sp").read_text()
    devices = bench.lv_devices(text, "xcore", bench.core_nets(bench.bits(29)))
    assert len(devices) == 57
    assert devices["xcore.xbit3.xmi2n"] == ("xcore.xbit3.gate", "xcore.xbit3.control_b", "xcore.gate_off")
    assert devices["xcore.xmp"] == ("tank_a", "xcore.gate_p", "xcore.src_p")
    assert devices["xcore.xbit5.xmsw"] == ("xcore.xbit5.plate_a", "xcore.xbit5.gate", "xcore.xbit5.plate_b")
    assert devices["xcore.xbit4.xmi1p"] == ("xcore.xbit4.control_b", "vdd", "vdd_core")
    assert devices["xcore.xbit5.xmi1n"] == ("xcore.xbit5.control_b", "0", "0")


def test_bits():
    assert bench.bits(29) == ["0", "vdd", "vdd", "vdd", "0", "vdd"]
    assert bench.bits(0) == ["0"] * 6
    assert bench.bits(63) == ["vdd"] * 6
    with pytest.raises(ngspice.BenchError):
        bench.bits(64)
