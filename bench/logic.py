"""logic bench: the self-checking testbench of the logic around the loop model, and the Icarus reset test."""
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import modelsim, ngspice  # noqa: E402

ROOT = modelsim.ROOT
TESTBENCH = "tb/logic_tb.sv"
RESET_TESTBENCH = "tb/reset_tb.sv"
# Two hand-written parameter sets, each with 6.4 GHz at vmid on its code_ref:
#   slow: ss-like, 1.14 V, 125 degC, code 21, 81 MHz/V, LSB 16.6 MHz (MSB 0.2 LSB heavy), detector 200 fC,
#         helper zone +/-0.50 ns
#   fast: ff-like, 1.26 V, -40 degC, code 43, 68 MHz/V, LSB 15.5 MHz, detector 380 fC, helper zone +/-0.35 ns
# Both place a lock point at zero div32 offset, so that each edge of the helper's zone lies a quarter of a
# VCO period outside a lock point. The cases on the zone's edge move the lattice with the extra divider delay.
PARAMS = {name: ROOT / "tests" / "cases" / f"logic_params_{name}.txt" for name in ("slow", "fast")}

F_REF = 200e6
N = 32
FINE_COUNT = 256
FIRST_CODE = 32
UNITS = 2
BUILD_TIMEOUT_S = 600
RUN_TIMEOUT_S = 120

# S1: a lock point this far inside the helper's zone drifts this far outward
EDGE_MARGIN = 10e-12
DRIFT = 60e-12
# R22: a lock point this far outside the zone's edge, where a minimum helper kick cannot reach the next one.
# The testbench sets a frequency error once div32 has landed, so that it drifts into that lock point's
# basin inside the zone by the hand-over and the detector meets the lock point.
OUTSIDE_MARGIN = 30e-12

# Drift for the tracking cases. The VCO offset (Hz/s) outruns one tracking unit (4 MHz) a hold-off, so
# that its steps come at the hold-off's pace. The temperature (degC/s) moves less than a unit a hold-off,
# so that the ramp can stop after five steps.
OFFSET_RATE = 3.0e12
TEMP_RATE = 4.0e6


class LogicError(Exception):
    """A build, a run or its summary failed."""


# expectations from a parameter set

def band(params, code, temp, vtune=None, units=UNITS):
    return modelsim.vco_frequency(params, params["vmid"] if vtune is None else vtune, code, units, temp)


def best_code(params, target, temp):
    return min(range(64), key=lambda code: abs(band(params, code, temp) - target))


def acceptable_codes(params, target, temp):
    """Codes the search may end on: within one fine count of the best code's own error at vmid."""
    best = abs(band(params, best_code(params, target, temp), temp) - target)
    codes = [code for code in range(64) if abs(band(params, code, temp) - target) <= best + target / FINE_COUNT]
    return min(codes), max(codes)


def first_error(params, target, temp):
    """Error of the first coarse window, at code 32 and vmid."""
    return FINE_COUNT / 2 * (band(params, FIRST_CODE, temp) / target - 1)


def lock_vtune(params, code, temp, target):
    low, high = 0.2, 1.0
    if not band(params, code, temp, low) < target < band(params, code, temp, high):
        raise LogicError(f"code {code} cannot reach {target / 1e9:.4f} GHz at {temp} degC")
    for _ in range(60):
        middle = (low + high) / 2
        if band(params, code, temp, middle) < target:
            low = middle
        else:
            high = middle
    return low


def lock_point(params, temp, beyond):
    """Extra divider delay and div32 offset that put a lock point beyond (s) outside the zone's upper edge."""
    period = 1 / (N * F_REF)
    _, high = modelsim.zone_edges(params, "active", temp)
    wanted = high + beyond
    nearest = min(modelsim.div32_offsets(params, temp), key=lambda offset: abs(offset - wanted))
    shift = wanted - nearest
    if abs(shift) > period / 2 + 1e-15:
        raise LogicError(f"no lock point within half a VCO period of {wanted * 1e12:.0f} ps")
    return shift, wanted


def outermost_lock(params, temp):
    """A lock point EDGE_MARGIN inside the zone's upper edge."""
    return lock_point(params, temp, -EDGE_MARGIN)


def start(state):
    """Divider state and phase at the first reference edge."""
    return dict(div_state=state, phase_deg=float(47 * state % 360))


