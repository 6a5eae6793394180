"""Shared by the model, bw, loop and pd benches: block fits for the real-number model, from short runs through the
sign-off header and netlist."""
import concurrent.futures
import math
import multiprocessing
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from bench import ngspice, vco  # noqa: E402
from pllmeas import measure, raw  # noqa: E402

F_REF = 200e6
N = 32
F_VCO = N * F_REF
T_REF = 1 / F_REF
SEARCH_CODES = (0, 16, 32, 48, 63)
SEARCH_VTUNE = 0.6
VTUNE_POINTS = (0.2, 0.35, 0.475, 0.6, 0.725, 0.85, 1.0)
TRACK_REF = vco.TRACK
TRACK_UNITS = (0, 1, 2, 3, 4)
CHECK_OFFSETS = (-5, 5, -10, 10)
CURVE_GAP = 0.02

# lock-point run
# The sampled phase moves 30 degrees a reference cycle. Sweeps at 16, 24 and 30 degrees a cycle, rising
# or falling, gave the same lock phase within 0.3 degrees and the same Kpd within 1 % at tt.
REF_EDGE = 100e-12
REF_OHM = 50
REF_FROM = 2e-9
SWEEP_FROM = 12e-9
SWEEP_TURN = 12
SWEEP_CYCLES = 13
PD_POINTS = 36
PD_MAX_GAP = 40.0
FOURIER_ORDER = 4
FILTER_R = 2.6e3
FILTER_C2 = 1.2e-12

# divider run
DIVIDER_STOP = 32e-9
DIVIDER_FROM = 8e-9

# helper run
# The PFD's reference delay puts the zones off centre: the acquisition zone from about 0.15 to 0.95 ns at tt and
# 0.35 to 1.25 ns at ss, 125 degC, the far zone from about -0.2 to 1.6 ns. The coarse grid is 100 ps apart over
# -1 to 2 ns, and the ladders find each edge within it.
FLL_OFFSETS_NS = (-2.0, -1.5) + tuple(round(-1.0 + 0.1 * k, 2) for k in range(31)) + (2.5,)
FLL_FROM = 10e-9
FLL_EDGE = 30e-12
FLL_LEAD = 0.3e-9
FLL_VTUNE = 0.6
# cp_out levels over the pump's range, fitted at the corner's temperature beyond the widest zone
FLL_LEVELS = (0.3, 0.45, 0.6, 0.75, 0.9)
# beyond each edge of the acquisition zone
FLL_LEVEL_BEYOND_NS = (0.2, 0.6, 1.1)
# zone edges refined in two ladders, the second no coarser than 2 ps and running on past the first's bound,
# since the flag may set and clear again right at its edge; away from the corner's temperature, where no lock
# row is measured, the first ladder alone
FLL_LADDERS = (10e-12, 2e-12)
# The flag at a rung follows the comparisons before it, which in the loop lie a few ps away, so the fine
# ladder starts 10 ps inside the coarse one's bound: from 540 ps straight to 150 ps the low edge at tt sets
# 10 ps further in than after rungs 10 ps apart.
FLL_LADDER_INSIDE = 10e-12
FLL_LADDER_BEYOND = 8e-12
FLL_EDGE_WIDEST = 30e-12

# window comparator ramp, V and s
RAMP = ((0.0, 0.6), (1e-6, 0.5), (7e-6, 0.2), (13e-6, 0.5), (14e-6, 0.7), (20e-6, 1.0), (26e-6, 0.7),
        (27e-6, 0.6))
RAMP_LOW = (1e-6, 13e-6)
RAMP_HIGH = (14e-6, 26e-6)
# steps from 0.6 V to past each threshold, for each comparator's pole
WINDOW_STEPS = ((20e-9, 0.25, "lo"), (80e-9, 0.95, "hi"))
WINDOW_STEP_STOP = 140e-9

# divider release run: clk_div2 from a source, and in each event a reference edge that takes div_hold high
# and one that releases the divider; the events come a little later on clk_div2 each time, so that the
# releases walk over one clk_div2 period
RELEASE_EVENTS = 8
RELEASE_HOLD = 2e-9
RELEASE_WAIT = 6.5e-9
RELEASE_FROM = 10e-9
RELEASE_CLOCK_EDGE = 30e-12

NAME = re.compile(r"[a-z0-9_]+")
TIMEOUT_S = 20 * 60
WORKERS = 4



# parameter file

def write_params(path, params):
    """Write {name: number or sequence} as 'name index value' lines."""
    lines = []
    for name, value in params.items():
        if not NAME.fullmatch(name):
            raise ngspice.BenchError(f"parameter name {name!r} is not made of a-z, 0-9 and _")
        values = list(np.atleast_1d(np.asarray(value, dtype=float)))
        if not values:
            raise ngspice.BenchError(f"parameter {name} has no values")
        for index, number in enumerate(values):
            if not math.isfinite(number):
                raise ngspice.BenchError(f"parameter {name}[{index}] is {number}")
            lines.append(f"{name} {index} {float(number)!r}")
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def read_params(path):
    """Read a parameter file: {name: float} for a single entry, {name: [floats]} for a table."""
    path = Path(path)
    if not path.is_file():
        raise ngspice.BenchError(f"parameter file {path} is missing")
    tables = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 3 or line != line.strip():
            raise ngspice.BenchError(f"{path}:{number}: expected 'name index value', got {line!r}")
        name, index, value = fields
        if not NAME.fullmatch(name) or not index.isdigit():
            raise ngspice.BenchError(f"{path}:{number}: bad name or index in {line!r}")
        try:
            value = float(value)
        except ValueError:
            raise ngspice.BenchError(f"{path}:{number}: {value!r} is not a number") from None
        if not math.isfinite(value):
            raise ngspice.BenchError(f"{path}:{number}: {name} is {value}")
        entries = tables.setdefault(name, {})
        if int(index) in entries:
            raise ngspice.BenchError(f"{path}:{number}: {name} {index} given twice")
        entries[int(index)] = value
    if not tables:
        raise ngspice.BenchError(f"parameter file {path} is empty")
    params = {}
    for name, entries in tables.items():
        if sorted(entries) != list(range(len(entries))):
            raise ngspice.BenchError(f"{path}: {name} has indices {sorted(entries)}, not 0 to {len(entries) - 1}")
        values = [entries[index] for index in range(len(entries))]
        params[name] = values[0] if len(values) == 1 else values
    return params


# pure fits

def unwrap_delays(delays, periods, anchor):
    """Delays taken in [0, period) made continuous across temperature, the anchor's kept in [0, period)."""
    delays = [float(d) for d in delays]
    periods = [float(p) for p in periods]
    if len(delays) != len(periods) or not 0 <= anchor < len(delays):
        raise ngspice.BenchError("unwrap_delays: delays, periods and anchor do not match")
    for delay, period in zip(delays, periods):
        if not (period > 0 and 0 <= delay < period):
            raise ngspice.BenchError(f"unwrap_delays: delay {delay:.4g} s is not in [0, {period:.4g} s)")
    out = list(delays)
    for order in (range(anchor + 1, len(out)), range(anchor - 1, -1, -1)):
        for index in order:
            near = out[index - 1] if index > anchor else out[index + 1]
            turns = round((near - out[index]) / periods[index])
            out[index] += turns * periods[index]
    return out


def interp_invf2(vtune, points, invf2):
    """1/f^2 at vtune, linear between the fitted points and held beyond them."""
    return float(np.interp(vtune, points, invf2))


def compose_invf2(code, units, vtune, fit):
    """1/f^2 of the model's oscillator at one setting, from one temperature's fit."""
    value = interp_invf2(vtune, fit["vtune"], fit["invf2"])
    for bit, weight in enumerate(fit["bit"]):
        value += (((code >> bit) & 1) - ((fit["code"] >> bit) & 1)) * weight
    return value + (units - fit["units"]) * fit["track"]


def lock_vtune(points, invf2, frequency=F_VCO):
    """vtune at which the interpolated curve gives the frequency, clipped to the fitted range."""
    points = np.asarray(points, dtype=float)
    invf2 = np.asarray(invf2, dtype=float)
    target = 1 / frequency ** 2
    if np.any(np.diff(points) <= 0) or np.any(np.diff(invf2) >= 0):
        raise ngspice.BenchError("the oscillator does not rise monotonically with vtune over the fitted points")
    if target >= invf2[0]:
        return float(points[0]), False
    if target <= invf2[-1]:
        return float(points[-1]), False
    return float(np.interp(target, invf2[::-1], points[::-1])), True


def kvco(vtune, points, invf2):
    """df/dvtune of the interpolated curve at vtune (Hz/V)."""
    index = int(np.clip(np.searchsorted(points, vtune, side="right") - 1, 0, len(points) - 2))
    slope = (invf2[index + 1] - invf2[index]) / (points[index + 1] - points[index])
    return -0.5 * interp_invf2(vtune, points, invf2) ** -1.5 * slope


def fourier_fit(phase_deg, charge, order=FOURIER_ORDER):
    """Least-squares coefficients of charge over harmonics 0..order of the phase."""
    radians = np.deg2rad(np.asarray(phase_deg, dtype=float))
    charge = np.asarray(charge, dtype=float)
    if radians.shape != charge.shape or not (np.all(np.isfinite(radians)) and np.all(np.isfinite(charge))):
        raise ngspice.BenchError("fourier_fit: phase and charge must be finite and of one length")
    if radians.size < 2 * order + 3:
        raise ngspice.BenchError(f"fourier_fit: {radians.size} points are too few for order {order}")
    columns = [np.ones_like(radians)]
    for k in range(1, order + 1):
        columns += [np.cos(k * radians), np.sin(k * radians)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), charge, rcond=None)
    return coefficients


