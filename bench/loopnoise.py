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

# The detector's own clock stage, the inverter whose falling clk_b opens the sampling switches
CLOCK_STAGE = ("xpd.xmi1", "xpd.xmi2")
CLOCK_NODE = "xpd.clk_b"
CLOCK_STEP = 0.5e-12
CLOCK_STOP = 1e-9
CLOCK_RAMP_AT = 0.3e-9

# Pulsed pump: the held difference steps by +/-PULSE_OFFSET_V while the pump is off, and the charge of
# each reference period is read over the last PULSE_READ periods.
PULSE_STEP = 2e-12
PULSE_EDGE = 30e-12
PULSE_OFFSET_V = 5e-3
PULSE_SIGNS = (1, 1, 1, -1, 1, -1)
PULSE_READ = 4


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


def noise_table(path, plot):
    """One plot of an ngspice raw file whose values must all be finite, as a raw.Table."""
    try:
        table = raw.table(path, plot)
    except raw.RawError as error:
        raise ngspice.BenchError(str(error)) from None
    if not np.all(np.isfinite(table.values)):
        raise ngspice.BenchError(f"{path}: a value in plot '{table.plotname}' is not finite")
    return table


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


def held_slope(kpd, charge_per_volt):
    """Held volts a radian of VCO phase (V/rad) that the loop sees: Kpd (A/rad) over the pump's charge a
    reference period for a held volt (C/V)."""
    if not (kpd > 0 and math.isfinite(kpd)):
        raise ngspice.BenchError(f"a detector gain of {kpd!r} A/rad is not usable")
    if not (charge_per_volt != 0 and math.isfinite(charge_per_volt)):
        raise ngspice.BenchError(f"the pump makes {charge_per_volt!r} C a held volt")
    return kpd / (abs(charge_per_volt) * F_REF)


DETECTOR_PARTS = ("sampled", "pump_thermal", "pump_flicker", "clock")


def detector_parts(kpd, slope, sampled, thermal, flicker, clock):
    """The detector's noise at its input (rad^2/Hz of VCO phase), in its four parts.

    sampled is the held difference's (white variance in V^2, flicker density in V^2/Hz), taken once a
    reference period and referred through slope (V/rad). thermal and flicker are the pump's gated output
    current densities (A^2/Hz), referred through kpd (A/rad). clock is the sampler's clock stage as
    (white timing variance in s^2, flicker timing density in s^2/Hz).
    """
    if not (slope > 0 and math.isfinite(slope)):
        raise ngspice.BenchError(f"a held slope of {slope!r} V/rad is not usable")
    if not (kpd > 0 and math.isfinite(kpd)):
        raise ngspice.BenchError(f"a detector gain of {kpd!r} A/rad is not usable")
    white, slow = sampled
    clock_white, clock_slow = clock
    parts = {
        "sampled": (aliased_white(white, F_REF) + np.asarray(slow, dtype=float)) / slope ** 2,
        "pump_thermal": np.asarray(thermal, dtype=float) / kpd ** 2,
        "pump_flicker": np.asarray(flicker, dtype=float) / kpd ** 2,
        "clock": (2 * math.pi * F_VCO) ** 2 * (aliased_white(clock_white, F_REF) + np.asarray(clock_slow, dtype=float)),
    }
    sizes = {np.shape(density) for density in parts.values()}
    if len(sizes) != 1:
        raise ngspice.BenchError(f"the detector's parts come on different grids: {sorted(sizes)}")
    for name, density in parts.items():
        if not (np.all(np.isfinite(density)) and np.all(density >= 0)):
            raise ngspice.BenchError(f"the detector's {name} part is negative or not finite")
    return parts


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


def detector(env, setting, ref_level, ref_clock=None):
    """The detector with its static controls, tank_b held by the tank's resistance at resonance.

    ref_clock, where given, replaces the static ref_clk and its driver by the caller's lines.
    """
    vdd = env["vdd"]
    clock = ref_clock or f"""Vref_clk ref_clk_drive 0 {ref_level:g}
Rref_clk ref_clk_drive ref_clk {pd.DRIVE_OHM:g}"""
    return f"""* static controls through their drivers' resistance
{clock}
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


def clock_deck(env, setting):
    """The detector with ref_clk servoed to where the sampler's clock inverter switches, clk_b at vdd/2.

    The stage inverts, so the servo senses clk_b against the target the other way round from servo().
    """
    vdd = env["vdd"]
    clock = f"""Vhalf half 0 {vdd / 2:g}
