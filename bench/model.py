"""Shared by the model and bw benches. model bench: block fits at three temperatures, then the real-number loop
model around the logic. At tt it also builds the phase-noise budget on the fitted loop."""
import argparse
import concurrent.futures
import math
import multiprocessing
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import modelsim, ngspice  # noqa: E402
from pllmeas import phasenoise, response  # noqa: E402

F_REF = 200e6
N = 32
T_REF = 1 / F_REF
F_VCO = N * F_REF
# The fit runs at 6 ps, as the loop bench's does, which reads the oscillator about 23 MHz (0.36 %) low
# against 3 ps at tt; the model only compares frequencies within its own fit, so the offset cancels.
FIT_STEP = 6e-12
EDGE_TEMPS = (-40.0, 125.0)

# closed-loop step: 5 degrees of VCO phase keeps the sampled detector linear
BW_STEP_S = 1 / (72 * F_VCO)
BW_STEP_CYCLE = 200
BW_CYCLES = 4000

# lock runs
SETTLE_DEG = 5.0
FINAL_CYCLES = 100
# A lock can be declared while div32 still slips through the zone; the loss and relock that follow
# take about 1.5 us, so the record runs 5 us past the first lock.
AFTER_LOCK = 1000
# Lock points lie one VCO period apart; the detector's sampling instant is moved over one period in
# steps of at most 20 ps, which moves them against div32 and the zone.
LATTICE_STEPS = 8
# frequency error at Close, in shares of the search's half LSB plus the precharge's offset
ERROR_SHARES = (-1.0, -0.5, 0.0, 0.5, 1.0)
PRESET_PHASES = (0.0, 90.0, 180.0, 270.0)
PRESET_CYCLES = 1600
# cold starts: start phase and the VCO's offset in shares of half an LSB, one pair a lattice step
COLD_CASES = ((0.0, -2 / 3), (120.0, 0.0), (240.0, 2 / 3))
COLD_CYCLES = 12000
# cycles before pd_en rises over which the frequency error is taken
HANDOVER_CYCLES = 8
WORKERS = 4

# ramp: -40 to 125 degC in 1 ms and back, after a settled lock at -40 degC
RAMP_FROM = 3e-6
RAMP_TIME = 1e-3
RAMP_RECORD_EVERY = 10

# phase-noise budget, bound at tt only
NOISE_CORNER = "tt"
NOISE_SOURCES = ("vco", "detector", "refbuf", "filter", "bias")
ALLOCATION_PS = {"vco": 0.25, "detector": 0.5, "refbuf": 0.5, "filter": 0.3, "bias": 0.3}
LOOP_KINDS = {"detector": "input", "refbuf": "input", "filter": "vtune", "bias_pump": "input"}


# figures of one lock run

def lock_time(record, summary, name):
    """From the start write to the later of STATUS.locked and the phase staying within SETTLE_DEG of its final value."""
    if summary["start_time_s"] < 0:
        raise ngspice.BenchError(f"{name}: the testbench never wrote start")
    if summary["locked_time_s"] < 0:
        return None
    times, error = record["time_s"], record["error_deg"]
    if times.size < 2 * FINAL_CYCLES or times[-FINAL_CYCLES] <= summary["locked_time_s"]:
        raise ngspice.BenchError(f"{name}: the record ends before a settled stretch after lock")
    final, _ = response.final_value(times, error, times[-FINAL_CYCLES], times[-1])
    outside = np.flatnonzero(np.abs(error - final) > SETTLE_DEG)
    if outside.size and outside[-1] + 1 >= times.size:
        print(f"{name}: the phase has not settled by the end of the record, counted as no lock", file=sys.stderr)
        return None
    settled = times[outside[-1] + 1] if outside.size else times[0]
    return max(settled, summary["locked_time_s"]) - summary["start_time_s"]


def helper_charge(record):
    """Charge a period that the helper delivers after lock, with fll_en as the logic drives it (C)."""
    delivered = record["helper_charge_c"] * (record["fll_en"] > 0)
    return float(np.mean(delivered[-FINAL_CYCLES:]))