def fourier_value(coefficients, radians, derivative=False):
    order = (len(coefficients) - 1) // 2
    value = 0.0 if derivative else coefficients[0]
    for k in range(1, order + 1):
        a, b = coefficients[2 * k - 1], coefficients[2 * k]
        if derivative:
            value = value + k * (b * np.cos(k * radians) - a * np.sin(k * radians))
        else:
            value = value + a * np.cos(k * radians) + b * np.sin(k * radians)
    return value


def lock_point(phase_deg, charge):
    """(lock phase in degrees, Kpd in C/rad, peak charge in C) from charge against phase over a turn.

    The lock point is the zero crossing where the charge falls with phase (a later sample means an early
    oscillator, which must lower vtune). Kpd is minus the slope there, so it is positive for a working
    detector. A detector with no such crossing, or with more than one, fails.
    """
    coefficients = fourier_fit(phase_deg, charge)
    grid = np.deg2rad(np.arange(0.0, 360.0, 0.25))
    values = fourier_value(coefficients, grid)
    after = np.roll(values, -1)
    falling = np.flatnonzero((values > 0) & (after <= 0))
    if falling.size != 1:
        raise ngspice.BenchError(f"the detector's charge falls through zero {falling.size} times over a turn, not once")
    k = falling[0]
    x0, x1 = grid[k], grid[k] + np.deg2rad(0.25)
    lock = x0 + (x1 - x0) * values[k] / (values[k] - after[k])
    slope = fourier_value(coefficients, lock, derivative=True)
    if slope >= 0:
        raise ngspice.BenchError("the detector's slope at its lock point is not negative")
    peak = float(np.max(np.abs(charge)))
    return float(np.rad2deg(lock) % 360.0), float(-slope), peak


def fll_table(rows, vdd):
    """Helper rows (offset s, charge C, active V, far V) sorted by offset, flags to 0 or 1 at vdd/2."""
    if len(rows) < 3:
        raise ngspice.BenchError(f"the helper run gave {len(rows)} comparisons, too few for a table")
    rows = sorted(rows)
    offsets = np.array([row[0] for row in rows])
    if np.any(np.diff(offsets) <= 0):
        raise ngspice.BenchError("the helper's offsets repeat")
    charge = np.array([row[1] for row in rows])
    active = np.array([1.0 if row[2] > vdd / 2 else 0.0 for row in rows])
    far = np.array([1.0 if row[3] > vdd / 2 else 0.0 for row in rows])
    if not (charge[0] < 0 < charge[-1]):
        raise ngspice.BenchError(f"the helper pumps {charge[0] * 1e15:.3g} fC at the earliest div32 and "
                                 f"{charge[-1] * 1e15:.3g} fC at the latest, not down then up")
    return offsets, charge, active, far


def zone_intervals(offsets, flag, name):
    """Around each edge, the offsets of the last clear and first set entries: ((set, clear), (clear, set)).
    The flag must clear in one stretch with set entries on both sides."""
    offsets = np.asarray(offsets, dtype=float)
    flag = np.asarray(flag, dtype=float)
    if offsets.size != flag.size or offsets.size < 3 or np.any(np.diff(offsets) <= 0):
        raise ngspice.BenchError(f"{name}: the offsets must ascend, one flag each")
    inside = np.flatnonzero(flag < 0.5)
    if inside.size == 0:
        raise ngspice.BenchError(f"{name} never clears")
    first, last = inside[0], inside[-1]
    if first == 0 or last == offsets.size - 1:
        raise ngspice.BenchError(f"{name} stays low at a div32 offset of {offsets[0 if first == 0 else -1] * 1e9:g} ns")
    if np.any(flag[first:last + 1] > 0.5):
        raise ngspice.BenchError(f"{name} does not clear in one stretch")
    return (offsets[first - 1], offsets[first]), (offsets[last], offsets[last + 1])


def zone_edges(offsets, flag, name):
    """Offsets halfway between the last set and first clear entries on each side of zero."""
    (low_set, low_clear), (high_clear, high_set) = zone_intervals(offsets, flag, name)
    return (low_set + low_clear) / 2, (high_clear + high_set) / 2


def window_thresholds(times, vtune, win_lo, win_hi, vdd, low, high):
    """(lo_on, lo_off, hi_on, hi_off) in volts from a ramp down and up through vlo and up and down through vhi."""
    def crossing(wave, edge, window):
        found = measure.crossings(times, wave, vdd / 2, edge)
        found = found[(found > window[0]) & (found < window[1])]
        if found.size != 1:
            raise ngspice.BenchError(f"the window comparator crossed vdd/2 {found.size} times on one {edge} "
                                     f"between {window[0] * 1e6:g} and {window[1] * 1e6:g} us, not once")
        return float(np.interp(found[0], times, vtune))
    return (crossing(win_lo, "rise", low), crossing(win_lo, "fall", low),
            crossing(win_hi, "rise", high), crossing(win_hi, "fall", high))


# run folders

def _corner_files(env, folder, temp):
    folder.mkdir(parents=True, exist_ok=True)
    header = Path(env["header"]).read_text()
    (folder / "corner.spice").write_text(f"{header.rstrip()}\n.temp {temp:g}\n")
    (folder / "cells.spice").write_text(f".include {env['stdcells']}\n.include {env['netlist']}\n")


def _includes(env, temp):
    return f""".include {env['header']}
.temp {temp:g}
.include {env['stdcells']}
.include {env['netlist']}"""


def _cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def _timed(job):
    """Run one (label, function, args) job: (result, CPU minutes of the simulations it started)."""
    label, function, args = job
    before = _cpu_s()
    try:
        result = function(*args)
    except (ngspice.BenchError, measure.MeasureError, raw.RawError) as error:
        raise ngspice.BenchError(f"{label}: {error}") from None
    return result, (_cpu_s() - before) / 60


# oscillator runs

def _slot_table(settings, start=vco.QUICK_START):
    return [(code, vtune, start + index * vco.SLOT, units) for index, (code, vtune, units) in enumerate(settings)]


def _slot_run(env, settings, step, folder, temp, name):
    """Frequency (Hz) and tank_b amplitude (V) of every (code, vtune, units) setting in one stepped run."""
    table = _slot_table(settings)
    data, _ = vco.run_slots(env, table, name, step, TIMEOUT_S, folder, temp, quick_start=True)
    t = raw.vector(data, "time")
    diff = raw.vector(data, "v(tank_a)") - raw.vector(data, "v(tank_b)")
    tank_b = raw.vector(data, "v(tank_b)")
    results = []
    for _, _, start, _ in table:
        window = (start + vco.SETTLE, start + vco.SLOT)
        results.append((measure.frequency(t, diff, 0.0, *window), measure.amplitude(t, tank_b, *window)))
    return results


def find_code(env, step, folder):
    """Band code and vtune for 32 x 200 MHz at the corner temperature, found as the loop bench's preset was."""
    temp = env["temp"]
    coarse = _slot_run(env, [(code, SEARCH_VTUNE, TRACK_REF) for code in SEARCH_CODES], step,
                       Path(folder) / "code_coarse", temp, "code_coarse")
    inverse_square = [1 / f ** 2 for f, _ in coarse]
    if np.any(np.diff(inverse_square) <= 0):
        raise ngspice.BenchError("the coarse codes do not lower the frequency in order")
    guess = int(round(np.interp(1 / F_VCO ** 2, inverse_square, SEARCH_CODES)))
    candidates = sorted({min(63, max(0, guess + step_code)) for step_code in (-1, 0, 1)})
    settings = [(code, vtune, TRACK_REF) for code in candidates for vtune in vco.VTUNE]
    fine = _slot_run(env, settings, step, Path(folder) / "code_fine", temp, "code_fine")

    best = None
    for index, code in enumerate(candidates):
        low, high = fine[2 * index][0], fine[2 * index + 1][0]
        share = (F_VCO - low) / (high - low)
        if best is None or abs(share - 0.5) < abs(best[1] - 0.5):
            best = (code, share)
    code, share = best
    if not 0.0 <= share <= 1.0:
        raise ngspice.BenchError(f"no band of codes {candidates} holds {F_VCO / 1e9:g} GHz inside the tuning window")
    return code, vco.VTUNE[0] + share * (vco.VTUNE[1] - vco.VTUNE[0])


def _check_codes(code):
    codes = [code + offset for offset in CHECK_OFFSETS if 0 <= code + offset <= 63]
    if len(codes) < 2:
        raise ngspice.BenchError(f"no check codes near {code}")
    return codes[:2]


def curve_points(vtune):
    """vtune points of the fitted curve: the grid, with the search's vtune added where it is clear of them."""
    if all(abs(point - vtune) >= CURVE_GAP for point in VTUNE_POINTS):
        return sorted(VTUNE_POINTS + (vtune,))
    return list(VTUNE_POINTS)


def vco_settings(code, vtune, checks=True):
    """(code, vtune, units) of every slot of the fit run, in run order: curve, tracking units, bits, check codes."""
    settings = [(code, point, TRACK_REF) for point in curve_points(vtune)]
    if (code, vtune, TRACK_REF) not in settings:
        settings.append((code, vtune, TRACK_REF))
    settings += [(code, vtune, units) for units in TRACK_UNITS[::-1] if units != TRACK_REF]
    settings += [(code ^ (1 << bit), vtune, TRACK_REF) for bit in range(6)]
    if checks:
        settings += [(check, vtune, TRACK_REF) for check in _check_codes(code)]
    return settings


