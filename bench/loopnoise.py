"""Loop-side noise sources for the phase-noise budget, from .noise of the detector, reference buffer and filter."""
import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import fit, modelsim, ngspice, pd  # noqa: E402
from pllmeas import isf, measure, raw  # noqa: E402

F_REF = 200e6
N = 32
F_VCO = N * F_REF
T_REF = 1 / F_REF
BOLTZMANN = 1.380649e-23

# .noise sweeps, ten points a decade so that the budget's grid falls on simulated points
POINTS_PER_DECADE = 10
SPECTRUM_SWEEP = (1e4, 1e10)
# Sampled and switching-point noise is integrated up to 100 GHz. The switch opens over some 20 ps, which
# averages anything faster, and above 100 GHz the models' gate noise rises with frequency.
WIDE_SWEEP = (1e3, 1e11)
# The generators of a .noise run must add up to its total, or one was lost in the parse.
SUM_TOLERANCE = 1e-3
# Flicker is kept apart from the white part: it is slow, so sampling leaves it at its own offsets.
FLICKER_MARKS = ("flicker", "1overf", "1/f")

PHASE_STEP_DEG = 0.25
AC_PROBE_HZ = 10e6
TIMEOUT_S = 5 * 60


# refbuf edge run
EDGE_STEP = 1e-12
EDGE_PERIODS = 6

# instance groups, as ngspice names them in a .noise run
DETECTOR = ("xpd",)
BIAS = ("xbias",)
FILTER = ("xlpf", "xpd", "xbias")
# Every stage is measured at its own output, with only its own devices. The first stage carries the
# reference source resistance, the input coupling and the feedback resistor.
REFBUF_STAGES = (
    ("xrefbuf.sq1", ("rref", "xrefbuf.xcin", "xrefbuf.xrfb", "xrefbuf.xmn1", "xrefbuf.xmp1")),
    ("xrefbuf.sq2", ("xrefbuf.xmn2", "xrefbuf.xmp2")),
    ("xrefbuf.sq3", ("xrefbuf.xmn3", "xrefbuf.xmp3")),
    ("xrefbuf.sq4", ("xrefbuf.xmn4", "xrefbuf.xmp4")),
    ("xrefbuf.sq5", ("xrefbuf.xmn5", "xrefbuf.xmp5")),
    ("ref_clk", ("xrefbuf.xmn6", "xrefbuf.xmp6")),
)
IDLE_BRANCHES = ("vcobuf", "div2", "fll", "outbuf", "wincmp")


# measurements

def ktc_variance(capacitance, temp_c):
    """Sampled noise variance (V^2) of a capacitor charged through any resistance."""
    if not (capacitance > 0 and math.isfinite(capacitance)):
        raise ngspice.BenchError(f"kT/C needs a positive capacitance, got {capacitance!r}")
    kelvin = temp_c + 273.15
    if not kelvin > 0:
        raise ngspice.BenchError(f"kT/C at {temp_c!r} degC")
    return BOLTZMANN * kelvin / capacitance


def aliased_white(variance, f_sample):
    """One-sided density over 0 to f_sample/2 of a white sequence sampled at f_sample."""
    if not (variance >= 0 and math.isfinite(variance)):
        raise ngspice.BenchError(f"a sampled variance of {variance!r} is not usable")
    if not (f_sample > 0 and math.isfinite(f_sample)):
        raise ngspice.BenchError(f"a sample rate of {f_sample!r} Hz is not usable")
    return 2 * variance / f_sample


