"""supply bench: the oscillator's pushing, its enable transient, its current with en low and its device stress."""
import concurrent.futures
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import ngspice, pd, vco  # noqa: E402
from pllmeas import measure, raw, supply  # noqa: E402

STEP = pd.VCO_STEP
OPTIONS = f"method=trap {vco.QUICK_OPTIONS}"
TIMEOUT_S = 15 * 60
WORKERS = 3
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
BAND = (5e9, 8e9)

# DC pushing: two runs, each from its own operating point at its supply, so vbn and its filter start
# settled. After the quick start the frequency still rises with a time constant of about 7 ns at tt and
# more at ss, so the window starts at 35 ns. Its halves are whole reference periods, because the sampler
# switches the tank's load at 200 MHz: means over 2 ns scattered by 0.07 MHz at ss_125C_1v14. Each run's
# frequency must be flat across its halves, and the two runs must drift alike, since their difference is
# the figure (0.04 MHz is 1 MHz/V).
SUPPLY_STEP = 20e-3
DC_STOP = 45e-9
DC_WINDOW = 10e-9
DC_FLAT_HZ = 0.2e6
DC_DRIFT_APART_HZ = 0.04e6

# 50 MHz ripple on every block's vdd, from t = 0. Fits that began at 10 and 20 ns still read the quick
# start's drift (521 and 661 kHz against 626 kHz from 30 ns at tt).
TONE = 50e6
TONE_AMPLITUDE = 5e-3
TONE_SETTLE = 30e-9
TONE_PERIODS = 2

# enable transient
# vbn carries the tank's ripple (44 mV peak to peak at tt) through the gate bias resistor, so it is read
# as its mean over eight VCO cycles. The run keeps the loop bench's 6 ps steps: at 10 ps it stopped on a
# time step too small at ff_m40C_1v26.
EN_AT = 2e-9
EN_EDGE = 50e-12
START_KICK = 3e-9
START_STOP = 0.4e-6
START_STEP = 6e-12
START_BAND = 0.01
START_FINAL = 60e-9
START_CYCLES = 8
# the vbn filter's time constant: the final stretch's slope, carried on this long, must stay in the band
START_HORIZON = 1e-6

# en low
OFF_STOP = 20e-9
OFF_WINDOW = 4e-9

# stress at the band's extreme settings, zigzagging as the vco bench does
STRESS_SETTINGS = ((0, 0.85), (0, 0.35), (63, 0.35), (63, 0.85))
LV_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")

# the enable and en-low runs sit at the search's centre setting, so they need not wait for the lock point
IDLE_CODE = vco.CENTRE
IDLE_VTUNE = pd.SEARCH_VTUNE


# devices

def subcircuits(netlist_text):
    """{name: (ports, device lines)} of every .subckt, continuation lines joined and comments dropped."""
    text = re.sub(r"\n\s*\+", " ", netlist_text)
    cells = {}
    current = None
    for line in text.splitlines():
        line = line.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise ngspice.BenchError("a .subckt line names no cell")
            current = words[1].lower()
            cells[current] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            current = None
        elif current is not None:
            cells[current][1].append([word.lower() for word in words if "=" not in word])
    return cells


def lv_devices(netlist_text, instance, nets, cell="vco_core"):
    """{device: (drain, gate, source)} of every lv MOS in an instance of cell, as ngspice names them.

    nets are the deck's nets on the cell's ports, in port order. A net inside the cell is instance.net,
    and a nested instance of a cell from the same netlist is flattened below it.
    """
    cells = subcircuits(netlist_text)
    if cell not in cells:
        raise ngspice.BenchError(f"the netlist has no {cell} subcircuit")
    ports = cells[cell][0]
    if len(nets) != len(ports):
        raise ngspice.BenchError(f"{len(nets)} nets on {cell}, which has {len(ports)} ports")
    devices = {}

    def walk(name, path, outside):
        for words in cells[name][1]:
            if not words[0].startswith("x") or len(words) < 3:
                continue
            model = words[-1]
            mapped = [outside.get(node, f"{path}.{node}") for node in words[1:-1]]
            device = f"{path}.{words[0]}"
            if model in LV_MODELS:
                if len(mapped) != 4:
                    raise ngspice.BenchError(f"{device}: an lv MOS needs drain gate source bulk, got {words[1:-1]}")
                devices[device] = tuple(mapped[:3])
            elif model in cells:
                inner = cells[model][0]
                if len(inner) != len(mapped):
                    raise ngspice.BenchError(f"{device}: {len(mapped)} nets on {model}, which has {len(inner)} ports")
                walk(model, device, dict(zip(inner, mapped)))

    walk(cell, instance, dict(zip(ports, [net.lower() for net in nets])))
    if not devices:
        raise ngspice.BenchError(f"{cell} holds no lv MOS device")
    return devices


