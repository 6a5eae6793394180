import math

import numpy as np
import pytest

from pllmeas import isf, measure
from pllmeas.measure import MeasureError

F_OSC = 6.4e9
PERIOD = 1 / F_OSC
OMEGA = 2 * math.pi * F_OSC
AMPLITUDE = 0.5
TANK_C = 600e-15
Q_MAX = TANK_C * AMPLITUDE
BOLTZMANN_T = 1.380649e-23 * 300.0
# 0.781 ps does not divide the 156.25 ps period
DT = 0.781e-12


def kicked_tank(kicks, charge, stop):
    """Ideal LC tank v = A cos(wt + phi), each kick adding charge / C to v, the amplitude then restored.

    The phase after each kick comes from the kicked state vector, so the expected ISF is -sin(theta) to
    first order in the kick. Returns the sampled waveform and the exact phase added by each kick.
    """
    t = np.arange(0.0, stop, DT)
    v = np.empty_like(t)
    phase = 0.0
    added = []
    edges = [0.0] + list(kicks) + [stop]
    for index in range(len(edges) - 1):
        inside = (t >= edges[index]) & (t < edges[index + 1])
        v[inside] = AMPLITUDE * np.cos(OMEGA * t[inside] + phase)
        if index < len(kicks):
            theta = OMEGA * kicks[index] + phase
            kicked = math.atan2(AMPLITUDE * math.sin(theta), AMPLITUDE * math.cos(theta) + charge / TANK_C)
            shift = kicked - theta
            shift = (shift + math.pi) % (2 * math.pi) - math.pi
            added.append(shift)
            phase += shift
    return t, v, np.array(added)


def measure_kicks(t, v, kicks, margin=0.3e-9, both=True):
    rises = measure.crossings(t, v, 0.0, "rise")
    falls = measure.crossings(t, v, 0.0, "fall") if both else None
    edges = [0.0] + list(kicks) + [t[-1]]
    results = []
    for index, kick in enumerate(kicks):
        before = (edges[index] + margin, kick)
        after = (kick + margin, edges[index + 2] - 0.05e-9)
        results.append(isf.kick_response(rises, kick, before, after, falls))
    return np.array(results).T


# one kick

def test_kick_at_a_rising_crossing_reads_three_halves_pi():
    rises = np.arange(20) * PERIOD
    theta, shift = isf.kick_response(rises, 9 * PERIOD, (0, 9 * PERIOD), (10 * PERIOD, 20 * PERIOD))
    assert theta == pytest.approx(1.5 * math.pi, abs=1e-9)
    assert shift == pytest.approx(0.0, abs=1e-9)


def test_kick_at_the_peak_reads_zero():
    rises = np.arange(20) * PERIOD
    theta, _ = isf.kick_response(rises, 8.25 * PERIOD, (0, 8.2 * PERIOD), (10 * PERIOD, 20 * PERIOD))
    assert min(theta, 2 * math.pi - theta) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("delay, expected", [(1e-12, -2 * math.pi * 1e-12 / PERIOD),
                                             (-2e-12, 2 * math.pi * 2e-12 / PERIOD)])
def test_late_crossings_are_a_phase_lag(delay, expected):
    rises = np.arange(20) * PERIOD
    rises[10:] += delay
    _, shift = isf.kick_response(rises, 9.5 * PERIOD, (0, 9.45 * PERIOD), (9.7 * PERIOD, 20 * PERIOD))
    assert shift == pytest.approx(expected, rel=1e-6)


def test_a_drifting_period_is_not_read_as_a_kick():
    cycles = np.arange(40)
    drift = 1e-4 * PERIOD
    rises = cycles * PERIOD + drift * cycles ** 2 / 2
    falls = rises + 0.43 * PERIOD
    rises[20:] += 0.5e-12
    falls[20:] += 0.5e-12
    local = PERIOD + drift * 19.5
    for both in (None, falls):
        _, shift = isf.kick_response(rises, 19.5 * PERIOD, (0, 19.45 * PERIOD), (20.5 * PERIOD, 40 * PERIOD), both)
        assert shift == pytest.approx(-2 * math.pi * 0.5e-12 / local, rel=0.01)


# ISF of an ideal tank

