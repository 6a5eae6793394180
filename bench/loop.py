"""loop bench: the settling run and the transistor run that stand in for the whole closed loop, and the model
on the transistor run's start and step. With --full, the whole transistor deck from a precharged preset
(make loop-full), and with --handover the settling run at eight divider delays (make handover).

acquire_ns is the detector's acquisition: from pd_en rising to the reference edge after which the sampled phase
stays within 5 degrees of its final value. acquire_from_close_ns is the same from fll_en rising, so it also
holds the divider's hold and the close wait."""
import argparse
import concurrent.futures
import itertools
import math
import multiprocessing
import queue
import re
import shutil
import subprocess
import sys
import threading
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import ngspice  # noqa: E402
from pllmeas import measure, raw, response, spur  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "spice" / "embrix_pll.sp"
BEHAVIOURAL = ROOT / "tb" / "behavioural.sp"
COSIM_WRAPPER = ROOT / "tb" / "logic_cosim.sv"
RTL = ROOT / "rtl"

F_REF = 200e6
N = 32
F_VCO = N * F_REF
T_REF = 1 / F_REF
T_VCO = 1 / F_VCO
# Every run steps at 6 ps with trapezoidal integration, the step of the fit, because the step itself
# detunes the oscillator (about 31 MHz low at 6 ps). Tolerances are those of the first loop bench.
STEP = 6e-12
REF_EDGE = 100e-12
SOURCE_OHM = 50
DRIVE_OHM = 1e3
DRIVE_EDGE = 50e-12
BUS_EDGE = 100e-12
COSIM_DELAY = 100e-12
ADC_DELAY = 10e-12
# With a static clock the TSPC stages leave nodes floating at DC, held only by leakage, which is least
# at ff and -40 C. With 1 Tohm node shunts the whole deck's operating point failed at ff_m40C_1v26, and
# the settling deck's fell through to ngspice's transient operating point at tt; with 1 Gohm both
# converged by gmin stepping at all three corners. 1 nA at 1 V droops a 2 fF dynamic node by about
# 1 mV over half a reference period, and takes about 0.7 nA from vtune, a static phase error under 50 urad
# against a Kpd of 17 to 52 uA/rad.
OPTIONS = ".option method=trap rshunt=1e9 reltol=2e-3 abstol=1e-9 vntol=1e-5"

# transistor run
WARM_UP = 56e-9
FREE_RUN_WINDOW = 8e-9
KICK_TIME = 0.1e-9
LOCKED_CYCLES = 10
STEP_CYCLES = 12
CHARGE_CYCLES = 3
STEP_SIZE = T_VCO / 8

# settling run, reference cycles counted from the first rising edge
RESET_RELEASE = 0
PRESET_WRITE = 4
CTRL_WRITE = 6
START_ERROR_DEG = 60.0
START_ERROR_RANGE = (30.0, 90.0)
LOCK_COUNT = 64
CHECK_CYCLES = 4
EXTRA_CYCLES = 48
FINAL_CYCLES = 20
DRIFT_LIMIT_DEG = 1.0
HELD_TOL_V = 5e-3
ACQUIRE_TOL_DEG = 5.0
# pd_en and fll_en change on one logic clock edge, and the next edge is a reference period later
HANDOVER_SKEW_LIMIT = 1e-9
# the helper's pump gates lag armed and fll_en by a few gate delays
PUMP_LAG_LIMIT = 0.1e-9

# whole deck: the logic's common time-out on Close and Lock, counted from Close, and the run beyond it
FULL_TIMEOUT = 2.5e-6
FULL_EXTRA = 0.3e-6
FULL_PRECHARGE = 0.4e-6
FULL_POLL_CYCLES = 40
HANDOVER_OFFSETS = 8
HANDOVER_STEP = 20e-12
FULL_VECTORS = ["v(xpll.tank_b)", "v(xpll.ref_clk)", "v(xpll.vtune)", "v(clk_out_p)", "v(clk_out_n)", "v(loop_en)",
                "v(pd_en)", "v(fll_en)", "v(fll_active)", "v(fll_far)", "v(status_locked)", "i(vdd)",
                "v(xpll.div32)", "v(xpll.div_rst)", "v(xpll.xfll.armed)", "v(xpll.xfll.gup)", "v(xpll.xfll.dn_en)",
                "v(xpll.xfll.xdnt)"] + [f"v(code{bit})" for bit in range(6)]

# register map
CTRL, PRESET, STATUS = 0, 1, 4
START, USE_PRESET, WARM = 1, 2, 4

# logic outputs that drive the IP, and analog names of the wrapper's ports
CONTROLS = [f"code{bit}" for bit in range(5, -1, -1)] + [f"track{bit}" for bit in range(3, -1, -1)] + [
    "en", "loop_en", "pd_en", "fll_en", "div_hold"]
WRAPPER_NODES = {"clk": "clk_logic", "bias_en": "en"}
WIDTHS = {"code": 6, "track": 4, "reg_addr": 3, "reg_wdata": 8}

PORTS = ("ref_in clk_out_p clk_out_n clk_logic div128 fll_active fll_far win_lo win_hi "
         "code5 code4 code3 code2 code1 code0 track3 track2 track1 track0 en loop_en pd_en fll_en div_hold vdd 0")
LOADS = """* loads: line driver and logic inputs
Cout_p clk_out_p 0 50f
Cout_n clk_out_n 0 50f
Clogic clk_logic 0 20f
Cdiv128 div128 0 10f
Cactive fll_active 0 10f
Cfar fll_far 0 10f
Cwin_lo win_lo 0 10f
Cwin_hi win_hi 0 10f"""

_refbuf_cache = {}


# parameters

def corner_params(env, params_path):
    """The fitted values of the corner's own temperature, from the model parameter file."""
    from bench.fit import read_params
    table = read_params(params_path)

    def scalar(name):
        value = table[name]
        return float(value[0]) if isinstance(value, (list, tuple, np.ndarray)) else float(value)

    def series(name):
        value = table[name]
        return [float(v) for v in value] if isinstance(value, (list, tuple, np.ndarray)) else [float(value)]

    temps = np.array(series("temp"))
    index = int(np.argmin(np.abs(temps - env["temp"])))
    if abs(temps[index] - env["temp"]) > 0.5:
        raise ngspice.BenchError(f"{params_path}: no fit at {env['temp']} degC, only at {list(temps)}")
    try:
        fitted = {
            "code": int(round(scalar("code_ref"))),
            "units": int(round(scalar("track_ref"))),
            "vtune": scalar("vtune_ref"),
            "c1": scalar("lpf_c1"),
            "c2": scalar("lpf_c2"),
            "vco_vtune": series(f"vco_vtune_t{index}"),
            "vco_invf2": series(f"vco_invf2_t{index}"),
            "vco_bit": series(f"vco_bit_t{index}"),
            "vco_track": scalar(f"vco_track_t{index}"),
            "vco_amp": scalar(f"vco_amp_t{index}"),
            "div32_delay": scalar(f"div32_delay_t{index}"),
            "div128_delay": scalar(f"div128_delay_t{index}"),
            "div32_release": scalar(f"div32_release_t{index}"),
            "zone": (scalar(f"fll_active_low_t{index}"), scalar(f"fll_active_high_t{index}")),
            "far_zone": (scalar(f"fll_far_low_t{index}"), scalar(f"fll_far_high_t{index}")),
            "pd_phase": series(f"pd_phase_t{index}"),
            "pd_charge": series(f"pd_charge_t{index}"),
        }
    except KeyError as missing:
        raise ngspice.BenchError(f"{params_path}: no entry {missing}") from None
    if len(fitted["vco_bit"]) != 6 or len(fitted["vco_vtune"]) != len(fitted["vco_invf2"]) or len(fitted["vco_vtune"]) < 2:
        raise ngspice.BenchError(f"{params_path}: VCO tables of the wrong length")
    if not 0 <= fitted["code"] <= 63 or not 0 <= fitted["units"] <= 4:
        raise ngspice.BenchError(f"{params_path}: code_ref {fitted['code']} or track_ref {fitted['units']} out of range")
    fitted["lock_phase"] = lock_phase(fitted["pd_phase"], fitted["pd_charge"])
    return fitted


def lock_phase(phases, charges):
    """Phase where the detector's charge a cycle falls through zero, the only stable point."""
    phase = np.asarray(phases, float)
    charge = np.asarray(charges, float)
    if phase.size < 3 or phase.size != charge.size:
        raise ngspice.BenchError("pd_phase and pd_charge need three or more points of equal count")
    best = None
    for k in range(phase.size):
        a, b = phase[k], phase[(k + 1) % phase.size] + (360.0 if k == phase.size - 1 else 0.0)
        qa, qb = charge[k], charge[(k + 1) % phase.size]
        if qa > 0 >= qb:
            slope = (qb - qa) / (b - a)
            if best is None or slope < best[1]:
                best = (a + qa / (qa - qb) * (b - a), slope)
    if best is None:
        raise ngspice.BenchError("the detector's fitted charge never falls through zero")
    return best[0] % 360.0


def bits_of(code):
    return [(code >> bit) & 1 for bit in range(6)]


def units_of(track):
    return [1 if unit < track else 0 for unit in range(4)]


# netlist checks

def cell_text(env, cell):
    text = Path(env["netlist"]).read_text()
    found = re.search(rf"^\.subckt\s+{cell}\s.*?^\.ends", text, re.M | re.S | re.I)
    if not found:
        raise ngspice.BenchError(f"{env['netlist']} has no subcircuit {cell}")
    return found.group(0)