def outside_zone(record, params, temp):
    """Whether the lock settled at a div32 offset outside the helper's acquisition zone."""
    low, high = modelsim.zone_edges(params, "active", temp)
    offset = float(np.mean(record["div32_offset_s"][-FINAL_CYCLES:]))
    return not low < offset < high


def rises(flag):
    """Indices of the records where a 0/1 column goes from 0 to 1."""
    flag = np.asarray(flag) > 0.5
    return [int(k) for k in np.flatnonzero(flag[1:] & ~flag[:-1]) + 1]


def handover_errors(record, cycles=HANDOVER_CYCLES):
    """VCO frequency error (Hz) over the cycles before each rise of pd_en, from the phase error's slope."""
    errors = []
    for k in rises(record["pd_en"]):
        if k < cycles:
            raise ngspice.BenchError(f"pd_en rose at record {k}, fewer than {cycles} cycles in")
        span = record["time_s"][k] - record["time_s"][k - cycles]
        errors.append(float((record["error_deg"][k] - record["error_deg"][k - cycles]) / 360 / span))
    return errors


def both_pumps_cycles(record):
    """Reference cycles with the loop closed and both pumps enabled."""
    return int(np.sum((record["pd_en"] > 0.5) & (record["fll_en"] > 0.5) & (record["loop_en"] > 0.5)))


def final_phase(record):
    """The detector's lock phase as the record settles, in degrees of the VCO cycle."""
    return float(np.mean(record["error_deg"][-FINAL_CYCLES:]) % 360)


def handover_slips(record, lock_deg):
    """Cycle slips while pd_en is high. The detector takes the phase to a lock point of the lattice once it has
    come within a quarter cycle of one; from then on each pass half a cycle beyond that point is a slip, and
    the phase holds the next point. Which neighbour the phase first falls to is no slip."""
    error = np.asarray(record["error_deg"], dtype=float)
    on = np.asarray(record["pd_en"]) > 0.5
    count = 0
    for start in rises(record["pd_en"]) + ([0] if on[0] else []):
        lock = None
        k = start
        while k < error.size and on[k]:
            if lock is None:
                nearest = lock_deg + 360 * round((error[k] - lock_deg) / 360)
                if abs(error[k] - nearest) <= 90:
                    lock = nearest
            else:
                while error[k] - lock > 180:
                    lock += 360
                    count += 1
                while error[k] - lock < -180:
                    lock -= 360
                    count += 1
            k += 1
    return count


def worst(results, key):
    """The result with the largest key, the first on a tie."""
    if not results:
        raise ngspice.BenchError("no lock runs to pick the worst from")
    best = results[0]
    for result in results[1:]:
        if key(result) > key(best):
            best = result
    return best


def events(record, columns=("loop_en", "fll_en", "pd_en", "div_rst", "fll_active", "fll_far", "locked", "lost")):
    """(cycle, time, column, new level) of every change of the logic-level columns."""
    changes = []
    for column in columns:
        values = np.asarray(record[column]) > 0.5
        for k in np.flatnonzero(values[1:] != values[:-1]) + 1:
            changes.append((int(record["cycle"][k]), float(record["time_s"][k]), column, int(values[k])))
    return sorted(changes)


def trace(record, name, start_s, limit=60):
    """Print a run's sequence for reading: every level change with the phase and vtune there."""
    print(f"trace {name}: cycle, time after start (us), change, phase error (deg), vtune (V), div32 offset (ps)")
    shown = 0
    cycles = record["cycle"]
    for cycle, time, column, level in events(record):
        k = int(np.searchsorted(cycles, cycle))
        if shown == limit:
            print(f"  ... more changes after cycle {cycle}")
            break
        print(f"  {cycle:6d} {(time - start_s) * 1e6:8.3f} {column}={level} {record['error_deg'][k]:10.1f} "
              f"{record['vtune'][k]:7.4f} {record['div32_offset_s'][k] * 1e12:8.1f}")
        shown += 1