@pytest.mark.parametrize("both", [True, False])
def test_isf_of_a_sine(both):
    spacing = 7 * PERIOD
    kicks = [2e-9 + index * spacing + index * PERIOD / 30 for index in range(30)]
    charge = 0.01 * Q_MAX
    t, v, added = kicked_tank(kicks, charge, kicks[-1] + spacing)
    theta, shift = measure_kicks(t, v, kicks, both=both)
    assert shift == pytest.approx(added, abs=2e-5)

    phases, gamma = isf.from_kicks(theta, shift, charge, Q_MAX)
    assert gamma == pytest.approx(-np.sin(phases), abs=0.01)
    assert isf.rms(phases, gamma) == pytest.approx(1 / math.sqrt(2), rel=0.01)
    assert isf.mean(phases, gamma) == pytest.approx(0.0, abs=0.005)


def test_a_negative_kick_gives_the_same_isf():
    kicks = [2e-9 + index * 7 * PERIOD + index * PERIOD / 12 for index in range(12)]
    charge = -0.01 * Q_MAX
    t, v, _ = kicked_tank(kicks, charge, kicks[-1] + 1.0e-9)
    theta, shift = measure_kicks(t, v, kicks)
    phases, gamma = isf.from_kicks(theta, shift, charge, Q_MAX)
    assert gamma == pytest.approx(-np.sin(phases), abs=0.01)


def test_rms_and_mean_on_uneven_phases():
    phases = np.sort(np.concatenate([np.linspace(0, math.pi, 40, endpoint=False),
                                     np.linspace(math.pi, 2 * math.pi, 13, endpoint=False)]))
    gamma = 0.25 - np.sin(phases)
    assert isf.mean(phases, gamma) == pytest.approx(0.25, abs=0.005)
    assert isf.rms(phases, gamma) == pytest.approx(math.sqrt(0.25 ** 2 + 0.5), rel=0.01)
    assert isf.at(phases, gamma, [0.5 * math.pi, 1.5 * math.pi]) == pytest.approx([-0.75, 1.25], abs=0.01)


# conversion

def test_white_noise_of_a_tank_resistor():
    # Lee and Hajimiri, LC tank with its own parallel loss only: L = kT / (R C^2 A^2 w^2)
    resistance = 400.0
    offsets = np.array([1e5, 1e6, 1e7])
    s_phi = isf.white(offsets, 1 / math.sqrt(2), 4 * BOLTZMANN_T / resistance, Q_MAX)
    expected = BOLTZMANN_T / (resistance * Q_MAX ** 2 * (2 * math.pi * offsets) ** 2)
    assert isf.dbc(s_phi) == pytest.approx(10 * np.log10(expected), abs=0.01)
    assert s_phi == pytest.approx(2 * expected, rel=1e-9)


def test_white_noise_agrees_with_leeson():
    resistance = 400.0
    quality = OMEGA * resistance * TANK_C
    power = AMPLITUDE ** 2 / (2 * resistance)
    offset = 1e6
    leeson = 2 * BOLTZMANN_T / power * (F_OSC / (2 * quality * offset)) ** 2
    s_phi = isf.white([offset], 1 / math.sqrt(2), 4 * BOLTZMANN_T / resistance, Q_MAX)
    assert isf.dbc(s_phi)[0] == pytest.approx(10 * math.log10(leeson), abs=0.01)


def test_flicker_goes_through_the_mean_only():
    offsets = np.array([1e4, 1e5, 1e6])
    density = 1e-20 * 1e6 / offsets
    s_phi = isf.flicker(offsets, 0.1, density, Q_MAX)
    assert s_phi == pytest.approx(0.01 * density / (Q_MAX * 2 * math.pi * offsets) ** 2, rel=1e-9)
    assert np.all(isf.flicker(offsets, 0.0, density, Q_MAX) == 0)


def test_steady_source_splits_into_carrier_and_offset_parts():
    phases = np.linspace(0, 2 * math.pi, 30, endpoint=False)
    gamma = 0.3 - np.sin(phases)
    bias = np.linspace(0, 2 * math.pi, 12, endpoint=False)
    offsets = np.logspace(4, 8, 9)
    floor = 2e-23
    low = np.tile(floor * 1e6 / offsets, (bias.size, 1))
    s_phi = isf.cyclostationary(offsets, Q_MAX, phases, gamma, bias, np.full(bias.size, floor), low)
    carrier = isf.white(offsets, math.sqrt(0.5), floor, Q_MAX)
    baseband = isf.flicker(offsets, 0.3, floor * 1e6 / offsets, Q_MAX)
    assert s_phi == pytest.approx(carrier + baseband, rel=0.01)