def require_node(env, cell, node):
    """Fail unless the cell still has the internal node that a bench .ic sets."""
    if not re.search(rf"(?<=\s){node}(?=\s)", cell_text(env, cell)):
        raise ngspice.BenchError(f"cell {cell} has no node {node}, which the loop bench sets by .ic")


# reference

def reference(first_rise, stop, vdd, step_from=None, step=0.0):
    """Reference square from t = 0 with rising ramps at first_rise + k T_REF, delayed by step from step_from on."""
    transitions = []
    k = math.floor(-first_rise / T_REF) - 1
    while True:
        rise = first_rise + k * T_REF
        if rise > stop:
            break
        if step_from is not None and rise >= step_from:
            rise += step
        transitions += [(rise, 0.0, vdd), (rise + T_REF / 2, vdd, 0.0)]
        k += 1

    def level(t):
        value = 0.0
        for start, low, high in transitions:
            if t >= start + REF_EDGE:
                value = high
            elif t > start:
                value = low + (high - low) * (t - start) / REF_EDGE
        return value

    points = [(0.0, level(0.0))]
    for start, _, _ in transitions:
        for corner in (start, start + REF_EDGE):
            if 0.0 < corner < stop:
                points.append((corner, level(corner)))
    return points


def refbuf_steady(env, folder):
    """Input bias of the reference buffer in steady state over one period, and its delay, from the buffer alone."""
    key = (env["corner"], str(folder))
    if key in _refbuf_cache:
        return _refbuf_cache[key]
    require_node(env, "refbuf", "in")
    vdd = env["vdd"]
    cycles = 40
    first_rise = 2.5e-9
    stop = first_rise + cycles * T_REF
    # Starting from the mean lets the coupling start close to its steady charge.
    points = [(0.0, vdd / 2), (0.5e-9, vdd / 2), (0.5e-9 + REF_EDGE, 0.0)]
    points += [point for point in reference(first_rise, stop, vdd) if point[0] > 1e-9]
    deck = f"""* loop bench, reference buffer alone at {env['corner']}
.include {env['header']}
.include {env['netlist']}
Xrefbuf ref_in ref_clk clk_logic vdd 0 refbuf
Vdd vdd 0 {vdd}
Vref ref_src 0 {ngspice.pwl(points)}
Rref ref_src ref_in {SOURCE_OHM}
Cref ref_clk 0 40f ; detector and helper clock inputs with their wires
Clogic clk_logic 0 20f
{OPTIONS}
.control
save v(ref_clk) v(xrefbuf.in)
tran {STEP} {stop:.6g} 0 {STEP}
set filetype=binary
write refbuf.raw v(ref_clk) v(xrefbuf.in)
.endc
.end
"""
    ngspice.run(deck, folder, "refbuf", timeout_s=10 * 60)
    data = raw.read(Path(folder) / "refbuf.raw")
    t = raw.vector(data, "time")
    source = first_rise + np.arange(cycles) * T_REF + REF_EDGE / 2
    clock = measure.crossings(t, raw.vector(data, "v(ref_clk)"), vdd / 2, "rise")
    delays = np.array([clock[clock > edge][0] - edge for edge in source[-12:-1]])
    if delays.size == 0 or np.ptp(delays) > 1e-12:
        raise ngspice.BenchError(f"reference buffer not in steady state: delays {delays * 1e12} ps")
    last = first_rise + (cycles - 2) * T_REF
    phase = np.linspace(0.0, T_REF, 501)
    level = np.interp(last + phase, t, raw.vector(data, "v(xrefbuf.in)"))
    _refbuf_cache[key] = {"phase": phase, "level": level}
    return _refbuf_cache[key]


def refbuf_ic(steady, first_rise, instance="xpll.xrefbuf"):
    """.ic of the buffer's input for a reference whose rising ramps start at first_rise + k T_REF."""
    phase = (-first_rise) % T_REF
    return {f"{instance}.in": float(np.interp(phase, steady["phase"], steady["level"]))}


def ic_line(values):
    return ".ic " + " ".join(f"v({node})={value:.6f}" for node, value in values.items())


# transistor run

def control_sources(env, code, units, pd_on):
    vdd = env["vdd"]
    levels = {f"code{bit}": value for bit, value in enumerate(bits_of(code))}
    levels.update({f"track{unit}": value for unit, value in enumerate(units_of(units))})
    lines = []
    for name, value in levels.items():
        lines.append(f"V{name} {name}_drive 0 {vdd * value}")
    lines.append(f"Ven en_drive 0 {vdd}")
    lines.append(f"Vloop_en loop_en_drive 0 {vdd}")
    lines.append(f"Vpd_en pd_en_drive 0 {ngspice.pwl([(0.0, 0.0), (pd_on, 0.0), (pd_on + DRIVE_EDGE, vdd)])}")
    lines.append("Vfll_en fll_en_drive 0 0")
    lines.append("Vdiv_hold div_hold_drive 0 0")
    for name in CONTROLS:
        lines.append(f"R{name} {name}_drive {name} {DRIVE_OHM:g}")
    return "\n".join(lines)


def transistor_deck(env, p, first_rise, pd_on, stop, vectors, step_from=None):
    vdd = env["vdd"]
    points = reference(first_rise, stop, vdd, step_from, STEP_SIZE)
    ic = {"xpll.vtune": p["vtune"], "xpll.xlpf.zero": p["vtune"]}
    ic.update(refbuf_ic(refbuf_steady(env, env["dir"] / "loop"), first_rise))
    return f"""* loop bench, transistor run at {env['corner']}
.include {env['header']}
.include {env['stdcells']}
.include {env['netlist']}
.include {TOP}

Xpll {PORTS} embrix_pll
Vdd vdd 0 {vdd}

* reference through its source impedance
Vref ref_src 0 {ngspice.pwl(points)}
Rref ref_src ref_in {SOURCE_OHM}

* lock-state controls through the logic's output resistance
{control_sources(env, p['code'], p['units'], pd_on)}

* The bias starts in its operating point and 0.2 pC into tank_a starts the oscillator at full
* swing. From the bias alone the core takes about 13 ns to start, and its phase then depends
* on the reference's small kicks, so the prefix run would not predict it.
Ikick 0 xpll.tank_a pulse(0 2m {KICK_TIME:g} 20p 20p 100p 1)

{LOADS}

{run_tail(ic, vectors, stop)}"""


def run_tail(ic, vectors, stop):
    """The initial conditions, options and control block that end a transient deck writing run.raw."""
    return f"""{ic_line(ic)}
{OPTIONS}
.control
save {' '.join(vectors)}
tran {STEP} {stop:.6g} 0 {STEP}
set filetype=binary
write run.raw {' '.join(vectors)}
.endc
.end
"""


def run_deck(text, folder, name, timeout_s):
    ngspice.run(text.replace("write run.raw", f"write {name}.raw"), folder, name, timeout_s)
    return raw.read(Path(folder) / f"{name}.raw")


def prefix(env, p, folder):
    """Run of the transistor deck with the detector pump off through the warm-up: the first rising ramp of the
    reference that puts a sampling edge at the lock phase with div32 at that edge, that edge, and the
    oscillator's free-running error in ppm over the last FREE_RUN_WINDOW of the warm-up."""
    vdd = env["vdd"]
    guess = 1e-9
    # a whole reference period past the edge nearest the warm-up's end, so that div32 rises near it
    stop = WARM_UP + 1.1 * T_REF
    vectors = ["v(xpll.tank_b)", "v(xpll.div32)", "v(xpll.ref_clk)"]
    text = transistor_deck(env, p, guess, stop, stop, vectors)
    data = run_deck(text, folder, "prefix", timeout_s=15 * 60)
    t = raw.vector(data, "time")

    clock = measure.crossings(t, raw.vector(data, "v(xpll.ref_clk)"), vdd / 2, "rise")
    if clock.size == 0:
        raise ngspice.BenchError("prefix run: ref_clk never rises")
    anchor = clock[np.argmin(np.abs(clock - WARM_UP))]

    tank_b = raw.vector(data, "v(xpll.tank_b)")
    begin = WARM_UP - FREE_RUN_WINDOW
    level = measure.mean(t, tank_b, begin, stop)
    rising = measure.crossings(t, tank_b, level, "rise")
    rising = rising[rising > begin]
    if rising.size < 20:
        raise ngspice.BenchError(f"prefix run: tank_b crosses its mean only {rising.size} times after {begin * 1e9:g} ns")
    period = (rising[-1] - rising[0]) / (rising.size - 1)
    div32 = measure.crossings(t, raw.vector(data, "v(xpll.div32)"), vdd / 2, "rise")
    div32 = div32[np.abs(div32 - anchor) <= T_REF / 2]
    if div32.size == 0:
        raise ngspice.BenchError("prefix run: div32 has no rising edge near the reference edge")

    samples = rising + p["lock_phase"] / 360 * period
    target = samples[np.argmin(np.abs(samples - div32[0]))]
    if not rising[0] < target < t[-1]:
        raise ngspice.BenchError("prefix run: the aligned edge falls outside the prefix")
    return guess + target - anchor, target, measure.ppm_error(1 / period, F_VCO)


def trimmed_vtune(p, free_run_ppm):
    """vtune at which an oscillator that runs free_run_ppm off F_VCO at the fitted vtune runs at F_VCO, along the
    fitted tuning curve of the preset code scaled by that error."""
    from bench.fit import interp_invf2, lock_vtune
    error = float(free_run_ppm) * 1e-6
    if not math.isfinite(error) or abs(error) > 0.01:
        raise ngspice.BenchError(f"free-running error {free_run_ppm} ppm is no small offset")
    points = _finite(p["vco_vtune"], "fitted vtune")
    invf2 = _finite(p["vco_invf2"], "fitted 1/f^2")
    wanted = interp_invf2(p["vtune"], points, invf2) ** -0.5 / (1 + error)
    vtune, inside = lock_vtune(points, invf2, wanted)
    if not inside:
        raise ngspice.BenchError(f"{wanted / 1e9:.4f} GHz lies outside the fitted tuning curve")
    return vtune


