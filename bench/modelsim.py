"""Building and running the real-number loop model (model/, tb/model_tb.sv) with Verilator."""
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from pllmeas.phasenoise import temp_weights

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCES = ["model/model_params.sv", "model/model_bias.sv", "model/model_vco.sv", "model/model_lpf.sv",
                 "model/model_sspd.sv", "model/model_fll.sv", "model/model_dividers.sv", "model/model_wincmp.sv",
                 "model/embrix_model.sv"]
TESTBENCH = "tb/model_tb.sv"
COLUMNS = ["cycle", "time_s", "sampled_deg", "error_deg", "vtune", "vzero", "code", "units", "fll_active", "fll_far",
           "pd_en", "fll_en", "loop_en", "locked", "lost", "temperature", "div32_offset_s", "helper_charge_c",
           "win_lo", "win_hi", "div_rst"]
N = 32
# plusargs that tb/model_tb.sv reads; any other would be ignored there, so it is refused here
SETTINGS = {"params", "record", "mode", "ref_hz", "cycles", "after_lock", "record_every", "max_steps", "step_s",
            "step_cycle", "temp", "ramp", "vco_offset_hz", "vco_offset_at", "div_stop_at", "div_delay_s", "code",
            "units", "loop_en", "pd_en", "fll_en", "preset_code", "warm", "track_en", "start_at", "phase_deg",
            "div_state", "div32_offset_s", "vtune", "vzero", "pd_delay_s", "hold_at", "hold_cycles",
            "keep_divider"}
PARAM_NAME = re.compile(r"[a-z0-9_]+")
PARAM_VALUE = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


class ModelError(Exception):
    """The model failed to build or run, or left no usable record."""


# build

def logic_sources():
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not any(path.name == "embrix_logic.sv" for path in sources):
        raise ModelError("rtl/embrix_logic.sv is missing")
    return [str(path) for path in sources]


def verilate(folder, top, sources, extra=(), fast_build=False, timeout_s=900):
    """Compile sources with Verilator into the binary folder/obj/TOP, top module top; returns it.

    fast_build compiles the C++ without optimisation, for benches whose runs are shorter than the build."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if shutil.which("verilator") is None:
        raise ModelError("verilator is not on PATH")
    command = ["verilator", "--binary", "--timing", "--assert", "--timescale", "1ps/1fs", "-O2",
               "-Wno-fatal", "-Wno-lint", "-Wno-style", "--top-module", top,
               "--Mdir", str(folder / "obj"), "-o", top, *extra]
    if fast_build:
        command += ["-MAKEFLAGS", "OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0"]
    env = dict(os.environ, MAKEFLAGS="-j1")
    try:
        done = subprocess.run(command + list(sources), cwd=folder, capture_output=True, text=True,
                              timeout=timeout_s, env=env)
    except subprocess.TimeoutExpired:
        raise ModelError(f"verilator ran past {timeout_s} s") from None
    log = folder / "build.log"
    log.write_text(done.stdout + done.stderr)
    binary = folder / "obj" / top
    if done.returncode != 0 or not binary.is_file():
        errors = [line for line in (done.stdout + done.stderr).splitlines() if "%Error" in line]
        raise ModelError(f"{top} build failed (exit {done.returncode}), see {log}\n" + "\n".join(errors[:8]))
    return binary


def build(folder, close_wait=None, timeout_s=900, fast_build=False):
    """Compile the model, the testbench and the logic once into folder; returns the binary."""
    extra = [f"-GCLOSE_WAIT={int(close_wait)}"] if close_wait is not None else []
    sources = [str(ROOT / name) for name in MODEL_SOURCES] + logic_sources() + [str(ROOT / TESTBENCH)]
    return verilate(folder, "model_tb", sources, extra, fast_build=fast_build, timeout_s=timeout_s)


# run

def plusargs(scenario):
    args = []
    for name, value in scenario.items():
        if name not in SETTINGS:
            raise ModelError(f"scenario setting {name!r} is not a plusarg of the testbench")
        if isinstance(value, bool):
            value = int(value)
        if isinstance(value, float):
            if not math.isfinite(value):
                raise ModelError(f"scenario setting {name} is {value}")
            value = repr(value)
        args.append(f"+{name}={value}")
    return args


def run(binary, params_path, scenario, folder, name, timeout_s=1200):
    """Run one scenario; returns (record, summary). Raises on an assertion, a time-out or a missing record."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    record_path = folder / f"{name}.csv"
    log = folder / f"{name}.log"
    if record_path.exists():
        record_path.unlink()
    settings = dict(scenario, params=str(Path(params_path).resolve()), record=str(record_path))
    command = [str(binary)] + plusargs(settings)
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout_s)
    except subprocess.TimeoutExpired:
        raise ModelError(f"{name}: the model ran past {timeout_s} s") from None
    text = done.stdout + done.stderr
    log.write_text(" ".join(command) + "\n" + text)

    failures = [line for line in text.splitlines() if "%Fatal" in line or "%Error" in line]
    if any("time-out" in line for line in failures):
        raise ModelError(f"{name}: model time-out, see {log}\n" + "\n".join(failures[:3]))
    if any("Assertion failed" in line for line in failures):
        raise ModelError(f"{name}: model assertion, see {log}\n" + "\n".join(failures[:3]))
    if done.returncode != 0 or failures:
        tail = "\n".join(failures[:3] or text.splitlines()[-5:])
        raise ModelError(f"{name}: the model failed (exit {done.returncode}), see {log}\n{tail}")

    summary = read_summary(text, name)
    return read_record(record_path), summary