def vco_fit(code, vtune, settings, results):
    """One temperature's oscillator fit from the measured slots of vco_settings(code, vtune)."""
    invf2 = {}
    for setting, (frequency, _) in zip(settings, results, strict=True):
        invf2.setdefault(setting, []).append(1 / frequency ** 2)
    reference = invf2[(code, vtune, TRACK_REF)][0]
    points = curve_points(vtune)
    curve = [invf2[(code, point, TRACK_REF)][0] for point in points]

    bits = []
    for bit in range(6):
        toggled = invf2[(code ^ (1 << bit), vtune, TRACK_REF)][0]
        weight = reference - toggled if (code >> bit) & 1 else toggled - reference
        if weight <= 0:
            raise ngspice.BenchError(f"bit {bit} of the bank does not lower the frequency ({weight:.3g} s^2)")
        bits.append(weight)
    levels = [invf2[(code, vtune, units)][0] for units in TRACK_UNITS]
    track = float(np.polyfit(TRACK_UNITS, levels, 1)[0])
    if track <= 0:
        raise ngspice.BenchError(f"the tracking bank does not lower the frequency ({track:.3g} s^2 a unit)")

    fit = {"code": code, "units": TRACK_REF, "vtune": points, "invf2": curve, "bit": bits, "track": track,
           "amp": results[settings.index((code, vtune, TRACK_REF))][1]}

    # check codes are predicted from the reference slot, so that only the bank's own linearity shows
    checks = []
    for check in _check_codes(code):
        if (check, vtune, TRACK_REF) in invf2:
            bank = compose_invf2(check, TRACK_REF, vtune, fit) - interp_invf2(vtune, points, curve)
            measured = 1 / math.sqrt(invf2[(check, vtune, TRACK_REF)][0])
            checks.append(1 / math.sqrt(reference + bank) - measured)
    fit["check_hz"] = checks
    return fit


# lock-point and divider runs

def _supplies(env, idle):
    """Supply, the bias block enabled from the start, and 10 kohm on the branch currents of absent blocks."""
    vdd = env["vdd"]
    loads = "\n".join(f"R{name} ib_{name} 0 10k" for name in idle)
    return f"""Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Xbias en ib_sspd ib_vcobuf ib_div2 ib_fll ib_outbuf ib_wincmp vbn vmid vlo vhi vdd 0 bias
{loads}"""


def _oscillator(env, code, vtune):
    vdd = env["vdd"]
    codes = "\n".join(f"Vcode{bit} code{bit} 0 {vdd * ((code >> bit) & 1)}" for bit in range(5, -1, -1))
    return f"""Xcore tank_a tank_b vtune code5 code4 code3 code2 code1 code0 0 0 vdd vdd vbn vdd 0 vco_core
Xcoil tank_a tank_b 0 coil
Cwire_a tank_a 0 8f
Cwire_b tank_b 0 8f
{vco.KICK}
Xbuf tank_a tank_b ib_vcobuf cml_p cml_n vdd 0 vcobuf
Vtune vtune_src 0 {vtune:.6g}
Rtune vtune_src vtune 200
{codes}"""


def _reference(vdd, period, start, stop):
    """Square reference from vdd/2, so the buffer's input coupling starts at its own mean."""
    points = [(0.0, vdd / 2), (start, vdd / 2), (start + REF_EDGE / 2, vdd)]
    edge = start + REF_EDGE / 2
    while edge < stop:
        points += [(edge + period / 2 - REF_EDGE, vdd), (edge + period / 2, 0.0),
                   (edge + period - REF_EDGE, 0.0), (edge + period, vdd)]
        edge += period
    return ngspice.pwl(points)


def _control(step, stop, name, vectors):
    return f""".option method=trap {vco.QUICK_OPTIONS}
.control
save {' '.join(vectors)}
tran {step:.6g} {stop:.6g} 0 {step:.6g}
set filetype=binary
write {name}.raw {' '.join(vectors)}
.endc
.end
"""


LOCK_VECTORS = ("v(tank_b)", "v(ref_clk)", "i(vcharge)")


def lock_deck(env, temp, code, vtune, period, stop, step, name="lock"):
    vdd = env["vdd"]
    return f"""* detector at the lock point, {env['corner']} at {temp:g} degC
{_includes(env, temp)}

* supplies and bias
{_supplies(env, ("div2", "fll", "outbuf", "wincmp"))}

* oscillator, its buffer loaded as on the vco bench
{_oscillator(env, code, vtune)}
Cnext_p cml_p 0 30f
Cnext_n cml_n 0 30f

* reference through 50 ohm and its buffer
Vref ref_src 0 {_reference(vdd, period, REF_FROM, stop)}
Rref ref_src ref_in {REF_OHM}
Xrefbuf ref_in ref_clk clk_logic vdd 0 refbuf
Cref ref_clk 0 30f ; helper's clock pin and wire
Clogic clk_logic 0 20f

* detector into the filter's R and C2, held at vtune
Xpd tank_b ref_clk vdd ib_sspd cp_out vdd 0 sspd
Vcharge cp_out cp_load 0
Cfilter cp_load 0 {FILTER_C2:.6g}
Rfilter cp_load zero {FILTER_R:.6g}
Vzero zero 0 {vtune:.6g}

{_control(step, stop, name, LOCK_VECTORS)}"""


DIVIDER_VECTORS = ("v(tank_b)", "v(div32)", "v(div128)")


def divider_deck(env, temp, code, vtune, stop, step, name="dividers"):
    vdd = env["vdd"]
    return f"""* clock path driven by the oscillator, {env['corner']} at {temp:g} degC
{_includes(env, temp)}

* supplies and bias
{_supplies(env, ("sspd", "fll", "outbuf", "wincmp"))}

* oscillator
{_oscillator(env, code, vtune)}
Cpd tank_b 0 13f ; detector's follower input

* clock path
Cnext_p cml_p 0 25f ; output buffer's input and wire
Cnext_n cml_n 0 25f
Xdiv2 cml_p cml_n ib_div2 clk_div2 vdd 0 div2
Vdiv_rst div_rst 0 0
Xdivtspc clk_div2 div_rst div32 div128 vdd 0 divtspc
Cdiv32 div32 0 10f ; helper's flip-flop and wire
Cdiv128 div128 0 10f ; logic input and wire

{_control(step, stop, name, DIVIDER_VECTORS)}"""


def sampled_charge(t, tank_b, ref_clk, current, vdd, start):
    """(phase in degrees, charge in C) for each reference cycle from start on.

    A cycle's charge is counted between the middles of the low halves of ref_clk around its rising edge, where
    the pump is off, so every switching step falls inside one cycle.
    """
    level = measure.mean(t, tank_b, start, t[-1])
    edges, phase = measure.phase_per_reference(t, ref_clk, vdd / 2, tank_b, level)
    falls = measure.crossings(t, ref_clk, vdd / 2, "fall")
    phases, charges = [], []
    for edge, value in zip(edges, phase):
        before, after = falls[falls < edge], falls[falls > edge]
        if edge < start or before.size == 0 or after.size == 0:
            continue
        quarter = (after[0] - before[-1]) / 4
        a, b = before[-1] + quarter, after[0] + quarter
        if b > t[-1]:
            continue
        phases.append(value)
        charges.append(measure.mean(t, current, a, b) * (b - a))
    if len(phases) < 2 * FOURIER_ORDER + 3:
        raise ngspice.BenchError(f"the lock run gave {len(phases)} reference cycles after {start * 1e9:g} ns")
    return np.array(phases), np.array(charges)


def charge_table(phase_deg, charge, points=PD_POINTS, max_gap_deg=PD_MAX_GAP):
    """Smoothed charge at equally spaced phases over [0, 360), from samples covering a whole turn."""
    phase = np.sort(np.mod(np.asarray(phase_deg, dtype=float), 360.0))
    gaps = np.diff(np.concatenate([phase, [phase[0] + 360.0]]))
    if gaps.max() > max_gap_deg:
        raise ngspice.BenchError(f"the sampled phase leaves a gap of {gaps.max():.1f} degrees (at most {max_gap_deg:g})")
    coefficients = fourier_fit(phase_deg, charge)
    grid = np.arange(points) * 360.0 / points
    return grid, fourier_value(coefficients, np.deg2rad(grid))


def divider_delays(t, tank_b, divided, vdd, start):
    """Circular mean of the divided clock's rising edges after tank_b's last rising crossing: (delay, period)."""
    level = measure.mean(t, tank_b, start, t[-1])
    tank = measure.crossings(t, tank_b, level, "rise")
    tank = tank[tank >= start]
    edges = measure.crossings(t, divided, vdd / 2, "rise")
    edges = edges[(edges > tank[0]) & (edges < tank[-1])] if tank.size > 1 else edges[:0]
    if tank.size < 10 or edges.size == 0:
        raise ngspice.BenchError(f"the divider run has {edges.size} divided edges after {start * 1e9:g} ns")
    period = float(np.median(np.diff(tank)))
    last = tank[np.searchsorted(tank, edges, side="right") - 1]
    angle = measure.circular_mean_deg(360.0 * (edges - last) / period)
    return angle / 360.0 * period, period


# helper run

