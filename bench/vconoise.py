"""VCO phase noise from charge kicks on the extracted core and .noise at the cycle's bias points."""
import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import ngspice, vco  # noqa: E402
from pllmeas import isf, measure, raw  # noqa: E402
from pllmeas.phasenoise import OFFSETS_HZ  # noqa: E402

F_NOMINAL = 6.4e9
STEP = 1 / (200 * F_NOMINAL)
BOLTZMANN = 1.380649e-23

# kicks
# 2 % of q_max (0.58 pC at tt). Kicks of 1 % and 2 % read the same Gamma_rms within 0.2 %, and the larger
# one halves the scatter that the crossings' numerical noise leaves on Gamma.
KICK_CHARGE = 12e-15
KICKS = 30
KICK_EDGE = 2 * STEP
KICK_TOP = 2 * STEP
# At 4 ns after the quick start the swing is within 1 % of its final value. What drift is left comes from
# the pair's gate bias, which settles over tens of ns, and each kick's fit takes it out as curvature.
SETTLE = 4e-9
SPACING_CYCLES = 5
TAIL_CYCLES = 7
# A kick leaves no change of period that stands out from the drift (under 2 fs at tt), so the phase has
# settled by the first crossing after it. The crossings of the first 0.25 ns are skipped all the same.
AFTER_KICK = 0.25e-9
# Each kick sits frac(ALPHA k^2) of a cycle later than its slot. The quadratic term spreads the phases over
# the cycle whatever the true period, where a step of 1/30 cycle would collapse them if the true period
# differed by 1/150.
ALPHA = math.sqrt(2) - 1

# bias points
BIAS_POINTS = 12
HOLD_HENRY = 1e3
NOISE_FROM = 1e4
NOISE_TO = 1e10
NOISE_DECADE = 10
SUM_TOLERANCE = 0.02

CORE_PORTS = "tank_a tank_b vtune code5 code4 code3 code2 code1 code0 track3 track2 track1 track0 vbn vdd_vco 0"
PARTS = {"core": "xcore", "coil": "xcoil", "vcobuf": "xbuf", "sspd": "xpd", "bias": "xbias"}
GROUPS = {"vco": ("core", "coil", "vcobuf", "sspd"), "bias": ("bias",)}


# kick schedule

def kick_times(start=SETTLE, count=KICKS, period=1 / F_NOMINAL):
    """Centre time of every kick."""
    index = np.arange(count)
    return start + (index * SPACING_CYCLES + np.mod(ALPHA * index ** 2, 1.0)) * period


def kick_source(times, charge=KICK_CHARGE):
    """Current pulses into tank_a, drawn from tank_b, each carrying the given charge."""
    height = charge / (KICK_EDGE + KICK_TOP)
    half = KICK_EDGE + KICK_TOP / 2
    points = [(0.0, 0.0)]
    for centre in times:
        points += [(centre - half, 0.0), (centre - half + KICK_EDGE, height),
                   (centre + half - KICK_EDGE, height), (centre + half, 0.0)]
    # Write twelve digits. ngspice.pwl keeps six, which moves a late kick's edges by up to 0.1 ps and its
    # charge by 2 %.
    corners = " ".join(f"{time:.12g} {current:.9g}" for time, current in points)
    return f"Iisf tank_b tank_a pwl({corners})"


# netlist

def core_subcircuit(netlist_text):
    """(ports, body lines, internal nets) of vco_core in the netlist.

    Only nets on a device count. Extraction leaves wire nets that reach the rest through capacitors
    alone, and those need no hold.
    """
    found = re.search(r"^\.subckt\s+vco_core\s+([^\n]*)\n(.*?)^\.ends", netlist_text, flags=re.M | re.S | re.I)
    if not found:
        raise ngspice.BenchError("netlist has no vco_core subcircuit")
    ports = found.group(1).split()
    body = re.sub(r"\n\+", " ", found.group(2)).splitlines()
    nets = []
    for line in body:
        words = [word for word in line.split(";")[0].split() if "=" not in word]
        if not words or words[0][0] in "*.":
            continue
        kind = words[0][0].lower()
        if kind == "x":
            nets += [net for net in words[1:-1] if net not in nets]
        elif kind not in "rc":
            raise ngspice.BenchError(f"vco_core: unexpected element {words[0]}")
    internal = [net for net in nets if net not in ports and net != "0"]
    if "gate_p" not in internal or "gate_n" not in internal:
        raise ngspice.BenchError("vco_core: no gate_p or gate_n among its internal nets")
    return ports, body, internal