def read_summary(text, name="run"):
    summary = {}
    for line in text.splitlines():
        match = re.fullmatch(r"summary (\w+) = (\S+)", line.strip())
        if match:
            summary[match.group(1)] = float(match.group(2))
    if "cycles" not in summary:
        raise ModelError(f"{name}: the model printed no summary")
    return summary


def read_record(path):
    """The per-cycle record as a dict of arrays, one per column."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"the model left no record at {path}")
    with open(path) as handle:
        header = handle.readline().strip().split(",")
        if header != COLUMNS:
            raise ModelError(f"{path}: unexpected header {header}")
        try:
            data = np.loadtxt(handle, delimiter=",", ndmin=2)
        except ValueError as error:
            raise ModelError(f"{path}: garbled record: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != len(COLUMNS):
        raise ModelError(f"{path}: record holds {data.shape[0]} rows of {data.shape[1]} columns")
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: record holds non-finite values")
    return {column: data[:, k] for k, column in enumerate(COLUMNS)}


# parameter file, read the way the model reads it

def read_params(path):
    """{name: value} for scalars and {name: [values]} for tables, checked line by line."""
    entries = {}
    lines = Path(path).read_text().split("\n")
    if lines and lines[-1] == "":
        lines.pop()
    if not lines:
        raise ModelError(f"{path} is empty")
    for number, line in enumerate(lines, 1):
        fields = line.split(" ")
        if len(fields) != 3 or not PARAM_NAME.fullmatch(fields[0]) or not fields[1].isdigit() \
                or not PARAM_VALUE.fullmatch(fields[2]):
            raise ModelError(f"{path} line {number}: {line!r} is not 'name index value'")
        table = entries.setdefault(fields[0], {})
        if int(fields[1]) in table:
            raise ModelError(f"{path} line {number}: {fields[0]} {fields[1]} given twice")
        table[int(fields[1])] = float(fields[2])
    params = {}
    for name, table in entries.items():
        if sorted(table) != list(range(len(table))):
            raise ModelError(f"{path}: table {name} has gaps")
        values = [table[k] for k in range(len(table))]
        params[name] = values[0] if len(values) == 1 and not re.search(r"_t\d$", name) else values
    return params


def blend(params, name, temp, function=lambda values: values[0]):
    return sum(w * function(params[f"{name}_t{i}"]) for i, w in enumerate(temp_weights(params, temp)) if w)


def _curve(vtunes, values, vtune):
    """Linear between the fitted points and held beyond them, as the model does."""
    return float(np.interp(vtune, vtunes, values))


def vco_frequency(params, vtune, code, units, temp):
    """The VCO frequency from the 1/f^2 composition of the parameter file."""
    code_ref = int(params["code_ref"])
    total = 0.0
    for i, weight in enumerate(temp_weights(params, temp)):
        if not weight:
            continue
        x = _curve(params[f"vco_vtune_t{i}"], params[f"vco_invf2_t{i}"], vtune)
        x += (units - params["track_ref"]) * params[f"vco_track_t{i}"][0]
        x += sum((((code >> k) & 1) - ((code_ref >> k) & 1)) * params[f"vco_bit_t{i}"][k] for k in range(6))
        total += weight * x
    return 1 / math.sqrt(total)


def pd_charge(params, phase_deg, temp):
    def one(i):
        phases = np.array(params[f"pd_phase_t{i}"])
        charges = np.array(params[f"pd_charge_t{i}"])
        return float(np.interp(phase_deg % 360, phases, charges, period=360))
    return sum(w * one(i) for i, w in enumerate(temp_weights(params, temp)) if w)


def zone_edges(params, table, temp):
    """Offsets (s) where fll_active (table "active") or fll_far (table "far") sets: (low edge, high edge)."""
    if table not in ("active", "far"):
        raise ModelError(f"no helper zone {table!r}")
    low, high = (blend(params, f"fll_{table}_{side}", temp) for side in ("low", "high"))
    if not low < high:
        raise ModelError(f"fll_{table} edges {low:.4g} and {high:.4g} s are out of order")
    return low, high


def fll_charge(params, offset, cp_volts, temp):
    """Helper charge (C) of one comparison at this offset into cp_out held at cp_volts, as the model gives it."""
    low, high = zone_edges(params, "active", temp)
    if low < offset < high:
        return 0.0
    side = "high" if offset >= high else "low"
    levels = np.asarray(params["fll_cp"], dtype=float)
    vdd = params["vdd"]

    def one(i):
        offsets = params[f"fll_{side}_offset_t{i}"]
        row = np.array([np.interp(offset, offsets, params[f"fll_{side}_charge_t{i}_v{j}"]) for j in range(levels.size)])
        if side == "high" and cp_volts > levels[-1]:
            return row[-1] * max(0.0, vdd - cp_volts) / (vdd - levels[-1])
        if side == "low" and cp_volts < levels[0]:
            return row[0] * max(0.0, cp_volts) / levels[0]
        return float(np.interp(cp_volts, levels, row))
    return sum(w * one(i) for i, w in enumerate(temp_weights(params, temp)) if w)


def release_window(params, temp):
    """Earliest and latest first div32 edge after the releasing reference edge (s), over div2's two phases."""
    period = 1 / (N * 200e6)
    start = blend(params, "div32_release", temp) + blend(params, "div32_delay", temp)
    return start, start + 2 * period