def trimmed_edge(edge, free_run_ppm):
    """Where a tank_b phase reached at edge with the oscillator free_run_ppm off F_VCO from its kick on is reached
    once it runs at F_VCO from the kick: earlier for a slow oscillator, later for a fast one."""
    error = float(free_run_ppm) * 1e-6
    if not math.isfinite(error) or abs(error) > 0.01 or not edge > KICK_TIME:
        raise ngspice.BenchError(f"cannot move an edge at {edge} s for a free-running error of {free_run_ppm} ppm")
    return KICK_TIME + (edge - KICK_TIME) * (1 + error)


def reference_modulation(t, tank_b, level, begin, end):
    """Phase modulation of tank_b at the reference frequency from its rising crossings between two reference
    edges, with a cubic drift removed: the reference spur in the whole loop, sampler kickback included."""
    try:
        return spur.waveform_phase_modulation(t, tank_b, level, F_REF, begin, end)
    except measure.MeasureError as error:
        raise ngspice.BenchError(f"reference spur in the loop: {error}") from None


def transistor_run(env, params_path):
    """Whole transistor deck started in lock: ten locked reference cycles, a step of T_VCO/8, then the response.

    From its operating point the oscillator's frequency rises by over 1000 ppm in the first 30 ns after the
    kick, as the tank's common mode and the pair's self-biased gates settle, and once settled it runs up to a
    few hundred ppm off the block fit at the fitted vtune. From either the loop would pull in through the
    locked cycles. So the warm-up is long, the prefix reads the free-running error over its end, and the run
    starts at the vtune that the fitted tuning curve gives for that error, with the reference moved to where
    the retuned oscillator reaches the lock phase."""
    cpu_start = ngspice.cpu_minutes()
    p = corner_params(env, params_path)
    require_node(env, "lpf", "zero")
    folder = env["dir"] / "loop"

    first_rise, first_edge, free_run_ppm = prefix(env, p, folder)
    trimmed = dict(p, vtune=trimmed_vtune(p, free_run_ppm))
    moved = trimmed_edge(first_edge, free_run_ppm) - first_edge
    first_rise, first_edge = first_rise + moved, first_edge + moved
    pd_on = first_edge - T_REF / 4
    step_from = first_edge + (LOCKED_CYCLES - 0.5) * T_REF
    stop = first_edge + (LOCKED_CYCLES + STEP_CYCLES + 0.5) * T_REF
    vectors = ["v(xpll.tank_b)", "v(xpll.ref_clk)", "v(xpll.div32)", "v(xpll.vtune)", "v(xpll.xlpf.zero)",
               "v(clk_out_p)", "v(clk_out_n)", "i(vdd)"]
    text = transistor_deck(env, trimmed, first_rise, pd_on, stop, vectors, step_from)
    data = run_deck(text, folder, "transistor", timeout_s=60 * 60)
    figures = transistor_figures(env, trimmed, data, first_edge)
    figures["free_run_error_ppm"] = free_run_ppm
    figures["trim_mv"] = (trimmed["vtune"] - p["vtune"]) * 1e3
    figures["transistor_ns"] = stop * 1e9
    figures["cpu_min_transistor"] = ngspice.cpu_minutes() - cpu_start
    return figures


def transistor_figures(env, p, data, first_edge):
    vdd = env["vdd"]
    t = raw.vector(data, "time")
    tank_b = raw.vector(data, "v(xpll.tank_b)")
    ref_clk = raw.vector(data, "v(xpll.ref_clk)")

    # per-cycle record from the first locked edge, wrapped about the locked phase
    locked_end = first_edge + (LOCKED_CYCLES - 0.5) * T_REF
    level = measure.mean(t, tank_b, first_edge, locked_end)
    edges, phase = measure.phase_per_reference(t, ref_clk, vdd / 2, tank_b, level)
    keep = edges > first_edge - T_REF / 4
    edges, phase = edges[keep], phase[keep]
    locked_phase = measure.circular_mean_deg(phase[:LOCKED_CYCLES])
    phase = locked_phase + measure.wrap_deg(phase - locked_phase)
    start_drift = float(np.ptp(phase[:LOCKED_CYCLES]))
    if edges.size < LOCKED_CYCLES + STEP_CYCLES or abs(edges[0] - first_edge) > 20e-12:
        raise ngspice.BenchError(f"transistor run: {edges.size} reference edges, the first at {edges[0] * 1e9:.4f} ns "
                                 f"against {first_edge * 1e9:.4f} ns")
    late = np.diff(edges) - T_REF
    if abs(late[LOCKED_CYCLES - 1] - STEP_SIZE) > 2e-12:
        raise ngspice.BenchError(f"transistor run: the step moved edge {LOCKED_CYCLES} by {late[LOCKED_CYCLES - 1] * 1e12:.2f} ps")

    # count over the locked cycles, on the tank_b crossing half a cycle away from the sampling edge
    far = "fall" if locked_phase < 90 or locked_phase > 270 else "rise"
    counts = response.cycles_per_reference(edges[:LOCKED_CYCLES + 1], measure.crossings(t, tank_b, level, far))

    # pump correction after the step
    # The charge a cycle is read from C1 and C2 at the reference edges. The delayed reference raises
    # the sampled phase, which the loop corrects by lowering vtune, so the sign is +1 when the charge
    # of the first cycles after the step, less that of as many before it, opposes the phase change.
    zero = np.interp(edges, t, raw.vector(data, "v(xpll.xlpf.zero)"))
    vtune = np.interp(edges, t, raw.vector(data, "v(xpll.vtune)"))
    charge = p["c1"] * np.diff(zero) + p["c2"] * np.diff(vtune)
    before = charge[LOCKED_CYCLES - CHARGE_CYCLES:LOCKED_CYCLES].sum()
    after = charge[LOCKED_CYCLES:LOCKED_CYCLES + CHARGE_CYCLES].sum()
    moved = phase[LOCKED_CYCLES] - locked_phase
    correction = -int(np.sign(after - before) * np.sign(moved))

    # power and output clocks over the locked cycles
    window = (edges[0], edges[LOCKED_CYCLES])
    power = measure.supply_power(t, -raw.vector(data, "i(vdd)"), vdd, *window)
    errors, clocks = {}, {}
    for name in ("clk_out_p", "clk_out_n"):
        wave = raw.vector(data, f"v({name})")
        measure.swing_check(t, wave, vdd, *window, period=T_VCO)
        errors[name] = abs(measure.ppm_error(measure.frequency(t, wave, vdd / 2, *window), F_VCO))
        clocks[name] = wave
    _, out_error = measure.worst(errors, "max")
    shape = measure.clock_shape(t, clocks, *window, level=vdd / 2)

    div32 = measure.crossings(t, raw.vector(data, "v(xpll.div32)"), vdd / 2, "rise")
    offset = div32[np.argmin(np.abs(div32 - edges[0]))] - edges[0]
    modulation = reference_modulation(t, tank_b, level, edges[0], edges[LOCKED_CYCLES - 1])
    np.savetxt(Path(env["dir"]) / "loop" / "transistor_phase.csv", np.column_stack([edges, phase]), delimiter=",",
               header="reference_edge_s,sampled_phase_deg", comments="")
    return {
        "cycles_min": float(np.min(counts)),
        "cycles_max": float(np.max(counts)),
        "correction_sign": correction,
        "power_mw": power * 1e3,
        "locked_freq_error_ppm": out_error,
        "duty_pct": shape["duty_pct"],
        "edge_ps": shape["edge_s"] * 1e12,
        "step_charge_fc": (after - before) * 1e15,
        "step_phase_deg": moved,
        "start_drift_deg": start_drift,
        "spur_loop_dbc": modulation.dbc,
        "spur_loop_mrad": modulation.rad * 1e3,
        "end_zero_v": float(zero[-5:].mean()),
        "start": {
            "code": p["code"],
            "units": p["units"],
            "vtune": float(vtune[0]),
            "zero": float(zero[0]),
            "phase_deg": float(phase[0]),
            "div32_offset_s": float(offset),
            "step_s": STEP_SIZE,
            "step_index": LOCKED_CYCLES,
        },
        "record": {"edges_s": edges.tolist(), "phase_deg": phase.tolist()},
    }


# settling run

def settling_top():
    """embrix_pll with the oscillator, coil and dividers replaced by their behavioural stand-ins."""
    lines = TOP.read_text().splitlines()
    replaced = {"vco_core", "coil", "div2", "divtspc"}
    kept, dropping, seen = [], False, set()
    for line in lines:
        if line.startswith("+") and dropping:
            continue
        words = line.split(";")[0].split()
        dropping = bool(words) and words[0].upper().startswith("X") and words[-1] in replaced
        if dropping:
            seen.add(words[-1])
            continue
        kept.append(line)
    if seen != replaced:
        raise ngspice.BenchError(f"{TOP}: expected one instance each of {sorted(replaced)}, found {sorted(seen)}")
    text = "\n".join(kept)
    text, opened = re.subn(r"^\.subckt embrix_pll ", ".subckt embrix_pll_settling ", text, flags=re.M)
    text, closed = re.subn(r"^\.ends embrix_pll\b", """* behavioural oscillator and dividers, the div2 input in their place
Xosc tank_a tank_b vtune code5 code4 code3 code2 code1 code0 track3 track2 track1 track0 ref_clk div_rst div32 div128
+ vdd vss osc_behavioural
Xdivider_load cml_p cml_n ibias_div2 vss divider_load
.ends embrix_pll_settling""", text, flags=re.M)
    if opened != 1 or closed != 1:
        raise ngspice.BenchError(f"{TOP}: no single embrix_pll subcircuit")
    return text


