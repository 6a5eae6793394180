"""VCO phase noise from charge kicks on the extracted core and .noise at the cycle's bias points."""
import argparse
import concurrent.futures
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import loopnoise, ngspice, vco  # noqa: E402
from pllmeas import isf, measure, phasenoise, raw  # noqa: E402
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

# The noise runs see vbn through 1 kH and hold the core's side at AC with 1 F, so the bias reaches the
# tank there only through the buffer's and the detector's branch currents. Its path through vbn is the
# slow FM path below.
CORE_PORTS = ("tank_a tank_b vtune code5 code4 code3 code2 code1 code0 track3 track2 track1 track0 vbn_core "
              "vdd_vco 0")
HOLD_FARAD = 1.0
# (i_a - i_b) / 2 is the differential current into the held tank, 0.5 V an ampere
SENSE_GAIN = 0.5
PARTS = {"core": "xcore", "coil": "xcoil", "vcobuf": "xbuf", "sspd": "xpd", "bias": "xbias"}
GROUPS = {"vco": ("core", "coil", "vcobuf", "sspd"), "bias": ("bias",)}
BIAS_GROUP = ("xbias",)

# slow FM paths
# Steps of vbn at the core and of every supply, after the quick start has settled. The response is read
# over 40 ns from the oscillator's zero crossings, and the last 10 ns must be flat.
FM_STEP = 3e-12
FM_AT = 60e-9
FM_WINDOW = 10e-9
FM_SETTLE = 30e-9
FM_EDGE = 20e-12
FM_SIZE_V = {"vbn": 10e-3, "vdd": 20e-3}
FM_FLAT = 0.05
FM_NODES = {"vbn": "v(vbn_core)", "vdd": "v(vdd_vco)"}
# the coil's share must agree with Leeson's formula for the same tank within this
LEESON_DB = 1.0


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

    A net is held through HOLD_HENRY, a short in the operating point and open from 10 kHz up. The output
    is (i_a - i_b) / 2, the differential current that the devices drive into the held tank. The part they
    drive into both nodes alike is left out, as the kicks are differential too.

    Note that a static bias point cannot show noise that modulates a capacitance, such as the slow
    self-bias of the pair's gates or the varactors' bias moving with vbn.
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
             f"Hsense_a sense_a 0 Vhold_a {SENSE_GAIN:g}", f"Hsense_b sense_b 0 Vhold_b {SENSE_GAIN:g}",
             f"Lhold_vbn vbn vbn_core {HOLD_HENRY:g}", f"Chold_vbn vbn_core 0 {HOLD_FARAD:g}"]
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


# slow FM through vbn and the supply

def step_deck(env, code, units, vtune, node, name):
    """The vco bench's deck at one setting with a small step at FM_AT, of vbn at the core or of every supply.

    For the supply step, 1 F holds vbn, so the run gives the supply's direct path only. Its path through
    the bias follows from the vbn step and vbn's AC response to the supply.
    """
    if node not in FM_SIZE_V:
        raise ngspice.BenchError(f"no step defined for node {node!r}")
    vdd = env["vdd"]
    size = FM_SIZE_V[node]
    stop = FM_AT + FM_SETTLE + FM_WINDOW
    text = vco.deck(env, [(code, vtune, 0.0, units)], stop, FM_STEP, name, quick_start=True)
    head, found, _ = text.partition("\n.control\n")
    if not found:
        raise ngspice.BenchError("vco deck has no control section")

    def stepped(level):
        return f"pwl(0 {level:.6g} {FM_AT:.6g} {level:.6g} {FM_AT + FM_EDGE:.6g} {level + size:.6g})"

    if node == "vbn":
        line = re.search(r"^(Xcore .*) vbn (vdd_vco 0 vco_core)$", head, flags=re.M)
        if not line:
            raise ngspice.BenchError("vco deck has no core instance on vbn")
        head = head.replace(line.group(0), f"{line.group(1)} vbn_core {line.group(2)}")
        head += f"\n\n* step of vbn at the core\nVstep vbn_core vbn {stepped(0.0)}"
    else:
        for source, net in (("Vdd", "vdd"), ("Vddvco", "vdd_vco")):
            line = re.search(rf"^{source} {net} 0 \S+$", head, flags=re.M)
            if not line:
                raise ngspice.BenchError(f"vco deck has no supply {source}")
            head = head.replace(line.group(0), f"{source} {net} 0 dc {vdd:g} {stepped(vdd)}")
        head += f"\n\n* vbn held through the step\nChold_vbn vbn 0 {HOLD_FARAD:g}"
    vectors = f"v(tank_a) v(tank_b) {FM_NODES[node]}"
    return f"""{head}

.control
save {vectors}
tran {FM_STEP:.6g} {stop:.6g} 0 {FM_STEP:.6g}
set filetype=binary
write {name}.raw {vectors}
.endc
.end
"""