def lock_phase(params, temp):
    """Sampled phase (degrees) where the detector charge crosses zero falling: the stable lock point."""
    phases = np.arange(0.0, 360.0, 0.01)
    charge = np.array([pd_charge(params, p, temp) for p in phases[::100]])
    coarse = phases[::100]
    falling = [k for k in range(len(coarse)) if charge[k] >= 0 > charge[(k + 1) % len(coarse)]]
    if len(falling) != 1:
        raise ModelError(f"the detector charge has {len(falling)} falling zero crossings at {temp} degC, expected one")
    k = falling[0]
    q0, q1 = charge[k], charge[(k + 1) % len(coarse)]
    return float((coarse[k] + q0 / (q0 - q1)) % 360)


def div32_offsets(params, temp, extra_delay=0.0, span=5e-9, pd_delay=0.0):
    """div32 minus ref_clk offsets (s) of the lock points, one VCO period apart.

    extra_delay moves div32 and pd_delay the detector's sampling instant, and both move the lattice
    by their own amount."""
    period = 1 / (N * 200e6)
    delay = blend(params, "div32_delay", temp) + extra_delay + pd_delay
    first = -lock_phase(params, temp) / 360 * period + delay
    count = int(span / period)
    return [first + k * period for k in range(-count, count + 1)]
