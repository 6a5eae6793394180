"""vco bench, and the oscillator deck and measurements that the msb, core, pd, model and loop benches share."""
import concurrent.futures
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import ngspice  # noqa: E402
from pllmeas import measure, raw  # noqa: E402

SLOT = 5e-9
SETTLE = 3e-9
VTUNE = (0.35, 0.85)
CODES = 64
CENTRE = 32
TRACK = 2
STEP = 3e-12
EDGE = 50e-12

# From an enable step the bias needs about 10 ns to start the core and 20 ns to settle it. The quick start
# has the bias on in the operating point, which converges only with node shunts and the loop bench's looser
# tolerances, and a 0.2 pC kick starts the tank at full swing within a few ns.
QUICK_START = 10e-9
QUICK_OPTIONS = "rshunt=1e12 reltol=2e-3 abstol=1e-9 vntol=1e-5"
KICK = "Ikick 0 tank_a pulse(0 2m 0.1n 20p 20p 100p 1)"

# the sweep starts quick as well, as the fit decks do
START = QUICK_START

# The sweep runs as four transients side by side, each with its own quick start. The core takes tens of
# ns to settle from a quick start: at tt the first setting of a run read 1.7 to 2.3 MHz below the same
# setting in one long transient, and the fifth about 0.1 MHz. So a run that starts inside the sweep first
# repeats the settings of the LEAD_IN codes before its own and discards them, and each of its own settings
# is reached by the same step as in one long transient. The four runs simulate 740 ns in all in place of
# 650 ns, and the longest 190 ns.
PARTS = 4
WORKERS = 4
LEAD_IN = 2
PART_TIMEOUT_S = 25 * 60


def slots(codes=range(CODES)):
    """(code, vtune, start) of both window ends of each code, vtune zigzagging to halve its steps.

    Every run opens at 0.85 V: from an operating point at 0.35 V the extracted core's first time step
    failed at ff_m40C_1v26.
    """
    table = []
    for position, code in enumerate(codes):
        order = VTUNE[::-1] if position % 2 == 0 else VTUNE
        for index, vtune in enumerate(order):
            table.append((code, vtune, START + (2 * position + index) * SLOT))
    return table


def supplies(vdd, enable):
    """Supplies, the bias block with its enable, and 10 kohm on the branch currents of absent blocks."""
    return f"""Vdd vdd 0 {vdd}
Vddvco vdd_vco 0 {vdd}
Ven en 0 {enable}
Xbias en ib_sspd ib_vcobuf ib_div2 ib_fll ib_outbuf ib_wincmp vbn vmid vlo vhi vdd 0 bias
Rdiv2 ib_div2 0 10k
Rfll ib_fll 0 10k
Routbuf ib_outbuf 0 10k
Rwincmp ib_wincmp 0 10k"""


def tank_loads(vdd):
    """Wires, vcobuf with the next stage's load, and sspd on its filter and reference: the core's loads in a
    bench. The supply bench shares them."""
    return f"""Cwire_a tank_a 0 8f
Cwire_b tank_b 0 8f
Xbuf tank_a tank_b ib_vcobuf cml_p cml_n vdd 0 vcobuf
Cnext_p cml_p 0 30f
Cnext_n cml_n 0 30f
Xpd tank_b ref_clk 0 ib_sspd cp_out vdd 0 sspd
Vfilter filter 0 0.6
Rfilter filter cp_out 2.6k
Cfilter cp_out 0 1.2p
Vref ref_src 0 pulse(0 {vdd} 1n 30p 30p 2.47n 5n)
Rref ref_src ref_clk 200"""