# decks

def bits(code):
    """The code's six bank inputs, MSB first, tied to vdd or vss."""
    if not 0 <= code <= 63:
        raise ngspice.BenchError(f"code {code} is outside 0..63")
    return ["vdd" if (code >> bit) & 1 else "0" for bit in range(5, -1, -1)]


def kick(at):
    """The vco bench's 0.2 pC kick on tank_a, at a given time."""
    return f"Ikick 0 tank_a pulse(0 2m {at:.6g} 20p 20p 100p 1)"


def core_nets(code_nodes):
    """The deck's nets on vco_core's ports, in port order; two tracking units are on, as in the vco bench."""
    return ["tank_a", "tank_b", "vtune", *code_nodes, "0", "0", "vdd", "vdd", "vbn", "vdd_core", "0"]


def deck(env, title, supply_source, enable, code_nodes, vtune_source, stop, saves, extra="", record=0.0, step=STEP):
    """One oscillator deck with the vco bench's loads, every block on the one vdd.

    The core's supply runs through the ammeter Vcore, so i(vcore) is its own current alone.
    """
    vdd = env["vdd"]
    names = " ".join(saves)
    return f"""* supply bench, {title} at {env['corner']}
.include {env['header']}
.include {env['stdcells']}
.include {env['netlist']}

* supplies and bias
Vdd vdd 0 {supply_source}
Vcore vdd vdd_core 0
Ven en 0 {enable}
Xbias en ib_sspd ib_vcobuf ib_div2 ib_fll ib_outbuf ib_wincmp vbn vmid vlo vhi vdd 0 bias
Rdiv2 ib_div2 0 10k
Rfll ib_fll 0 10k
Routbuf ib_outbuf 0 10k
Rwincmp ib_wincmp 0 10k

* oscillator and its loads
Xcore {' '.join(core_nets(code_nodes))} vco_core
Xcoil tank_a tank_b 0 coil
{vco.tank_loads(vdd)}

* tuning voltage through 200 ohm
Vtune vtune_src 0 {vtune_source}
Rtune vtune_src vtune 200
{extra}
.option {OPTIONS}
.control
save {names}
tran {step} {stop:.6g} {record:.6g} {step}
set filetype=binary
write supply.raw {names}
.endc
.end
"""


def simulate(env, name, text):
    folder = env["dir"] / name
    ngspice.run(text, folder, "supply", TIMEOUT_S)
    data = raw.read(folder / "supply.raw")
    return data, raw.vector(data, "time")


def differential(data):
    return raw.vector(data, "v(tank_a)") - raw.vector(data, "v(tank_b)")


def oscillating(name, t, diff, t_start, t_stop):
    """The tank's frequency over the window, which must be this tank's own."""
    frequency = measure.frequency(t, diff, 0.0, t_start, t_stop)
    if not BAND[0] < frequency < BAND[1]:
        raise ngspice.BenchError(f"{name}: {frequency / 1e9:.4g} GHz is no oscillation of this tank")
    return frequency


# runs

def dc_run(env, lock, vdd, name):
    """(frequency, drift between the window's halves) at one supply, from that supply's operating point."""
    text = deck(env, f"vdd at {vdd:.4g} V", f"{vdd:.6g}", f"{vdd:.6g}", bits(lock["code"]), f"{lock['vtune']:.6g}",
                DC_STOP, ["v(tank_a)", "v(tank_b)"], kick(0.1e-9), DC_STOP - DC_WINDOW - 1e-9)
    data, t = simulate(env, name, text)
    diff = differential(data)
    begin, middle = DC_STOP - DC_WINDOW, DC_STOP - DC_WINDOW / 2
    frequency = oscillating(name, t, diff, begin, DC_STOP)
    drift = measure.frequency(t, diff, 0.0, middle, DC_STOP) - measure.frequency(t, diff, 0.0, begin, middle)
    return frequency, drift