def fll_schedule(blocks, centre=0.0):
    """(reference edge time, div32 offset, measured, cp_out level) of every comparison.

    blocks holds (cp_out level, offsets in s) or (cp_out level, offsets, warm-up offset) in run order. The
    run opens with two comparisons at centre, which lies inside the zone once the zone is known. A block at a
    new level follows a comparison at centre, after whose edges cp_out moves to that level over 2 ns,
    since a step from 0.6 to 0.3 V in 0.1 ns left the up pump on for 7 ns at tt. Every block then has one
    comparison that is not measured, at its warm-up offset or else its first. One comparison an offset is
    enough because the ramps are cleared at every comparison, but right at an edge the flag follows the
    comparisons before it, so a ladder warms up inside the zone and walks out.
    """
    if not blocks:
        raise ngspice.BenchError("the helper run has no comparisons")
    entries = [(centre, False, blocks[0][0]), (centre, False, blocks[0][0])]
    for block in blocks:
        level, offsets = block[0], [float(offset) for offset in block[1]]
        if not offsets:
            raise ngspice.BenchError(f"a helper block at {level:g} V has no offsets")
        if level != entries[-1][2]:
            entries.append((centre, False, entries[-1][2]))
        entries.append((float(block[2]) if len(block) > 2 else offsets[0], False, level))
        entries += [(offset, True, level) for offset in offsets]
    return [(FLL_FROM + index * T_REF, offset, measured, level)
            for index, (offset, measured, level) in enumerate(entries)]


def _pulses(vdd, rises):
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise - FLL_EDGE / 2, 0.0), (rise + FLL_EDGE / 2, vdd),
                   (rise + T_REF / 2 - FLL_EDGE / 2, vdd), (rise + T_REF / 2 + FLL_EDGE / 2, 0.0)]
    return ngspice.pwl(points)


def _window_starts(schedule):
    """Start of each comparison's window, from just before its earlier edge, and the end of the last."""
    starts = [edge + min(offset, 0.0) - FLL_LEAD for edge, offset, _, _ in schedule]
    return starts + [starts[-1] + T_REF]


def _levels(schedule):
    """cp_out against time: each level change from 0.5 to 2.5 ns after the later edge of the comparison before
    it, ending before the next comparison's window."""
    starts = _window_starts(schedule)
    points = [(0.0, schedule[0][3])]
    for index, (edge, offset, _, level) in enumerate(schedule):
        if level != points[-1][1]:
            if index == 0:
                raise ngspice.BenchError("cp_out changes level only after a comparison")
            before, shift = schedule[index - 1][0], schedule[index - 1][1]
            ramp = (before + max(shift, 0.0) + 0.5e-9, before + max(shift, 0.0) + 2.5e-9)
            if ramp[1] > starts[index]:
                raise ngspice.BenchError(f"cp_out cannot reach {level:g} V before the comparison at "
                                         f"{edge * 1e9:.1f} ns")
            points += [(ramp[0], points[-1][1]), (ramp[1], level)]
    return ngspice.pwl(points)


FLL_VECTORS = ("v(ref_clk)", "v(div32)", "i(vcp)", "v(fll_active)", "v(fll_far)")


def fll_deck(env, temp, schedule, name="fll"):
    vdd = env["vdd"]
    stop = _window_starts(schedule)[-1]
    ref = _pulses(vdd, [edge for edge, _, _, _ in schedule])
    div = _pulses(vdd, [edge + offset for edge, offset, _, _ in schedule])
    return f"""* helper charge and flags against div32 offset, {env['corner']} at {temp:g} degC
{_includes(env, temp)}

* supplies and bias
{_supplies(env, ("sspd", "vcobuf", "div2", "outbuf", "wincmp"))}

* clocks through their drivers' resistance, div32 a step later or earlier at every comparison
Vref ref_src 0 {ref}
Rref ref_src ref_clk 100
Cref ref_clk 0 30f ; detector's clock input and wire
Vdiv div_src 0 {div}
Rdiv div_src div32 100
Cdiv div32 0 8f ; wire

* helper into a cp_out held at each block's level
Vfll fll_en 0 {vdd}
Vhold div_hold 0 0
Vwin_lo win_lo 0 0
Vwin_hi win_hi 0 0
Vcp cp_out 0 {_levels(schedule)}
Xfll ref_clk div32 div_hold fll_en win_lo win_hi ib_fll cp_out fll_active fll_far div_rst vdd 0 fll
Crst div_rst 0 10f ; divider's synchroniser and wire
Cactive fll_active 0 10f ; logic input and wire
Cfar fll_far 0 10f

* 1 Tohm node shunts let the operating point converge with the bias block at ss and -40 degC
.option method=trap rshunt=1e12
.control
save {' '.join(FLL_VECTORS)}
tran 10p {stop:.6g} 0 50p
set filetype=binary
write {name}.raw {' '.join(FLL_VECTORS)}
.endc
.end
"""


def fll_rows(t, ref_clk, div32, current, active, far, vdd, schedule):
    """(cp_out level V, offset s, charge C, fll_active V, fll_far V) of each measured comparison, offsets read
    at the pins.

    A comparison owns the time from just before its earlier edge to just before the next comparison's, since
    beyond about 1 ns of offset the pump runs on well past the later edge. The flags are read at its end.
    """
    ref_edges = measure.crossings(t, ref_clk, vdd / 2, "rise")
    div_edges = measure.crossings(t, div32, vdd / 2, "rise")
    starts = _window_starts(schedule)
    if t[-1] < starts[-1] - 0.1e-9:
        raise ngspice.BenchError(f"the helper run ends at {t[-1] * 1e9:.1f} ns, before its last comparison")
    rows = []
    for (edge, offset, measured, level), a, b in zip(schedule, starts, starts[1:]):
        if not measured:
            continue
        ref = ref_edges[np.argmin(np.abs(ref_edges - edge))] if ref_edges.size else np.inf
        div = div_edges[np.argmin(np.abs(div_edges - edge - offset))] if div_edges.size else np.inf
        if abs(ref - edge) > 0.1e-9 or abs(div - edge - offset) > 0.1e-9:
            raise ngspice.BenchError(f"the helper run lost the clock edges near {edge * 1e9:.1f} ns")
        charge = measure.mean(t, current, a, b) * (b - a)
        rows.append((level, div - ref, charge, float(np.interp(b, t, active)), float(np.interp(b, t, far))))
    return rows


def ladder(inside, outside, step):
    """Offsets from inside to outside, both included, no further apart than step."""
    if not step > 0 or inside == outside:
        raise ngspice.BenchError(f"no ladder from {inside:.4g} to {outside:.4g} s in steps of {step:.3g} s")
    count = int(math.ceil(abs(outside - inside) / step - 1e-9))
    return [inside + (outside - inside) * k / count for k in range(count + 1)]


def ladder_edge(offsets, flag, name, widest=FLL_EDGE_WIDEST):
    """(edge, width) from a ladder run from inside the zone outwards.

    Right at an edge the flag can depend on the comparisons before it, so it may set and clear again over a
    few ps (up to 10 ps for fll_far at 125 degC at tt). The edge is the middle of the stretch from the last
    clear rung before the first set one to the first set rung after the last clear one, and the width is
    that stretch, at most widest."""
    offsets = [float(offset) for offset in offsets]
    flag = [float(value) > 0.5 for value in flag]
    if len(offsets) < 2 or len(offsets) != len(flag):
        raise ngspice.BenchError(f"{name}: a ladder needs two or more rungs, one flag each")
    if flag[0] or not flag[-1]:
        raise ngspice.BenchError(f"{name}: the ladder from {offsets[0] * 1e12:.1f} to {offsets[-1] * 1e12:.1f} ps "
                                 f"does not go from clear to set")
    first_set = flag.index(True)
    last_clear = len(flag) - 1 - flag[::-1].index(False)
    inside, outside = offsets[first_set - 1], offsets[max(first_set, last_clear + 1)]
    if abs(outside - inside) > widest:
        raise ngspice.BenchError(f"{name}: the flag sets and clears over {abs(outside - inside) * 1e12:.1f} ps of the "
                                 f"ladder, more than {widest * 1e12:g} ps")
    return (inside + outside) / 2, abs(outside - inside)


def ladder_bounds(rungs, edge, width):
    """(inside, outside) of an edge found on a ladder, in the ladder's own direction."""
    outward = math.copysign(1.0, rungs[-1] - rungs[0])
    return edge - outward * width / 2, edge + outward * width / 2


def at_level(rows, level):
    """The rows of one cp_out level, without the level."""
    chosen = [row[1:] for row in rows if abs(row[0] - level) < 1e-9]
    if not chosen:
        raise ngspice.BenchError(f"the helper run has no comparison at {level:g} V")
    return chosen