def release_params(p):
    """The behavioural divider's release from the fit: the release time, from the reference edge that releases the
    divider to the earliest crossing of div2's active phase that can start the first div32 edge, and the VCO
    cycles from that crossing to the first div32 and div128 rising edges."""
    cycles = p["div32_delay"] * F_VCO
    if not 0 < p["div32_release"] < 2 * T_REF or not 0 <= cycles < 56:
        raise ngspice.BenchError(f"release time {p['div32_release'] * 1e9:.3f} ns and div32 delay {cycles:.2f} VCO "
                                 "cycles give no release within two reference periods")
    return {"time": p["div32_release"], "cycles": cycles,
            "cycles128": cycles + 48 + (p["div128_delay"] - p["div32_delay"]) * F_VCO}


def osc_params(env, p, theta, div32):
    """The behavioural oscillator's parameters: 1/f^2 in units of 1/F_VCO^2, and the dividers' release, with
    div32 rising div32 cycles after tank_b, modulo 32, until the first hold."""
    scale = F_VCO ** 2
    bank_ref = sum(w * b for w, b in zip(p["vco_bit"], bits_of(p["code"]))) + p["vco_track"] * p["units"]
    table = ", ".join(f"{v:.6g}, {x * scale:.9g}" for v, x in zip(p["vco_vtune"], p["vco_invf2"]))
    low, high = min(p["vco_vtune"]), max(p["vco_vtune"])
    release = release_params(p)
    # div2 never resets, so its phase after a release is the one it had before
    clock = (div32 - release["cycles"]) % 2
    values = {f"osc_bit{k}": w * scale for k, w in enumerate(p["vco_bit"])}
    values.update({
        "osc_track": p["vco_track"] * scale,
        "osc_bank_ref": bank_ref * scale,
        "osc_f0": F_VCO,
        "osc_amp": p["vco_amp"],
        "osc_vcm": env["vdd"] / 2,
        "osc_theta": theta,
        "osc_edge": 40e-12 * F_VCO,
        "osc_clk2": clock,
        "osc_release_time": release["time"],
        "osc_release_cycles": release["cycles"],
        "osc_release_cycles128": release["cycles128"],
        "osc_release_gate": max(0.0, release["cycles"] - 24) / F_VCO,
        "osc_phase0": (div32 - clock - 1 - release["cycles"]) % 128,
    })
    lines = [f".param {name}={value:.9g}" for name, value in values.items()]
    lines.append(f".func osc_tune(v) = pwl(max({low:.6g}, min({high:.6g}, v)), {table})")
    return "\n".join(lines)


def bus_sources(env, first_rise, code, ctrl=START | USE_PRESET | WARM):
    """Host writes of PRESET then CTRL on consecutive logic cycles, changing between reference falling edges."""
    vdd = env["vdd"]
    falling = [first_rise + (k + 0.5) * T_REF for k in range(CTRL_WRITE + 3)]
    states = [(0.0, 0, STATUS, 0), (falling[PRESET_WRITE], 1, PRESET, code),
              (falling[CTRL_WRITE], 1, CTRL, ctrl), (falling[CTRL_WRITE + 2], 0, STATUS, 0)]
    times = [state[0] for state in states]

    def source(name, levels):
        return f"V{name} {name} 0 {ngspice.steps([vdd * level for level in levels], times, BUS_EDGE)}"

    sources = [f"Vrst_n rst_n 0 {ngspice.steps([0, vdd], [0.0, falling[RESET_RELEASE]], BUS_EDGE)}",
               source("reg_write", [state[1] for state in states])]
    sources += [source(f"reg_addr{bit}", [(state[2] >> bit) & 1 for state in states]) for bit in range(3)]
    sources += [source(f"reg_wdata{bit}", [(state[3] >> bit) & 1 for state in states]) for bit in range(8)]
    return "\n".join(sources), falling[CTRL_WRITE + 2]


def compile_logic(folder):
    """Icarus image of the logic wrapper for d_cosim."""
    if shutil.which("iverilog") is None:
        raise ngspice.BenchError("iverilog is not on PATH")
    sources = sorted(RTL.glob("*.sv")) + [COSIM_WRAPPER]
    missing = [str(path) for path in sources if not path.is_file()]
    if missing or len(sources) < 2:
        raise ngspice.BenchError(f"logic sources missing: {missing or RTL}")
    module = re.search(r"^\s*module\s+(\w+)", COSIM_WRAPPER.read_text(), re.M)
    if not module:
        raise ngspice.BenchError(f"{COSIM_WRAPPER}: no module")
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "logic.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-s", module.group(1), "-o", str(image)] + [str(s) for s in sources],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise ngspice.BenchError(f"iverilog failed:\n{done.stderr.strip()}")
    return image.name


def wrapper_vectors():
    """Analog node of every bit of the wrapper's input and output vectors, top bit first."""
    text = re.sub(r"//.*", "", COSIM_WRAPPER.read_text())
    widths = dict((name, int(msb) + 1) for msb, name in re.findall(r"(?:input|output)\s+logic\s*\[(\d+):0\]\s*(\w+)", text))
    if set(widths) != {"in", "out"}:
        raise ngspice.BenchError(f"{COSIM_WRAPPER}: expected one vector 'in' and one vector 'out', found {sorted(widths)}")

    inputs = [None] * widths["in"]
    for port, msb, lsb in re.findall(r"\.(\w+)\s*\(\s*in\[(\d+)(?::(\d+))?\]\s*\)", text):
        msb, lsb = int(msb), int(lsb or msb)
        node = WRAPPER_NODES.get(port, port)
        for bit in range(lsb, msb + 1):
            inputs[bit] = f"{node}{bit - lsb}" if msb > lsb else node

    concatenation = re.search(r"assign\s+out\s*=\s*\{(.*?)\}\s*;", text, re.S)
    if not concatenation or None in inputs:
        raise ngspice.BenchError(f"{COSIM_WRAPPER}: cannot read which port drives each bit")
    outputs = []
    for name in (word.strip() for word in concatenation.group(1).split(",")):
        if "." in name:
            outputs.append("status_" + name.split(".")[-1])
        elif name in WIDTHS:
            outputs += [f"{name}{bit}" for bit in range(WIDTHS[name] - 1, -1, -1)]
        else:
            outputs.append(WRAPPER_NODES.get(name, name))
    missing = [name for name in CONTROLS + ["status_locked"] if name not in outputs]
    if len(outputs) != widths["out"] or missing:
        raise ngspice.BenchError(f"{COSIM_WRAPPER}: output vector of {len(outputs)} bits lacks {missing}")
    return inputs[::-1], outputs


def logic_lines(env, image):
    """The logic through d_cosim, fed and read through bridges with real edges."""
    vdd = env["vdd"]
    inputs, outputs = wrapper_vectors()
    status = [name for name in outputs if name.startswith("status_")]
    lines = [
        "* logic through d_cosim",
        f"Ain [{' '.join(inputs)}] [{' '.join(f'{name}_d' for name in inputs)}] logic_in",
        f"Alogic [{' '.join(f'{name}_d' for name in inputs)}] [{' '.join(f'{name}_q' for name in outputs)}] logic_core",
        f"Aout [{' '.join(f'{name}_q' for name in CONTROLS)}] [{' '.join(f'{name}_drive' for name in CONTROLS)}] logic_out",
        f"Astatus [{' '.join(f'{name}_q' for name in status)}] [{' '.join(status)}] logic_out",
        f".model logic_in adc_bridge(in_low={vdd / 2:.4g} in_high={vdd / 2:.4g} rise_delay={ADC_DELAY:g} fall_delay={ADC_DELAY:g})",
        f'.model logic_core d_cosim simulation="ivlng" sim_args=["{image}"] delay={COSIM_DELAY:g}',
        f".model logic_out dac_bridge(out_low=0 out_high={vdd:.4g} out_undef=0 t_rise={DRIVE_EDGE:g} t_fall={DRIVE_EDGE:g})",
    ]
    lines += [f"R{name} {name}_drive {name} {DRIVE_OHM:g}" for name in CONTROLS]
    lines += [f"C{name} {name} 0 10f" for name in status]
    return "\n".join(lines)


def settling_deck(env, p, first_rise, stop, osc, image, folder, full=False):
    """The settling run's circuit, or the whole deck's with full, for a transient driven through run_until.
    The settling run starts warm (start, use_preset, warm), the whole deck precharged (start, use_preset)."""
    vdd = env["vdd"]
    ic = {"xpll.vtune": p["vtune"], "xpll.xlpf.zero": p["vtune"]}
    ic.update(refbuf_ic(refbuf_steady(env, folder), first_rise))
    bus, _ = bus_sources(env, first_rise, p["code"], START | USE_PRESET if full else START | USE_PRESET | WARM)
    if full:
        top, cell = f".include {TOP}", "embrix_pll"
    else:
        top, cell = f".include {BEHAVIOURAL}\n{osc}\n{settling_top()}", "embrix_pll_settling"
    return f"""* loop bench, {'whole transistor deck with the logic' if full else 'settling run'} at {env['corner']}
.include {env['header']}
.include {env['stdcells']}
.include {env['netlist']}
{top}

Xpll {PORTS} {cell}
Vdd vdd 0 {vdd}

* reference through its source impedance
Vref ref_src 0 {ngspice.pwl(reference(first_rise, stop, vdd))}
Rref ref_src ref_in {SOURCE_OHM}

* host register bus
{bus}

{logic_lines(env, image)}

{LOADS}

{ic_line(ic)}
{OPTIONS}
.end
"""