def gated_spectrum(s_low, f, s_on, duty, f_ref):
    """Low-offset density of a noise current that flows only for a share duty of every reference period.

    The gating keeps duty^2 of the density at the offset and folds down the density near every harmonic
    of the reference, weighted by that harmonic's power in the gate. Beyond the spectrum's last point the
    density is held, so a white source keeps duty times its density.
    """
    s_low = np.asarray(s_low, dtype=float)
    f = np.asarray(f, dtype=float)
    s_on = np.asarray(s_on, dtype=float)
    if s_low.size == 0 or not np.all(np.isfinite(s_low)) or np.any(s_low < 0):
        raise ngspice.BenchError("the gated density must be finite and not negative")
    if not 0 < duty < 1:
        raise ngspice.BenchError(f"a pump duty of {duty!r} is not between 0 and 1")
    if not (f_ref > 0 and math.isfinite(f_ref)):
        raise ngspice.BenchError(f"a reference of {f_ref!r} Hz is not usable")
    harmonics = np.arange(1, int(f[-1] // f_ref) + 1) if f.size else np.array([])
    if harmonics.size == 0 or f[0] > f_ref:
        raise ngspice.BenchError("the pump's spectrum must run from below the reference to beyond it")
    weights = 2 * (np.sin(math.pi * harmonics * duty) / (math.pi * harmonics)) ** 2
    folded = np.sum(weights * on_grid(f, s_on, harmonics * f_ref))
    rest = duty - duty ** 2 - np.sum(weights)
    return duty ** 2 * s_low + folded + rest * s_on[-1]


def timing_noise(voltage_noise, slopes):
    """Timing noise of an edge from each stage's noise at its switching point over its slew rate (V/s).

    voltage_noise holds one variance (V^2) or one density spectrum (V^2/Hz) a stage; the result is in
    s^2 or s^2/Hz.
    """
    slopes = np.asarray(slopes, dtype=float)
    noise = np.asarray(voltage_noise, dtype=float)
    if slopes.ndim != 1 or slopes.size == 0 or noise.shape[:1] != slopes.shape:
        raise ngspice.BenchError("every stage needs its noise and one slew rate")
    if not (np.all(np.isfinite(noise)) and np.all(noise >= 0)):
        raise ngspice.BenchError("a stage's noise is negative or not finite")
    if not (np.all(np.isfinite(slopes)) and np.all(slopes != 0)):
        raise ngspice.BenchError("a stage's slew rate is zero or not finite")
    return np.sum(noise / slopes.reshape((-1,) + (1,) * (noise.ndim - 1)) ** 2, axis=0)


def crossings(t, v, level, edge):
    try:
        return measure.crossings(t, v, level, edge)
    except measure.MeasureError as error:
        raise ngspice.BenchError(str(error)) from None


def edge_slope(t, v, level, edge, before):
    """(time, dv/dt in V/s) of the last crossing of level in the given direction before a time."""
    times = crossings(t, v, level, edge)
    times = times[times < before]
    if times.size == 0:
        raise ngspice.BenchError(f"no {edge} through {level:.4g} V before {before * 1e9:.3f} ns")
    index = int(np.searchsorted(t, times[-1]))
    if not 0 < index < len(t) - 1:
        raise ngspice.BenchError(f"the {edge} at {times[-1] * 1e9:.3f} ns lies on the record's end")
    slope = (v[index + 1] - v[index - 1]) / (t[index + 1] - t[index - 1])
    if (slope > 0) != (edge == "rise"):
        raise ngspice.BenchError(f"the {edge} at {times[-1] * 1e9:.3f} ns has a slope of {slope:.3g} V/s")
    return float(times[-1]), float(slope)


def duty_cycle(t, v, level):
    """High share of the last whole period, from rising crossing to rising crossing."""
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    if rises.size < 2:
        raise ngspice.BenchError(f"the clock rises through {level:.4g} V {rises.size} times, too few for a period")
    start, stop = rises[-2], rises[-1]
    inside = falls[(falls > start) & (falls < stop)]
    if inside.size != 1:
        raise ngspice.BenchError(f"the clock falls {inside.size} times in its last period, not once")
    return float((inside[0] - start) / (stop - start))


def on_grid(f, s, grid):
    """Density at the grid's frequencies, a power law between simulated points."""
    f = np.asarray(f, dtype=float)
    s = np.asarray(s, dtype=float)
    grid = np.asarray(grid, dtype=float)
    if f.shape != s.shape or f.size < 2:
        raise ngspice.BenchError("a spectrum needs at least two points and one density a frequency")
    if not (np.all(np.isfinite(f)) and np.all(np.diff(f) > 0) and f[0] > 0):
        raise ngspice.BenchError("a spectrum's frequencies must be positive and rise")
    if not (np.all(np.isfinite(s)) and np.all(s >= 0)):
        raise ngspice.BenchError("a spectrum's density must be finite and not negative")
    span = (f[0] * (1 - 1e-9), f[-1] * (1 + 1e-9))
    if grid.size == 0 or grid.min() < span[0] or grid.max() > span[1]:
        raise ngspice.BenchError(f"the grid runs outside the simulated {f[0]:.4g} to {f[-1]:.4g} Hz")
    grid = np.clip(grid, f[0], f[-1])
    if np.any(s == 0):
        return np.interp(grid, f, s)
    return np.exp(np.interp(np.log(grid), np.log(f), np.log(s)))


def read_noise(path):
    """One plot of an ASCII ngspice raw file: (plot name, names, values with one row a variable).

    A .noise run names one generator twice in some devices, so the names are kept as a list.
    """
    path = Path(path)
    if not path.is_file():
        raise ngspice.BenchError(f"{path}: no noise output")
    lines = path.read_text(errors="replace").split("\n")
    header = {}
    for number, line in enumerate(lines):
        if line == "Variables:":
            start = number + 1
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    else:
        raise ngspice.BenchError(f"{path}: no variable list")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise ngspice.BenchError(f"{path}: the header gives no counts") from None
    if header.get("Flags") != "real" or count < 1 or points < 1:
        raise ngspice.BenchError(f"{path}: expected a real plot with variables and points")

    names = []
    for number, line in enumerate(lines[start:start + count]):
        fields = line.split("\t")
        if len(fields) != 4 or fields[0] or fields[1] != str(number) or not fields[2]:
            raise ngspice.BenchError(f"{path}: garbled variable line {line!r}")
        names.append(fields[2])
    if len(names) != count or lines[start + count] != "Values:":
        raise ngspice.BenchError(f"{path}: {len(names)} variables listed, {count} announced")

    tokens = " ".join(lines[start + count + 1:]).split()
    if len(tokens) != points * (count + 1):
        raise ngspice.BenchError(f"{path}: {len(tokens)} values for {points} points of {count} variables")
    table = np.array(tokens).reshape(points, count + 1)
    if list(table[:, 0]) != [str(k) for k in range(points)]:
        raise ngspice.BenchError(f"{path}: the points are not numbered in order")
    try:
        values = table[:, 1:].astype(float).T
    except ValueError:
        raise ngspice.BenchError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(values)):
        raise ngspice.BenchError(f"{path}: a value is not finite")
    return header.get("Plotname", ""), names, values


def instance(leaf):
    """Instance path of a noise generator: 'n.xpd.xm1.nsg13_lv_pmos_idid' is xpd.xm1, 'rref_thermal' is rref."""
    if "." in leaf:
        return ".".join(leaf.split(".")[1:-1])
    return leaf.rsplit("_", 1)[0]


def noise_groups(names, values, total, groups, flicker=None):
    """(sum over each group's generators, the run's total) from one noise plot.

    total is the plot's total vector (onoise_spectrum or onoise_total); its generators are the names
    that start with its stem and have no generator of their own below them. A group is a tuple of
    instance paths, each taking that instance and everything inside it. flicker picks the flicker
    generators (True), the others (False) or all of them (None).
    """
    values = np.atleast_2d(np.asarray(values, dtype=float))
    if len(names) != values.shape[0]:
        raise ngspice.BenchError("noise names and values do not match")
    if names.count(total) != 1:
        raise ngspice.BenchError(f"the noise output holds {names.count(total)} vectors {total}, not one")
    stem = "onoise_" if total == "onoise_spectrum" else total + "_"
    parents = set()
    for name in names:
        parents.update(name[:index] for index, char in enumerate(name) if char == "_")
    sums = {group: np.zeros(values.shape[1]) for group in groups}
    whole = np.zeros(values.shape[1])
    for name, row in zip(names, values):
        if not name.startswith(stem) or name == total or name in parents:
            continue
        whole += row
        path = instance(name[len(stem):])
        if flicker is not None and flicker != any(mark in name for mark in FLICKER_MARKS):
            continue
        for group in groups:
            if any(path == member or path.startswith(member + ".") for member in group):
                sums[group] += row
    reference = values[names.index(total)]
    if np.any(reference <= 0) or np.any(np.abs(whole - reference) > SUM_TOLERANCE * reference):
        raise ngspice.BenchError(f"the noise generators add up to {whole.max():.4g}, the run's {total} to "
                                 f"{reference.max():.4g}")
    return sums, reference


def detector_gain(params, temp):
    """(lock phase in degrees, Kpd in A per rad of VCO phase) the way the model reads the fit."""
    try:
        lock = modelsim.lock_phase(params, temp)
        early = modelsim.pd_charge(params, lock - PHASE_STEP_DEG, temp)
        late = modelsim.pd_charge(params, lock + PHASE_STEP_DEG, temp)
    except (KeyError, modelsim.ModelError) as error:
        raise ngspice.BenchError(f"the fit gives no detector lock point: {error}") from None
    kpd = -(late - early) / math.radians(2 * PHASE_STEP_DEG) * F_REF
    if not kpd > 0:
        raise ngspice.BenchError(f"the fitted detector's slope at {lock:.2f} degrees is {kpd:.3g} A/rad")
    return lock, kpd


# decks

def sweep(span):
    decades = math.log10(span[1] / span[0])
    return f"dec {POINTS_PER_DECADE} {span[0]:.6g} {span[1]:.6g}", round(decades * POINTS_PER_DECADE) + 1


def includes(env):
    return f""".include {env['header']}
.include {env['stdcells']}
.include {env['netlist']}"""


def supplies(env):
    loads = "\n".join(f"R{name} ib_{name} 0 10k" for name in IDLE_BRANCHES)
    return f"{pd.supplies(env)}\n{loads}"


def detector(env, setting, ref_level):
    """The detector with its static controls, tank_b held by the tank's resistance at resonance."""
    vdd = env["vdd"]
    return f"""* static controls through their drivers' resistance
Vref_clk ref_clk_drive 0 {ref_level:g}
Rref_clk ref_clk_drive ref_clk {pd.DRIVE_OHM:g}
Vpd_en pd_en_drive 0 {vdd}
Rpd_en pd_en_drive pd_en {pd.DRIVE_OHM:g}

* tank_b through a noiseless copy of the tank's loss, which is counted with the oscillator. The follower
* is AC-coupled, so tank_b's DC level does not matter.
Vtank tank_src 0 dc {vdd / 2:g} ac 1
Gtank tank_src tank_b tank_src tank_b {1 / setting['tank_ohm']:.6g}
Cwtank tank_b 0 8f ; wire

Xpd tank_b ref_clk pd_en ib_sspd cp_pd vdd 0 sspd
Vcharge cp_pd cp_out 0
Cwcp cp_out 0 10f ; wire to the filter"""


def servo(name, sense, target, drive):
    """Controlled sources that hold a node's DC level at a target through a 1 F integrator.

    The pole sits near 1e-10 Hz, so from 1 kHz up the node is left to the circuit, and the sources
    themselves add no noise.
    """
    return f"""G{name}_error 0 {name}_servo {target} {sense} 1u
G{name}_leak {name}_servo 0 {name}_servo 0 1n
C{name}_servo {name}_servo 0 1
G{name}_drive 0 {drive} {name}_servo 0 1u"""


def noise_control(output, span, name, source="vtank", run=1):
    """The deck's run-th .noise run, its spectrum and totals written as ASCII raw files."""
    text, _ = sweep(span)
    # One point a summary makes ngspice keep every generator's contribution.
    return f"""noise {output} {source} {text} 1
set filetype=ascii
setplot noise{2 * run - 1}
write {name}_spectrum.raw
setplot noise{2 * run}
write {name}_total.raw"""


def track_deck(env, setting):
    """Sampler tracking (ref_clk low): the held difference's noise and its gain from tank_b at the VCO."""
    return f"""* sampler in track at {env['corner']}
{includes(env)}

{supplies(env)}
{detector(env, setting, 0)}
Vfilter cp_out 0 {setting['vtune']:.6g}

.option sparse
.control
op
let fo = v(xpd.fo)
let fm = v(xpd.fm)
echo "fig follower_v $&fo"
echo "fig mean_v $&fm"
ac lin 1 {F_VCO:.6g} {F_VCO:.6g}
let gain = mag(v(xpd.hold) - v(xpd.hold_ref))/mag(v(tank_b))
echo "fig hold_gain $&gain"
set sqrnoise
{noise_control("v(xpd.hold,xpd.hold_ref)", WIDE_SWEEP, "track")}
.endc
.end
"""


def pump_deck(env, setting):
    """Pump on (ref_clk high) with both held inputs at the follower's level, its output shorted to vtune.

    The held nodes are driven from the bench, so the frozen sample adds no noise here; it is the track
    run's. The sense source turns the output current into a node voltage, 1 V an ampere.
    """
    return f"""* gm pump on at {env['corner']}
{includes(env)}

{supplies(env)}
{detector(env, setting, env['vdd'])}
Vfilter cp_out 0 {setting['vtune']:.6g}
Vhold xpd.hold 0 dc {setting['follower_v']:.6g} ac 1
Vhold_ref xpd.hold_ref 0 dc {setting['mean_v']:.6g}
Hsense sense 0 Vcharge 1

.option sparse
.control
op
let idc = i(vcharge)
echo "fig pump_dc_a $&idc"
ac lin 1 {AC_PROBE_HZ:.6g} {AC_PROBE_HZ:.6g}
let gm = mag(i(vcharge))
let chold = abs(imag(i(vhold)))/(2*pi*{AC_PROBE_HZ:.6g})
echo "fig pump_gm $&gm"
echo "fig hold_c $&chold"
set sqrnoise
{noise_control("v(sense)", SPECTRUM_SWEEP, "pump")}
.endc
.end
"""


def refbuf_deck(env):
    """Reference buffer held with ref_clk at vdd/2, so every stage sits at its switching point."""
    vdd = env["vdd"]
    runs = "\n".join(noise_control(f"v({node})", WIDE_SWEEP, f"stage{index}", "vref", index)
                     for index, (node, _) in enumerate(REFBUF_STAGES, 1))
    levels = "\n".join(f'let level = v({node})\necho "fig level{index} $&level"'
                       for index, (node, _) in enumerate(REFBUF_STAGES, 1))
    return f"""* reference buffer at its switching point, {env['corner']}
{includes(env)}

Vdd vdd 0 {vdd}
Vref ref_src 0 dc 0 ac 1
Rref ref_src ref_in {pd.REF_OHM}
Xrefbuf ref_in ref_clk clk_logic vdd 0 refbuf
Cref ref_clk 0 40f ; detector and helper clock inputs with their wire
Clogic clk_logic 0 20f

* operating point, from the buffer's input
Vhalf half 0 {vdd / 2:g}
{servo("bias", "ref_clk", "half", "xrefbuf.in")}

.option sparse
.control
op
{levels}
set sqrnoise
{runs}
.endc
.end
"""


EDGE_VECTORS = tuple(f"v({node})" for node, _ in REFBUF_STAGES)


def edge_deck(env):
    vdd = env["vdd"]
    stop = EDGE_PERIODS * T_REF
    return f"""* reference buffer edges, {env['corner']}
{includes(env)}
Vdd vdd 0 {vdd}
Vref ref_src 0 {ngspice.pwl(pd.reference_points(vdd, stop, vdd / 2))}
Rref ref_src ref_in {pd.REF_OHM}
Xrefbuf ref_in ref_clk clk_logic vdd 0 refbuf
Cref ref_clk 0 40f ; detector and helper clock inputs with their wire
Clogic clk_logic 0 20f
{pd.OPTIONS}
.control
save {' '.join(EDGE_VECTORS)}
tran {EDGE_STEP:g} {stop:.6g} 0 {EDGE_STEP:g}
set filetype=binary
write edges.raw {' '.join(EDGE_VECTORS)}
.endc
.end
"""


def filter_deck(env, setting):
    """Filter in the loop with the pump open: the detector between pulses, varactors and wire on vtune."""
    vdd = env["vdd"]
    return f"""* loop filter with the pump open, {env['corner']}
{includes(env)}

{supplies(env)}
{detector(env, setting, 0)}
Vloop_en loop_en_drive 0 {vdd}
Rloop_en loop_en_drive loop_en {pd.DRIVE_OHM:g}
Xlpf cp_out vtune vmid loop_en vdd 0 lpf
Cwtune vtune 0 10f ; wire to varactors and comparators
Cvco vtune 0 {setting['vtune_load']:.6g} ; the varactors' load, from the AC run at this corner

* The off switches leak some 40 nA, so vtune is held at the lock point the way the pump holds it in lock.
Vlock lock 0 {setting['vtune']:.6g}
{servo("vtune", "vtune", "lock", "vtune")}

.option sparse
.control
op
let vt = v(vtune)
echo "fig vtune_v $&vt"
set sqrnoise
{noise_control("v(vtune)", SPECTRUM_SWEEP, "filter")}
.endc
.end
"""


# runs

def run_noise(deck, folder, name, runs):
    """Run a deck and read back every noise run it names: {run: {"frequency", "spectrum", "totals"}}.

    Old outputs are removed first, so a run that fails cannot leave an earlier file to be read.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.raw"):
        stale.unlink()
    log = ngspice.run(deck, folder, name, TIMEOUT_S)
    trouble = [line for line in log.splitlines() if "aborted" in line.lower() or "without convergence" in line.lower()]
    if trouble:
        raise ngspice.BenchError(f"{name}: {trouble[0].strip()}")
    # KLU returns wrong .noise results without a word, so the log must show the sparse solver.
    if "Using SPARSE" not in log:
        raise ngspice.BenchError(f"{name}: ngspice did not run its sparse solver")
    results = {}
    for run, span in runs.items():
        _, points = sweep(span)
        plot, names, values = read_noise(folder / f"{run}_spectrum.raw")
        if not plot.startswith("Noise Spectral Density") or names[:1] != ["frequency"] or values.shape[1] != points:
            raise ngspice.BenchError(f"{name}: {run}_spectrum.raw is not a {points}-point noise spectrum ({plot!r})")
        plot, total_names, totals = read_noise(folder / f"{run}_total.raw")
        if not plot.startswith("Integrated Noise") or totals.shape[1] != 1:
            raise ngspice.BenchError(f"{name}: {run}_total.raw holds no integrated noise ({plot!r})")
        results[run] = {"frequency": values[0], "spectrum": (names, values), "totals": (total_names, totals)}
    return log, results


def white_and_flicker(result, groups, grid):
    """Each group's white variance (V^2, integrated over the sweep) and flicker density on the grid."""
    white, _ = noise_groups(*result["totals"], "onoise_total", groups, flicker=False)
    slow, _ = noise_groups(*result["spectrum"], "onoise_spectrum", groups, flicker=True)
    return {group: (float(white[group][0]), on_grid(result["frequency"], slow[group], grid)) for group in groups}


def sampling(env, folder, setting, grid):
    log, results = run_noise(track_deck(env, setting), folder / "track", "track", {"track": WIDE_SWEEP})
    figures = fit.parse_figures(log, ("follower_v", "mean_v", "hold_gain"))
    return figures, white_and_flicker(results["track"], (DETECTOR, BIAS), grid)


def pump(env, folder, setting, grid, duty):
    """Each group's pump noise current (A^2/Hz) on the grid, after the gating at the given duty."""
    log, results = run_noise(pump_deck(env, setting), folder / "pump", "pump", {"pump": SPECTRUM_SWEEP})
    figures = fit.parse_figures(log, ("pump_dc_a", "pump_gm", "hold_c"))
    frequency = results["pump"]["frequency"]
    parts, _ = noise_groups(*results["pump"]["spectrum"], "onoise_spectrum", (DETECTOR, BIAS))
    currents = {group: gated_spectrum(on_grid(frequency, density, grid), frequency, density, duty, F_REF)
                for group, density in parts.items()}
    return figures, currents


def refbuf(env, folder, grid):
    """ref_clk's rising edge: (white timing variance, flicker timing density on the grid, duty, stages)."""
    runs = {f"stage{index}": WIDE_SWEEP for index in range(1, len(REFBUF_STAGES) + 1)}
    log, results = run_noise(refbuf_deck(env), folder / "refbuf", "refbuf", runs)
    levels = fit.parse_figures(log, [f"level{index}" for index in range(1, len(REFBUF_STAGES) + 1)])
    clock_level = levels[f"level{len(REFBUF_STAGES)}"]
    if abs(clock_level - env["vdd"] / 2) > 0.01:
        raise ngspice.BenchError(f"the servo left ref_clk at {clock_level:.4f} V")

    ngspice.run(edge_deck(env), folder / "edges", "edges", TIMEOUT_S)
    data = raw.read(folder / "edges" / "edges.raw")
    t = raw.vector(data, "time")
    clock = raw.vector(data, "v(ref_clk)")
    duty = duty_cycle(t, clock, env["vdd"] / 2)

    # From ref_clk's last rising edge back to the input, each stage's edge is the last one before the
    # next stage's. The chain inverts six times, so the stages fall and rise in turn.
    before = crossings(t, clock, env["vdd"] / 2, "rise")[-1] + EDGE_STEP
    stages = []
    for index in range(len(REFBUF_STAGES), 0, -1):
        node, group = REFBUF_STAGES[index - 1]
        white, slow = white_and_flicker(results[f"stage{index}"], (group,), grid)[group]
        edge = "rise" if (len(REFBUF_STAGES) - index) % 2 == 0 else "fall"
        before, slope = edge_slope(t, raw.vector(data, f"v({node})"), levels[f"level{index}"], edge, before)
        stages.insert(0, {"white": white, "flicker": slow, "slope": slope})
    slopes = [stage["slope"] for stage in stages]
    white = float(timing_noise([stage["white"] for stage in stages], slopes))
    slow = timing_noise([stage["flicker"] for stage in stages], slopes)
    return white, slow, duty, stages


def filter_noise(env, folder, setting, grid):
    """vtune noise on the grid with the pump open, and the filter's own share of it."""
    log, results = run_noise(filter_deck(env, setting), folder / "filter", "filter", {"filter": SPECTRUM_SWEEP})
    figures = fit.parse_figures(log, ("vtune_v",))
    if abs(figures["vtune_v"] - setting["vtune"]) > 0.01:
        raise ngspice.BenchError(f"vtune sits at {figures['vtune_v']:.4f} V, not the lock point's "
                                 f"{setting['vtune']:.4f} V")
    frequency = results["filter"]["frequency"]
    parts, _ = noise_groups(*results["filter"]["spectrum"], "onoise_spectrum", (FILTER, ("xlpf",)))
    density = on_grid(frequency, parts[FILTER], grid)
    return density, on_grid(frequency, parts[("xlpf",)], grid) / density


def dbc(density):
    return float(isf.dbc(density)[0])


def loop_sources(env, folder, params):
    """Detector, reference buffer, filter and bias sources on the budget's offsets, with their CPU time."""
    # imported here, so that the measurements above load without the budget module
    from pllmeas.phasenoise import OFFSETS_HZ

    cpu = ngspice.cpu_minutes()
    folder = Path(folder)
    grid = np.asarray(OFFSETS_HZ, dtype=float)
    temp = float(env["temp"])
    lock_deg, kpd = detector_gain(params, temp)
    amplitude = modelsim.blend(params, "vco_amp", temp)
    vtune = float(params["vtune_ref"])
    tank_ohm, vtune_load = pd.tank_loads(dict(env, dir=folder), {"code": int(params["code_ref"]), "vtune": vtune})
    setting = {"tank_ohm": tank_ohm, "vtune": vtune, "vtune_load": vtune_load}

    white_jitter, slow_jitter, duty, stages = refbuf(env, folder, grid)
    track, sampled = sampling(env, folder, setting, grid)
    setting.update(follower_v=track["follower_v"], mean_v=track["mean_v"])
    figures, currents = pump(env, folder, setting, grid, duty)
    vtune_density, lpf_share = filter_noise(env, folder, setting, grid)

    # At lock the pump balances, so the sample lands near the middle of the held swing, where its slope is
    # the held amplitude. The pump's static gm leaves out its settling within the pulse. We keep the smaller
    # of the two slopes, which errs on the noisy side.
    slope_swing = amplitude * track["hold_gain"]
    slope_pump = kpd / (duty * figures["pump_gm"])
    slope = min(slope_swing, slope_pump)

    def input_referred(group):
        white, slow = sampled[group]
        return currents[group] / kpd ** 2 + (aliased_white(white, F_REF) + slow) / slope ** 2

    detector_s = input_referred(DETECTOR)
    bias_s = input_referred(BIAS)
    refbuf_s = (2 * math.pi * F_VCO) ** 2 * (aliased_white(white_jitter, F_REF) + slow_jitter)

    at_1mhz = int(np.argmin(np.abs(grid - 1e6)))
    notes = {
        "kpd_ua_per_rad": kpd * 1e6, "lock_deg": lock_deg, "tank_amp_v": amplitude, "tank_ohm": tank_ohm,
        "hold_gain": track["hold_gain"], "hold_c_ff": figures["hold_c"] * 1e15,
        "ktc_hold_uv": math.sqrt(ktc_variance(figures["hold_c"], temp)) * 1e6,
        "sampled_uv": math.sqrt(sampled[DETECTOR][0]) * 1e6, "sampled_bias_uv": math.sqrt(sampled[BIAS][0]) * 1e6,
        "slope_swing_v_per_rad": slope_swing, "slope_pump_v_per_rad": slope_pump,
        "pump_gm_us": figures["pump_gm"] * 1e6, "pump_dc_ua": figures["pump_dc_a"] * 1e6, "pump_duty": duty,
        "sampled_dbc": dbc(aliased_white(sampled[DETECTOR][0], F_REF) / slope ** 2),
        "pump_pa_per_rthz_1mhz": math.sqrt(currents[DETECTOR][at_1mhz]) * 1e12,
        "detector_dbc_10khz": dbc(detector_s[0]), "detector_dbc_1mhz": dbc(detector_s[at_1mhz]),
        "bias_pump_dbc_10khz": dbc(bias_s[0]), "bias_pump_dbc_1mhz": dbc(bias_s[at_1mhz]),
        "refbuf_jitter_fs": math.sqrt(white_jitter) * 1e15,
        "refbuf_dbc_10khz": dbc(refbuf_s[0]), "refbuf_dbc_1mhz": dbc(refbuf_s[at_1mhz]),
        "filter_nv_per_rthz_1mhz": math.sqrt(vtune_density[at_1mhz]) * 1e9,
        "filter_lpf_share_1mhz": lpf_share[at_1mhz], "vtune_load_ff": vtune_load * 1e15,
    }
    for index, stage in enumerate(stages, 1):
        notes[f"refbuf_stage{index}_uv"] = math.sqrt(stage["white"]) * 1e6
        notes[f"refbuf_stage{index}_v_per_ns"] = abs(stage["slope"]) * 1e-9
    for name, value in notes.items():
        print(f"noise {name}: {value:.6g}")

    return {"detector": ("input", detector_s), "refbuf": ("input", refbuf_s), "filter": ("vtune", vtune_density),
            "bias_pump": ("input", bias_s), "cpu_min": ngspice.cpu_minutes() - cpu}


def main():
    parser = argparse.ArgumentParser(description="loop-side noise sources at one corner, from a fit's parameter file")
    parser.add_argument("params", help="model parameter file written by the fit")
    args = parser.parse_args()

    def body():
        env = ngspice.environment()
        try:
            params = modelsim.read_params(args.params)
        except (OSError, modelsim.ModelError) as error:
            raise ngspice.BenchError(str(error)) from None
        sources = loop_sources(env, env["dir"] / "loopnoise", params)
        print(f"noise cpu_min: {sources['cpu_min']:.3f}")

    ngspice.main(body)


if __name__ == "__main__":
    main()
