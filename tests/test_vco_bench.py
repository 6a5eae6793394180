"""Known-answer tests of the vco bench's operating-point helpers."""
import pytest

from bench import vco
from bench.ngspice import BenchError

CORE = """* cells
.subckt other a b
XMp a gate_p b b sg13_lv_pmos w=1u l=0.13u
.ends other
.subckt vco_core tank_a tank_b vtune code5 code4 code3 code2 code1 code0 track3 track2 track1 track0 vbn vdd vss
XM3 tank_a gate_p src_p vdd sg13_lv_pmos w=75u l=0.13u ng=15
XM4 tank_a gate_p src_p vdd
+ sg13_lv_pmos w=75u l=0.13u ng=15
XM9 tank_b gate_n src_n vss sg13_lv_nmos w=40u l=0.13u ng=10
XM10 gate_n vss vss vss sg13_lv_nmos w=1u l=0.13u
XMva vtune var_a vtune vss sg13_lv_nmos w=7.5u l=0.5u ng=3 rfmode=1
.ends vco_core
"""


def test_pair_devices_by_gate_net():
    pmos, nmos = vco.pair_devices(CORE)
    assert pmos == ["xm3", "xm4"]
    assert nmos == ["xm9"]


def test_pair_devices_missing_side_fails():
    with pytest.raises(BenchError):
        vco.pair_devices(CORE.replace("gate_n src_n", "gate_x src_n"))
    with pytest.raises(BenchError):
        vco.pair_devices(CORE.replace("vco_core", "vco_other"))
    with pytest.raises(BenchError):
        vco.pair_devices("")


def test_degeneration_known_answer():
    # 27.5 mS, 4.0 mA through 6.6 ohm: 26.4 mV across Rs, gm*Rs 0.1815
    assert vco.degeneration(27.5e-3, 4.0e-3, 26.4e-3) == pytest.approx(0.1815, rel=1e-9)
    # unequal sides in both orders keep their own products
    assert vco.degeneration(21.9e-3, 4.0e-3, 33.0e-3) == pytest.approx(0.180675, rel=1e-9)
    assert vco.degeneration(21.9e-3, 4.0e-3, 26.4e-3) < vco.degeneration(27.5e-3, 4.0e-3, 26.4e-3)


@pytest.mark.parametrize("gm, current, v_rs", [(0.0, 4e-3, 0.03), (0.02, 0.0, 0.03), (0.02, 4e-3, -0.03),
                                               (float("nan"), 4e-3, 0.03)])
def test_degeneration_garbled_fails(gm, current, v_rs):
    with pytest.raises(BenchError):
        vco.degeneration(gm, current, v_rs)