def level_ratios(rows, levels, reference, centre=0.0):
    """Charge at each level over the charge at the reference level, against offset, for each side.

    Returns {side: (offsets, [ratios of each level])}, side -1 below the zone (offsets under centre) and +1
    above it. The reference level's charge is interpolated to the other levels' offsets, which the pins read
    a few ps apart, and its own ratio is one."""
    base = sorted((offset, charge) for offset, charge, *_ in at_level(rows, reference))
    base_offsets = np.array([row[0] for row in base])
    base_charge = np.array([row[1] for row in base])
    others = [level for level in levels if level != reference]
    if not others:
        raise ngspice.BenchError("the helper's levels hold none but the reference")
    ratios = {}
    for side in (-1, 1):
        found, offsets = {}, None
        for level in others:
            points = sorted((offset, charge) for offset, charge, *_ in at_level(rows, level)
                            if (offset - centre) * side > 0)
            if len(points) < 2:
                raise ngspice.BenchError(f"the helper run has {len(points)} comparisons at {level:g} V on the "
                                         f"{'late' if side > 0 else 'early'} side")
            level_offsets = np.array([point[0] for point in points])
            if offsets is not None and (level_offsets.size != offsets.size
                                        or np.abs(level_offsets - offsets).max() > 5e-12):
                raise ngspice.BenchError(f"the helper's offsets at {level:g} V differ from the other levels'")
            offsets = level_offsets if offsets is None else offsets
            reference_charge = np.interp(level_offsets, base_offsets, base_charge)
            if np.any(reference_charge * side <= 0):
                raise ngspice.BenchError(f"the helper gives no charge of the right sign at {reference:g} V beyond "
                                         f"{level_offsets[0] * 1e9:g} ns")
            ratio = np.array([point[1] for point in points]) / reference_charge
            if np.any(ratio < 0) or np.any(ratio > 2):
                raise ngspice.BenchError(f"the helper's charge at {level:g} V is {ratio.min():.3g} to "
                                         f"{ratio.max():.3g} times that at {reference:g} V")
            found[level] = ratio
        ratios[side] = (offsets, [found.get(level, np.ones(offsets.size)) for level in levels])
    return ratios


def side_table(offsets, charge, active, edge, side, ratios, widest=FLL_EDGE_WIDEST):
    """One side's charge at each level, from the zone's edge outwards, as the model reads it.

    offsets, charge and active are the comparisons at the reference level (coarse and ladder), edge the fitted
    edge of fll_active on this side and ratios (offsets, [ratio at each level]) from level_ratios. The table
    starts at the edge with the charge of the nearest set comparison beyond it, the least pulse, and every
    level is the reference charge times that level's ratio, held beyond the ratio's offsets. Comparisons that
    left the flag clear within widest of the edge, where it may set and clear again, are left out."""
    rows = sorted((float(o), float(q), float(a)) for o, q, a in zip(offsets, charge, active) if (o - edge) * side > 0)
    if any(a < 0.5 and (o - edge) * side > widest for o, _, a in rows):
        raise ngspice.BenchError(f"fll_active is clear more than {widest * 1e12:g} ps beyond its edge at "
                                 f"{edge * 1e9:.4g} ns")
    rows = [row for row in rows if row[2] > 0.5]
    if not rows:
        raise ngspice.BenchError(f"the helper has no comparison beyond its edge at {edge * 1e9:.4g} ns")
    if any(q * side <= 0 for _, q, _ in rows):
        raise ngspice.BenchError(f"beyond its edge at {edge * 1e9:.4g} ns the helper does not always pump "
                                 f"{'up' if side > 0 else 'down'} with fll_active set")
    if side > 0:
        table = [(edge, rows[0][1])] + [(o, q) for o, q, _ in rows]
    else:
        table = [(o, q) for o, q, _ in rows] + [(edge, rows[-1][1])]
    points = np.array([row[0] for row in table])
    values = np.array([row[1] for row in table])
    keep = np.concatenate([[True], np.diff(points) > 1e-15])
    points, values = points[keep], values[keep]
    ratio_offsets, columns = ratios
    order = np.argsort(ratio_offsets)
    return points, [values * np.interp(points, np.asarray(ratio_offsets)[order], np.asarray(column)[order])
                    for column in columns]


# window comparator run

WINDOW_VECTORS = ("v(vtune)", "v(win_lo)", "v(win_hi)")


def window_deck(env, temp, name="window"):
    vdd = env["vdd"]
    return f"""* window comparator on the bias block's levels, {env['corner']} at {temp:g} degC
{_includes(env, temp)}

* supplies and bias
{_supplies(env, ("sspd", "vcobuf", "div2", "fll", "outbuf"))}

* slow ramps of vtune down and up through vlo, then up and down through vhi
Vtune vtune_src 0 {ngspice.pwl(RAMP)}
Rtune vtune_src vtune 200
Xwin vtune vlo vhi ib_wincmp win_lo win_hi vdd 0 wincmp
Cwin_lo win_lo 0 10f ; logic input and wire
Cwin_hi win_hi 0 10f

.option method=gear rshunt=1e12
.control
tran 10n {RAMP[-1][0]:g} 0 10n
set filetype=binary
write {name}.raw {' '.join(WINDOW_VECTORS)}
.endc
.end
"""


def window_step_deck(env, temp, name="window_steps"):
    vdd = env["vdd"]
    points = [(0.0, FLL_VTUNE)]
    for at, level, _ in WINDOW_STEPS:
        points += [(at, FLL_VTUNE), (at + 10e-12, level), (at + 30e-9, level), (at + 30.01e-9, FLL_VTUNE)]
    points.append((WINDOW_STEP_STOP, FLL_VTUNE))
    return f"""* window comparator delay after steps past each threshold, {env['corner']} at {temp:g} degC
{_includes(env, temp)}

* supplies and bias
{_supplies(env, ("sspd", "vcobuf", "div2", "fll", "outbuf"))}

* vtune from 0.6 V to past vlo and back, then past vhi and back
Vtune vtune_src 0 {ngspice.pwl(points)}
Rtune vtune_src vtune 200
Xwin vtune vlo vhi ib_wincmp win_lo win_hi vdd 0 wincmp
Cwin_lo win_lo 0 10f ; logic input and wire
Cwin_hi win_hi 0 10f

.option method=gear rshunt=1e12
.control
tran 5p {WINDOW_STEP_STOP:g} 0 20p
set filetype=binary
write {name}.raw {' '.join(WINDOW_VECTORS)}
.endc
.end
"""


def comparator_pole(delay, start, target, trip):
    """Time constant (s) of a single pole that carries a step from start towards target past trip in delay."""
    if not delay > 0 or not (min(start, target) < trip < max(start, target)):
        raise ngspice.BenchError(f"a step from {start:g} to {target:g} V does not pass the trip point {trip:.4g} V "
                                 f"after a delay ({delay * 1e9:.3g} ns)")
    return delay / math.log((start - target) / (trip - target))


def window_poles(t, win_lo, win_hi, vdd, trips):
    """(lo, hi) time constants from the step run, trips being the lo_on and hi_on thresholds."""
    poles = []
    for (at, level, which), trip in zip(WINDOW_STEPS, trips):
        flag = win_lo if which == "lo" else win_hi
        rises = measure.crossings(t, flag, vdd / 2, "rise")
        rises = rises[(rises > at) & (rises < at + 30e-9)]
        if rises.size != 1:
            raise ngspice.BenchError(f"win_{which} rose {rises.size} times after the step at {at * 1e9:g} ns, not once")
        if np.interp(at - 1e-9, t, flag) > vdd / 2:
            raise ngspice.BenchError(f"win_{which} was already high before the step at {at * 1e9:g} ns")
        poles.append(comparator_pole(rises[0] - at, FLL_VTUNE, level, trip))
    return tuple(poles)


# divider release run

def release_schedule(events=RELEASE_EVENTS):
    """(reference edges, div_hold changes, releasing edges) of the release run.

    Each event is a reference edge that takes div_hold, RELEASE_HOLD later the edge that releases the divider,
    and RELEASE_WAIT for the first div32 edge. Events are a whole number of clk_div2 periods and a share of
    one apart, so the releases walk over one clk_div2 period in the run."""
    if events < 2:
        raise ngspice.BenchError("the release run needs two or more events")
    clock = 2 / F_VCO
    spacing = math.ceil((RELEASE_HOLD + RELEASE_WAIT) / clock) * clock + clock / events
    edges, holds, releases = [], [], []
    for event in range(events):
        taken = RELEASE_FROM + event * spacing
        edges += [taken, taken + RELEASE_HOLD]
        holds.append((taken - RELEASE_HOLD / 2, taken + RELEASE_HOLD / 2))
        releases.append(taken + RELEASE_HOLD)
    return edges, holds, releases


RELEASE_VECTORS = ("v(ref_clk)", "v(div32)", "v(div_rst)")


def release_deck(env, temp, name="release"):
    vdd = env["vdd"]
    edges, holds, _ = release_schedule()
    stop = edges[-1] + RELEASE_WAIT
    ref_points = [(0.0, 0.0)]
    for rise in edges:
        ref_points += [(rise - FLL_EDGE / 2, 0.0), (rise + FLL_EDGE / 2, vdd),
                       (rise + RELEASE_HOLD / 2 - FLL_EDGE / 2, vdd), (rise + RELEASE_HOLD / 2 + FLL_EDGE / 2, 0.0)]
    hold_points = [(0.0, 0.0)]
    for rise, fall in holds:
        hold_points += [(rise, 0.0), (rise + 0.1e-9, vdd), (fall, vdd), (fall + 0.1e-9, 0.0)]
    clock = 2 / F_VCO
    edge = RELEASE_CLOCK_EDGE
    return f"""* divider latency from its release against the phase of clk_div2, {env['corner']} at {temp:g} degC
{_includes(env, temp)}

* supplies and bias
{_supplies(env, ("sspd", "vcobuf", "div2", "outbuf", "wincmp"))}

* reference, and clk_div2 from a source with div2's edge time at 6.4 GHz / 2, which costs a tenth of the
* oscillator and div2 and moves the release only through its phase
Vref ref_src 0 {ngspice.pwl(ref_points)}
Rref ref_src ref_clk 100
Cref ref_clk 0 30f ; detector's clock input and wire
Vclk clk_src 0 pulse(0 {vdd} 1n {edge:.4g} {edge:.4g} {clock / 2 - edge:.6g} {clock:.6g})
Rclk clk_src clk_div2 100
Vhold div_hold 0 {ngspice.pwl(hold_points)}

* helper for its retiming flip-flop, pump off, and the TSPC chain
Vfll fll_en 0 0
Vwin_lo win_lo 0 0
Vwin_hi win_hi 0 0
Vcp cp_out 0 {FLL_VTUNE}
Xfll ref_clk div32 div_hold fll_en win_lo win_hi ib_fll cp_out fll_active fll_far div_rst vdd 0 fll
Xdivtspc clk_div2 div_rst div32 div128 vdd 0 divtspc
Cactive fll_active 0 10f ; logic input and wire
Cfar fll_far 0 10f
Cdiv32 div32 0 10f ; helper's flip-flop and wire
Cdiv128 div128 0 10f ; logic input and wire

* 1 Gohm node shunts hold the TSPC stages' floating nodes, as on the clock-path deck; with 1 Tohm the operating
* point failed at ss, 125 degC
.option method=trap rshunt=1e9
.control
save {' '.join(RELEASE_VECTORS)}
tran 20p {stop:.6g} 0 20p
set filetype=binary
write {name}.raw {' '.join(RELEASE_VECTORS)}
.endc
.end
"""