def ripple_run(env, lock):
    """Peak frequency deviation at the tone, over whole tone periods after it has settled."""
    vdd = env["vdd"]
    stop = TONE_SETTLE + TONE_PERIODS / TONE
    text = deck(env, "50 MHz ripple", f"sin({vdd:.6g} {TONE_AMPLITUDE:g} {TONE:g})", f"{vdd:.6g}", bits(lock["code"]),
                f"{lock['vtune']:.6g}", stop, ["v(tank_a)", "v(tank_b)"], kick(0.1e-9), TONE_SETTLE - 1e-9)
    data, t = simulate(env, "ripple", text)
    diff = differential(data)
    oscillating("ripple", t, diff, TONE_SETTLE, stop)
    return supply.fm_amplitude(t, diff, TONE, TONE_SETTLE, stop)


def off_run(env, code, vtune):
    """(mean current of the core's own supply, tank amplitude) with en low, after a kick on the tank."""
    vdd = env["vdd"]
    text = deck(env, "en low", f"{vdd:.6g}", "0", bits(code), f"{vtune:.6g}", OFF_STOP,
                ["i(vcore)", "v(tank_a)", "v(tank_b)"], kick(0.1e-9))
    data, t = simulate(env, "off", text)
    window = (OFF_STOP - OFF_WINDOW, OFF_STOP)
    current = measure.mean(t, raw.vector(data, "i(vcore)"), *window)
    return current, measure.amplitude(t, differential(data), *window)


def start_run(env, code, vtune):
    """(time from en's 50 % crossing until vbn stays within the band, tank amplitude at the end)."""
    vdd = env["vdd"]
    enable = f"pwl(0 0 {EN_AT:.6g} 0 {EN_AT + EN_EDGE:.6g} {vdd:.6g})"
    # a kick soon after en starts the tank, as noise would
    text = deck(env, "enable transient", f"{vdd:.6g}", enable, bits(code), f"{vtune:.6g}", START_STOP,
                ["v(en)", "v(vbn)", "v(tank_a)", "v(tank_b)"], kick(EN_AT + START_KICK), step=START_STEP)
    data, t = simulate(env, "start", text)
    rise = measure.crossings(t, raw.vector(data, "v(en)"), vdd / 2, "rise")
    if rise.size != 1:
        raise ngspice.BenchError(f"start: en crosses vdd/2 upward {rise.size} times")
    diff = differential(data)
    end = (START_STOP - START_FINAL, START_STOP)
    frequency = oscillating("start", t, diff, *end)
    smooth_t, smooth_vbn = supply.moving_mean(t, raw.vector(data, "v(vbn)"), START_CYCLES / frequency)
    settle = supply.settling_time(smooth_t, smooth_vbn, rise[0], START_BAND, START_FINAL, START_HORIZON,
                                  final=rest_vbn(env, code, vtune))
    return settle, measure.amplitude(t, diff, *end)


def rest_vbn(env, code, vtune):
    """vbn in the operating point with en high, which is its final value: nothing draws DC through the filter."""
    vdd = env["vdd"]
    text = deck(env, "vbn at rest", f"{vdd:.6g}", f"{vdd:.6g}", bits(code), f"{vtune:.6g}", START_STOP, ["v(vbn)"])
    control = re.search(r"^\.control\n.*^\.endc$", text, flags=re.M | re.S)
    if control is None:
        raise ngspice.BenchError("vbn at rest: the deck has no control block")
    text = text[:control.start()] + ".control\nop\necho \"rest_vbn $&v(vbn)\"\n.endc" + text[control.end():]
    log = ngspice.run(text, env["dir"] / "rest", "supply", TIMEOUT_S)
    found = re.findall(rf"^rest_vbn\s+({NUMBER})\s*$", log, flags=re.M)
    if len(found) != 1:
        raise ngspice.BenchError(f"vbn at rest: {len(found)} readings of vbn in the operating point, one expected")
    return float(found[0])