def close_wait():
    """CLOSE_WAIT as the wrapper builds the logic, in reference cycles."""
    wrapper = COSIM_WRAPPER.read_text()
    found = re.search(r"\.CLOSE_WAIT\s*\(\s*(\d+)\s*\)", wrapper)
    if not found:
        found = re.search(r"parameter\s+int\s+CLOSE_WAIT\s*=\s*(\d+)", (RTL / "embrix_logic.sv").read_text())
    if not found:
        raise ngspice.BenchError("cannot read CLOSE_WAIT from the logic")
    return int(found.group(1))


def logic_timing(env, p, first_rise, image, folder):
    """Reference buffer, logic, helper and behavioural oscillator from the warm start through Close, with vtune held
    at the preset, until the detector pump comes on.

    Close holds the divider, the helper compares from the first div32 edge after the release, and pd_en rises
    once fll_active has been low for the close wait. Returns when fll_en rose, when pd_en rose and the
    oscillator's cycle count at the reference edge that follows."""
    vdd = env["vdd"]
    bus, launch = bus_sources(env, first_rise, p["code"])
    stop = launch + (close_wait() + 24) * T_REF
    osc = osc_params(env, p, 0.0, 0.0)
    ic = refbuf_ic(refbuf_steady(env, folder), first_rise, "xrefbuf")
    vectors = ["v(ref_clk)", "v(xosc.cycles)", "v(fll_en)", "v(pd_en)", "v(div_hold)"] + [
        f"v(code{bit})" for bit in range(6)]
    idle = "\n".join(f"R{name} ib_{name} 0 10k" for name in ("sspd", "vcobuf", "div2", "outbuf", "wincmp"))
    text = f"""* loop bench, logic timing at {env['corner']}
.include {env['header']}
.include {env['stdcells']}
.include {env['netlist']}
.include {BEHAVIOURAL}
{osc}
Vdd vdd 0 {vdd}
Xrefbuf ref_in ref_clk clk_logic vdd 0 refbuf
Xbias en ib_sspd ib_vcobuf ib_div2 ib_fll ib_outbuf ib_wincmp vbn vmid vlo vhi vdd 0 bias
Xosc tank_a tank_b vtune code5 code4 code3 code2 code1 code0 track3 track2 track1 track0 ref_clk div_rst div32 div128
+ vdd 0 osc_behavioural
Xfll ref_clk div32 div_hold fll_en win_lo win_hi ib_fll vtune fll_active fll_far div_rst vdd 0 fll
Vtune vtune 0 {p['vtune']:.6f}
Cref ref_clk 0 40f
Clogic clk_logic 0 20f
Cdiv128 div128 0 10f
{idle}

* reference, host and the logic, with the window flags held low
Vref ref_src 0 {ngspice.pwl(reference(first_rise, stop, vdd))}
Rref ref_src ref_in {SOURCE_OHM}
{bus}
Vwin_lo win_lo 0 0
Vwin_hi win_hi 0 0
{logic_lines(env, image)}

{ic_line(ic)}
{OPTIONS}
.end
"""

    # pauses every CHECK_CYCLES from the earliest hand-over on, until a reference edge has followed pd_en
    def next_stop(data):
        if data is None:
            return launch + (close_wait() + 2) * T_REF
        t = raw.vector(data, "time")
        rises = measure.crossings(t, raw.vector(data, "v(pd_en)"), vdd / 2, "rise")
        if rises.size and t[-1] > rises[0] + 1.5 * T_REF:
            return None
        return t[-1] + CHECK_CYCLES * T_REF

    data = run_until(text, folder, "timing", vectors, stop, next_stop, timeout_s=20 * 60)
    t = raw.vector(data, "time")
    close = measure.crossings(t, raw.vector(data, "v(fll_en)"), vdd / 2, "rise")
    pd_on = measure.crossings(t, raw.vector(data, "v(pd_en)"), vdd / 2, "rise")
    hold = measure.crossings(t, raw.vector(data, "v(div_hold)"), vdd / 2, "fall")
    if close.size != 1 or pd_on.size != 1 or hold.size != 1:
        raise ngspice.BenchError(f"logic timing run: fll_en rose {close.size} times, pd_en {pd_on.size} times and "
                                 f"div_hold fell {hold.size} times before {stop * 1e9:.1f} ns, once each expected")
    code = sum((raw.vector(data, f"v(code{bit})")[-1] > vdd / 2) << bit for bit in range(6))
    if code != p["code"]:
        raise ngspice.BenchError(f"logic timing run: code {code} after the warm start, preset {p['code']}")

    # the first detector sample is the reference edge after pd_en rises
    clock = measure.crossings(t, raw.vector(data, "v(ref_clk)"), vdd / 2, "rise")
    later = clock[clock > pd_on[0]]
    if later.size == 0:
        raise ngspice.BenchError("logic timing run: no reference edge after pd_en rose")
    cycles = float(np.interp(later[0], t, raw.vector(data, "v(xosc.cycles)")))
    return {"close": close[0], "pd_on": pd_on[0], "sample": later[0], "cycles": cycles}


def run_until(text, folder, name, vectors, last_stop, next_stop, timeout_s):
    """Transient to last_stop in ngspice's pipe mode, paused where next_stop(data) says, None ending it early.
    next_stop(None) gives the first pause. Returns the data."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    ngspice.write_spiceinit(folder)
    (folder / f"{name}.sp").write_text(text)
    if shutil.which("ngspice") is None:
        raise ngspice.BenchError("ngspice is not on PATH")
    deadline = time.monotonic() + timeout_s
    log = []
    process = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=folder, stdin=subprocess.PIPE,
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    # A reader thread, since select() on a buffered pipe misses lines that readline() has already taken.
    lines = queue.Queue()

    def read():
        for row in process.stdout:
            lines.put(row)
        lines.put(None)

    threading.Thread(target=read, daemon=True).start()
    markers = (f"@@{name}{count}@@" for count in itertools.count())

    def command(line):
        marker = next(markers)
        process.stdin.write(f"{line}\necho {marker}\n")
        process.stdin.flush()
        reply = []
        while True:
            try:
                answer = lines.get(timeout=max(0.0, deadline - time.monotonic()))
            except queue.Empty:
                raise ngspice.BenchError(f"{name}: ngspice ran past {timeout_s} s") from None
            if answer is None:
                raise ngspice.BenchError(f"{name}: ngspice ended during '{line}'")
            log.append(answer)
            if answer.strip() == marker:
                break
            reply.append(answer)
        bad = [row for row in reply if row.lower().lstrip().startswith(("error", "fatal"))
               or "timestep too small" in row.lower()]
        if bad:
            raise ngspice.BenchError(f"{name}: ngspice failed on '{line}', see {folder / name}.log\n{''.join(bad[:5])}")
        return "".join(reply)

    try:
        for line in ("set filetype=binary", f"save {' '.join(vectors)}", f"stop when time > {next_stop(None):.6g}"):
            command(line)
        reply = command(f"tran {STEP} {last_stop:.6g} 0 {STEP}")
        while True:
            if "condition met" not in reply and "No. of Data Rows" not in reply:
                raise ngspice.BenchError(f"{name}: the transient neither paused nor finished, see {folder / name}.log")
            command(f"write {name}.raw {' '.join(vectors)}")
            data = raw.read(folder / f"{name}.raw")
            stop = next_stop(data)
            if stop is None or raw.vector(data, "time")[-1] >= last_stop * (1 - 1e-9):
                return data
            command("delete all")
            command(f"stop when time > {stop:.6g}")
            reply = command("resume")
    finally:
        if process.poll() is None:
            process.stdin.write("quit\n")
            process.stdin.flush()
            try:
                process.wait(timeout=60)
            except subprocess.TimeoutExpired:
                process.kill()
                process.wait()
        (folder / f"{name}.log").write_text("".join(log))


def settling_run(env, params_path):
    """Warm start from the preset code and voltage, through lock, with the logic in the loop."""
    cpu_start = ngspice.cpu_minutes()
    p = corner_params(env, params_path)
    require_node(env, "lpf", "zero")
    folder = env["dir"] / "settling"
    image = compile_logic(folder)
    first_rise = 1e-9

    # behavioural phase, so that the first detector sample falls START_ERROR_DEG after the lock point
    timing = logic_timing(env, p, first_rise, image, folder)
    wanted = (p["lock_phase"] + START_ERROR_DEG) / 360
    theta = 2 * math.pi * ((wanted - timing["cycles"]) % 1.0)
    # The divider starts half a reference period from the sampling edge, as far as a preset start can leave it,
    # and the hold at Close realigns it.
    at_sample = timing["cycles"] + theta / (2 * math.pi)
    div32 = (round(at_sample - p["div32_delay"] * F_VCO) + 16) % 32 + p["div32_delay"] * F_VCO
    osc = osc_params(env, p, theta, div32)

    # pauses: after the warm start, once the lock count can have run out, then every CHECK_CYCLES
    held_check = timing["close"] + 2 * T_REF
    first_check = timing["pd_on"] + (LOCK_COUNT + 4) * T_REF
    last_stop = first_check + EXTRA_CYCLES * T_REF

    def next_stop(data):
        if data is None:
            return held_check
        now = raw.vector(data, "time")[-1]
        if now < first_check:
            # Close holds the divider and the helper's PFD, so the helper cannot pump one period after the close.
            at = timing["close"] + T_REF
            held = float(np.interp(at, raw.vector(data, "time"), raw.vector(data, "v(xpll.vtune)")))
            if abs(held - p["vtune"]) > HELD_TOL_V:
                raise ngspice.BenchError(f"settling run: vtune is {held:.4f} V after the "
                                         f"warm start against the preset {p['vtune']:.4f} V, so the filter did not keep "
                                         "its voltage while the logic was idle")
            return first_check
        return None if settled(env, data) else now + CHECK_CYCLES * T_REF

    vectors = ["v(xpll.tank_b)", "v(xpll.ref_clk)", "v(xpll.vtune)", "v(clk_out_p)", "v(clk_out_n)", "v(loop_en)",
               "v(pd_en)", "v(fll_en)", "v(fll_active)", "v(status_locked)", "i(vdd)", "v(xpll.div32)",
               "v(xpll.div_rst)", "v(xpll.xfll.armed)", "v(xpll.xfll.gup)", "v(xpll.xfll.dn_en)",
               "v(xpll.xfll.xdnt)"] + [f"v(code{bit})" for bit in range(6)]
    text = settling_deck(env, p, first_rise, last_stop + T_REF, osc, image, folder)
    data = run_until(text, folder, "settling", vectors, last_stop, next_stop, timeout_s=60 * 60)
    figures = settling_figures(env, p, data)
    figures["settling_ns"] = raw.vector(data, "time")[-1] * 1e9
    figures["cpu_min_settling"] = ngspice.cpu_minutes() - cpu_start
    return figures


def settled_phase(env, data):
    """Per-cycle phase wrapped about its final value, the final stretch and the drift across it."""
    vdd = env["vdd"]
    t = raw.vector(data, "time")
    tank_b = raw.vector(data, "v(xpll.tank_b)")
    level = measure.mean(t, tank_b, t[-1] - FINAL_CYCLES * T_REF, t[-1])
    edges, phase = measure.phase_per_reference(t, raw.vector(data, "v(xpll.ref_clk)"), vdd / 2, tank_b, level)
    final = (edges[-FINAL_CYCLES - 1], edges[-1])
    centre = measure.circular_mean_deg(phase[edges >= final[0]])
    phase = centre + measure.wrap_deg(phase - centre)
    _, drift = response.final_value(edges, phase, *final)
    return edges, phase, final, drift


def settled(env, data):
    """The logic reports lock and the phase drifts less than DRIFT_LIMIT_DEG over the final stretch."""
    if raw.vector(data, "v(status_locked)")[-1] < env["vdd"] / 2:
        return False
    return abs(settled_phase(env, data)[3]) < DRIFT_LIMIT_DEG


def _finite(values, what):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or not np.all(np.isfinite(values)):
        raise ngspice.BenchError(f"{what} must be a one-dimensional array of finite numbers")
    return values


def acquisition(edges, phase, close, pd_on, final):
    """(from pd_en rising, from fll_en rising) to the reference edge after which the phase stays within
    ACQUIRE_TOL_DEG of its value over the final stretch."""
    if not close < pd_on:
        raise ngspice.BenchError(f"pd_en rose at {pd_on * 1e9:.3f} ns, not after fll_en at {close * 1e9:.3f} ns")
    return tuple(measure.acquire_time(edges, phase, begin, edges[-1], final, ACQUIRE_TOL_DEG) for begin in (pd_on, close))


def release_landings(ref_edges, div32_edges, releases, zone):
    """For each release (div_rst falling), the first div32 rising edge after it as an offset from the nearest
    reference edge, and that offset's margin to the nearer edge of the acquisition zone, negative outside."""
    ref_edges = _finite(ref_edges, "reference edges")
    div32_edges = _finite(div32_edges, "div32 edges")
    releases = _finite(releases, "releases")
    low, high = (float(edge) for edge in zone)
    if releases.size == 0:
        raise ngspice.BenchError("the divider was never released")
    if not low < high:
        raise ngspice.BenchError(f"acquisition zone {low * 1e9:.3f} to {high * 1e9:.3f} ns is empty")
    offsets, margins = [], []
    for release in releases:
        later = div32_edges[div32_edges > release]
        if later.size == 0 or later[0] - release > 2 * T_REF or ref_edges.size == 0:
            raise ngspice.BenchError(f"no div32 edge within two reference periods of the release at "
                                     f"{release * 1e9:.3f} ns")
        offset = later[0] - ref_edges[np.argmin(np.abs(ref_edges - later[0]))]
        offsets.append(float(offset))
        margins.append(float(min(offset - low, high - offset)))
    return offsets, margins