def release_latencies(t, ref_clk, div32, vdd, releases):
    """Time from each releasing reference edge, read at the pin, to the first div32 rising edge after it."""
    ref_edges = measure.crossings(t, ref_clk, vdd / 2, "rise")
    div_edges = measure.crossings(t, div32, vdd / 2, "rise")
    latencies = []
    for release in releases:
        near = ref_edges[np.abs(ref_edges - release) < 0.1e-9] if ref_edges.size else ref_edges
        if near.size != 1:
            raise ngspice.BenchError(f"the release run has no reference edge at {release * 1e9:.2f} ns")
        later = div_edges[div_edges > near[0]]
        if later.size == 0 or later[0] - near[0] > RELEASE_WAIT - 0.3e-9:
            found = f"after {(later[0] - near[0]) * 1e9:.3f} ns" if later.size else "never"
            raise ngspice.BenchError(f"the first div32 edge after the release at {near[0] * 1e9:.2f} ns comes "
                                     f"{found}, beyond the run's {RELEASE_WAIT * 1e9:g} ns wait")
        latencies.append(float(later[0] - near[0]))
    return latencies


def release_time(latencies, delay, vco_period=1 / F_VCO, events=RELEASE_EVENTS):
    """(release time, its uncertainty) in s: the first div32 edge after a release is started by the first crossing
    of div2's active phase that comes the release time or later after the releasing edge, and follows it by
    the divider delay, so that every latency minus the delay lies within two VCO periods after it."""
    latencies = np.asarray(latencies, dtype=float)
    if latencies.size < 2 or not np.all(np.isfinite(latencies)):
        raise ngspice.BenchError("the release time needs two or more finite latencies")
    earliest = latencies.max() - delay - 2 * vco_period
    latest = latencies.min() - delay
    if earliest >= latest:
        raise ngspice.BenchError(f"the first div32 edges spread over {(latencies.max() - latencies.min()) * 1e12:.1f} "
                                 f"ps, more than one clk_div2 period")
    if latest - earliest > 3 * 2 * vco_period / events:
        raise ngspice.BenchError(f"the first div32 edges spread over only {(latencies.max() - latencies.min()) * 1e12:.1f}"
                                 f" ps, so the releases did not walk over one clk_div2 period")
    return (earliest + latest) / 2, (latest - earliest) / 2


def parse_figures(text, names):
    """{name: value} from 'fig NAME VALUE' lines; every name asked for must be there once, as a number."""
    figures = {}
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] != ["fig"]:
            continue
        if len(fields) != 3:
            raise ngspice.BenchError(f"unreadable figure line {line!r}")
        try:
            value = float(fields[2])
        except ValueError:
            raise ngspice.BenchError(f"unreadable figure line {line!r}") from None
        if fields[1] in figures:
            raise ngspice.BenchError(f"figure {fields[1]} printed twice")
        figures[fields[1]] = value
    missing = [name for name in names if not math.isfinite(figures.get(name, math.nan))]
    if missing:
        raise ngspice.BenchError(f"no figure {', '.join(missing)}")
    return {name: figures[name] for name in names}


# jobs, each run in its own folder

def _simulate(text, folder, name):
    before = _cpu_s()
    log = ngspice.run(text, folder, name, TIMEOUT_S)
    return log, raw.read(Path(folder) / f"{name}.raw", plot="tran"), (_cpu_s() - before) / 60


def _vectors(data, names):
    return [raw.vector(data, "time")] + [raw.vector(data, name) for name in names]


def _oscillator_job(env, temp, code, vtune, step, folder):
    """Fit run at one temperature, then the detector at that temperature's lock point.

    The check codes are run at the corner's own temperature only.
    """
    before = _cpu_s()
    settings = vco_settings(code, vtune, checks=temp == float(env["temp"]))
    results = _slot_run(env, settings, step, folder / "vco", temp, "vco_fit")
    cpu_vco = (_cpu_s() - before) / 60
    fitted = vco_fit(code, vtune, settings, results)
    lock_v, inside = lock_vtune(fitted["vtune"], fitted["invf2"])
    frequency = 1 / math.sqrt(interp_invf2(lock_v, fitted["vtune"], fitted["invf2"]))

    period = (N + 1 / SWEEP_TURN) / frequency
    stop = SWEEP_FROM + (SWEEP_CYCLES + 1) * period
    _, data, cpu_lock = _simulate(lock_deck(env, temp, code, lock_v, period, stop, step), folder / "lock", "lock")
    t, tank_b, ref_clk, current = _vectors(data, LOCK_VECTORS)
    phases, charges = sampled_charge(t, tank_b, ref_clk, current, env["vdd"], SWEEP_FROM)
    measured = measure.frequency(t, tank_b, measure.mean(t, tank_b, SWEEP_FROM, t[-1]), SWEEP_FROM, t[-1])
    grid, table = charge_table(phases, charges)
    lock_phase, kpd, peak = lock_point(phases, charges)
    residual = charges - fourier_value(fourier_fit(phases, charges), np.deg2rad(phases))
    return {"fit": fitted, "lock_vtune": lock_v, "inside": inside, "frequency": frequency,
            "pd_phase": grid, "pd_charge": table, "lock_phase": lock_phase, "kpd": kpd, "peak": peak,
            "pd_rms": float(np.sqrt(np.mean(residual ** 2))), "lock_offset_hz": measured - frequency,
            "cpu_vco": cpu_vco, "cpu_lock": cpu_lock}


def _divider_job(env, temp, code, vtune, step, folder):
    _, data, cpu = _simulate(divider_deck(env, temp, code, vtune, DIVIDER_STOP, step), folder, "dividers")
    t, tank_b, div32, div128 = _vectors(data, DIVIDER_VECTORS)
    div32_delay, period = divider_delays(t, tank_b, div32, env["vdd"], DIVIDER_FROM)
    div128_delay, _ = divider_delays(t, tank_b, div128, env["vdd"], DIVIDER_FROM)
    return {"div32": div32_delay, "div128": div128_delay, "period": period, "cpu": cpu}


def _fll_run(env, temp, blocks, folder, name, centre=0.0):
    schedule = fll_schedule(blocks, centre)
    _, data, cpu = _simulate(fll_deck(env, temp, schedule, name), folder, name)
    return fll_rows(*_vectors(data, FLL_VECTORS), env["vdd"], schedule), cpu


def _merged(rows):
    """Rows of one level sorted by offset, a repeat within 0.1 ps dropped."""
    kept = []
    for row in sorted(rows):
        if not kept or row[0] - kept[-1][0] > 0.1e-12:
            kept.append(row)
    return kept


def _fll_job(env, temp, levels, folder, ladders=FLL_LADDERS):
    """Helper runs at one temperature: the coarse run, then ladders around each zone edge at FLL_VTUNE, each no
    coarser than the one before, the first with the other cp_out levels beyond the zone when asked."""
    folder = Path(folder)
    vdd = env["vdd"]
    rows, cpu = _fll_run(env, temp, [(FLL_VTUNE, [offset * 1e-9 for offset in FLL_OFFSETS_NS])], folder / "coarse",
                         "fll")
    reference = at_level(rows, FLL_VTUNE)
    offsets, _, active, far = fll_table(reference, vdd)
    flags = {"active": active, "far": far}
    # each edge as (inside, outside) offsets
    bounds = {}
    for name, flag in flags.items():
        (low_set, low_clear), (high_clear, high_set) = zone_intervals(offsets, flag, f"fll_{name}")
        bounds[name] = [(low_clear, low_set), (high_clear, high_set)]
    (_, low), (_, high) = bounds["active"]
    centre = (bounds["active"][0][0] + bounds["active"][1][0]) / 2
    level_blocks = []
    for level in levels:
        if level != FLL_VTUNE:
            level_blocks += [(level, [low - beyond * 1e-9 for beyond in FLL_LEVEL_BEYOND_NS]),
                             (level, [high + beyond * 1e-9 for beyond in FLL_LEVEL_BEYOND_NS])]

    ladder_rows = []
    for round_index, step in enumerate(ladders):
        last = round_index == len(FLL_LADDERS) - 1
        before, beyond = (FLL_LADDER_INSIDE, FLL_LADDER_BEYOND) if last else (step, step)
        plan = [(name, side, ladder(inside - math.copysign(before, outside - inside), outside
                                    + math.copysign(beyond, outside - inside), step))
                for name in bounds for side, (inside, outside) in enumerate(bounds[name])]
        blocks = [(FLL_VTUNE, rungs) for _, _, rungs in plan] + (level_blocks if round_index == 0 else [])
        found, more = _fll_run(env, temp, blocks, folder / f"ladder{round_index}", "fll", centre)
        cpu += more
        rows += found[sum(len(rungs) for _, _, rungs in plan):]
        found = found[:sum(len(rungs) for _, _, rungs in plan)]
        ladder_rows += found
        position = 0
        for name, side, rungs in plan:
            run_rows = found[position:position + len(rungs)]
            position += len(rungs)
            index = 3 if name == "active" else 4
            edge, spacing = ladder_edge([row[1] for row in run_rows], [row[index] > vdd / 2 for row in run_rows],
                                        f"fll_{name} {'high' if side else 'low'} edge")
            bounds[name][side] = ladder_bounds(rungs, edge, spacing)
    edges = {name: tuple((inside + outside) / 2 for inside, outside in bounds[name]) for name in bounds}
    resolution = max(abs(outside - inside) for name in bounds for inside, outside in bounds[name])
    reference = _merged(reference + at_level(ladder_rows, FLL_VTUNE))
    return {"rows": rows + ladder_rows, "reference": reference, "edges": edges, "resolution": resolution, "cpu": cpu}


