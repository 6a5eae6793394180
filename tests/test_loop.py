"""Known-answer tests of the loop bench's behavioural divider release."""
import pytest

from bench import loop
from bench.ngspice import BenchError

FITTED = {"div32_release": 5.1e-9, "div32_delay": 70e-12, "div128_delay": 290e-12}


def test_release_params_known_answer():
    release = loop.release_params(FITTED)
    assert release["time"] == pytest.approx(5.1e-9)
    assert release["cycles"] == pytest.approx(0.448)
    assert release["cycles128"] == pytest.approx(0.448 + 48 + 1.408)


def test_release_params_follow_each_delay():
    slower = loop.release_params(dict(FITTED, div32_delay=100e-12))
    later = loop.release_params(dict(FITTED, div128_delay=390e-12))
    assert slower["cycles"] - loop.release_params(FITTED)["cycles"] == pytest.approx(0.192)
    assert slower["cycles128"] - loop.release_params(FITTED)["cycles128"] == pytest.approx(0.0)
    assert later["cycles128"] - loop.release_params(FITTED)["cycles128"] == pytest.approx(0.64)


@pytest.mark.parametrize("change", [dict(div32_release=0.0), dict(div32_release=-1e-9), dict(div32_release=10.5e-9),
                                    dict(div32_delay=-20e-12), dict(div32_delay=9e-9)])
def test_release_params_outside_two_reference_periods_fail(change):
    with pytest.raises(BenchError):
        loop.release_params(dict(FITTED, **change))


def test_release_params_missing_figure_fails():
    with pytest.raises(KeyError):
        loop.release_params({"div32_delay": 70e-12, "div128_delay": 290e-12})


def test_osc_params_keep_div2_phase_and_start():
    p = {"vco_bit": [0.0] * 6, "vco_track": 0.0, "code": 32, "units": 2, "vco_vtune": [0.5, 0.7],
         "vco_invf2": [1.0 / loop.F_VCO ** 2] * 2, "vco_amp": 0.3, **FITTED}
    text = loop.osc_params({"vdd": 1.2}, p, 0.0, 21.45)
    values = dict(line[len(".param "):].split("=") for line in text.splitlines() if line.startswith(".param"))
    clock, cycles, phase0 = (float(values[name]) for name in ("osc_clk2", "osc_release_cycles", "osc_phase0"))
    assert round((clock + cycles - 21.45) / 2, 9) % 1 == pytest.approx(0.0)
    assert round((clock + 1 + phase0 + cycles - 21.45) / 32, 9) % 1 == pytest.approx(0.0)
    assert float(values["osc_release_time"]) == pytest.approx(5.1e-9)
    assert float(values["osc_release_gate"]) == 0.0
    late = loop.osc_params({"vdd": 1.2}, dict(p, div32_delay=33.05 / loop.F_VCO), 0.0, 21.45)
    gate = [line for line in late.splitlines() if line.startswith(".param osc_release_gate=")][0]
    assert float(gate.split("=")[1]) == pytest.approx(9.05 / loop.F_VCO)