Gclock_error 0 clock_servo {CLOCK_NODE} half 1u
Gclock_leak clock_servo 0 clock_servo 0 1n
Cclock_servo clock_servo 0 1
Eclock ref_clk_drive 0 clock_servo 0 1
Rref_clk ref_clk_drive ref_clk {pd.DRIVE_OHM:g}"""
    return f"""* sampler clock stage at its switching point, {env['corner']}
{includes(env)}

{supplies(env)}
{detector(env, setting, None, clock)}
Vfilter cp_out 0 {setting['vtune']:.6g}

.option sparse
.control
op
let level = v({CLOCK_NODE})
let input = v(ref_clk)
echo "fig clock_level $&level"
echo "fig clock_input $&input"
set sqrnoise
{noise_control(f"v({CLOCK_NODE})", WIDE_SWEEP, "clock", "vtank")}
.endc
.end
"""


def clock_edge_deck(env, setting, ref_slope):
    """The detector's clock stage driven by a ramp on ref_clk at the reference buffer's own slew rate."""
    vdd = env["vdd"]
    ramp = f"Vref_clk ref_clk 0 pwl(0 0 {CLOCK_RAMP_AT:.6g} 0 {CLOCK_RAMP_AT + vdd / ref_slope:.6g} {vdd:g})"
    return f"""* sampler clock stage edge, {env['corner']}
{includes(env)}

{supplies(env)}
{detector(env, setting, None, ramp)}
Vfilter cp_out 0 {setting['vtune']:.6g}
{pd.OPTIONS}
.control
save v(ref_clk) v({CLOCK_NODE})
tran {CLOCK_STEP:g} {CLOCK_STOP:.6g} 0 {CLOCK_STEP:g}
set filetype=binary
write clock_edge.raw v(ref_clk) v({CLOCK_NODE})
.endc
.end
"""


def pulse_deck(env, setting, duty):
    """The pump pulsed by a reference square of the given duty, with the held difference stepped each period.

    Both held nodes are driven from the bench as in pump_deck, and each step comes half-way through the
    pump's off time.
    """
    vdd = env["vdd"]
    square = f"pulse(0 {vdd:g} {T_REF / 2:.6g} {PULSE_EDGE:g} {PULSE_EDGE:g} {duty * T_REF - PULSE_EDGE:.6g} {T_REF:.6g})"
    clock = f"""Vref_clk ref_clk_drive 0 {square}
Rref_clk ref_clk_drive ref_clk {pd.REF_OHM:g}"""
    points = [(0.0, setting["follower_v"] + PULSE_SIGNS[0] * PULSE_OFFSET_V)]
    for index, sign in enumerate(PULSE_SIGNS[1:], 1):
        level = setting["follower_v"] + sign * PULSE_OFFSET_V
        at = T_REF / 2 + (index - 1) * T_REF + (1 + duty) * T_REF / 2
        points += [(at, points[-1][1]), (at + PULSE_EDGE, level)]
    stop = T_REF / 2 + len(PULSE_SIGNS) * T_REF
    return f"""* gm pump pulsed at {env['corner']}
{includes(env)}