def handover_skew(fll_en_falls, pd_en_rises):
    """pd_en's rise less fll_en's fall at the hand-over, each of which must happen once."""
    falls = _finite(fll_en_falls, "fll_en falling edges")
    rises = _finite(pd_en_rises, "pd_en rising edges")
    if falls.size != 1 or rises.size != 1:
        raise ngspice.BenchError(f"fll_en fell {falls.size} times and pd_en rose {rises.size} times, once each expected")
    return float(rises[0] - falls[0])


def cycle_slips(edges, phase_deg, t_from):
    """Most whole VCO cycles that the sampled phase lies from its final lock point on any reference edge from
    t_from on. A phase that moves more than half a cycle from the final point first belonged to another."""
    edges = _finite(edges, "reference edges")
    phase = _finite(phase_deg, "sampled phase")
    if edges.size != phase.size:
        raise ngspice.BenchError(f"{edges.size} reference edges against {phase.size} phases")
    unwrapped = np.degrees(np.unwrap(np.radians(phase[edges >= t_from])))
    if unwrapped.size < 2:
        raise ngspice.BenchError(f"fewer than two reference edges after {t_from * 1e9:.3f} ns")
    distance = np.abs(unwrapped - unwrapped[-1])
    return int(np.max(np.floor((distance + 180.0) / 360.0)))


def helper_pumping(t, up_gate, down_enable, down_gate, armed, fll_en, vdd):
    """Time the helper's pump conducts in all, and the longest stretch in which it conducts while it is not
    armed or fll_en is low. The up switch conducts with its gate low, the down path with both gates high."""
    t = _finite(t, "time")
    waves = [_finite(wave, name) for wave, name in ((up_gate, "up gate"), (down_enable, "down enable"),
                                                   (down_gate, "down gate"), (armed, "armed"), (fll_en, "fll_en"))]
    if t.size < 2 or any(wave.size != t.size for wave in waves) or np.any(np.diff(t) <= 0):
        raise ngspice.BenchError("the helper's gate waveforms need one increasing time axis of equal length")
    up_gate, down_enable, down_gate, armed, fll_en = (wave > vdd / 2 for wave in waves)
    pumping = ~up_gate | (down_enable & down_gate)
    stray = pumping & ~(armed & fll_en)
    steps = np.diff(t)
    longest, run = 0.0, 0.0
    for step, on in zip(steps, stray[:-1]):
        run = run + step if on else 0.0
        longest = max(longest, run)
    return float(np.sum(steps[pumping[:-1]])), longest


def held_deviation(t, vtune, begin, end, preset):
    """Largest difference of vtune from the preset between begin and end."""
    t = _finite(t, "time")
    vtune = _finite(vtune, "vtune")
    if t.size != vtune.size or not t[0] <= begin < end <= t[-1]:
        raise ngspice.BenchError(f"vtune does not cover {begin * 1e9:.3f} to {end * 1e9:.3f} ns")
    inside = (t >= begin) & (t <= end)
    return float(np.max(np.abs(np.append(vtune[inside], np.interp([begin, end], t, vtune)) - preset)))