def _window_job(env, temp, folder):
    folder = Path(folder)
    _, data, cpu = _simulate(window_deck(env, temp), folder, "window")
    t, vtune, win_lo, win_hi = _vectors(data, WINDOW_VECTORS)
    thresholds = window_thresholds(t, vtune, win_lo, win_hi, env["vdd"], RAMP_LOW, RAMP_HIGH)
    _, data, more = _simulate(window_step_deck(env, temp), folder / "steps", "window_steps")
    t, _, win_lo, win_hi = _vectors(data, WINDOW_VECTORS)
    poles = window_poles(t, win_lo, win_hi, env["vdd"], (thresholds[0], thresholds[2]))
    return {"thresholds": thresholds, "poles": poles, "cpu": cpu + more}


def _release_job(env, temp, folder):
    _, data, cpu = _simulate(release_deck(env, temp), folder, "release")
    t, ref_clk, div32, _ = _vectors(data, RELEASE_VECTORS)
    _, _, releases = release_schedule()
    return {"latencies": release_latencies(t, ref_clk, div32, env["vdd"], releases), "cpu": cpu}


def _development_job(env, temp, deck, names, folder):
    """A development deck run on the corner's files, read by its fig lines."""
    folder = Path(folder)
    _corner_files(env, folder, temp)
    before = _cpu_s()
    log = ngspice.run((ROOT / "tb" / f"{deck}.sp").read_text(), folder, deck, TIMEOUT_S)
    return {"figures": parse_figures(log, names), "cpu": (_cpu_s() - before) / 60}


# the corner's fit

FILTER_FIGURES = ("lpf_r", "lpf_c1", "lpf_c2", "vmid_r", "vmid_r_zero")
BIAS_FIGURES = ("vmid", "vlo", "vhi")


def fit_corner(env, temps, step, folder, workers=None):
    """Fit every block at the three temperatures and write the model's parameter file: (path, notes)."""
    temps = [float(temp) for temp in temps]
    if len(temps) != 3 or temps != sorted(temps):
        raise ngspice.BenchError(f"fit temperatures {temps} must be three, ascending")
    corner = float(env["temp"])
    if corner not in temps:
        raise ngspice.BenchError(f"the corner's temperature {corner:g} degC is not among {temps}")
    folder = Path(folder)
    runs = _pooled_runs(env, sorted(set(temps)), step, folder, workers, ALL_PARTS)
    anchor = temps.index(corner)
    delays = divider_delays_at(temps, corner, runs["divider"])
    # The release run is made at the corner's temperature only, and the other temperatures keep its release
    # time, so their latency follows their own divider delay.
    releases = [release_time(runs["release"]["latencies"], delays["div32"][anchor])] * len(temps)
    ratios = level_ratios(runs["helper"][corner]["rows"], FLL_LEVELS, FLL_VTUNE,
                          sum(runs["helper"][corner]["edges"]["active"]) / 2)

    params = loop_entries(env, temps, runs)
    params["fll_cp"] = FLL_LEVELS
    for index, temp in enumerate(temps):
        helper = runs["helper"][temp]
        lo_on, lo_off, hi_on, hi_off = runs["window"][temp]["thresholds"]
        lo_pole, hi_pole = runs["window"][temp]["poles"]
        offsets, charge, active = (np.array([row[k] for row in helper["reference"]]) for k in (0, 1, 2))
        active = (active > env["vdd"] / 2).astype(float)
        for side, name, edge in ((-1, "low", helper["edges"]["active"][0]), (1, "high", helper["edges"]["active"][1])):
            points, levels = side_table(offsets, charge, active, edge, side, ratios[side])
            params[f"fll_{name}_offset_t{index}"] = points
            params.update({f"fll_{name}_charge_t{index}_v{j}": values for j, values in enumerate(levels)})
        params.update({
            f"fll_active_low_t{index}": helper["edges"]["active"][0],
            f"fll_active_high_t{index}": helper["edges"]["active"][1],
            f"fll_far_low_t{index}": helper["edges"]["far"][0], f"fll_far_high_t{index}": helper["edges"]["far"][1],
            f"div32_release_t{index}": releases[index][0],
            f"win_lo_on_t{index}": lo_on, f"win_lo_off_t{index}": lo_off,
            f"win_hi_on_t{index}": hi_on, f"win_hi_off_t{index}": hi_off,
            f"win_lo_tau_t{index}": lo_pole, f"win_hi_tau_t{index}": hi_pole,
        })
    path = write_params(folder / "model_params.txt", params)
    return path, _notes(temps, corner, runs, delays, releases, params)


def divider_delays_at(temps, corner, divider):
    """div32 and div128 delays at each fit temperature, continuous across temperature from the corner's."""
    periods = [divider[temp]["period"] for temp in temps]
    return {name: unwrap_delays([divider[temp][name] for temp in temps], periods, temps.index(corner))
            for name in ("div32", "div128")}


def loop_entries(env, temps, runs):
    """Parameters of the oscillator, detector, dividers, filter and bias at each fit temperature, from the runs of
    a fit."""
    oscillator, filter_figures = runs["oscillator"], runs["filter"]["figures"]
    corner = float(env["temp"])
    delays = divider_delays_at(temps, corner, runs["divider"])
    params = {"vdd": env["vdd"], "temp": temps, "code_ref": runs["code"], "track_ref": TRACK_REF,
              "vtune_ref": oscillator[corner]["lock_vtune"], "lpf_r": filter_figures["lpf_r"],
              "lpf_c1": filter_figures["lpf_c1"], "lpf_c2": filter_figures["lpf_c2"],
              "vmid": runs["bias"]["figures"]["vmid"], "vmid_r": filter_figures["vmid_r"],
              "vmid_r_zero": filter_figures["vmid_r_zero"]}
    for index, temp in enumerate(temps):
        fitted = oscillator[temp]["fit"]
        params.update({
            f"vco_vtune_t{index}": fitted["vtune"], f"vco_invf2_t{index}": fitted["invf2"],
            f"vco_bit_t{index}": fitted["bit"], f"vco_track_t{index}": fitted["track"],
            f"vco_amp_t{index}": fitted["amp"],
            f"pd_phase_t{index}": oscillator[temp]["pd_phase"], f"pd_charge_t{index}": oscillator[temp]["pd_charge"],
            f"div32_delay_t{index}": delays["div32"][index], f"div128_delay_t{index}": delays["div128"][index],
        })
    return params


def fit_loop(env, step, folder, workers=None):
    """The oscillator, detector, divider, filter and bias runs of fit_corner at the corner's temperature alone:
    (their parameters with the temperature given three times, notes)."""
    corner = float(env["temp"])
    runs = _pooled_runs(env, [corner], step, folder, workers, LOOP_PARTS)
    return loop_entries(env, [corner] * 3, runs), _loop_notes(corner, runs)