# set-ups from the parameter file

def lock_offsets(params, temp, extra_delay=0.0):
    """Lock points (div32 offsets) inside the acquisition zone at temp, ascending."""
    low, high = modelsim.zone_edges(params, "active", temp)
    offsets = modelsim.div32_offsets(params, temp, extra_delay)
    inside = [offset for offset in offsets if low < offset < high]
    if not inside:
        raise ngspice.BenchError(f"no lock point lies inside the helper zone {low:.3g} to {high:.3g} s at {temp} degC")
    return inside


def lattice_delays(steps=LATTICE_STEPS):
    """Detector delays that move the lock points over one VCO period."""
    return [k / (steps * F_VCO) for k in range(steps)]


def lsb_hz(params, temp):
    code, units, vtune = int(params["code_ref"]), int(params["track_ref"]), params["vtune_ref"]
    return abs(modelsim.vco_frequency(params, vtune, code, units, temp)
               - modelsim.vco_frequency(params, vtune, min(code + 1, 63), units, temp))


def close_errors(params, temp):
    """(largest frequency error at Close, precharge offset) in Hz: the search's half LSB plus the offset that
    the precharge to vmid gives at the fit's code."""
    code, units = int(params["code_ref"]), int(params["track_ref"])
    precharge = modelsim.vco_frequency(params, params["vmid"], code, units, temp) - F_VCO
    return lsb_hz(params, temp) / 2 + abs(precharge), precharge


def lock_in_hz(params, temp):
    """The detector's lock-in range, Kpd R Kvco, at the fit's lock point."""
    loop = phasenoise.loop_from_params(params, temp)
    return loop.kpd * loop.r * loop.kv / (2 * math.pi)


def band_at(params, temp, frequency=F_VCO):
    """Code and vtune that give the frequency at temp with the fit's tracking units, vtune nearest mid-window."""
    units = int(params["track_ref"])
    best = None
    for code in range(64):
        low = modelsim.vco_frequency(params, 0.35, code, units, temp)
        high = modelsim.vco_frequency(params, 0.85, code, units, temp)
        if not low <= frequency <= high:
            continue
        a, b = 0.35, 0.85
        for _ in range(60):
            middle = (a + b) / 2
            if modelsim.vco_frequency(params, middle, code, units, temp) < frequency:
                a = middle
            else:
                b = middle
        if best is None or abs(a - 0.6) < abs(best[1] - 0.6):
            best = (code, a)
    if best is None:
        raise ngspice.BenchError(f"no code holds {frequency / 1e9:g} GHz inside 0.35 to 0.85 V at {temp} degC")
    return best


# the model's figures

def closed_loop(binary, params_path, params, folder, temp):
    offsets = lock_offsets(params, temp)
    centre = sum(modelsim.zone_edges(params, "active", temp)) / 2
    offset = min(offsets, key=lambda point: abs(point - centre))
    scenario = dict(mode="inlock", temp=temp, phase_deg=modelsim.lock_phase(params, temp), div32_offset_s=offset,
                    step_s=BW_STEP_S, step_cycle=BW_STEP_CYCLE, cycles=BW_STEP_CYCLE + BW_CYCLES)
    record, _ = modelsim.run(binary, params_path, scenario, folder, "bandwidth")
    step_deg = 360 * F_VCO * BW_STEP_S
    before = record["error_deg"][BW_STEP_CYCLE - 1]
    output = step_deg - (record["error_deg"] - before)
    output[:BW_STEP_CYCLE] = 0.0
    return response.bandwidth_peaking(record["time_s"], output, record["time_s"][BW_STEP_CYCLE], step_deg)


def lock_case(binary, params_path, scenario, folder, name, limit_s):
    """One lock run in its own folder, reduced to its figures."""
    record, summary = modelsim.run(binary, params_path, scenario, Path(folder) / name, name)
    time = lock_time(record, summary, name)
    locked = time is not None
    return {"name": name, "time": time if locked else limit_s, "locked": locked,
            "handover_hz": handover_errors(record), "both_on": both_pumps_cycles(record),
            "slips": handover_slips(record, final_phase(record)) if locked else 0,
            "offset": float(np.mean(record["div32_offset_s"][-FINAL_CYCLES:])),
            "helper": helper_charge(record) if locked else 0.0, "start": summary["start_time_s"],
            "record": str(Path(folder) / name / f"{name}.csv")}