{supplies(env)}
{detector(env, setting, None, clock)}
Vfilter cp_out 0 {setting['vtune']:.6g}
Vhold xpd.hold 0 {ngspice.pwl(points)}
Vhold_ref xpd.hold_ref 0 dc {setting['mean_v']:.6g}
{pd.OPTIONS}
.control
save i(vcharge) v(ref_clk)
tran {PULSE_STEP:g} {stop:.6g} 0 {PULSE_STEP:g}
set filetype=binary
write pulse.raw i(vcharge) v(ref_clk)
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
        spectrum = noise_table(folder / f"{run}_spectrum.raw", "Noise Spectral Density")
        if spectrum.names[:1] != ["frequency"] or spectrum.values.shape[1] != points:
            raise ngspice.BenchError(f"{name}: {run}_spectrum.raw is not a {points}-point noise spectrum")
        totals = noise_table(folder / f"{run}_total.raw", "Integrated Noise")
        if totals.values.shape[1] != 1:
            raise ngspice.BenchError(f"{name}: {run}_total.raw holds {totals.values.shape[1]} points, not one")
        results[run] = {"frequency": spectrum.values[0], "spectrum": (spectrum.names, spectrum.values),
                        "totals": (totals.names, totals.values)}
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
    """Pump noise currents (A^2/Hz) on the grid after the gating at the given duty: the detector's own
    thermal and flicker parts, and the bias block's whole share."""
    log, results = run_noise(pump_deck(env, setting), folder / "pump", "pump", {"pump": SPECTRUM_SWEEP})
    figures = fit.parse_figures(log, ("pump_dc_a", "pump_gm", "hold_c"))
    frequency = results["pump"]["frequency"]
    spectrum = results["pump"]["spectrum"]
    thermal, _ = noise_groups(*spectrum, "onoise_spectrum", (DETECTOR,), flicker=False)
    slow, _ = noise_groups(*spectrum, "onoise_spectrum", (DETECTOR,), flicker=True)
    bias, _ = noise_groups(*spectrum, "onoise_spectrum", (BIAS,))
    parts = {"thermal": thermal[DETECTOR], "flicker": slow[DETECTOR], "bias": bias[BIAS]}
    currents = {name: gated_spectrum(on_grid(frequency, density, grid), frequency, density, duty, F_REF)
                for name, density in parts.items()}
    return figures, currents


def pulse_charge(t, current, duty, signs=PULSE_SIGNS, read=PULSE_READ):
    """Pump charge a reference period per volt of held difference (C/V) from the pulsed run.

    Each period is integrated from the step before its pulse to the step after it, and the last `read`
    periods, which alternate in sign, give the slope.
    """
    try:
        charges = []
        for index in range(len(signs)):
            start = T_REF / 2 + index * T_REF - (1 - duty) * T_REF / 2
            charges.append(measure.mean(t, current, start, start + T_REF) * T_REF)
    except measure.MeasureError as error:
        raise ngspice.BenchError(f"pulsed pump: {error}") from None
    charges = np.array(charges[-read:])
    levels = np.array(signs[-read:], dtype=float) * PULSE_OFFSET_V
    if np.ptp(levels) == 0:
        raise ngspice.BenchError("the pulsed pump's read periods hold one level only")
    slope, _ = np.polyfit(levels, charges, 1)
    return float(slope)


def pump_charge(env, folder, setting, duty):
    """(charge per held volt in C/V, with its sign) of the pump pulsed at the reference's duty."""
    ngspice.run(pulse_deck(env, setting, duty), folder / "pulse", "pulse", TIMEOUT_S)
    data = raw.read(folder / "pulse" / "pulse.raw")
    return pulse_charge(raw.vector(data, "time"), raw.vector(data, "i(vcharge)"), duty)