def _pooled_runs(env, distinct, step, folder, workers, parts):
    """The fit's block runs in a worker pool, checked that the found code reaches F_VCO at the corner."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    workers = ngspice.workers(WORKERS) if workers is None else workers
    context = multiprocessing.get_context("fork")
    with concurrent.futures.ProcessPoolExecutor(max_workers=max(1, workers), mp_context=context) as pool:
        try:
            runs = _fit_runs(pool, env, distinct, step, folder, parts)
        except BaseException:
            pool.shutdown(wait=True, cancel_futures=True)
            raise
    if not runs["oscillator"][float(env["temp"])]["inside"]:
        raise ngspice.BenchError(f"code {runs['code']} does not reach {F_VCO / 1e9:g} GHz inside the fitted vtune points")
    return runs


def _loop_notes(corner, runs):
    result = runs["oscillator"][corner]
    fitted = result["fit"]
    filter_figures = runs["filter"]["figures"]
    notes = {"code_ref": runs["code"], "search_vtune_v": runs["search_vtune"], "vtune_ref_v": result["lock_vtune"],
             "check_error_mhz": max(fitted["check_hz"], key=abs) / 1e6,
             "kvco_mhz_per_v": kvco(result["lock_vtune"], fitted["vtune"], fitted["invf2"]) / 1e6,
             "pd_lock_deg": result["lock_phase"], "kpd_ua_per_rad": result["kpd"] * F_REF * 1e6,
             "lpf_r_ohm": filter_figures["lpf_r"], "lpf_c1_pf": filter_figures["lpf_c1"] * 1e12,
             "lpf_c2_pf": filter_figures["lpf_c2"] * 1e12, "vmid_r_ohm": filter_figures["vmid_r"],
             "vmid_r_zero_ohm": filter_figures["vmid_r_zero"], "vmid_v": runs["bias"]["figures"]["vmid"],
             "div32_delay_ps": runs["divider"][corner]["div32"] * 1e12,
             "div128_delay_ps": runs["divider"][corner]["div128"] * 1e12,
             "cpu_min_search": runs["cpu_search"], "cpu_min_vco": result["cpu_vco"], "cpu_min_lock": result["cpu_lock"],
             "cpu_min_divider": runs["divider"][corner]["cpu"],
             "cpu_min_filter_bias": runs["filter"]["cpu"] + runs["bias"]["cpu"]}
    return {name: float(value) for name, value in notes.items()}


# the runs that a step in lock needs, and those of the helper, its release and the window comparators
LOOP_PARTS = ("oscillator", "divider", "filter", "bias")
ALL_PARTS = LOOP_PARTS + ("helper", "release", "window")


def _fit_runs(pool, env, distinct, step, folder, parts=ALL_PARTS):
    """Every run of the fit: the band search first, the rest as soon as what it needs is known."""
    def submit(label, function, *args):
        return pool.submit(_timed, (label, function, args))

    def place(temp, run):
        return folder / f"t{temp:+g}".replace("+", "p").replace("-", "m") / run

    unknown = set(parts) - set(ALL_PARTS)
    if unknown or not set(LOOP_PARTS) <= set(parts):
        raise ngspice.BenchError(f"fit parts {sorted(parts)}: each must be one of {ALL_PARTS}, and {LOOP_PARTS} "
                                 f"are always run")
    corner = float(env["temp"])
    search = submit("band search", find_code, env, step, folder / "search")
    pending = {}
    if "helper" in parts:
        pending["helper"] = {temp: submit(f"helper runs at {temp:g} degC", _fll_job, env, temp,
                                          FLL_LEVELS if temp == corner else (), place(temp, "fll"),
                                          FLL_LADDERS if temp == corner else FLL_LADDERS[:1])
                             for temp in distinct}
    if "release" in parts:
        pending["release"] = submit("divider release run", _release_job, env, corner, place(corner, "release"))
    if "window" in parts:
        pending["window"] = {temp: submit(f"window comparator run at {temp:g} degC", _window_job, env, temp,
                                          place(temp, "window"))
                             for temp in distinct}
    if "filter" in parts:
        pending["filter"] = submit("tb/lpf_dev.sp", _development_job, env, corner, "lpf_dev", FILTER_FIGURES,
                                   place(corner, "lpf_dev"))
    if "bias" in parts:
        pending["bias"] = submit("tb/bias_dev.sp", _development_job, env, corner, "bias_dev", BIAS_FIGURES,
                                 place(corner, "bias_dev"))
    (code, vtune), cpu_search = search.result()
    pending["oscillator"] = {temp: submit(f"oscillator and detector runs at {temp:g} degC", _oscillator_job, env, temp,
                                          code, vtune, step, place(temp, ""))
                             for temp in distinct}
    if "divider" in parts:
        pending["divider"] = {temp: submit(f"divider run at {temp:g} degC", _divider_job, env, temp, code, vtune, step,
                                           place(temp, "dividers"))
                              for temp in distinct}

    runs = {"code": code, "search_vtune": vtune, "cpu_search": cpu_search}
    for name, futures in pending.items():
        if isinstance(futures, dict):
            runs[name] = {temp: future.result()[0] for temp, future in futures.items()}
        else:
            runs[name] = futures.result()[0]
    return runs


def print_notes(notes):
    for name, value in notes.items():
        print(f"fit {name}: {value:.6g}")


def _notes(temps, corner, runs, delays, releases, params):
    """Figures for the bench's log, one float each."""
    oscillator = runs["oscillator"]
    reference = oscillator[corner]["lock_vtune"]
    notes = {"code_ref": runs["code"], "search_vtune_v": runs["search_vtune"], "vtune_ref_v": reference,
             "check_error_mhz": max(oscillator[corner]["fit"]["check_hz"], key=abs) / 1e6}

    # drift at the corner's lock point
    distinct = sorted(set(temps))
    at_reference = {temp: 1 / math.sqrt(interp_invf2(reference, oscillator[temp]["fit"]["vtune"],
                                                     oscillator[temp]["fit"]["invf2"]))
                    for temp in distinct}
    if len(distinct) > 1:
        notes["vco_drift_mhz_per_c"] = float(np.polyfit(distinct, [at_reference[t] / 1e6 for t in distinct], 1)[0])
        for low, high in zip(distinct, distinct[1:]):
            label = f"{low:+g}_{high:+g}".replace("+", "p").replace("-", "m")
            notes[f"vco_drift_mhz_per_c_{label}"] = (at_reference[high] - at_reference[low]) / 1e6 / (high - low)

    for index, temp in enumerate(temps):
        result = oscillator[temp]
        fitted = result["fit"]
        helper = runs["helper"][temp]
        to_mhz = 0.5 * result["frequency"] ** 3 / 1e6
        notes.update({
            f"vco_mhz_at_vtune_ref_t{index}": at_reference[temp] / 1e6,
            f"lock_vtune_v_t{index}": result["lock_vtune"],
            f"lock_in_range_t{index}": result["inside"],
            f"kvco_mhz_per_v_t{index}": kvco(result["lock_vtune"], fitted["vtune"], fitted["invf2"]) / 1e6,
            f"lsb_mhz_t{index}": fitted["bit"][0] * to_mhz,
            f"track_unit_mhz_t{index}": fitted["track"] * to_mhz,
            f"vco_amp_v_t{index}": fitted["amp"],
            f"pd_lock_deg_t{index}": result["lock_phase"],
            f"kpd_fc_per_rad_t{index}": result["kpd"] * 1e15,
            f"kpd_ua_per_rad_t{index}": result["kpd"] * F_REF * 1e6,
            f"pd_peak_fc_t{index}": result["peak"] * 1e15,
            f"pd_fit_rms_fc_t{index}": result["pd_rms"] * 1e15,
            f"lock_run_offset_mhz_t{index}": result["lock_offset_hz"] / 1e6,
            f"div32_delay_ps_t{index}": delays["div32"][index] * 1e12,
            f"div128_delay_ps_t{index}": delays["div128"][index] * 1e12,
            f"fll_zone_low_ns_t{index}": helper["edges"]["active"][0] * 1e9,
            f"fll_zone_high_ns_t{index}": helper["edges"]["active"][1] * 1e9,
            f"fll_far_low_ns_t{index}": helper["edges"]["far"][0] * 1e9,
            f"fll_far_high_ns_t{index}": helper["edges"]["far"][1] * 1e9,
            f"fll_edge_step_ps_t{index}": helper["resolution"] * 1e12,
            f"div32_release_ns_t{index}": releases[index][0] * 1e9,
            f"div32_release_spread_ps_t{index}": releases[index][1] * 1e12,
            f"div32_latency_min_ns_t{index}": (releases[index][0] + delays["div32"][index]) * 1e9,
            f"div32_latency_max_ns_t{index}": (releases[index][0] + delays["div32"][index] + 2 / F_VCO) * 1e9,
            f"win_lo_tau_ns_t{index}": runs["window"][temp]["poles"][0] * 1e9,
            f"win_hi_tau_ns_t{index}": runs["window"][temp]["poles"][1] * 1e9,
        })
        # least charge a comparison at each edge, at each cp_out level
        for name in ("low", "high"):
            for j, level in enumerate(FLL_LEVELS):
                least = abs(params[f"fll_{name}_charge_t{index}_v{j}"][0 if name == "high" else -1])
                notes[f"fll_least_{name}_fc_at_{level:g}v_t{index}".replace(".", "p")] = least * 1e15
        for name, value in zip(("win_lo_on", "win_lo_off", "win_hi_on", "win_hi_off"),
                               runs["window"][temp]["thresholds"]):
            notes[f"{name}_v_t{index}"] = value

    filter_figures = runs["filter"]["figures"]
    notes.update({"lpf_r_ohm": filter_figures["lpf_r"], "lpf_c1_pf": filter_figures["lpf_c1"] * 1e12,
                  "lpf_c2_pf": filter_figures["lpf_c2"] * 1e12, "vmid_r_ohm": filter_figures["vmid_r"],
                  "vmid_r_zero_ohm": filter_figures["vmid_r_zero"]})
    notes.update({f"{name}_v": value for name, value in runs["bias"]["figures"].items()})

    cpu = {"search": runs["cpu_search"],
           "vco": sum(oscillator[temp]["cpu_vco"] for temp in distinct),
           "lock": sum(oscillator[temp]["cpu_lock"] for temp in distinct)}
    for name in ("divider", "helper", "window"):
        cpu[name] = sum(runs[name][temp]["cpu"] for temp in distinct)
    cpu["release"] = runs["release"]["cpu"]
    cpu["filter_bias"] = runs["filter"]["cpu"] + runs["bias"]["cpu"]
    notes.update({f"cpu_min_{name}": value for name, value in cpu.items()})
    notes["cpu_min_fit"] = sum(cpu.values())
    return {name: float(value) for name, value in notes.items()}