def run_cases(binary, params_path, cases, folder, limit_s, workers):
    """Every case (name, scenario) through a pool of worker processes, in the order given."""
    context = multiprocessing.get_context("fork")
    with concurrent.futures.ProcessPoolExecutor(max_workers=max(1, workers), mp_context=context) as pool:
        futures = [pool.submit(lock_case, binary, params_path, scenario, folder, name, limit_s)
                   for name, scenario in cases]
        try:
            return [future.result() for future in futures]
        except BaseException:
            pool.shutdown(wait=True, cancel_futures=True)
            raise


def preset_cases(params, temp):
    code, vtune = int(params["code_ref"]), params["vtune_ref"]
    largest, precharge = close_errors(params, temp)
    cases = []
    for warm in (1, 0):
        for step, delay in enumerate(lattice_delays()):
            for share in ERROR_SHARES:
                for phase in PRESET_PHASES:
                    # the VCO offset that gives this error at Close, after the precharge when there is one
                    offset = share * largest - (0.0 if warm else precharge)
                    name = f"preset_w{warm}_l{step}_e{share:+.1f}_p{phase:g}"
                    cases.append((name, dict(mode="preset", temp=temp, warm=warm, preset_code=code, vtune=vtune,
                                             vzero=vtune, start_at="close" if warm else "first", phase_deg=phase,
                                             pd_delay_s=delay, vco_offset_hz=offset, vco_offset_at=0.0,
                                             cycles=PRESET_CYCLES, after_lock=AFTER_LOCK)))
    return cases


def cold_cases(params, temp):
    half = lsb_hz(params, temp) / 2
    cases = []
    for step, delay in enumerate(lattice_delays()):
        for phase, share in COLD_CASES:
            name = f"cold_l{step}_p{phase:g}_e{share:+.2f}"
            cases.append((name, dict(mode="cold", temp=temp, phase_deg=phase, pd_delay_s=delay,
                                     vco_offset_hz=share * half, vco_offset_at=0.0, cycles=COLD_CYCLES,
                                     after_lock=AFTER_LOCK)))
    return cases


def report_locks(kind, results, params, temp):
    """Print a sweep's worst figures and return (worst lock time, outside-zone locks, worst helper charge)."""
    failed = [result["name"] for result in results if not result["locked"]]
    slowest = worst(results, lambda result: result["time"])
    low, high = modelsim.zone_edges(params, "active", temp)
    outside = sum(1 for result in results if result["locked"] and not low < result["offset"] < high)
    charge = max((abs(result["helper"]) for result in results), default=0.0)
    print(f"{kind}: {len(results)} runs, {len(failed)} without lock{': ' + ', '.join(failed[:8]) if failed else ''}; "
          f"slowest {slowest['name']} at {slowest['time'] * 1e6:.3f} us; {outside} settled outside the acquisition "
          f"zone with the helper off")
    return slowest["time"], outside, charge


def report_handover(results, params, temp):
    """Figures over every lock run at the corner: frequency error at pd_en rising, overlap and slips."""
    lock_in = lock_in_hz(params, temp)
    handovers = [(abs(error), result["name"]) for result in results for error in result["handover_hz"]]
    if not handovers:
        raise ngspice.BenchError("pd_en never rose in any lock run")
    error, where = max(handovers)
    both = worst(results, lambda result: result["both_on"])
    slips = worst(results, lambda result: result["slips"])
    print(f"hand-over over {len(results)} lock runs: worst frequency error at pd_en rising {error / 1e6:.2f} MHz "
          f"({where}) against a lock-in range of {lock_in / 1e6:.2f} MHz (Kpd R Kvco); most cycles with both pumps on "
          f"{both['both_on']} ({both['name']}); most slips after pd_en rose {slips['slips']} ({slips['name']})")
    return {"handover_error_mhz": error / 1e6, "lock_in_mhz": lock_in / 1e6, "both_pumps_cycles": both["both_on"],
            "handover_slips": slips["slips"]}