def clock_stage(env, folder, setting, grid, ref_slope):
    """The sampler's clock inverter: (white timing variance, flicker timing density on the grid, slope, level)."""
    group = CLOCK_STAGE
    log, results = run_noise(clock_deck(env, setting), folder / "clock", "clock", {"clock": WIDE_SWEEP})
    figures = fit.parse_figures(log, ("clock_level", "clock_input"))
    level = figures["clock_level"]
    if abs(level - env["vdd"] / 2) > 0.01:
        raise ngspice.BenchError(f"the servo left clk_b at {level:.4f} V")
    white, slow = white_and_flicker(results["clock"], (group,), grid)[group]

    ngspice.run(clock_edge_deck(env, setting, ref_slope), folder / "clock_edge", "clock_edge", TIMEOUT_S)
    data = raw.read(folder / "clock_edge" / "clock_edge.raw")
    t = raw.vector(data, "time")
    _, slope = edge_slope(t, raw.vector(data, f"v({CLOCK_NODE})"), level, "fall", t[-1])
    return float(timing_noise([white], [slope])), timing_noise([slow], [slope]), slope, level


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
    charge_per_volt = pump_charge(env, folder, setting, duty)
    clock_white, clock_slow, clock_slope, clock_level = clock_stage(env, folder, setting, grid, stages[-1]["slope"])
    vtune_density, lpf_share = filter_noise(env, folder, setting, grid)

    # The loop sees the fitted Kpd, and the pulsed run gives the charge that a held volt makes with the
    # pump's settling inside its pulse, so their ratio is the held volts a radian that the loop works with.
    slope = held_slope(kpd, charge_per_volt)
    slope_swing = amplitude * track["hold_gain"]
    slope_pump = kpd / (duty * figures["pump_gm"])
    parts = detector_parts(kpd, slope, sampled[DETECTOR], currents["thermal"], currents["flicker"],
                           (clock_white, clock_slow))
    detector_s = sum(parts.values())
    bias_s = currents["bias"] / kpd ** 2 + (aliased_white(sampled[BIAS][0], F_REF) + sampled[BIAS][1]) / slope ** 2
    refbuf_s = (2 * math.pi * F_VCO) ** 2 * (aliased_white(white_jitter, F_REF) + slow_jitter)

    at_1mhz = int(np.argmin(np.abs(grid - 1e6)))
    notes = {
        "kpd_ua_per_rad": kpd * 1e6, "lock_deg": lock_deg, "tank_amp_v": amplitude, "tank_ohm": tank_ohm,
        "hold_gain": track["hold_gain"], "hold_c_ff": figures["hold_c"] * 1e15,
        "ktc_hold_uv": math.sqrt(ktc_variance(figures["hold_c"], temp)) * 1e6,
        "sampled_uv": math.sqrt(sampled[DETECTOR][0]) * 1e6, "sampled_bias_uv": math.sqrt(sampled[BIAS][0]) * 1e6,
        "slope_loop_v_per_rad": slope, "slope_swing_v_per_rad": slope_swing, "slope_pump_v_per_rad": slope_pump,
        "pump_fc_per_v": charge_per_volt * 1e15, "pump_static_fc_per_v": duty * figures["pump_gm"] * T_REF * 1e15,
        "pump_gm_us": figures["pump_gm"] * 1e6, "pump_dc_ua": figures["pump_dc_a"] * 1e6, "pump_duty": duty,
        "pump_pa_per_rthz_1mhz": math.sqrt(currents["thermal"][at_1mhz] + currents["flicker"][at_1mhz]) * 1e12,
        "clock_level_v": clock_level, "clock_v_per_ns": abs(clock_slope) * 1e-9,
        "clock_jitter_fs": math.sqrt(clock_white) * 1e15,
        "detector_dbc_10khz": dbc(detector_s[0]), "detector_dbc_1mhz": dbc(detector_s[at_1mhz]),
        "bias_pump_dbc_10khz": dbc(bias_s[0]), "bias_pump_dbc_1mhz": dbc(bias_s[at_1mhz]),
        "refbuf_jitter_fs": math.sqrt(white_jitter) * 1e15,
        "refbuf_dbc_10khz": dbc(refbuf_s[0]), "refbuf_dbc_1mhz": dbc(refbuf_s[at_1mhz]),
        "filter_nv_per_rthz_1mhz": math.sqrt(vtune_density[at_1mhz]) * 1e9,
        "filter_lpf_share_1mhz": lpf_share[at_1mhz], "vtune_load_ff": vtune_load * 1e15,
    }
    for name, density in parts.items():
        notes[f"{name}_dbc_10khz"] = dbc(density[0])
        notes[f"{name}_dbc_1mhz"] = dbc(density[at_1mhz])
    for index, stage in enumerate(stages, 1):
        notes[f"refbuf_stage{index}_uv"] = math.sqrt(stage["white"]) * 1e6
        notes[f"refbuf_stage{index}_v_per_ns"] = abs(stage["slope"]) * 1e-9
    for name, value in notes.items():
        print(f"noise {name}: {value:.6g}")

    return {"detector": ("input", detector_s), "refbuf": ("input", refbuf_s), "filter": ("vtune", vtune_density),
            "bias_pump": ("input", bias_s), "cpu_min": ngspice.cpu_minutes() - cpu,
            "detector_parts": {name: ("input", density) for name, density in parts.items()}}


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
