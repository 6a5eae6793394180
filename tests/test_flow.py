from pathlib import Path

import pytest

from bench import flow
from bench.ngspice import BenchError

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


# corner timing reports

def test_positive_slack_at_slow():
    assert flow.parse_corner(case("flow_timing_slow.txt"), "slow") == {"setup": 1.9131, "hold": 0.2172}


def test_negative_slack_at_fast_in_either_order():
    assert flow.parse_corner(case("flow_timing_fast.txt"), "fast") == {"setup": -1.25, "hold": -0.0421}


def test_a_report_of_the_other_corner_fails():
    with pytest.raises(BenchError, match="corner"):
        flow.parse_corner(case("flow_timing_slow.txt"), "fast")


def test_a_report_with_both_liberties_fails():
    text = case("flow_timing_slow.txt").replace(
        "liberty sg13g2_stdcell_slow_1p08V_125C.lib",
        "liberty sg13g2_stdcell_slow_1p08V_125C.lib\nliberty sg13g2_stdcell_fast_1p32V_m40C.lib")
    with pytest.raises(BenchError, match="loaded"):
        flow.parse_corner(text, "slow")


@pytest.mark.parametrize("text", [
    case("flow_timing_slow.txt").replace("worst slack max 1.9131\n", ""),
    case("flow_timing_slow.txt").replace("worst slack min 0.2172\n", ""),
    case("flow_timing_slow.txt").replace("worst slack max 1.9131", "worst slack max INF"),
    case("flow_timing_slow.txt").replace("worst slack min 0.2172", "worst slack min 0.2172 ns"),
    case("flow_timing_slow.txt").replace("tns max", "worst slack max 0.5\ntns max"),
    case("flow_timing_slow.txt").replace("tns max", "Warning: There are 4 unconstrained endpoints.\ntns max"),
    "",
])
def test_a_missing_or_garbled_slack_fails(text):
    with pytest.raises(BenchError):
        flow.parse_corner(text, "slow")


# derates as written back

def test_global_derate_is_read():
    assert flow.parse_derate(case("flow_derate.txt")) == 5


def test_the_smallest_derate_wins_in_either_order():
    text = case("flow_derate_split.txt")
    assert flow.parse_derate(text) == 3
    assert flow.parse_derate("\n".join(reversed(text.replace("\\\n    ", " ").splitlines()))) == 3


def test_a_weaker_derate_on_one_cell_counts():
    text = case("flow_derate.txt") + "set_timing_derate -late -cell_delay 1.0200 [get_cells {_1588_}]\n"
    assert flow.parse_derate(text) == 2


@pytest.mark.parametrize("text", [
    case("flow_derate.txt").replace("set_timing_derate -late 1.0500\n", ""),
    case("flow_derate.txt").replace("set_timing_derate -early 0.9500", "set_timing_derate -early -net_delay 0.9500"),
    case("flow_derate.txt").replace("-late 1.0500", "-late 1.05x"),
    case("flow_derate.txt").replace("-late 1.0500", "-late -sideways 1.0500"),
    "",
])
def test_a_missing_or_garbled_derate_fails(text):
    with pytest.raises(BenchError):
        flow.parse_derate(text)


# detailed route log

def test_the_last_count_of_the_route_is_taken():
    assert flow.parse_route(case("flow_route.txt")) == 0
    assert flow.parse_route(case("flow_route_left.txt")) == 13


@pytest.mark.parametrize("text", [
    case("flow_route.txt").replace("[INFO DRT-0198] Complete detail routing.\n", ""),
    case("flow_route.txt").replace("Number of violations = 0.", "Number of violations = none."),
    "[INFO DRT-0198] Complete detail routing.\n",
    "",
])
def test_an_unfinished_or_garbled_route_fails(text):
    with pytest.raises(BenchError):
        flow.parse_route(text)


def test_a_missing_report_fails(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        flow.read(tmp_path / "6_timing_slow.rpt")