def ramp(binary, params_path, params, folder):
    """Two-way ramp from each outermost lock point at -40 degC: (slips, lock drops)."""
    cold, hot = EDGE_TEMPS
    code, vtune = band_at(params, cold)
    offsets = lock_offsets(params, cold)
    points = f"0:{cold},{RAMP_FROM}:{cold},{RAMP_FROM + RAMP_TIME}:{hot},{RAMP_FROM + 2 * RAMP_TIME}:{cold}"
    cycles = int((RAMP_FROM + 2 * RAMP_TIME) / T_REF) + 10
    slips = drops = 0
    for side, offset in (("low", offsets[0]), ("high", offsets[-1])):
        name = f"ramp_{side}"
        scenario = dict(mode="preset", warm=1, track_en=1, preset_code=code, vtune=vtune, vzero=vtune,
                        phase_deg=modelsim.lock_phase(params, cold), div32_offset_s=offset, start_at="close",
                        keep_divider=1, ramp=points, cycles=cycles, record_every=RAMP_RECORD_EVERY,
                        max_steps=60 * cycles)
        record, summary = modelsim.run(binary, params_path, scenario, folder, name, timeout_s=1800)
        before = record["time_s"] < RAMP_FROM
        if not record["locked"][before][-1]:
            raise ngspice.BenchError(f"{name}: not locked when the ramp starts at {RAMP_FROM * 1e6:g} us")
        count = response.slips(record["error_deg"][~before])
        print(f"{name}: start code {code}, vtune {vtune:.3f} V, div32 offset {offset * 1e12:.0f} ps, {count} slips, "
              f"{int(summary['lock_drops'])} lock drops, final code {int(summary['code'])} "
              f"with {int(summary['units'])} units")
        slips += count
        drops += int(summary["lock_drops"])
    return slips, drops


def model_figures(params_path, folder, temp, close_wait=None, workers=None):
    """Every model figure from one parameter file, with the CPU and wall minutes of each part."""
    workers = ngspice.workers(WORKERS) if workers is None else workers
    folder = Path(folder)
    params = modelsim.read_params(params_path)
    cpu, wall = {}, {}

    def part(name, work):
        cpu_before, wall_before = ngspice.cpu_minutes(), time.monotonic()
        result = work()
        cpu[name] = ngspice.cpu_minutes() - cpu_before
        wall[name] = (time.monotonic() - wall_before) / 60
        return result

    binary = part("build", lambda: modelsim.build(folder / "build", close_wait))
    figures = {}
    figures["bw_mhz"], figures["peaking_db"] = part(
        "bandwidth", lambda: closed_loop(binary, params_path, params, folder / "bandwidth", temp))
    figures["bw_mhz"] /= 1e6

    largest, precharge = close_errors(params, temp)
    print(f"frequency error at Close swept to +/-{largest / 1e6:.2f} MHz (half an LSB {lsb_hz(params, temp) / 2e6:.2f} "
          f"MHz, precharge offset {precharge / 1e6:+.2f} MHz), lattice in {LATTICE_STEPS} steps of "
          f"{1e12 / (LATTICE_STEPS * F_VCO):.1f} ps")
    low, high = modelsim.zone_edges(params, "active", temp)
    early, late = modelsim.release_window(params, temp)
    print(f"first div32 edge after release {(early - T_REF) * 1e12:.0f} to {(late - T_REF) * 1e12:.0f} ps from the "
          f"next reference edge, acquisition zone {low * 1e12:.0f} to {high * 1e12:.0f} ps")
    presets = part("preset", lambda: run_cases(binary, params_path, preset_cases(params, temp), folder / "preset",
                                               PRESET_CYCLES * T_REF, workers))
    colds = part("cold", lambda: run_cases(binary, params_path, cold_cases(params, temp), folder / "cold",
                                           COLD_CYCLES * T_REF, workers))
    for kind, results in (("preset", presets), ("cold", colds)):
        warm_worst = {}
        if kind == "preset":
            for warm in (1, 0):
                chosen = [result for result in results if result["name"].startswith(f"preset_w{warm}")]
                warm_worst[warm] = worst(chosen, lambda result: result["time"])["time"]
            print(f"preset lock, worst: {warm_worst[1] * 1e6:.3g} us warm, {warm_worst[0] * 1e6:.3g} us with the "
                  f"precharge")
        longest, outside, charge = report_locks(kind, results, params, temp)
        slowest = worst(results, lambda result: result["time"])
        trace(modelsim.read_record(slowest["record"]), slowest["name"], slowest["start"])
        if kind == "preset":
            figures["lock_preset_us"] = longest * 1e6
        else:
            figures["lock_cold_us"] = longest * 1e6
            figures["outside_zone_locks"] = outside
            figures["helper_charge_fc"] = charge * 1e15
    figures.update(report_handover(presets + colds, params, temp))

    # A ramp that cannot start leaves its two rows without a figure, so that they fail on their own while the
    # lock rows keep theirs.
    def ramp_or_none():
        try:
            return ramp(binary, params_path, params, folder / "ramp")
        except ngspice.BenchError as error:
            print(f"the ramp stopped, so ramp_slips and ramp_lock_drops are not printed: {error}")
            return None

    ramped = part("ramp", ramp_or_none)
    if ramped is not None:
        figures["ramp_slips"], figures["ramp_lock_drops"] = ramped
    for name in cpu:
        figures[f"cpu_min_model_{name}"] = cpu[name]
        figures[f"wall_min_model_{name}"] = wall[name]
    return figures