def cases():
    """(name, parameter set, plusargs) of every case.

    Each case starts from a divider state in the middle of a run of states from which the model
    acquires at once: a start that the plant cannot acquire from tells nothing about the logic, and
    acquisition from every state is the model bench's lock_cold.
    """
    slow = modelsim.read_params(PARAMS["slow"])
    fast = modelsim.read_params(PARAMS["fast"])
    t_slow = slow["temp"][1]
    t_fast = fast["temp"][1]
    target = N * F_REF
    runs = []

    def search(params, temp, ref_hz=F_REF):
        low, high = acceptable_codes(params, N * ref_hz, temp)
        return dict(ref_hz=ref_hz, found_low=low, found_high=high, first_error=first_error(params, N * ref_hz, temp))

    runs.append(("cold_start_slow", "slow", dict(search(slow, t_slow), warm=1, **start(9))))
    runs.append(("cold_start_fast", "fast", dict(search(fast, t_fast), **start(12))))

    between = best_code(slow, target, t_slow) + 3
    middle = (band(slow, between, t_slow) + band(slow, between + 1, t_slow)) / 2
    runs.append(("between_codes", "slow", dict(search(slow, t_slow, middle / N), found_low=between,
                                               found_high=between + 1, **start(12))))

    runs.append(("preset_lock", "fast", dict(preset=best_code(fast, target, t_fast), **start(16))))
    runs.append(("stale_preset", "slow", dict(search(slow, t_slow), preset=best_code(slow, target, t_slow) + 5,
                                              **start(12))))

    # two fine counts beyond the band edges, at the window comparator's thresholds
    above = band(fast, 0, t_fast, fast["win_hi_on_t1"][0]) * (1 + 2 / FINE_COUNT)
    below = band(fast, 63, t_fast, fast["win_lo_on_t1"][0]) * (1 - 2 / FINE_COUNT)
    runs.append(("above_range", "fast", dict(ref_hz=above / N, edge_code=0, **start(3))))
    runs.append(("below_range", "fast", dict(ref_hz=below / N, edge_code=63, **start(30))))

    runs.append(("divider_stopped", "slow", dict(search(slow, t_slow), **start(21))))
    runs.append(("vco_held_off", "fast", dict(preset=best_code(fast, target, t_fast), **start(7))))
    runs.append(("count_loss", "fast", dict(preset=best_code(fast, target, t_fast), **start(7))))
    runs.append(("locking_far", "fast", dict(search(fast, t_fast), preset=best_code(fast, target, t_fast),
                                             **start(16))))
    runs.append(("tracking_carry", "slow", dict(ref_hz=band(slow, 31, t_slow) / N, preset=31,
                                                offset_rate=OFFSET_RATE, **start(14))))
    runs.append(("helper_first", "fast", dict(**start(11))))

    code = best_code(slow, target, t_slow)
    shift, offset = outermost_lock(slow, t_slow)
    runs.append(("divider_drift", "slow", dict(preset=code, vtune=lock_vtune(slow, code, t_slow, target),
                                               phase_deg=modelsim.lock_phase(slow, t_slow), div32_offset_s=offset,
                                               extra_delay_s=shift, drift_s=DRIFT)))

    code = best_code(fast, target, t_fast)
    shift, offset = lock_point(fast, t_fast, OUTSIDE_MARGIN)
    runs.append(("outside_edge", "fast", dict(preset=code, vtune=lock_vtune(fast, code, t_fast, target),
                                              phase_deg=modelsim.lock_phase(fast, t_fast), div32_offset_s=offset,
                                              extra_delay_s=shift,
                                              zone_edge_s=modelsim.zone_edges(fast, "active", t_fast)[1])))

    # one kick at the upper edge, then the divider realigned
    code = best_code(slow, target, t_slow)
    runs.append(("edge_realign", "slow", dict(preset=code, vtune=lock_vtune(slow, code, t_slow, target),
                                              phase_deg=modelsim.lock_phase(slow, t_slow), div32_offset_s=0.0,
                                              extra_delay_s=0.0,
                                              zone_edge_s=modelsim.zone_edges(slow, "active", t_slow)[1])))

    runs.append(("relock_after_loss", "fast", dict(preset=best_code(fast, target, t_fast), temp_rate=TEMP_RATE,
                                                   **start(19))))
    runs.append(("realigned_relock", "fast", dict(preset=best_code(fast, target, t_fast), **start(16))))
    runs.append(("registers", "slow", dict(**start(2))))
    return runs


# build and run

def build(folder, timeout_s=BUILD_TIMEOUT_S):
    """Compile the model, the logic and tb/logic_tb.sv into folder; returns the binary."""
    sources = [str(ROOT / name) for name in modelsim.MODEL_SOURCES] + modelsim.logic_sources() + [str(ROOT / TESTBENCH)]
    # The C++ is compiled without optimisation: the build takes most of the bench's CPU time and the
    # runs are short.
    try:
        return modelsim.verilate(folder, "logic_tb", sources, fast_build=True, timeout_s=timeout_s)
    except modelsim.ModelError as error:
        raise LogicError(str(error)) from None


def plusargs(settings):
    args = []
    for name, value in settings.items():
        if isinstance(value, float):
            if not math.isfinite(value):
                raise LogicError(f"setting {name} is {value}")
            value = repr(value)
        args.append(f"+{name}={value}")
    return args