def test_white_source_on_half_the_cycle():
    # Gamma = -sin, noise only while Gamma < 0: Gamma_eff has rms^2 1/4, so a quarter of the flat result
    phases = np.linspace(0, 2 * math.pi, 360, endpoint=False)
    gamma = -np.sin(phases)
    bias = np.linspace(0, 2 * math.pi, 360, endpoint=False)
    high = np.where(bias < math.pi, 1e-22, 0.0)
    offsets = np.array([1e6])
    s_phi = isf.cyclostationary(offsets, Q_MAX, phases, gamma, bias, high, np.tile(high, (1, 1)).T)
    flat = isf.white(offsets, 1.0, 1e-22, Q_MAX)
    assert s_phi == pytest.approx(0.25 * flat, rel=0.02)


# bad input

@pytest.mark.parametrize("call, message", [
    (lambda: isf.kick_response(np.arange(4) * PERIOD, 1.5 * PERIOD, (0, 1.45 * PERIOD), (1.7 * PERIOD, 4 * PERIOD)),
     r"at least 6 are needed"),
    (lambda: isf.kick_response(np.arange(20) * PERIOD, 9.5 * PERIOD, (8.9 * PERIOD, 9.45 * PERIOD), (9.7 * PERIOD, 20 * PERIOD)),
     r"1 crossings before and 10 after the kick at .* at least 2 each"),
    (lambda: isf.kick_response(np.arange(20) * PERIOD, 9.5 * PERIOD, (0, 9.45 * PERIOD), (9.7 * PERIOD, 20 * PERIOD),
                               falls=[5.5 * PERIOD, 4.5 * PERIOD]), r"falls are not in increasing order"),
    (lambda: isf.kick_response(np.arange(20)[::-1] * PERIOD, 9.5 * PERIOD, (0, 9.45 * PERIOD), (9.7 * PERIOD, 20 * PERIOD)),
     r"not in increasing order"),
    (lambda: isf.kick_response(np.arange(20) * PERIOD, 12 * PERIOD, (0, 9.45 * PERIOD), (9.7 * PERIOD, 20 * PERIOD)),
     r"does not lie between"),
    (lambda: isf.kick_response([0, 1, math.nan], 0.5, (0, 0.5), (0.6, 2)), r"NaN"),
    (lambda: isf.kick_response(np.arange(20) * PERIOD, 9.5 * PERIOD, (0,), (9.7 * PERIOD, 20 * PERIOD)),
     r"before"),
    (lambda: isf.from_kicks(np.linspace(0, 6, 10), np.zeros(10), 0.0, Q_MAX), r"charge is zero"),
    (lambda: isf.from_kicks(np.linspace(0, 6, 10), np.zeros(9), 1e-15, Q_MAX), r"10 values but shift has 9"),
    (lambda: isf.from_kicks(np.linspace(0, 6, 10), np.zeros(10), 1e-15, -Q_MAX), r"q_max must be positive"),
    (lambda: isf.from_kicks(np.linspace(0, 3, 10), np.zeros(10), 1e-15, Q_MAX), r"gap of"),
    (lambda: isf.from_kicks(np.zeros(10), np.zeros(10), 1e-15, Q_MAX), r"same phase"),
    (lambda: isf.from_kicks(np.linspace(0, 6, 5), np.zeros(5), 1e-15, Q_MAX), r"at least 8"),
    (lambda: isf.rms([0.0, 1.0, 0.5], [1, 2, 3]), r"rise strictly"),
    (lambda: isf.white([0.0, 1e6], 0.7, 1e-22, Q_MAX), r"offsets must be positive"),
    (lambda: isf.white([1e6], 0.7, "noise", Q_MAX), r"density must be a number"),
    (lambda: isf.flicker([1e5, 1e6], 0.1, [1e-20], Q_MAX), r"1 values for 2 offsets"),
    (lambda: isf.cyclostationary([1e6], Q_MAX, np.linspace(0, 6, 10), np.zeros(10), np.linspace(0, 6, 6),
                                 np.ones(6), np.ones((5, 1))), r"shape"),
    (lambda: isf.cyclostationary([1e6], Q_MAX, np.linspace(0, 6, 10), np.zeros(10), np.linspace(0, 6, 6),
                                 -np.ones(6), np.ones((6, 1))), r"negative"),
    (lambda: isf.cyclostationary([1e6], Q_MAX, np.linspace(0, 6, 10), np.zeros(10), np.linspace(0, 6, 6),
                                 np.ones(6), np.full((6, 1), math.nan)), r"NaN"),
    (lambda: isf.dbc([1e-12, 0.0]), r"positive"),
])
def test_bad_input_fails(call, message):
    with pytest.raises(MeasureError, match=message):
        call()