def coil_elements(netlist_text):
    """(henry, ohm) of the coil's series branch."""
    found = re.search(r"^\.subckt\s+coil\b(.*?)^\.ends", netlist_text, flags=re.M | re.S | re.I)
    values = {}
    for line in found.group(1).splitlines() if found else []:
        words = line.split(";")[0].split()
        if len(words) == 4 and words[0][0].lower() in "lr" and words[0][1:].lower() == "s":
            values[words[0][0].lower()] = words[3]
    if set(values) != {"l", "r"}:
        raise ngspice.BenchError("netlist has no coil with a series Ls and Rs")
    scale = {"n": 1e-9, "p": 1e-12, "": 1.0}
    numbers = {}
    for kind, text in values.items():
        parsed = re.fullmatch(r"([0-9.]+(?:e[+-]?[0-9]+)?)([np]?)", text.lower())
        if not parsed:
            raise ngspice.BenchError(f"coil: cannot read the value {text!r}")
        numbers[kind] = float(parsed.group(1)) * scale[parsed.group(2)]
    return numbers["l"], numbers["r"]


# transient with kicks

def kick_deck(env, code, units, vtune, internal, times, stop, name="isf"):
    """The vco bench's deck at one setting, with the kicks and the core's nets saved."""
    text = vco.deck(env, [(code, vtune, 0.0, units)], stop, STEP, name, quick_start=True)
    head, found, _ = text.partition("\n.control\n")
    if not found:
        raise ngspice.BenchError("vco deck has no control section")
    vectors = " ".join(["v(tank_a)", "v(tank_b)", "i(l.xcoil.ls)"] + [f"v(xcore.{net})" for net in internal])
    return f"""{head}

* charge kicks
{kick_source(times)}

.control
save {vectors}
tran {STEP:.6g} {stop:.6g} 0 {STEP:.6g}
set filetype=binary
write {name}.raw {vectors}
.endc
.end
"""


def read_kicks(data, times):
    """f_osc, amplitude, charge swing, theta and shift of every kick, and a quiet cycle after the last kick."""
    t = raw.vector(data, "time")
    diff = raw.vector(data, "v(tank_a)") - raw.vector(data, "v(tank_b)")
    rises = measure.crossings(t, diff, 0.0, "rise")
    falls = measure.crossings(t, diff, 0.0, "fall")
    tail = (times[-1] + AFTER_KICK, t[-1])
    f_osc = measure.frequency(t, diff, 0.0, *tail)
    amplitude = measure.amplitude(t, diff, *tail)
    swing = measure.amplitude(t, raw.vector(data, "i(l.xcoil.ls)"), *tail) / (2 * math.pi * f_osc)

    margin = 2 * STEP + KICK_EDGE
    edges = [times[0] - SPACING_CYCLES / F_NOMINAL] + list(times) + [t[-1] + margin]
    theta, shift = [], []
    for index, kick in enumerate(times):
        start = edges[index] + (AFTER_KICK if index else 0.0)
        before = (start, kick - margin)
        after = (kick + AFTER_KICK, edges[index + 2] - margin)
        phase, added = isf.kick_response(rises, kick, before, after, falls)
        theta.append(phase)
        shift.append(added)

    cycle_start = rises[(rises >= tail[0]) & (rises < tail[1] - 1.2 / f_osc)][-1]
    return f_osc, amplitude, swing, np.array(theta), np.array(shift), cycle_start


# noise at the bias points

def noise_deck(env, code, units, vtune, core, points, control, name):
    """Deck with the tank held by ideal sources and every internal net of the core held at DC only.

    A net is held through HOLD_HENRY, a short in the operating point and open from 10 kHz up, so vbn's
    noise still reaches the pair's gates and the varactors at the noise frequencies. The output is
    (i_a - i_b) / 2, the differential current that the devices drive into the held tank. The part they
    drive into both nodes alike is left out, as the kicks are differential too.

    Note that a static bias point cannot show noise that modulates a capacitance. Noise on vbn that moves
    the varactors, or the slow self-bias of the pair's gates, reaches the phase without a current into
    the held tank, so the low-offset part of the bias block's share comes out low.
    """
    ports, body, internal = core
    first = points[0]
    text = vco.deck(env, [(code, vtune, 0.0, units)], 1e-9, STEP, name, quick_start=True)
    head, found, _ = text.partition("\n.control\n")
    line = re.search(r"^Xcore .* vco_core$", head, flags=re.M)
    if not found or not line:
        raise ngspice.BenchError("vco deck has no core instance or no control section")
    held = " ".join(f"held_{net}" for net in internal)
    head = head.replace(line.group(0), f"Xcore {CORE_PORTS} {held} vco_core_probe")
    probe = "\n".join([f".subckt vco_core_probe {' '.join(ports + internal)}"] + body + [".ends vco_core_probe"])
    holds = [f"Vhold_a tank_a 0 dc {first['tank_a']:.9g} ac 1", f"Vhold_b tank_b 0 dc {first['tank_b']:.9g}",
             "Hsense_a sense_a 0 Vhold_a 0.5", "Hsense_b sense_b 0 Vhold_b 0.5"]
    for net in internal:
        holds += [f"Vhold_{net} hold_{net} 0 dc {first[net]:.9g}", f"Lhold_{net} hold_{net} held_{net} {HOLD_HENRY:g}"]
    newline = "\n"
    return f"""{head}

* core with its internal nets brought out
{probe}

* holds at the bias point
{newline.join(holds)}

.option sparse
.control
{control}
.endc
.end
"""