def deck(env, table, stop, step=STEP, name="vco", temp=None, quick_start=False):
    """Deck for a table of (code, vtune, start) slots, or (code, vtune, start, units) to step the tracking bank too.

    Without units the tracking bank keeps TRACK units on. A temp replaces the header's temperature. A quick
    start has the bias on in the operating point and kicks the tank, so the first slot can start at QUICK_START.
    """
    vdd = env["vdd"]
    times = [slot[2] for slot in table]
    times[0] = 0.0
    vtune = ngspice.steps([slot[1] for slot in table], times, EDGE)
    bits = []
    for bit in range(5, -1, -1):
        levels = [vdd * ((slot[0] >> bit) & 1) for slot in table]
        bits.append(f"Vcode{bit} code{bit} 0 {ngspice.steps(levels, times, EDGE)}")
    track_nodes = "0 0 vdd vdd"
    if any(len(slot) > 3 for slot in table):
        units = [slot[3] if len(slot) > 3 else TRACK for slot in table]
        if not all(0 <= count <= 4 for count in units):
            raise ngspice.BenchError(f"tracking units out of 0..4: {sorted(set(units))}")
        track_nodes = "track3 track2 track1 track0"
        for unit in range(3, -1, -1):
            levels = [vdd * (count > unit) for count in units]
            bits.append(f"Vtrack{unit} track{unit} 0 {ngspice.steps(levels, times, EDGE)}")
    code_sources = "\n".join(bits)
    temp_line = "" if temp is None else f"\n.temp {temp:g}"
    enable = f"pwl(0 0 0.5n 0 0.55n {vdd})"
    options = "method=trap"
    kick = ""
    if quick_start:
        enable = f"{vdd}"
        options += f" {QUICK_OPTIONS}"
        kick = f"\n{KICK}"
    return f"""* vco bench at {env['corner']}
.include {env['header']}{temp_line}
.include {env['stdcells']}
.include {env['netlist']}

* supplies and bias
{supplies(vdd, enable)}

* oscillator and its loads
Xcore tank_a tank_b vtune code5 code4 code3 code2 code1 code0 {track_nodes} vbn vdd_vco 0 vco_core
Xcoil tank_a tank_b 0 coil{kick}
{tank_loads(vdd)}

* stimulus: tuning voltage through 200 ohm, code bits into the drivers
Vtune vtune_src 0 {vtune}
Rtune vtune_src vtune 200
{code_sources}

.option {options}
.control
save v(tank_a) v(tank_b) i(vddvco)
tran {step} {stop:.6g} 0 {step}
set filetype=binary
write {name}.raw v(tank_a) v(tank_b) i(vddvco)
.endc
.end
"""


def run_slots(env, table, name="vco", step=STEP, timeout_s=55 * 60, folder=None, temp=None, quick_start=False):
    """Run the stepped transient and measure every setting: (waveforms, {(code, vtune): Hz}).

    Slots that step the tracking bank are keyed (code, vtune, units).
    """
    folder = Path(folder or env["dir"])
    stop = table[-1][2] + SLOT
    ngspice.run(deck(env, table, stop, step, name, temp, quick_start), folder, name, timeout_s)
    data = raw.read(folder / f"{name}.raw")
    t = raw.vector(data, "time")
    diff = raw.vector(data, "v(tank_a)") - raw.vector(data, "v(tank_b)")
    freq = {slot[:2] + slot[3:]: measure.frequency(t, diff, 0.0, slot[2] + SETTLE, slot[2] + SLOT) for slot in table}
    return data, freq


def pair_devices(netlist_text):
    """Instance names of the pair's PMOS and NMOS inside vco_core, found by their gate nets.

    An extracted core may split a device into parallel pieces, so each side is a list.
    """
    found = re.search(r"^\.subckt\s+vco_core\b(.*?)^\.ends", netlist_text, flags=re.M | re.S | re.I)
    if not found:
        raise ngspice.BenchError("netlist has no vco_core subcircuit")
    body = re.sub(r"\n\+", " ", found.group(1))
    pair = {"sg13_lv_pmos": [], "sg13_lv_nmos": []}
    gates = {"sg13_lv_pmos": "gate_p", "sg13_lv_nmos": "gate_n"}
    for line in body.splitlines():
        words = [word for word in line.split(";")[0].split() if "=" not in word]
        if len(words) == 6 and words[0][0] in "xX" and words[5].lower() in pair:
            model = words[5].lower()
            if words[2].lower() == gates[model]:
                pair[model].append(words[0].lower())
    if not pair["sg13_lv_pmos"] or not pair["sg13_lv_nmos"]:
        raise ngspice.BenchError(f"vco_core: no pair device on gate_p or gate_n ({pair})")
    return pair["sg13_lv_pmos"], pair["sg13_lv_nmos"]


