"""Known-answer tests of the msb bench's overlap and its settings."""
import math

import pytest

from bench import msb, vco
from bench.ngspice import BenchError
from pllmeas import measure


def bands(low31, high31, low32, high32):
    return {(31, 0.35): low31, (31, 0.85): high31, (32, 0.35): low32, (32, 0.85): high32}


def test_overlap_known_answer():
    # centres 6.45 and 6.43 GHz, 20 MHz apart; the bands share 6.39 to 6.49 GHz, 100 MHz: 500 %
    freq = bands(6.39e9, 6.51e9, 6.37e9, 6.49e9)
    assert msb.carry_overlap(freq) == pytest.approx(500.0, rel=1e-9)


def test_overlap_gap_is_negative():
    # a weak MSB: code 32 sits 150 MHz below code 31 with 100 MHz bands, a 50 MHz gap on a 150 MHz step
    freq = bands(6.50e9, 6.60e9, 6.35e9, 6.45e9)
    assert msb.carry_overlap(freq) == pytest.approx(-100 * 50 / 150, rel=1e-9)


def test_overlap_agrees_with_the_vco_bench():
    freq = bands(6.402e9, 6.530e9, 6.389e9, 6.515e9)
    low = [freq[(31, 0.35)], freq[(32, 0.35)]]
    high = [freq[(31, 0.85)], freq[(32, 0.85)]]
    assert msb.carry_overlap(freq) == pytest.approx(measure.worst_band_pair(low, high)[1], rel=1e-12)


def test_overlap_in_either_code_order():
    # unequal bands, so a swap of which code is the lower one would show
    freq = bands(6.50e9, 6.62e9, 6.44e9, 6.52e9)
    forward = msb.carry_overlap(freq)
    backward = msb.carry_overlap(freq, codes=(32, 31))
    assert forward == pytest.approx(backward, rel=1e-12)
    # shares 6.50 to 6.52 GHz over the 80 MHz between centres 6.56 and 6.48 GHz
    assert forward == pytest.approx(25.0, rel=1e-9)


def test_overlap_swapped_window_ends():
    # a band that falls with vtune is still taken from its lower to its upper end
    freq = bands(6.51e9, 6.39e9, 6.49e9, 6.37e9)
    assert msb.carry_overlap(freq) == pytest.approx(500.0, rel=1e-9)


def test_missing_setting_fails():
    freq = bands(6.39e9, 6.51e9, 6.37e9, 6.49e9)
    del freq[(32, 0.85)]
    with pytest.raises(BenchError, match="no frequency for code 32"):
        msb.carry_overlap(freq)


@pytest.mark.parametrize("bad", [0.0, math.nan, 3.2e9, 12.8e9, -6.4e9])
def test_no_oscillation_fails(bad):
    freq = bands(6.39e9, 6.51e9, bad, 6.49e9)
    with pytest.raises(BenchError):
        msb.carry_overlap(freq)


def test_equal_centres_fail():
    freq = bands(6.40e9, 6.50e9, 6.40e9, 6.50e9)
    with pytest.raises(measure.MeasureError):
        msb.carry_overlap(freq)


def test_settings_follow_the_sweep():
    # codes 28 to 30 lead in, so 31 and 32 are reached by the same steps as in the whole sweep
    table = vco.slots(vco.lead_in(msb.CODES))
    assert [code for code, _, _ in table[::2]] == [28, 29, 30, 31, 32]
    assert table[0][:2] == (28, 0.85)
    sweep = [slot[:2] for slot in vco.slots()]
    run = [slot[:2] for slot in table]
    first = sweep.index(run[0])
    assert sweep[first:first + len(run)] == run
    assert [start for _, _, start in table] == pytest.approx([vco.START + k * vco.SLOT for k in range(10)])


def test_full_sweep_zigzags_by_code():
    # even codes from 0.85 V down, odd codes from 0.35 V up, one slot after another
    table = vco.slots()
    expected = [(code, vtune, vco.START + (2 * code + index) * vco.SLOT)
                for code in range(vco.CODES)
                for index, vtune in enumerate(vco.VTUNE[::-1] if code % 2 == 0 else vco.VTUNE)]
    assert [slot[:2] for slot in table] == [slot[:2] for slot in expected]
    assert [slot[2] for slot in table] == pytest.approx([slot[2] for slot in expected])
    assert table[-1][:2] == (63, 0.85)
