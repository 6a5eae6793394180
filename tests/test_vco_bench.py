"""Known-answer tests of the vco bench's operating-point helpers."""
import pytest

from bench import ngspice, vco
from bench.ngspice import BenchError
from pllmeas.measure import MeasureError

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


# sweep in parts

def test_parts_cover_every_code_once():
    parts = vco.parts()
    assert len(parts) == vco.PARTS
    codes = [code for part in parts for code in part]
    assert codes == list(range(vco.CODES))
    assert all(part[0] % 2 == 0 for part in parts)


@pytest.mark.parametrize("codes, first", [(range(0, 16), 0), (range(16, 32), 14), (range(32, 48), 30),
                                          (range(31, 33), 28), (range(1, 3), 0), (range(3, 5), 0)])
def test_lead_in_opens_on_an_even_code_ahead(codes, first):
    run = vco.lead_in(codes)
    assert run[0] == first
    assert run[-1] == codes[-1]
    assert run[0] % 2 == 0
    assert codes[0] - run[0] >= min(vco.LEAD_IN, codes[0])


def test_lead_in_repeats_the_sweep():
    sweep = [slot[:2] for slot in vco.slots()]
    for codes in vco.parts():
        run = [slot[:2] for slot in vco.slots(vco.lead_in(codes))]
        first = sweep.index(run[0])
        assert sweep[first:first + len(run)] == run


@pytest.mark.parametrize("count", [0, 3, 64, 128])
def test_parts_refuse_an_uneven_cut(count):
    with pytest.raises(BenchError):
        vco.parts(count)


def setting(freq, tank_a=0.50, tank_b=0.48, current=4.0e-3):
    return {"freq": freq, "tank_a": tank_a, "tank_b": tank_b, "current": current}


def bank(lsb=13.5e6, kvco=130e6, top=7.0e9):
    """Every setting of a bank whose centres fall by lsb a code and whose bands span kvco over the window."""
    span = kvco * (vco.VTUNE[1] - vco.VTUNE[0])
    table = {}
    for code in range(vco.CODES):
        centre = top - lsb * code
        table[(code, vco.VTUNE[0])] = setting(centre - span / 2)
        table[(code, vco.VTUNE[1])] = setting(centre + span / 2)
    return table


def test_band_figures_known_answers():
    table = bank()
    table[(vco.CENTRE, vco.VTUNE[0])] = setting(table[(vco.CENTRE, vco.VTUNE[0])]["freq"], 0.60, 0.50, 3.0e-3)
    table[(vco.CENTRE, vco.VTUNE[1])] = setting(table[(vco.CENTRE, vco.VTUNE[1])]["freq"], 0.40, 0.50, 5.0e-3)
    figures = vco.band_figures(table)
    span = 130e6 * 0.5
    assert figures["fmax_ghz"] == pytest.approx((7.0e9 + span / 2) / 1e9, rel=1e-12)
    assert figures["fmin_ghz"] == pytest.approx((7.0e9 - 63 * 13.5e6 - span / 2) / 1e9, rel=1e-12)
    # 65 MHz bands 13.5 MHz apart overlap by 51.5 MHz: 381 % of the step
    assert figures["overlap_pct"] == pytest.approx(100 * (span - 13.5e6) / 13.5e6, rel=1e-9)
    assert figures["kvco_mhz_per_v"] == pytest.approx(130.0, rel=1e-9)
    assert figures["lsb_mhz"] == pytest.approx(13.5, rel=1e-9)
    assert figures["stack_ma"] == pytest.approx(4.0, rel=1e-12)
    assert figures["tank_a_amp_v"] == pytest.approx(0.50, rel=1e-12)
    assert figures["amp_ratio"] == pytest.approx(1.0, rel=1e-12)
    assert figures["amp_ratio_min"] == pytest.approx(0.8, rel=1e-12)
    assert figures["amp_ratio_max"] == pytest.approx(1.2, rel=1e-12)


@pytest.mark.parametrize("weak", [5, 58])
def test_band_figures_find_the_worst_pair(weak):
    # codes above the weak one sit 40 MHz lower: a 65 MHz band then overlaps its neighbour by 25 MHz
    table = bank()
    for code in range(weak + 1, vco.CODES):
        for vtune in vco.VTUNE:
            table[(code, vtune)]["freq"] -= 40e6
    figures = vco.band_figures(table)
    assert figures["overlap_worst_code"] == weak
    assert figures["overlap_pct"] == pytest.approx(100 * 11.5e6 / 53.5e6, rel=1e-9)


def test_band_figures_missing_or_garbled_fail():
    table = bank()
    del table[(40, vco.VTUNE[1])]
    with pytest.raises(KeyError):
        vco.band_figures(table)
    table = bank()
    table[(7, vco.VTUNE[0])]["tank_b"] = 0.0
    with pytest.raises(BenchError):
        vco.band_figures(table)
    table = bank()
    table[(7, vco.VTUNE[0])]["freq"] = float("nan")
    with pytest.raises(MeasureError):
        vco.band_figures(table)


def test_merge_needs_every_setting_once():
    table = bank()
    low = {key: value for key, value in table.items() if key[0] < 32}
    high = {key: value for key, value in table.items() if key[0] >= 32}
    assert vco.merge([high, low]) == table
    with pytest.raises(BenchError, match="twice"):
        vco.merge([low, high, {(3, vco.VTUNE[0]): setting(6.9e9)}])
    del high[(63, vco.VTUNE[0])]
    with pytest.raises(BenchError, match="not measured"):
        vco.merge([low, high])


# worker count

def test_workers_from_the_environment(monkeypatch):
    monkeypatch.delenv("BENCH_WORKERS", raising=False)
    assert ngspice.workers(4) == 4
    monkeypatch.setenv("BENCH_WORKERS", "2")
    assert ngspice.workers(4) == 2


@pytest.mark.parametrize("text", ["0", "-1", "two", "1.5"])
def test_workers_garbled_fail(monkeypatch, text):
    monkeypatch.setenv("BENCH_WORKERS", text)
    with pytest.raises(BenchError):
        ngspice.workers(4)