def fm_response(t, diff, node, at=FM_AT, settle=FM_SETTLE, window=FM_WINDOW):
    """Frequency response of the oscillator to a step of one node at `at`.

    diff is the differential tank voltage and node the stepped node's voltage. Returns the settled gain
    k0 (Hz/V) from the frequencies in a window before the step and one after it has settled, the node's
    step dv, and the gain of every cycle in between (times from the step, Hz/V).
    """
    try:
        before = (at - window, at)
        after = (at + settle, at + settle + window)
        f_before = measure.frequency(t, diff, 0.0, *before)
        f_after = measure.frequency(t, diff, 0.0, *after)
        dv = measure.mean(t, node, *after) - measure.mean(t, node, *before)
        halves = [[measure.frequency(t, diff, 0.0, start, start + window / 2),
                   measure.frequency(t, diff, 0.0, start + window / 2, stop)] for start, stop in (before, after)]
        rises = measure.crossings(t, diff, 0.0, "rise")
    except measure.MeasureError as error:
        raise ngspice.BenchError(f"step response: {error}") from None
    if not abs(dv) > 1e-6:
        raise ngspice.BenchError(f"the stepped node moved by {dv * 1e3:.4g} mV")

    rises = rises[(rises >= at) & (rises <= after[1])]
    periods = np.diff(rises)
    times = (rises[1:] + rises[:-1]) / 2 - at
    gain = (1 / periods - f_before) / dv
    k0 = (f_after - f_before) / dv
    # A single period carries some numerical noise, so the response's excursion is read over 8 cycles.
    if gain.size < 16:
        raise ngspice.BenchError(f"{gain.size} cycles after the step, too few")
    smooth = np.convolve(gain, np.ones(8) / 8, mode="valid")
    excursion = max(float(np.max(np.abs(smooth))), abs(k0)) * abs(dv)
    for (first, second), name in zip(halves, ("before", "after")):
        if abs(second - first) > FM_FLAT * excursion:
            raise ngspice.BenchError(f"the frequency is not settled {name} the step: its halves read "
                                     f"{first / 1e9:.6f} and {second / 1e9:.6f} GHz against a response of "
                                     f"{excursion / 1e6:.3f} MHz")
    return {"k0": k0, "dv": dv, "f_before": f_before, "times": times, "gain": gain, "periods": periods}


def fm_transfer(response, offsets):
    """Complex FM gain K(f) (Hz/V) at the offsets, from a step response.

    K(jw) = k0 + jw times the integral of (gain(t) - k0) e^(-jwt), the response having settled to k0.
    Each period carries some 10 to 15 fs of numerical noise from the 3 ps steps, which enters K(f) in
    proportion to the offset squared: a 10 mV step reads K within a few % up to 40 MHz and within 20 %
    at 100 MHz.
    """
    offsets = np.asarray(offsets, dtype=float)
    omega = 2 * math.pi * offsets[:, None]
    settling = (response["gain"] - response["k0"]) * response["periods"]
    return response["k0"] + 1j * omega[:, 0] * np.sum(settling * np.exp(-1j * omega * response["times"]), axis=1)


def fm_step(env, code, units, vtune, node, folder):
    name = f"step_{node}"
    ngspice.run(step_deck(env, code, units, vtune, node, name), folder, name, 30 * 60)
    data = raw.read(Path(folder) / f"{name}.raw")
    t = raw.vector(data, "time")
    diff = raw.vector(data, "v(tank_a)") - raw.vector(data, "v(tank_b)")
    response = fm_response(t, diff, raw.vector(data, FM_NODES[node]))
    response["k"] = fm_transfer(response, OFFSETS_HZ)
    return response


def vbn_deck(env, code, units, vtune):
    """The oscillator at rest at one setting: vbn's noise from the bias and its AC response to the supply."""
    text = vco.deck(env, [(code, vtune, 0.0, units)], 1e-9, STEP, "vbn", quick_start=True)
    head, found, _ = text.partition("\n.control\n")
    if not found:
        raise ngspice.BenchError("vco deck has no control section")
    for source, net in (("Vdd", "vdd"), ("Vddvco", "vdd_vco")):
        line = re.search(rf"^{source} {net} 0 (\S+)$", head, flags=re.M)
        if not line:
            raise ngspice.BenchError(f"vco deck has no supply {source}")
        head = head.replace(line.group(0), f"{source} {net} 0 dc {line.group(1)} ac 1")
    span = (OFFSETS_HZ[0], OFFSETS_HZ[-1])
    sweep, _ = loopnoise.sweep(span)
    return f"""{head}
.option sparse
.control
op
ac {sweep}
wrdata vbn_ac.txt v(vbn)
set sqrnoise
{loopnoise.noise_control("v(vbn)", span, "vbn", "vdd")}
.endc
.end
"""