def degeneration(gm, current, v_rs):
    """gm*Rs of one side from its summed gm (S), drain current (A) and voltage across Rs (V)."""
    if not (gm > 0 and current > 0 and v_rs > 0):
        raise ngspice.BenchError(f"gm*Rs needs positive gm, current and Rs voltage: {gm}, {current}, {v_rs}")
    return gm * v_rs / current


def operating_point(env):
    """gm1*Rs1 and gm2*Rs2 of the pair at rest, with the bias on and the loads of the vco bench."""
    vdd = env["vdd"]
    pmos, nmos = pair_devices(Path(env["netlist"]).read_text())
    sums = []
    for name, devices, model in (("p", pmos, "sg13_lv_pmos"), ("n", nmos, "sg13_lv_nmos")):
        for what in ("gm", "ids"):
            terms = " + ".join(f"abs(@n.xcore.{device}.n{model}[{what}])" for device in devices)
            sums.append(f"let {what}_{name} = {terms}")
    lets = "\n".join(sums)
    text = f"""* vco bench operating point at {env['corner']}
.include {env['header']}
.include {env['stdcells']}
.include {env['netlist']}
{supplies(vdd, vdd)}
Xcore tank_a tank_b vtune 0 0 0 0 0 0 0 0 vdd vdd vbn vdd_vco 0 vco_core
Xcoil tank_a tank_b 0 coil
Xbuf tank_a tank_b ib_vcobuf cml_p cml_n vdd 0 vcobuf
Xpd tank_b ref_clk 0 ib_sspd cp_out vdd 0 sspd
Vref ref_clk 0 0
Vfilter cp_out 0 0.6
Vtune vtune 0 0.6
.option {QUICK_OPTIONS}
.control
op
{lets}
let rs_p = v(vdd_vco) - v(xcore.src_p)
let rs_n = v(xcore.src_n)
echo "op gm_p $&gm_p ids_p $&ids_p rs_p $&rs_p gm_n $&gm_n ids_n $&ids_n rs_n $&rs_n"
.endc
.end
"""
    log = ngspice.run(text, env["dir"], "vco_op", 10 * 60)
    lines = [line for line in log.splitlines() if line.startswith("op gm_p ")]
    if len(lines) != 1:
        raise ngspice.BenchError("vco_op: no operating-point line in the log")
    words = lines[0].split()
    values = dict(zip(words[1::2], (float(word) for word in words[2::2])))
    return (degeneration(values["gm_p"], values["ids_p"], values["rs_p"]),
            degeneration(values["gm_n"], values["ids_n"], values["rs_n"]))


def parts(count=PARTS):
    """The sweep's codes cut into count runs of equal length, each opening on an even code."""
    size = CODES // count if count >= 1 else 0
    if size < 2 or size * count != CODES or size % 2:
        raise ngspice.BenchError(f"{CODES} codes do not cut into {count} runs of an even number of codes")
    return [range(index * size, (index + 1) * size) for index in range(count)]


def lead_in(codes, lead=LEAD_IN):
    """The codes a run simulates to measure codes: at least lead codes ahead of them, from an even code as in
    the sweep, so that the run opens at 0.85 V and every setting follows the setting it follows there."""
    first = max(0, codes[0] - lead)
    return range(first - first % 2, codes[-1] + 1)