def settling_figures(env, p, data):
    vdd = env["vdd"]
    run = "settling"
    t = raw.vector(data, "time")

    def edges_of(name, edge):
        return measure.crossings(t, raw.vector(data, f"v({name})"), vdd / 2, edge)

    close = edges_of("fll_en", "rise")
    pd_on = edges_of("pd_en", "rise")
    if close.size != 1 or pd_on.size != 1:
        raise ngspice.BenchError(f"{run} run: fll_en rose {close.size} times and pd_en {pd_on.size} times, "
                                 "once each expected")
    code = sum((raw.vector(data, f"v(code{bit})")[-1] > vdd / 2) << bit for bit in range(6))

    edges, phase, final, drift = settled_phase(env, data)
    final_phase = float(np.mean(phase[edges >= final[0]]))
    table = Path(env["dir"]) / "settling" / "settling_phase.csv"
    np.savetxt(table, np.column_stack([edges, phase]), delimiter=",", header="reference_edge_s,sampled_phase_deg",
               comments="")
    start_error = phase[edges <= pd_on[0]][-1] - final_phase

    # output clocks over the final stretch
    errors = {}
    for name in ("clk_out_p", "clk_out_n"):
        wave = raw.vector(data, f"v({name})")
        measure.swing_check(t, wave, vdd, *final, period=T_VCO)
        errors[name] = abs(measure.ppm_error(measure.frequency(t, wave, vdd / 2, *final), F_VCO))
    _, freq_error = measure.worst(errors, "max")

    # Close: hold, landing, helper and hand-over
    vtune = raw.vector(data, "v(xpll.vtune)")
    offsets, margins = release_landings(edges_of("xpll.ref_clk", "rise"), edges_of("xpll.div32", "rise"),
                                        edges_of("xpll.div_rst", "fall"), p["zone"])
    worst = int(np.argmin(margins))
    pumped, stray = helper_pumping(t, raw.vector(data, "v(xpll.xfll.gup)"), raw.vector(data, "v(xpll.xfll.dn_en)"),
                                   raw.vector(data, "v(xpll.xfll.xdnt)"), raw.vector(data, "v(xpll.xfll.armed)"),
                                   raw.vector(data, "v(fll_en)"), vdd)
    figures = {
        "final_drift_deg": drift,
        "freq_error_ppm": freq_error,
        "locked": 1 if raw.vector(data, "v(status_locked)")[-1] > vdd / 2 else 0,
        "start_error_deg": start_error,
        "final_phase_deg": final_phase,
        "launch_vtune_v": float(np.interp(close[0], t, vtune)),
        "preset_vtune_v": p["vtune"],
        "close_vtune_dev_mv": held_deviation(t, vtune, close[0], pd_on[0], p["vtune"]) * 1e3,
        "end_vtune_v": measure.mean(t, vtune, *final),
        "end_code": code,
        "releases": len(offsets),
        "release_offset_ns": offsets[worst] * 1e9,
        "release_margin_ps": margins[worst] * 1e12,
        "helper_pump_ns": pumped * 1e9,
        "helper_unarmed_ps": stray * 1e12,
        "close_ns": (pd_on[0] - close[0]) * 1e9,
        "handover_skew_ps": handover_skew(edges_of("fll_en", "fall"), pd_on) * 1e12,
        "slips": cycle_slips(edges, phase, pd_on[0]),
    }
    problems = []
    if abs(drift) >= DRIFT_LIMIT_DEG:
        problems.append(f"the phase still drifts {drift:.2f} deg over its last {FINAL_CYCLES} reference cycles")
    else:
        detector, whole = acquisition(edges, phase, close[0], pd_on[0], final)
        figures["acquire_ns"] = detector * 1e9
        figures["acquire_from_close_ns"] = whole * 1e9
    if not START_ERROR_RANGE[0] <= abs(start_error) <= START_ERROR_RANGE[1]:
        problems.append(f"it started {start_error:.1f} deg from lock, outside {START_ERROR_RANGE[0]:g} to "
                        f"{START_ERROR_RANGE[1]:g}")
    if figures["close_vtune_dev_mv"] > HELD_TOL_V * 1e3:
        problems.append(f"vtune moved {figures['close_vtune_dev_mv']:.2f} mV from the preset during Close")
    if figures["release_margin_ps"] <= 0:
        problems.append(f"div32's first edge after a release landed {figures['release_offset_ns']:.3f} ns from the "
                        f"reference, outside the zone {p['zone'][0] * 1e9:.3f} to {p['zone'][1] * 1e9:.3f} ns")
    if stray > PUMP_LAG_LIMIT:
        problems.append(f"the helper pumped for {stray * 1e12:.0f} ps while unarmed or with fll_en low")
    if abs(figures["handover_skew_ps"]) > HANDOVER_SKEW_LIMIT * 1e12:
        problems.append(f"pd_en rose {figures['handover_skew_ps']:.0f} ps from fll_en's fall, not on the same edge")
    if figures["slips"]:
        problems.append(f"the phase slipped {figures['slips']} VCO cycles after pd_en rose")
    if problems:
        shown = ", ".join(f"{key} {value:.4g}" for key, value in figures.items())
        raise ngspice.BenchError(f"{run} run: {' and '.join(problems)} ({shown})")
    return figures


# whole deck (make loop-full)

def lock_schedule(env, launch, held_vtune=None):
    """Pauses of a run from a start write at launch: every FULL_POLL_CYCLES until pd_en has risen, then once the
    detector's lock count can have run out, then every CHECK_CYCLES until STATUS.locked and a settled stretch,
    ending FULL_EXTRA past the logic's time-out counted from Close. With held_vtune, the run fails unless vtune
    is within HELD_TOL_V of it one reference period after Close began."""
    vdd = env["vdd"]

    def next_stop(data):
        if data is None:
            return launch + FULL_PRECHARGE
        t = raw.vector(data, "time")
        close = measure.crossings(t, raw.vector(data, "v(fll_en)"), vdd / 2, "rise")
        if close.size == 0:
            return None if t[-1] > launch + 2 * FULL_PRECHARGE else t[-1] + FULL_POLL_CYCLES * T_REF
        if held_vtune is not None and t[-1] > close[0] + T_REF:
            held = float(np.interp(close[0] + T_REF, t, raw.vector(data, "v(xpll.vtune)")))
            if abs(held - held_vtune) > HELD_TOL_V:
                raise ngspice.BenchError(f"vtune is {held:.4f} V one period into Close against the preset "
                                         f"{held_vtune:.4f} V, so the filter did not keep its voltage")
        deadline = close[0] + FULL_TIMEOUT + FULL_EXTRA
        if t[-1] >= deadline * (1 - 1e-9):
            return None
        pd_on = measure.crossings(t, raw.vector(data, "v(pd_en)"), vdd / 2, "rise")
        if pd_on.size == 0:
            return min(t[-1] + FULL_POLL_CYCLES * T_REF, deadline)
        first_check = pd_on[-1] + (LOCK_COUNT + 4) * T_REF
        if t[-1] < first_check:
            return min(first_check, deadline)
        return None if settled(env, data) else min(t[-1] + CHECK_CYCLES * T_REF, deadline)

    return next_stop


def full_run(env, params_path):
    """The whole transistor deck from a precharged preset start (start, use_preset), the dividers at whatever
    phase the operating point gives, until STATUS.locked and a settled stretch, or until FULL_EXTRA past the
    logic's time-out counted from Close."""
    cpu_start = ngspice.cpu_minutes()
    p = corner_params(env, params_path)
    require_node(env, "lpf", "zero")
    folder = env["dir"] / "full"
    image = compile_logic(folder)
    first_rise = 1e-9
    launch = first_rise + (CTRL_WRITE + 0.5) * T_REF
    last_stop = launch + FULL_PRECHARGE + FULL_TIMEOUT + FULL_EXTRA
    text = settling_deck(env, p, first_rise, last_stop + T_REF, None, image, folder, full=True)
    data = run_until(text, folder, "full", FULL_VECTORS, last_stop, lock_schedule(env, launch), timeout_s=330 * 60)
    figures, problems = full_figures(env, p, data, launch, folder / "full_phase.csv")
    figures["cpu_min_full"] = ngspice.cpu_minutes() - cpu_start
    return figures, problems


def handover_run(env, params_path, offset, name):
    """The settling run from its warm start with the behavioural divider's delay moved by offset, and no timing
    run, so that the oscillator's start phase is arbitrary, until lock and a settled stretch or past the
    time-out. A landing outside the acquisition zone is what the hand-over has to survive, so it is reported
    and not failed."""
    cpu_start = ngspice.cpu_minutes()
    p = corner_params(env, params_path)
    moved = dict(p, div32_delay=p["div32_delay"] + offset, div128_delay=p["div128_delay"] + offset)
    require_node(env, "lpf", "zero")
    folder = env["dir"] / name
    image = compile_logic(folder)
    first_rise = 1e-9
    launch = first_rise + (CTRL_WRITE + 0.5) * T_REF
    last_stop = launch + FULL_PRECHARGE + FULL_TIMEOUT + FULL_EXTRA
    osc = osc_params(env, moved, 0.0, moved["div32_delay"] * F_VCO)
    text = settling_deck(env, moved, first_rise, last_stop + T_REF, osc, image, folder)
    data = run_until(text, folder, name, FULL_VECTORS, last_stop, lock_schedule(env, launch, p["vtune"]),
                     timeout_s=150 * 60)
    figures, problems = full_figures(env, p, data, launch, folder / f"{name}_phase.csv")
    t = raw.vector(data, "time")
    edges = {name: measure.crossings(t, raw.vector(data, f"v({name})"), env["vdd"] / 2, edge)
             for name, edge in (("xpll.ref_clk", "rise"), ("xpll.div32", "rise"), ("xpll.div_rst", "fall"))}
    try:
        offsets, margins = release_landings(edges["xpll.ref_clk"], edges["xpll.div32"], edges["xpll.div_rst"],
                                            p["zone"])
        figures["release_offset_ns"] = offsets[0] * 1e9
        figures["release_margin_ps"] = margins[0] * 1e12
    except ngspice.BenchError as error:
        problems.append(str(error))
    figures["cpu_min"] = ngspice.cpu_minutes() - cpu_start
    return figures, problems


def overlap_cycles(t, first_on, second_on, edges, least):
    """Reference cycles, between consecutive edges, in which first_on and second_on are both true for more
    than least in all."""
    t = _finite(t, "time")
    edges = _finite(edges, "reference edges")
    first_on, second_on = (np.asarray(wave, dtype=bool) for wave in (first_on, second_on))
    if t.size < 2 or first_on.shape != t.shape or second_on.shape != t.shape or np.any(np.diff(t) <= 0):
        raise ngspice.BenchError("overlap needs two gate waveforms on one increasing time axis")
    if edges.size < 2 or np.any(np.diff(edges) <= 0):
        raise ngspice.BenchError("overlap needs two or more increasing reference edges")
    both = np.concatenate([[0.0], np.cumsum(np.diff(t) * (first_on & second_on)[:-1])])
    return int(np.count_nonzero(np.diff(np.interp(edges, t, both)) > least))


def high_at_edges(edges, t, wave, level, t_from):
    """Reference edges from t_from on at which wave is above level."""
    edges = _finite(edges, "reference edges")
    t = _finite(t, "time")
    wave = _finite(wave, "waveform")
    if t.size != wave.size or t.size < 2:
        raise ngspice.BenchError("the waveform and its time axis differ in length")
    later = edges[edges >= t_from]
    return int(np.count_nonzero(np.interp(later, t, wave) > level))


def zone_margin(offset, zone):
    """Margin of an offset to the nearer edge of a zone, negative outside it."""
    low, high = (float(edge) for edge in zone)
    if not low < high or not math.isfinite(offset):
        raise ngspice.BenchError(f"zone {low:.4g} to {high:.4g} s or offset {offset} unusable")
    return min(offset - low, high - offset)