def vbn_noise(env, code, units, vtune, folder):
    """(vbn's noise density from the bias block, V^2/Hz, and vbn's complex response to the supply) on the grid."""
    span = (OFFSETS_HZ[0], OFFSETS_HZ[-1])
    _, results = loopnoise.run_noise(vbn_deck(env, code, units, vtune), folder, "vbn", {"vbn": span})
    result = results["vbn"]
    if not np.allclose(result["frequency"], OFFSETS_HZ, rtol=1e-6):
        raise ngspice.BenchError("vbn: the noise frequencies are not the offset grid")
    parts, _ = loopnoise.noise_groups(*result["spectrum"], "onoise_spectrum", (BIAS_GROUP,))
    try:
        table = np.loadtxt(Path(folder) / "vbn_ac.txt", ndmin=2)
    except (OSError, ValueError) as error:
        raise ngspice.BenchError(f"vbn: no AC response ({error})") from None
    if table.shape != (OFFSETS_HZ.size, 3) or not np.allclose(table[:, 0], OFFSETS_HZ, rtol=1e-6):
        raise ngspice.BenchError(f"vbn: the AC response has shape {table.shape}, not the offset grid")
    return parts[BIAS_GROUP], table[:, 1] + 1j * table[:, 2]


def slow_fm(env, code, units, vtune, folder):
    """Gains K(f) of vbn and of the supply, with vbn's noise, at one setting."""
    folder = Path(folder)
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        steps = {node: pool.submit(fm_step, env, code, units, vtune, node, folder / f"step_{node}")
                 for node in FM_SIZE_V}
        try:
            responses = {node: future.result() for node, future in steps.items()}
        except BaseException:
            pool.shutdown(wait=True, cancel_futures=True)
            raise
    density, supply_to_vbn = vbn_noise(env, code, units, vtune, folder / "vbn_noise")
    supply = responses["vdd"]["k"] + responses["vbn"]["k"] * supply_to_vbn
    return {"vbn": responses["vbn"], "direct": responses["vdd"], "supply_gain": supply,
            "supply_to_vbn": supply_to_vbn, "vbn_density": density,
            "vbn_s_phi": fm_phase(responses["vbn"]["k"], density)}


def fm_phase(gain, density, offsets=OFFSETS_HZ):
    """S_phi (rad^2/Hz) of a node's noise density (V^2/Hz) through a complex FM gain (Hz/V)."""
    return np.abs(gain) ** 2 * np.asarray(density, dtype=float) / np.asarray(offsets, dtype=float) ** 2


# the coil against Leeson's formula

def coil_deck(env, f_osc):
    return f"""* coil alone at {f_osc / 1e9:.6g} GHz, {env['corner']}
.include {env['header']}
.include {env['netlist']}
Xcoil tank_a tank_b 0 coil
Va tank_a 0 dc 0 ac 0.5
Vb tank_b 0 dc 0 ac 0.5 180
.control
ac lin 1 {f_osc:.9g} {f_osc:.9g}
let delivered = (i(vb) - i(va)) / 2
let g = real(delivered)
echo "fig coil_g $&g"
.endc
.end
"""


def coil_conductance(env, f_osc, folder):
    """The coil's differential loss conductance (S) at the oscillation frequency, all its branches included."""
    log = ngspice.run(coil_deck(env, f_osc), folder, "coil", 5 * 60)
    lines = [line.split() for line in log.splitlines() if line.startswith("fig coil_g ")]
    if len(lines) != 1 or len(lines[0]) != 3:
        raise ngspice.BenchError("coil: no conductance in the log")
    conductance = float(lines[0][2])
    if not conductance > 0:
        raise ngspice.BenchError(f"coil: a loss conductance of {conductance:.4g} S")
    return conductance