def run_part(env, codes, name, timeout_s=PART_TIMEOUT_S):
    """Frequency, tank amplitudes and stack current of each setting of codes: {(code, vtune): figures}."""
    table = slots(lead_in(codes))
    data, freq = run_slots(env, table, name, STEP, timeout_s, env["dir"] / name, quick_start=True)
    t = raw.vector(data, "time")
    tank_a = raw.vector(data, "v(tank_a)")
    tank_b = raw.vector(data, "v(tank_b)")
    current = -raw.vector(data, "i(vddvco)")
    settings = {}
    for code, vtune, start in table:
        if code not in codes:
            continue
        window = (start + SETTLE, start + SLOT)
        settings[(code, vtune)] = {"freq": freq[(code, vtune)],
                                   "tank_a": measure.amplitude(t, tank_a, *window),
                                   "tank_b": measure.amplitude(t, tank_b, *window),
                                   "current": measure.mean(t, current, *window)}
    return settings


def merge(results):
    """One table of every setting from the runs' own tables; each setting must come exactly once."""
    settings = {}
    for result in results:
        twice = sorted(set(settings) & set(result))
        if twice:
            raise ngspice.BenchError(f"settings measured twice: {twice[:4]}")
        settings.update(result)
    missing = [(code, vtune) for code in range(CODES) for vtune in VTUNE if (code, vtune) not in settings]
    if missing:
        raise ngspice.BenchError(f"{len(missing)} settings were not measured, the first {missing[0]}")
    return settings


def band_figures(settings):
    """The bench's band, amplitude and gain figures from every setting's figures."""
    f_low = np.array([settings[(code, VTUNE[0])]["freq"] for code in range(CODES)])
    f_high = np.array([settings[(code, VTUNE[1])]["freq"] for code in range(CODES)])
    fmin, fmax = measure.band_edges(f_low, f_high)
    worst_pair, overlap = measure.worst_band_pair(f_low, f_high)
    centre = [settings[(CENTRE, vtune)] for vtune in VTUNE]
    swings = np.array([(setting["tank_a"], setting["tank_b"]) for setting in settings.values()])
    if not np.all(swings > 0):
        raise ngspice.BenchError("a tank amplitude is zero or not a number")
    ratios = swings[:, 0] / swings[:, 1]
    swing_a = np.mean([setting["tank_a"] for setting in centre])
    swing_b = np.mean([setting["tank_b"] for setting in centre])
    kvco = (f_high[CENTRE] - f_low[CENTRE]) / (VTUNE[1] - VTUNE[0])
    centres = (f_low + f_high) / 2
    lsb = (centres[0] - centres[-1]) / (CODES - 1)
    return {
        "fmin_ghz": fmin / 1e9,
        "fmax_ghz": fmax / 1e9,
        "overlap_pct": overlap,
        "overlap_worst_code": worst_pair,
        "stack_ma": np.mean([setting["current"] for setting in centre]) * 1e3,
        "tank_a_amp_v": swing_a,
        "tank_b_amp_v": swing_b,
        "amp_ratio": swing_a / swing_b,
        "amp_ratio_min": float(ratios.min()),
        "amp_ratio_max": float(ratios.max()),
        "kvco_mhz_per_v": kvco / 1e6,
        "lsb_mhz": lsb / 1e6,
    }


def body():
    env = ngspice.environment()

    # one run folder and one ngspice a worker; the operating point fills the shortest run's slack
    with concurrent.futures.ThreadPoolExecutor(max_workers=ngspice.workers(WORKERS)) as pool:
        runs = [pool.submit(run_part, env, codes, f"vco{index}") for index, codes in enumerate(parts())]
        bias = pool.submit(operating_point, env)
        try:
            settings = merge([run.result() for run in runs])
            gm_rs = bias.result()
        except BaseException:
            pool.shutdown(wait=True, cancel_futures=True)
            raise

    figures = band_figures(settings)
    figures["gm1_rs1"], figures["gm2_rs2"] = gm_rs

    with open(env["dir"] / "vco_bands.csv", "w") as table_file:
        table_file.write("code,f_vtune_0v35_hz,f_vtune_0v85_hz\n")
        for code in range(CODES):
            table_file.write(f"{code},{settings[(code, VTUNE[0])]['freq']:.6e},{settings[(code, VTUNE[1])]['freq']:.6e}\n")

    figures["cpu_min"] = ngspice.cpu_minutes()
    ngspice.report(figures)


if __name__ == "__main__":
    ngspice.main(body)