def stress_run(env):
    """(volts, device, pair) of the worst lv terminal pair in the core over the settled part of every slot."""
    vdd = env["vdd"]
    table = [(code, vtune, vco.QUICK_START + index * vco.SLOT) for index, (code, vtune) in enumerate(STRESS_SETTINGS)]
    times = [0.0] + [slot[2] for slot in table[1:]]
    sources = [f"Vcode{bit} code{bit} 0 {ngspice.steps([vdd * ((slot[0] >> bit) & 1) for slot in table], times, vco.EDGE)}"
               for bit in range(5, -1, -1)]
    code_nodes = [f"code{bit}" for bit in range(5, -1, -1)]
    devices = lv_devices(Path(env["netlist"]).read_text(), "xcore", core_nets(code_nodes))
    nodes = sorted({node for terminals in devices.values() for node in terminals} - {"0"})
    stop = table[-1][2] + vco.SLOT
    vtune = ngspice.steps([slot[1] for slot in table], times, vco.EDGE)
    text = deck(env, "band's extreme settings", f"{vdd:.6g}", f"{vdd:.6g}", code_nodes, vtune, stop,
                ["v(tank_a)", "v(tank_b)"] + [f"v({node})" for node in nodes if node not in ("tank_a", "tank_b")],
                kick(0.1e-9) + "\n" + "\n".join(sources))
    data, t = simulate(env, "stress", text)
    diff = differential(data)
    waveforms = {node: raw.vector(data, f"v({node})") for node in nodes}
    worst = None
    for code, vtune, start in table:
        window = (start + vco.SETTLE, start + vco.SLOT)
        oscillating(f"stress at code {code}, {vtune:g} V", t, diff, *window)
        volts, device, pair = supply.peak_stress(t, waveforms, devices, *window)
        print(f"stress at code {code}, {vtune:g} V: {volts:.3f} V across {pair} of {device}", file=sys.stderr)
        if worst is None or volts > worst[0]:
            worst = (volts, device, pair, code, vtune)
    return worst


def body():
    env = ngspice.environment()
    vdd = env["vdd"]

    # The enable, en-low and stress runs need no lock point, so they start beside the search, the longest first.
    with concurrent.futures.ThreadPoolExecutor(max_workers=ngspice.workers(WORKERS)) as pool:
        try:
            start = pool.submit(start_run, env, IDLE_CODE, IDLE_VTUNE)
            search = pool.submit(pd.oscillator, env)
            off = pool.submit(off_run, env, IDLE_CODE, IDLE_VTUNE)
            stress = pool.submit(stress_run, env)
            lock = search.result()
            low = pool.submit(dc_run, env, lock, vdd - SUPPLY_STEP, "dc_low")
            high = pool.submit(dc_run, env, lock, vdd + SUPPLY_STEP, "dc_high")
            ripple = pool.submit(ripple_run, env, lock)
            (f_low, drift_low), (f_high, drift_high) = low.result(), high.result()
            deviation = ripple.result()
            start_s, start_swing = start.result()
            off_a, off_swing = off.result()
            stress_v, device, pair, stress_code, stress_vtune = stress.result()
        except BaseException:
            pool.shutdown(wait=True, cancel_futures=True)
            raise

    for name, drift in (("dc_low", drift_low), ("dc_high", drift_high)):
        if abs(drift) > DC_FLAT_HZ:
            raise ngspice.BenchError(f"{name}: the frequency still moves {drift / 1e6:.3f} MHz across its window")
    if abs(drift_high - drift_low) > DC_DRIFT_APART_HZ:
        raise ngspice.BenchError(f"the two supplies' runs drift apart by {(drift_high - drift_low) / 1e6:.3f} MHz "
                                 f"across their windows")
    push = supply.pushing(f_low, f_high, vdd - SUPPLY_STEP, vdd + SUPPLY_STEP)

    print(f"stress: worst pair {pair} of {device}, at code {stress_code} and {stress_vtune:g} V")
    ngspice.report({
        "pushing_dc_mhz_v": abs(push) / 1e6,
        "pushing_dc_signed_mhz_v": push / 1e6,
        "pushing_ripple_mhz_v": deviation / TONE_AMPLITUDE / 1e6,
        "ripple_sideband_dbc": supply.sideband_dbc(deviation, TONE),
        "start_us": start_s * 1e6,
        "off_current_ua": off_a * 1e6,
        "off_swing_v": off_swing,
        "stress_v": stress_v,
        "stress_code": stress_code,
        "stress_vtune_v": stress_vtune,
        "lock_code": lock["code"],
        "lock_vtune_v": lock["vtune"],
        "dc_low_ghz": f_low / 1e9,
        "dc_high_ghz": f_high / 1e9,
        "start_swing_v": start_swing,
        "cpu_min": ngspice.cpu_minutes(),
    })


if __name__ == "__main__":
    ngspice.main(body)