def alter_lines(point, internal):
    lines = [f"alter vhold_a dc = {point['tank_a']:.9g}", f"alter vhold_b dc = {point['tank_b']:.9g}"]
    return lines + [f"alter vhold_{net} dc = {point[net]:.9g}" for net in internal]


def noise_command(start=NOISE_FROM, stop=NOISE_TO, per_decade=NOISE_DECADE):
    return f"noise v(sense_a, sense_b) vhold_a dec {per_decade} {start:g} {stop:g} 1"


def device_names(log):
    """Devices in ngspice's listing of the noise1 plot.

    ngspice lists onoise_<device> and one onoise_<device>_<generator> for each of the device's noise
    generators. A name is a generator's when another listed name followed by '_' begins it.
    """
    names = re.findall(r"^\s+onoise_(\S+)\s*:", log, flags=re.M)
    names = [name for name in dict.fromkeys(names) if name != "spectrum"]
    devices = [name for name in names if not any(name.startswith(other + "_") for other in names if other != name)]
    if not devices:
        raise ngspice.BenchError("the noise listing names no device")
    return devices


def part_of(device):
    path = device.split(".")
    for part, instance in PARTS.items():
        if len(path) > 1 and path[1] == instance:
            return part
    return "bench"


def bias_noise(env, code, units, vtune, core, points, folder):
    """Frequency and {device: densities (bias points by frequencies)} of the differential current, A^2/Hz."""
    # Given a points-per-summary argument, ngspice's .noise keeps every device's own output noise in the
    # noise1 plot, PSP devices through OSDI included. The names come from a first short run, and the device
    # densities must add up to the total at every frequency, so no device can be missed.
    internal = core[2]
    listing = "\n".join(["op", noise_command(1e6, 1e7, 1), "setplot noise1", "display"])
    log = ngspice.run(noise_deck(env, code, units, vtune, core, points, listing, "noise_names"),
                      folder, "noise_names", 10 * 60)
    devices = device_names(log)

    vectors = " ".join(["onoise_spectrum"] + [f"onoise_{device}" for device in devices])
    steps = []
    for index, point in enumerate(points):
        steps += alter_lines(point, internal)
        steps += ["op", noise_command(), "setplot noise1", "set filetype=binary",
                  f"write noise_{index}.raw frequency {vectors}", "destroy all"]
    ngspice.run(noise_deck(env, code, units, vtune, core, points, "\n".join(steps), "noise"),
                folder, "noise", 20 * 60)

    densities = {device: [] for device in devices}
    frequency = None
    for index in range(len(points)):
        data = raw.read(Path(folder) / f"noise_{index}.raw")
        if frequency is None:
            frequency = raw.vector(data, "frequency")
        elif not np.array_equal(frequency, raw.vector(data, "frequency")):
            raise ngspice.BenchError(f"noise_{index}: the frequencies differ from the first bias point's")
        total = raw.vector(data, "onoise_spectrum") ** 2
        summed = np.zeros_like(total)
        for device in devices:
            density = raw.vector(data, f"onoise_{device}") ** 2
            densities[device].append(density)
            summed += density
        worst = float(np.max(np.abs(summed / total - 1)))
        if worst > SUM_TOLERANCE:
            raise ngspice.BenchError(f"noise_{index}: the devices add up to the total only within {100 * worst:.1f} %")
    return frequency, {device: np.array(rows) for device, rows in densities.items()}


# the whole measurement