# the phase-noise budget

def loop_source(sources, name):
    if name not in sources:
        raise ngspice.BenchError(f"loop_sources gave no {name} source")
    entry = sources[name]
    if not (isinstance(entry, (tuple, list)) and len(entry) == 2 and entry[0] == LOOP_KINDS[name]):
        raise ngspice.BenchError(f"loop_sources gave {name} as {type(entry).__name__}, not ({LOOP_KINDS[name]!r}, S)")
    return tuple(entry)


def noise_budget(env, params_path, folder, bw_mhz):
    """Jitter estimate at the fit's lock point: figures, and the budget table in the bench's folder."""
    try:
        from bench import loopnoise, vconoise
        vco_sources, loop_sources = vconoise.vco_sources, loopnoise.loop_sources
    except (ImportError, AttributeError) as error:
        raise ngspice.BenchError(f"the budget needs bench/vconoise.py's vco_sources and bench/loopnoise.py's "
                                 f"loop_sources: {error}") from None
    folder = Path(folder)
    params = modelsim.read_params(params_path)
    code, units, vtune = int(params["code_ref"]), int(params["track_ref"]), float(params["vtune_ref"])
    loop = phasenoise.loop_from_params(params, env["temp"])
    loop_bw_mhz = phasenoise.bandwidth(loop) / 1e6
    print(f"budget loop at code {code}, {units} units, {vtune:.3f} V: Kpd {loop.kpd * 1e6:.2f} uA/rad, "
          f"Kv {loop.kv / (2 * math.pi) / 1e6:.1f} MHz/V, R {loop.r / 1e3:.3f} kohm, C1 {loop.c1 * 1e12:.2f} pF, "
          f"C2 {loop.c2 * 1e12:.3f} pF")
    print(f"budget loop -3 dB bandwidth {loop_bw_mhz:.2f} MHz (continuous-time), model bw_mhz {bw_mhz:.2f} MHz")

    vco = vco_sources(env, folder / "vco", code, units, vtune)
    other = loop_sources(env, folder / "loop", params)
    missing = [name for name in ("vco", "bias", "vbn") if name not in vco.get("sources", {})]
    if missing or "fm" not in vco:
        raise ngspice.BenchError(f"vco_sources gave no {', '.join(missing) or 'slow FM paths'}")
    # The bias block reaches the phase three ways: through the buffer's and detector's branch currents
    # into the tank (ISF), through vbn's FM gain, and through the detector's pump.
    bias_parts = {"bias_branches": ("vco", vco["sources"]["bias"]), "bias_vbn": ("vco", vco["sources"]["vbn"])}
    if "bias_pump" in other:
        bias_parts["bias_pump"] = loop_source(other, "bias_pump")
    sources = {"vco": [("vco", vco["sources"]["vco"])], "detector": [loop_source(other, "detector")],
               "refbuf": [loop_source(other, "refbuf")], "filter": [loop_source(other, "filter")],
               "bias": list(bias_parts.values())}
    result = phasenoise.budget(sources, loop)
    print(f"VCO at {vco['f_osc_hz'] / 1e9:.4f} GHz: q_max {vco['q_max_c'] * 1e15:.1f} fC, "
          f"Gamma rms {vco['gamma_rms']:.3f}, Gamma dc {vco['gamma_dc']:.4f}")
    tank = vco["tank"]
    print(f"tank for Leeson's formula: Q {tank['q']:.2f}, R {tank['r']:.1f} ohm, L {tank['l'] * 1e9:.3f} nH, "
          f"C {tank['c'] * 1e15:.1f} fF, amplitude {tank['amplitude']:.3f} V; the coil's ISF share is "
          f"{vco['leeson_db']:+.2f} dB from it")

    # the datasheet's system figure, with the stated reference and supply noise
    fm = vco["fm"]
    extra = phasenoise.system_sources(phasenoise.OFFSETS_HZ, fm["supply_gain"])
    system = phasenoise.budget({**sources, **extra}, loop)
    detector_parts = other.get("detector_parts")
    if not detector_parts:
        raise ngspice.BenchError("loop_sources gave no parts of the detector")
    parts = phasenoise.budget({**{f"detector_{name}": entry for name, entry in detector_parts.items()},
                               **bias_parts}, loop)

    figures = {"rj_ps": result["rj_total_s"] * 1e12}
    print("rj_ps and the per-source figures are estimates from .noise and the impulse sensitivity function (ISF), "
          "not from a noise transient")
    print(f"{'source':10}{'rj (ps)':>10}{'share (%)':>12}{'allocation (ps)':>18}")
    for name in NOISE_SOURCES:
        figures[f"rj_{name}_ps"] = result["rj_s"][name] * 1e12
        figures[f"rj_share_{name}_pct"] = result["share"][name] * 100
        print(f"{name:10}{result['rj_s'][name] * 1e12:10.3f}{result['share'][name] * 100:12.1f}"
              f"{ALLOCATION_PS[name]:18.2f}")
    print("parts of the detector and the bias (rj in ps, each through the loop on its own)")
    for name, value in parts["rj_s"].items():
        figures[f"rj_{name}_ps"] = value * 1e12
        print(f"  {name:24}{value * 1e12:10.4f}")

    figures["rj_system_ps"] = system["rj_total_s"] * 1e12
    figures["rj_reference_ps"] = system["rj_s"]["reference"] * 1e12
    figures["rj_supply_ps"] = system["rj_s"]["supply"] * 1e12
    masks = ", ".join(f"{level:g} dBc/Hz at {offset / 1e6:g} MHz" for offset, level in phasenoise.REFERENCE_MASK)
    print(f"system figure (datasheet, no row): rj_system_ps {figures['rj_system_ps']:.3f} ps with a "
          f"{F_REF / 1e6:g} MHz reference at {masks} and flat beyond, times N^2 = {N ** 2}, and "
          f"{phasenoise.SUPPLY_NOISE_V * 1e9:g} nV/rtHz on vdd through the pushing: reference "
          f"{figures['rj_reference_ps']:.3f} ps, supply {figures['rj_supply_ps']:.3f} ps")
    index = {label: int(np.argmin(np.abs(phasenoise.OFFSETS_HZ - offset)))
             for offset, label in ((1e6, "1m"), (3e7, "30m"))}
    figures["k_vbn_mhz_per_v"] = fm["vbn"]["k0"] / 1e6
    figures["k_vdd_mhz_per_v"] = fm["supply_gain"][0].real / 1e6
    for label, at in index.items():
        figures[f"k_vbn_{label}_mhz_per_v"] = abs(fm["vbn"]["k"][at]) / 1e6
        figures[f"k_vdd_{label}_mhz_per_v"] = abs(fm["supply_gain"][at]) / 1e6
    figures["coil_from_leeson_db"] = vco["leeson_db"]
    print(f"slow FM: vbn {figures['k_vbn_mhz_per_v']:.1f} MHz/V settled ({figures['k_vbn_30m_mhz_per_v']:.1f} in "
          f"magnitude at 30 MHz), supply {figures['k_vdd_mhz_per_v']:.1f} MHz/V at 10 kHz "
          f"({figures['k_vdd_30m_mhz_per_v']:.1f} at 30 MHz), of it {fm['direct']['k0'] / 1e6:.1f} settled "
          f"with vbn held")
    figures["loop_bw_mhz"] = loop_bw_mhz
    figures["cpu_min_noise"] = float(vco["cpu_min"]) + float(other["cpu_min"])

    names = NOISE_SOURCES + ("total", "reference", "supply", "system")
    columns = [phasenoise.OFFSETS_HZ] + [result["output"][name] for name in NOISE_SOURCES] + [
        result["total"], system["output"]["reference"], system["output"]["supply"], system["total"]]
    np.savetxt(Path(env["dir"]) / "phase_noise_budget.csv", np.column_stack(columns), delimiter=",",
               header=",".join(("offset_hz",) + names), comments="")
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--close-wait", type=int, help="build the logic with this CLOSE_WAIT")
    args = parser.parse_args()

    def body():
        env = ngspice.environment()
        folder = env["dir"]
        from bench import fit
        started = time.monotonic()
        params_path, notes = fit.fit_corner(env, [EDGE_TEMPS[0], env["temp"], EDGE_TEMPS[1]], FIT_STEP,
                                            folder / "fit")
        fit.print_notes(notes)
        cpu_fit, wall_fit = ngspice.cpu_minutes(), (time.monotonic() - started) / 60
        figures = model_figures(params_path, folder / "model", env["temp"], args.close_wait)
        figures["cpu_min_fit"], figures["wall_min_fit"] = cpu_fit, wall_fit
        if env["corner"] == NOISE_CORNER:
            cpu_before, wall_before = ngspice.cpu_minutes(), time.monotonic()
            figures.update(noise_budget(env, params_path, folder / "noise", figures["bw_mhz"]))
            figures["cpu_min_noise_part"] = ngspice.cpu_minutes() - cpu_before
            figures["wall_min_noise"] = (time.monotonic() - wall_before) / 60
        figures["cpu_min"] = ngspice.cpu_minutes()
        figures["wall_min"] = (time.monotonic() - started) / 60
        parts = [("fit", "cpu_min_fit", "wall_min_fit")] + [
            (name, f"cpu_min_model_{name}", f"wall_min_model_{name}") for name in ("build", "bandwidth", "preset",
                                                                                 "cold", "ramp")]
        if "wall_min_noise" in figures:
            parts.append(("noise", "cpu_min_noise_part", "wall_min_noise"))
        print("CPU and wall minutes by part: " + ", ".join(
            f"{name} {figures[cpu]:.2f} ({figures[wall]:.2f})" for name, cpu, wall in parts)
            + f"; total {figures['cpu_min']:.2f} ({figures['wall_min']:.2f})")
        bad = [name for name, value in figures.items() if not math.isfinite(float(value))]
        if bad:
            raise ngspice.BenchError(f"non-finite figures: {', '.join(bad)}")
        ngspice.report(figures)

    ngspice.main(body)


if __name__ == "__main__":
    main()
