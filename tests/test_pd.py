import numpy as np
import pytest

from bench import ngspice, pd


def band(code, vtune, f_top=7.0e9, lsb=16e6, kvco=80e6):
    """A stand-in for the oscillator: 1/f^2 rises by one bank unit a code, f rises with vtune."""
    unit = 2 * lsb / f_top ** 3
    return 1 / np.sqrt(1 / f_top ** 2 + unit * code) + kvco * (vtune - 0.6)


# lock code and point

@pytest.mark.parametrize("code", [3, 21, 32, 50])
@pytest.mark.parametrize("share", [-0.3, 0.3])
def test_nearest_code(code, share):
    codes = (0, 32, 63)
    target = band(code + share, 0.6)
    assert pd.nearest_code(codes, [band(c, 0.6) for c in codes], target) == code


def test_nearest_code_clips_at_the_ends():
    codes = (0, 32, 63)
    frequencies = [band(c, 0.6) for c in codes]
    assert pd.nearest_code(codes, frequencies, band(0, 0.6) + 100e6) == 0
    assert pd.nearest_code(codes, frequencies, band(63, 0.6) - 100e6) == 63


def test_nearest_code_refuses_a_rising_band():
    with pytest.raises(ngspice.BenchError, match="does not fall in frequency"):
        pd.nearest_code((0, 32, 63), [6.0e9, 6.5e9, 6.9e9])


def test_lock_point():
    f1, f2 = band(30, 0.5), band(30, 0.7)
    vtune, kvco = pd.lock_point((0.5, 0.7), (f1, f2), target=band(30, 0.63))
    assert vtune == pytest.approx(0.63, abs=1e-9)
    assert kvco == pytest.approx(80e6, rel=1e-9)
    with pytest.raises(ngspice.BenchError, match="does not rise with vtune"):
        pd.lock_point((0.5, 0.7), (f2, f1))


def test_code_step_direction():
    # locked at 0.8 V: the band is low at 0.6 V, so a lower code is nearer
    assert pd.code_step(0.8, 80e6, 16e6) == -1
    assert pd.code_step(0.35, 80e6, 16e6) == 1
    assert pd.code_step(0.62, 80e6, 16e6) == 0


# tank drive and reference

def test_tank_delay():
    assert pd.tank_delay(1.2e-9) == pytest.approx(1.2e-9 - 7 * pd.T_VCO, abs=1e-18)
    assert pd.tank_delay(-10e-12) == pytest.approx(pd.T_VCO - 10e-12, abs=1e-18)


def rising_crossings(points, level):
    t, v = np.array(points).T
    return [t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])
            for k in range(len(t) - 1) if v[k] < level <= v[k + 1]]


def test_reference_edges_are_centred_on_the_source_edges():
    vdd = 1.2
    points = pd.reference_points(vdd, 5.5 * pd.T_REF)
    assert points[0] == (0.0, 0.0)
    assert rising_crossings(points, vdd / 2) == pytest.approx(list(pd.source_edges(6)), abs=1e-15)
    assert all(b[0] > a[0] for a, b in zip(points, points[1:]))


def test_reference_from_half_supply():
    vdd = 1.2
    points = pd.reference_points(vdd, 3 * pd.T_REF, vdd / 2)
    assert points[:3] == [(0.0, 0.6), (pd.REF_FROM - pd.REF_EDGE / 2, 0.6), (pd.REF_FROM + pd.REF_EDGE / 2, vdd)]
    assert rising_crossings(points, vdd / 2) == pytest.approx(list(pd.source_edges(3)[1:]), abs=1e-15)


# search

def line(offset, charge_zero=2e-12, slope=6e-3):
    return {"offset": offset, "charge": -slope * (offset - charge_zero), 1: complex(3e-3, 1e-3) + 1e9 * offset}


@pytest.mark.parametrize("first, second", [(-1e-12, 4e-12), (4e-12, -1e-12), (2.5e-12, 3e-12)])
def test_zero_charge_on_a_line(first, second):
    a, b = line(first), line(second)
    assert pd.at_zero_charge(a, b, "offset") == pytest.approx(2e-12, abs=1e-18)
    assert pd.at_zero_charge(a, b, 1) == pytest.approx(complex(3e-3, 1e-3) + 2e-3, abs=1e-12)
    assert pd.charge_slope(a, b) == pytest.approx(6e-3, rel=1e-9)


def test_zero_charge_needs_two_charges():
    with pytest.raises(ngspice.BenchError, match="cannot place zero net charge"):
        pd.at_zero_charge(line(1e-12), line(1.1e-12), "offset")


def test_a_rising_charge_is_refused():
    with pytest.raises(ngspice.BenchError, match="does not fall"):
        pd.charge_slope(line(0.0, slope=-6e-3), line(1e-12, slope=-6e-3))
