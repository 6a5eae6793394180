import pytest

from bench import logic, modelsim
from bench.logic import LogicError

PASSED = "case cold_start_fast pass found 43 (42..44), locked 22.41 us after start\nfailures = 0\ncases = 1\n"


@pytest.fixture(scope="module")
def slow():
    return modelsim.read_params(logic.PARAMS["slow"])


@pytest.fixture(scope="module")
def fast():
    return modelsim.read_params(logic.PARAMS["fast"])


# summaries of a run

def test_a_passing_run_is_read():
    verdicts, counts = logic.parse_run(PASSED, "run")
    assert verdicts == [("cold_start_fast", "pass", "found 43 (42..44), locked 22.41 us after start")]
    assert counts == {"failures": 0, "cases": 1}


def test_a_failing_and_an_unfinished_case_add_up():
    text = ("case registers fail ERROR 0003 after a window of error -2 at 20.1 us; reset values\n"
            "case relock_after_loss fail did not reach its end: still running at 90.0 us\n"
            "failures = 2\ncases = 1\n")
    verdicts, counts = logic.parse_run(text, "run")
    assert [verdict for _, verdict, _ in verdicts] == ["fail", "fail"]
    assert counts == {"failures": 2, "cases": 1}


@pytest.mark.parametrize("text", [
    PASSED.replace("failures = 0\n", ""),
    PASSED.replace("cases = 1\n", ""),
    PASSED.replace("failures = 0", "failures = none"),
    PASSED.replace("cases = 1", "cases=1"),
    PASSED + "cases = 1\n",
    PASSED.replace(" pass ", " passed "),
    PASSED.replace("case cold_start_fast", "case cold-start"),
    "failures = 0\ncases = 0\n",
    "",
])
def test_a_garbled_or_missing_line_fails(text):
    with pytest.raises(LogicError):
        logic.parse_run(text, "run")


@pytest.mark.parametrize("failures, cases", [(1, 1), (0, 0), (0, 2)])
def test_counts_that_do_not_add_up_fail(failures, cases):
    text = PASSED.replace("failures = 0", f"failures = {failures}").replace("cases = 1", f"cases = {cases}")
    with pytest.raises(LogicError):
        logic.parse_run(text, "run")


@pytest.mark.parametrize("line", [
    "[1000] %Fatal: model_lpf.sv:104: Assertion failed in model_lpf.commit",
    "%Error: logic_tb.sv:12: something broke",
])
def test_an_assertion_fails_even_with_a_summary(line):
    with pytest.raises(LogicError):
        logic.parse_run(line + "\n" + PASSED, "run")


def test_the_reset_count_is_read_once():
    assert logic.parse_reset("VCD info\nreset_unknowns = 3\n") == 3
    for text in ["", "reset_unknowns = \n", "reset_unknowns = 0\nreset_unknowns = 0\n", "reset_unknowns = -1\n"]:
        with pytest.raises(LogicError):
            logic.parse_reset(text)


def test_plusargs_keep_full_precision_and_refuse_non_finite():
    assert logic.plusargs({"ref_hz": 198209212.85112786, "preset": 26}) == ["+ref_hz=198209212.85112786", "+preset=26"]
    with pytest.raises(LogicError):
        logic.plusargs({"drift_s": float("nan")})


# expectations from the parameter sets, which put 6.4 GHz at vmid on code 21 (slow, 125 degC)
# and code 43 (fast, -40 degC), with the LSB of 16.6 and 15.5 MHz

def test_best_code_and_the_search_tolerance(slow, fast):
    assert logic.best_code(slow, 6.4e9, 125.0) == 21
    assert logic.best_code(fast, 6.4e9, -40.0) == 43
    # one fine count (25 MHz) spans one code to either side at 16 MHz a code
    assert logic.acceptable_codes(slow, 6.4e9, 125.0) == (20, 22)
    assert logic.acceptable_codes(fast, 6.4e9, -40.0) == (42, 44)


def test_first_error_has_the_sign_of_the_frequency_error(slow, fast):
    # code 32 is eleven codes slow on the slow set and eleven fast on the fast set
    assert logic.first_error(slow, 6.4e9, 125.0) == pytest.approx(128 * (-11 * 16.6e6) / 6.4e9, rel=0.05)
    assert logic.first_error(fast, 6.4e9, -40.0) == pytest.approx(128 * (11 * 15.5e6) / 6.4e9, rel=0.05)


def test_lock_vtune(slow, fast):
    assert logic.lock_vtune(fast, 43, -40.0, 6.4e9) == pytest.approx(0.6, abs=1e-6)
    # one code up is 16.6 MHz slower, made up at 81 MHz/V
    assert logic.lock_vtune(slow, 22, 125.0, 6.4e9) == pytest.approx(0.6 + 16.6 / 81, abs=0.01)
    with pytest.raises(LogicError):
        logic.lock_vtune(slow, 40, 125.0, 6.4e9)


def test_outermost_lock_point_sits_just_inside_the_upper_zone_edge(slow):
    shift, offset = logic.outermost_lock(slow, 125.0)
    assert offset == pytest.approx(0.5e-9 - logic.EDGE_MARGIN, abs=2e-15)
    # the lattice of the slow set has a lock point at zero offset, 156.25 ps apart
    assert shift == pytest.approx(offset - 3 / 6.4e9, abs=0.2e-12)
    assert min(abs(point - offset) for point in modelsim.div32_offsets(slow, 125.0, shift)) < 1e-15


def test_a_lock_point_just_outside_the_zone_edge(fast):
    # the fast set's zone ends at 0.35 ns and its lattice has lock points at 312.5 and 468.75 ps
    shift, offset = logic.lock_point(fast, -40.0, 30e-12)
    assert offset == pytest.approx(0.35e-9 + 30e-12, abs=0.2e-12)
    assert shift == pytest.approx(offset - 2 / 6.4e9, abs=0.2e-12)
    shift, offset = logic.lock_point(fast, -40.0, -30e-12)
    assert shift == pytest.approx(0.32e-9 - 2 / 6.4e9, abs=0.2e-12)


def test_every_case_has_its_own_name():
    names = [name for name, _, _ in logic.cases()]
    assert len(names) == len(set(names)) >= 19
    for name in ("count_loss", "locking_far", "outside_edge", "realigned_relock", "edge_realign"):
        assert name in names


def test_edge_realign_starts_in_lock_at_the_slow_set_upper_edge(slow):
    found = {name: (params_set, settings) for name, params_set, settings in logic.cases()}
    params_set, settings = found["edge_realign"]
    assert params_set == "slow"
    assert settings["zone_edge_s"] == pytest.approx(0.5e-9, abs=1e-15)
    assert settings["div32_offset_s"] == 0.0 and settings["extra_delay_s"] == 0.0
    assert settings["vtune"] == pytest.approx(logic.lock_vtune(slow, settings["preset"], 125.0, 6.4e9), abs=1e-9)
    # the outside_edge start has no frequency error of its own either
    params_set, settings = found["outside_edge"]
    assert "lock_vtune" not in settings