def tank(env, result, conductance):
    """Leeson's tank from the run: C is the coil's charge swing over the voltage swing."""
    omega = 2 * math.pi * result["f_osc_hz"]
    capacitance = result["q_max_c"] / result["amplitude_v"]
    resistance = 1 / conductance
    return {"f0": result["f_osc_hz"], "r": resistance, "c": capacitance, "l": 1 / (omega ** 2 * capacitance),
            "q": omega * capacitance * resistance, "amplitude": result["amplitude_v"],
            "power": result["amplitude_v"] ** 2 / (2 * resistance), "temp": env["temp"]}


def leeson_check(coil, tank_figures, offsets=OFFSETS_HZ, limit_db=LEESON_DB):
    """Largest difference (dB) of the coil's ISF share from Leeson's formula; raises beyond limit_db."""
    expected = phasenoise.leeson(offsets, tank_figures["f0"], tank_figures["q"], tank_figures["power"],
                                 tank_figures["temp"])
    coil = np.asarray(coil, dtype=float)
    if coil.shape != expected.shape or not np.all(coil > 0):
        raise ngspice.BenchError("the coil's share must be positive at every offset")
    difference = 10 * np.log10(coil / expected)
    worst = float(difference[np.argmax(np.abs(difference))])
    if abs(worst) > limit_db:
        raise ngspice.BenchError(f"the coil's share is {worst:+.2f} dB from Leeson's formula for the same tank "
                                 f"(Q {tank_figures['q']:.2f}, {tank_figures['r']:.1f} ohm, "
                                 f"{tank_figures['amplitude']:.3f} V), more than {limit_db:g} dB")
    return worst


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
        carrier = np.array([loopnoise.on_grid(frequency, row, [f_osc])[0] for row in density])
        offsets = density[:, :OFFSETS_HZ.size]
        parts[part_of(device)] += isf.cyclostationary(OFFSETS_HZ, q_max, phases, gamma, bias_theta, carrier, offsets)

    # The noise runs held vbn at AC, so the ISF sum has no part of vbn's noise, near the carrier or at
    # the offset. That path comes in once, through the step's gain.
    sources = {group: sum(parts[part] for part in members) for group, members in GROUPS.items()}
    fm = slow_fm(env, code, units, vtune, folder / "fm")
    sources["vbn"] = fm["vbn_s_phi"]

    result = {
        "f_osc_hz": f_osc,
        "q_max_c": q_max,
        "gamma_rms": isf.rms(phases, gamma),
        "gamma_dc": isf.mean(phases, gamma),
        "isf": (phases, gamma),
        "sources": sources,
        "parts": parts,
        "fm": fm,
        "amplitude_v": amplitude,
        "bias_theta": bias_theta,
    }
    result["tank"] = tank(env, result, coil_conductance(env, f_osc, folder / "coil"))
    result["leeson_db"] = leeson_check(parts["coil"], result["tank"])
    result["cpu_min"] = ngspice.cpu_minutes() - cpu_start
    return result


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
    figures.update(fm_figures(result))
    figures.update(tank_figures(result))
    figures["cpu_min"] = result["cpu_min"]
    ngspice.report(figures)


def fm_figures(result):
    """The slow FM paths' gains and vbn's noise, settled and at a few offsets."""
    fm = result["fm"]
    figures = {"k_vbn_mhz_per_v": fm["vbn"]["k0"] / 1e6, "k_vdd_direct_mhz_per_v": fm["direct"]["k0"] / 1e6,
               "vbn_step_mv": fm["vbn"]["dv"] * 1e3}
    for offset, label in ((1e5, "100k"), (1e6, "1m"), (1e7, "10m"), (3e7, "30m")):
        index = int(np.argmin(np.abs(OFFSETS_HZ - offset)))
        figures[f"k_vbn_{label}_mhz_per_v"] = abs(fm["vbn"]["k"][index]) / 1e6
        figures[f"k_vdd_{label}_mhz_per_v"] = abs(fm["supply_gain"][index]) / 1e6
        figures[f"vdd_to_vbn_{label}"] = abs(fm["supply_to_vbn"][index])
        figures[f"vbn_nv_per_rthz_{label}"] = math.sqrt(fm["vbn_density"][index]) * 1e9
    return figures


def tank_figures(result):
    tank_values = result["tank"]
    return {"tank_q": tank_values["q"], "tank_r_ohm": tank_values["r"], "tank_l_nh": tank_values["l"] * 1e9,
            "tank_c_ff": tank_values["c"] * 1e15,
            "l_coil_leeson_1m_dbc": level(phasenoise.leeson(OFFSETS_HZ, tank_values["f0"], tank_values["q"],
                                                            tank_values["power"], tank_values["temp"]), 1e6),
            "coil_from_leeson_db": result["leeson_db"]}


if __name__ == "__main__":
    ngspice.main(body)