def vco_sources(env, folder, code, units, vtune):
    """Free-running phase noise of the VCO devices and of the bias block at one setting."""
    folder = Path(folder)
    cpu_start = ngspice.cpu_minutes()
    netlist = Path(env["netlist"]).read_text()
    core = core_subcircuit(netlist)
    internal = core[2]

    # ISF
    times = kick_times()
    stop = times[-1] + TAIL_CYCLES / F_NOMINAL
    ngspice.run(kick_deck(env, code, units, vtune, internal, times, stop), folder, "isf", 30 * 60)
    data = raw.read(folder / "isf.raw")
    f_osc, amplitude, q_max, theta, shift, cycle_start = read_kicks(data, times)
    phases, gamma = isf.from_kicks(theta, shift, KICK_CHARGE, q_max)

    # bias points over the last quiet cycle
    t = raw.vector(data, "time")
    instants = cycle_start + np.arange(BIAS_POINTS) / (BIAS_POINTS * f_osc)
    bias_theta = np.mod(isf.RISING_PHASE + 2 * math.pi * np.arange(BIAS_POINTS) / BIAS_POINTS, 2 * math.pi)
    nodes = {"tank_a": "v(tank_a)", "tank_b": "v(tank_b)"} | {net: f"v(xcore.{net})" for net in internal}
    waves = {net: raw.vector(data, name) for net, name in nodes.items()}
    points = [{net: float(np.interp(instant, t, wave)) for net, wave in waves.items()} for instant in instants]

    # conversion, device by device
    frequency, densities = bias_noise(env, code, units, vtune, core, points, folder)
    if frequency.size < OFFSETS_HZ.size or not np.allclose(frequency[:OFFSETS_HZ.size], OFFSETS_HZ, rtol=1e-6):
        raise ngspice.BenchError("the noise frequencies do not begin with the offset grid")
    parts = {part: np.zeros(OFFSETS_HZ.size) for part in (*PARTS, "bench")}
    for device, density in densities.items():
        carrier = np.exp([np.interp(math.log(f_osc), np.log(frequency), np.log(row)) for row in density])
        offsets = density[:, :OFFSETS_HZ.size]
        parts[part_of(device)] += isf.cyclostationary(OFFSETS_HZ, q_max, phases, gamma, bias_theta, carrier, offsets)

    return {
        "f_osc_hz": f_osc,
        "q_max_c": q_max,
        "gamma_rms": isf.rms(phases, gamma),
        "gamma_dc": isf.mean(phases, gamma),
        "isf": (phases, gamma),
        "sources": {group: sum(parts[part] for part in members) for group, members in GROUPS.items()},
        "parts": parts,
        "amplitude_v": amplitude,
        "bias_theta": bias_theta,
        "cpu_min": ngspice.cpu_minutes() - cpu_start,
    }


def textbook(env, result, offset):
    """L(offset) in dBc/Hz of an LC oscillator whose only noise is its coil's loss, at the measured swing."""
    henry, ohm = coil_elements(Path(env["netlist"]).read_text())
    omega = 2 * math.pi * result["f_osc_hz"]
    parallel = (omega * henry) ** 2 / ohm
    kelvin = env["temp"] + 273.15
    return 10 * math.log10(BOLTZMANN * kelvin / (parallel * result["q_max_c"] ** 2 * (2 * math.pi * offset) ** 2))


def level(s_phi, offset):
    return float(isf.dbc(np.exp(np.interp(math.log(offset), np.log(OFFSETS_HZ), np.log(s_phi))))[0])


def body():
    parser = argparse.ArgumentParser(description="VCO-side phase-noise sources at one setting")
    parser.add_argument("setting", nargs="+", help="a fit parameter file, or CODE UNITS VTUNE")
    args = parser.parse_args()
    env = ngspice.environment()
    if len(args.setting) == 1:
        from bench import fit
        params = fit.read_params(args.setting[0])
        code, units, vtune = int(params["code_ref"]), int(params["track_ref"]), float(params["vtune_ref"])
    elif len(args.setting) == 3:
        code, units, vtune = int(args.setting[0]), int(args.setting[1]), float(args.setting[2])
    else:
        raise ngspice.BenchError("give a fit parameter file, or CODE UNITS VTUNE")

    result = vco_sources(env, env["dir"] / "vconoise", code, units, vtune)
    print(f"VCO phase noise at code {code}, {units} units, {vtune:.3f} V on the extracted core "
          "(estimates from .noise and the ISF)")
    figures = {"f_osc_ghz": result["f_osc_hz"] / 1e9, "amplitude_v": result["amplitude_v"],
               "q_max_fc": result["q_max_c"] * 1e15, "gamma_rms": result["gamma_rms"],
               "gamma_dc": result["gamma_dc"]}
    total = sum(result["sources"].values())
    spectra = {**result["sources"], **{f"part_{name}": s for name, s in result["parts"].items()}, "total": total}
    for name, s_phi in spectra.items():
        for offset, label in ((1e5, "100k"), (1e6, "1m"), (1e7, "10m")):
            figures[f"l_{name}_{label}_dbc"] = level(s_phi, offset)
    figures["l_coil_only_textbook_1m_dbc"] = textbook(env, result, 1e6)
    figures["cpu_min"] = result["cpu_min"]
    ngspice.report(figures)


if __name__ == "__main__":
    ngspice.main(body)