def full_figures(env, p, data, launch, table):
    """Every figure of a run from a start write at launch that its waveforms give, and the checks it failed.
    The sampled phase goes to the CSV file table."""
    vdd = env["vdd"]
    t = raw.vector(data, "time")

    def wave(name):
        return raw.vector(data, f"v({name})")

    def edges_of(name, edge):
        return measure.crossings(t, wave(name), vdd / 2, edge)

    close, pd_on = edges_of("fll_en", "rise"), edges_of("pd_en", "rise")
    locked_rise = edges_of("status_locked", "rise")
    figures = {
        "full_ns": t[-1] * 1e9,
        "close_count": close.size,
        "pd_en_count": pd_on.size,
        "locked": 1 if wave("status_locked")[-1] > vdd / 2 else 0,
        "end_code": sum((wave(f"code{bit}")[-1] > vdd / 2) << bit for bit in range(6)),
        "preset_code": p["code"],
    }
    problems = []
    if close.size == 0:
        return figures, ["Close never began (fll_en never rose)"]
    figures["close_ns"] = (close[0] - launch) * 1e9
    if pd_on.size == 0:
        return figures, ["the detector pump was never enabled (pd_en never rose)"]
    figures["pd_on_ns"] = (pd_on[0] - launch) * 1e9

    tank_b = wave("xpll.tank_b")
    level = measure.mean(t, tank_b, t[-1] - FINAL_CYCLES * T_REF, t[-1])
    figures["handover_error_mhz"] = (measure.frequency(t, tank_b, level, pd_on[0] - 2 * T_REF, pd_on[0]) - F_VCO) / 1e6

    edges, phase, final, drift = settled_phase(env, data)
    np.savetxt(table, np.column_stack([edges, phase]), delimiter=",", header="reference_edge_s,sampled_phase_deg",
               comments="")
    figures["final_drift_deg"] = drift

    helper_on = (wave("xpll.xfll.gup") < vdd / 2) | ((wave("xpll.xfll.dn_en") > vdd / 2) & (wave("xpll.xfll.xdnt") > vdd / 2))
    figures["both_pump_cycles"] = overlap_cycles(t, helper_on, wave("pd_en") > vdd / 2, edges, PUMP_LAG_LIMIT)
    figures["far_after_pd_en"] = high_at_edges(edges, t, wave("fll_far"), vdd / 2, pd_on[0])
    figures["slips"] = cycle_slips(edges, phase, pd_on[-1])

    div32 = edges_of("xpll.div32", "rise")
    div32 = div32[div32 >= final[0]]
    if div32.size:
        offsets = [d - edges[np.argmin(np.abs(edges - d))] for d in div32]
        figures["final_div32_offset_ns"] = float(np.mean(offsets)) * 1e9
        figures["far_zone_margin_ps"] = zone_margin(float(np.mean(offsets)), p["far_zone"]) * 1e12
    else:
        problems.append("div32 did not rise in the final stretch")

    if figures["locked"] and abs(drift) < DRIFT_LIMIT_DEG:
        settled_at = launch + measure.acquire_time(edges, phase, launch, edges[-1], final, ACQUIRE_TOL_DEG)
        figures["lock_ns"] = (max(settled_at, locked_rise[-1]) - launch) * 1e9
        errors = {}
        for name in ("clk_out_p", "clk_out_n"):
            measure.swing_check(t, wave(name), vdd, *final, period=T_VCO)
            errors[name] = abs(measure.ppm_error(measure.frequency(t, wave(name), vdd / 2, *final), F_VCO))
        figures["freq_error_ppm"] = measure.worst(errors, "max")[1]
        modulation = reference_modulation(t, tank_b, level, *final)
        figures["spur_loop_dbc"] = modulation.dbc
        figures["spur_loop_mrad"] = modulation.rad * 1e3
    else:
        problems.append(f"not locked and settled by {t[-1] * 1e9:.0f} ns (STATUS.locked {figures['locked']}, "
                        f"drift {drift:.2f} deg over the last {FINAL_CYCLES} cycles)")
    if figures["both_pump_cycles"]:
        problems.append(f"both pumps were on in {figures['both_pump_cycles']} reference cycles")
    if figures["far_after_pd_en"]:
        problems.append(f"fll_far was high at {figures['far_after_pd_en']} reference edges after pd_en rose")
    if figures["slips"]:
        problems.append(f"the phase slipped {figures['slips']} VCO cycles after pd_en last rose")
    return figures, problems


def step_error(env, params_path, transistor, folder):
    """The model started in the transistor run's locked state with the same step: its largest difference, in %."""
    from bench import modelsim
    start, trace = transistor["start"], transistor["record"]
    edges = np.asarray(trace["edges_s"], dtype=float)
    phase = np.degrees(np.unwrap(np.radians(np.asarray(trace["phase_deg"], dtype=float))))
    index = int(start["step_index"])
    if not 0 < index < edges.size - 5:
        raise ngspice.BenchError(f"transistor run: step index {index} outside its {edges.size} cycles")
    scenario = dict(mode="inlock", temp=env["temp"], code=int(start["code"]), units=int(start["units"]),
                    vtune=float(start["vtune"]), vzero=float(start["zero"]), phase_deg=float(start["phase_deg"]),
                    div32_offset_s=float(start["div32_offset_s"]), step_s=float(start["step_s"]), step_cycle=index,
                    ref_hz=F_REF, cycles=edges.size)
    binary = modelsim.build(folder / "build")
    record, _ = modelsim.run(binary, params_path, scenario, folder / "model", "step")
    model_phase = record["error_deg"]
    step_deg = 360 * F_VCO * float(start["step_s"])
    return response.step_error_pct(phase[index:] - phase[index - 1], model_phase[index:] - model_phase[index - 1],
                                   step_deg)


def print_figures(figures):
    ngspice.report({name: value for name, value in figures.items() if not isinstance(value, dict)})


def handover(env, params_path):
    """The hand-over runs at HANDOVER_OFFSETS divider delays HANDOVER_STEP apart, a VCO period in all: each run's
    figures, the worst lock time, and the runs that failed a check."""
    context = multiprocessing.get_context("fork")
    offsets = [k * HANDOVER_STEP for k in range(HANDOVER_OFFSETS)]
    with concurrent.futures.ProcessPoolExecutor(max_workers=ngspice.workers(4), mp_context=context) as pool:
        runs = list(pool.map(handover_run, [env] * len(offsets), [params_path] * len(offsets), offsets,
                             [f"handover{k}" for k in range(len(offsets))]))
    figures, failed = {}, []
    for k, (run, problems) in enumerate(runs):
        figures.update({f"handover{k}_{key}": value for key, value in run.items()})
        if problems:
            failed.append(f"delay +{offsets[k] * 1e12:.0f} ps: {'; '.join(problems)}")
    locks = [run.get("lock_ns") for run, _ in runs]
    figures["handover_unlocked"] = sum(1 for lock in locks if lock is None)
    if any(lock is not None for lock in locks):
        figures["handover_worst_lock_ns"] = max(lock for lock in locks if lock is not None)
    return figures, failed


def body(full, settling, handover_runs=False):
    env = ngspice.environment()
    from bench.fit import WORKERS, fit_corner, print_notes
    wall_start = time.monotonic()
    cpu_start = ngspice.cpu_minutes()
    params_path, notes = fit_corner(env, [env["temp"]] * 3, STEP, env["dir"] / "fit", workers=ngspice.workers(WORKERS))
    print_notes(notes)
    cpu_fit = ngspice.cpu_minutes() - cpu_start
    if full or handover_runs:
        figures, problems = full_run(env, params_path) if full else handover(env, params_path)
        figures["cpu_min_fit"] = cpu_fit
        figures["cpu_min"] = ngspice.cpu_minutes()
        figures["wall_min"] = (time.monotonic() - wall_start) / 60
        print_figures(figures)
        if problems:
            raise ngspice.BenchError(("whole-deck run: " if full else "hand-over runs: ") + "; ".join(problems))
        return
    if settling:
        # The settling and transistor runs share nothing, so they run side by side.
        context = multiprocessing.get_context("fork")
        with concurrent.futures.ProcessPoolExecutor(max_workers=ngspice.workers(2), mp_context=context) as pool:
            settling_result = pool.submit(settling_run, env, params_path)
            transistor = pool.submit(transistor_run, env, params_path)
            figures = settling_result.result()
            transistor = transistor.result()
        figures.update(transistor)
    else:
        # The settling run through the realigned Close simulates about 1 us of the settling deck, more than CI
        # can hold at three corners, so it runs only under --settling (make loop-settling) and its rows print
        # no figure here.
        print("settling run not made: it runs with --settling (make loop-settling), so acquire_ns and "
              "freq_error_ppm are not printed")
        figures = transistor_run(env, params_path)
        transistor = figures
    cpu_before = ngspice.cpu_minutes()
    figures["step_error_pct"] = step_error(env, params_path, transistor, env["dir"] / "model")
    figures["cpu_min_step"] = ngspice.cpu_minutes() - cpu_before
    figures["cpu_min_fit"] = cpu_fit
    figures["cpu_min"] = ngspice.cpu_minutes()
    figures["wall_min"] = (time.monotonic() - wall_start) / 60
    print_figures(figures)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--full", action="store_true", help="the whole transistor deck with the logic, from a preset")
    parser.add_argument("--settling", action="store_true", help="the settling run beside the transistor run")
    parser.add_argument("--handover", action="store_true", help="the settling run at eight divider delays")
    arguments = parser.parse_args()
    ngspice.main(lambda: body(arguments.full, arguments.settling, arguments.handover))