CASE_LINE = re.compile(r"case (\w+) (pass|fail)(?: (.*))?")
COUNT_LINE = re.compile(r"(failures|cases) = (\d+)")


def parse_run(text, name):
    """Case lines and counts of one run; raises on a crash, a garbled or missing line, or counts that do not add up."""
    bad = [line for line in text.splitlines() if line.startswith(("%Fatal", "%Error")) or "Assertion failed" in line]
    if bad:
        raise LogicError(f"{name}: " + bad[0])
    verdicts, counts = [], {}
    for line in text.splitlines():
        if line.startswith("case "):
            match = CASE_LINE.fullmatch(line.strip())
            if not match:
                raise LogicError(f"{name}: garbled case line {line!r}")
            verdicts.append((match.group(1), match.group(2), match.group(3) or ""))
        elif line.startswith(("failures", "cases")):
            match = COUNT_LINE.fullmatch(line.strip())
            if not match or match.group(1) in counts:
                raise LogicError(f"{name}: garbled or repeated count line {line!r}")
            counts[match.group(1)] = int(match.group(2))
    for key in ("failures", "cases"):
        if key not in counts:
            raise LogicError(f"{name}: no '{key} = N' line")
    if not verdicts:
        raise LogicError(f"{name}: no case line")
    failed = sum(verdict == "fail" for _, verdict, _ in verdicts)
    passed = len(verdicts) - failed
    if counts["failures"] != failed or not passed <= counts["cases"] <= len(verdicts):
        raise LogicError(f"{name}: {counts['failures']} failures and {counts['cases']} cases do not add up with "
                         f"{passed} passed and {failed} failed case lines")
    return verdicts, counts


def run_case(binary, name, params_set, settings, folder, timeout_s=RUN_TIMEOUT_S):
    folder = Path(folder)
    command = [str(binary), f"+case={name}", f"+params={PARAMS[params_set]}"] + plusargs(settings)
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout_s)
    except subprocess.TimeoutExpired:
        raise LogicError(f"{name}: ran past {timeout_s} s") from None
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(" ".join(command) + "\n" + text)
    verdicts, counts = parse_run(text, name)
    if done.returncode != 0:
        raise LogicError(f"{name}: exit {done.returncode}")
    if [case for case, _, _ in verdicts] != [name]:
        raise LogicError(f"{name}: the run reported {[case for case, _, _ in verdicts]}")
    return verdicts, counts


RESET_LINE = re.compile(r"reset_unknowns = (\d+)")


def parse_reset(text):
    found = [RESET_LINE.fullmatch(line.strip()) for line in text.splitlines() if line.startswith("reset_unknowns")]
    if len(found) != 1 or found[0] is None:
        raise LogicError("the reset test printed no single 'reset_unknowns = N' line")
    return int(found[0].group(1))


def reset_test(folder, timeout_s=RUN_TIMEOUT_S):
    folder = Path(folder)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicError(f"{tool} is not on PATH")
    compiled = folder / "reset_tb.vvp"
    sources = [str(ROOT / RESET_TESTBENCH)] + modelsim.logic_sources()
    try:
        done = subprocess.run(["iverilog", "-g2012", "-o", str(compiled)] + sources, cwd=folder,
                              capture_output=True, text=True, timeout=timeout_s)
        if done.returncode != 0:
            raise LogicError(f"iverilog failed (exit {done.returncode}):\n{done.stdout}{done.stderr}")
        done = subprocess.run(["vvp", "-n", str(compiled)], cwd=folder, capture_output=True, text=True,
                              timeout=timeout_s)
    except subprocess.TimeoutExpired:
        raise LogicError(f"the reset test ran past {timeout_s} s") from None
    (folder / "reset.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise LogicError(f"vvp failed (exit {done.returncode})")
    return parse_reset(done.stdout)


def body():
    if not os.environ.get("SIGNOFF_DIR"):
        raise LogicError("SIGNOFF_DIR is not set")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve() / "logic"
    folder.mkdir(parents=True, exist_ok=True)

    binary = build(folder / "build")
    failures = finished = 0
    broken = []
    for name, params_set, settings in cases():
        try:
            verdicts, counts = run_case(binary, name, params_set, settings, folder)
        except LogicError as error:
            broken.append(str(error))
            print(f"case {name} fail {error}".replace("\n", " "))
            continue
        for case, verdict, detail in verdicts:
            print(f"case {case} {verdict} {detail}")
        failures += counts["failures"]
        finished += counts["cases"]
    unknowns = reset_test(folder)
    sys.stdout.flush()
    if broken:
        raise LogicError(f"{len(broken)} runs broke: " + "; ".join(broken))
    ngspice.report({"failures": failures, "cases": finished, "reset_unknowns": unknowns,
                    "cpu_min": ngspice.cpu_minutes()})


if __name__ == "__main__":
    ngspice.main(body)
