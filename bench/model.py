"""model bench: block fits at three temperatures, then the real-number loop model around the logic.
At tt it also builds the phase-noise budget on the fitted loop."""
import argparse
import math
import resource
import sys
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
PRESET_PHASES = (0.0, 90.0, 180.0, 270.0)
PRESET_STATES = (0, 8, 16, 24)
PRESET_CYCLES = 1600
COLD_PHASES = (0.0, 120.0, 240.0)
COLD_CYCLES = 12000
OUTSIDE_EDGE = 50e-12

# ramp: -40 to 125 degC in 1 ms and back, after a settled lock at -40 degC
RAMP_FROM = 3e-6
RAMP_TIME = 1e-3
RAMP_RECORD_EVERY = 10

# phase-noise budget, bound at tt only
NOISE_CORNER = "tt"
NOISE_SOURCES = ("vco", "detector", "refbuf", "filter", "bias")
ALLOCATION_PS = {"vco": 0.25, "detector": 0.5, "refbuf": 0.5, "filter": 0.3, "bias": 0.3}
LOOP_KINDS = {"detector": "input", "refbuf": "input", "filter": "vtune", "bias_pump": "input"}


def child_cpu_minutes():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


# lock time of one run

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


# set-ups from the parameter file

def lock_offsets(params, temp, extra_delay=0.0):
    """Lock points (div32 offsets) inside the acquisition zone at temp, ascending."""
    low, high = modelsim.zone_edges(params, "active", temp)
    offsets = modelsim.div32_offsets(params, temp, extra_delay)
    inside = [offset for offset in offsets if low < offset < high]
    if not inside:
        raise ngspice.BenchError(f"no lock point lies inside the helper zone {low:.3g} to {high:.3g} s at {temp} degC")
    return inside


def outside_shifts(params, temp):
    """Extra divider delays that put a lock point OUTSIDE_EDGE beyond each edge of the acquisition zone."""
    period = 1 / F_VCO
    low, high = modelsim.zone_edges(params, "active", temp)
    offsets = modelsim.div32_offsets(params, temp)
    beyond_high = min(offset for offset in offsets if offset >= high)
    beyond_low = max(offset for offset in offsets if offset <= low)
    shifts = []
    for wanted, offset in ((high + OUTSIDE_EDGE, beyond_high), (low - OUTSIDE_EDGE, beyond_low)):
        shift = wanted - offset
        shift -= period * round(shift / period)
        shifts.append(shift)
    return shifts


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
    offset = min(offsets, key=abs)
    scenario = dict(mode="inlock", temp=temp, phase_deg=modelsim.lock_phase(params, temp), div32_offset_s=offset,
                    step_s=BW_STEP_S, step_cycle=BW_STEP_CYCLE, cycles=BW_STEP_CYCLE + BW_CYCLES)
    record, _ = modelsim.run(binary, params_path, scenario, folder, "bandwidth")
    step_deg = 360 * F_VCO * BW_STEP_S
    before = record["error_deg"][BW_STEP_CYCLE - 1]
    output = step_deg - (record["error_deg"] - before)
    output[:BW_STEP_CYCLE] = 0.0
    return response.bandwidth_peaking(record["time_s"], output, record["time_s"][BW_STEP_CYCLE], step_deg)


def preset_lock(binary, params_path, params, folder, temp):
    worst = {}
    code, vtune = int(params["code_ref"]), params["vtune_ref"]
    for warm in (1, 0):
        for phase in PRESET_PHASES:
            for state in PRESET_STATES:
                name = f"preset_w{warm}_p{phase:g}_s{state}"
                scenario = dict(mode="preset", temp=temp, warm=warm, preset_code=code, vtune=vtune, vzero=vtune,
                                start_at="close" if warm else "first", phase_deg=phase, div_state=state,
                                cycles=PRESET_CYCLES, after_lock=AFTER_LOCK)
                record, summary = modelsim.run(binary, params_path, scenario, folder, name)
                time = lock_time(record, summary, name)
                if time is None:
                    print(f"{name}: no lock within {PRESET_CYCLES * T_REF * 1e6:g} us", file=sys.stderr)
                    time = PRESET_CYCLES * T_REF
                worst[warm] = max(worst.get(warm, 0.0), time)
    print(f"preset lock, worst: {worst[1] * 1e6:.3g} us warm, {worst[0] * 1e6:.3g} us with the precharge")
    return max(worst.values())


def cold_lock(binary, params_path, params, folder, temp):
    worst, worst_charge, slowest, failed, outside = 0.0, 0.0, "", 0, 0
    cases = [(0.0, phase) for phase in COLD_PHASES] + [(shift, 0.0) for shift in outside_shifts(params, temp)]
    for extra, phase in cases:
        for state in range(32):
            name = f"cold_d{extra * 1e12:+.0f}_p{phase:g}_s{state}"
            scenario = dict(mode="cold", temp=temp, phase_deg=phase, div_state=state, div_delay_s=extra,
                            cycles=COLD_CYCLES, after_lock=AFTER_LOCK)
            record, summary = modelsim.run(binary, params_path, scenario, folder, name)
            time = lock_time(record, summary, name)
            if time is None:
                print(f"{name}: no lock within {COLD_CYCLES * T_REF * 1e6:g} us", file=sys.stderr)
                time = COLD_CYCLES * T_REF
                failed += 1
            else:
                worst_charge = max(worst_charge, abs(helper_charge(record)))
                outside += outside_zone(record, params, temp)
            if time > worst:
                worst, slowest = time, name
    print(f"cold start: {failed} of {32 * len(cases)} runs without lock, slowest {slowest}, "
          f"{outside} settled outside the acquisition zone with the helper off")
    return worst, worst_charge, outside


def ramp(binary, params_path, params, folder):
    """Two-way ramp from each outermost lock point at -40 degC: (slips, lock drops, CPU minutes)."""
    cold, hot = EDGE_TEMPS
    code, vtune = band_at(params, cold)
    offsets = lock_offsets(params, cold)
    points = f"0:{cold},{RAMP_FROM}:{cold},{RAMP_FROM + RAMP_TIME}:{hot},{RAMP_FROM + 2 * RAMP_TIME}:{cold}"
    cycles = int((RAMP_FROM + 2 * RAMP_TIME) / T_REF) + 10
    slips = drops = 0
    cpu = child_cpu_minutes()
    for side, offset in (("low", offsets[0]), ("high", offsets[-1])):
        name = f"ramp_{side}"
        scenario = dict(mode="preset", warm=1, track_en=1, preset_code=code, vtune=vtune, vzero=vtune,
                        phase_deg=modelsim.lock_phase(params, cold), div32_offset_s=offset, start_at="close",
                        ramp=points, cycles=cycles, record_every=RAMP_RECORD_EVERY, max_steps=60 * cycles)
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
    return slips, drops, child_cpu_minutes() - cpu


def model_figures(params_path, folder, temp, close_wait=None):
    """Every model figure from one parameter file."""
    folder = Path(folder)
    params = modelsim.read_params(params_path)
    binary = modelsim.build(folder / "build", close_wait)
    figures = {}
    figures["bw_mhz"], figures["peaking_db"] = closed_loop(binary, params_path, params, folder / "bandwidth", temp)
    figures["bw_mhz"] /= 1e6
    figures["lock_preset_us"] = preset_lock(binary, params_path, params, folder / "preset", temp) * 1e6
    cold, charge, outside = cold_lock(binary, params_path, params, folder / "cold", temp)
    figures["outside_zone_locks"] = outside
    figures["lock_cold_us"] = cold * 1e6
    figures["helper_charge_fc"] = charge * 1e15
    slips, drops, cpu = ramp(binary, params_path, params, folder / "ramp")
    figures["ramp_slips"] = slips
    figures["ramp_lock_drops"] = drops
    print(f"ramp CPU time: {cpu:.2f} min for both runs")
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
    missing = [name for name in ("vco", "bias") if name not in vco.get("sources", {})]
    if missing:
        raise ngspice.BenchError(f"vco_sources gave no {', '.join(missing)} source")
    bias = [("vco", vco["sources"]["bias"])]
    if "bias_pump" in other:
        bias.append(loop_source(other, "bias_pump"))
    sources = {"vco": [("vco", vco["sources"]["vco"])], "detector": [loop_source(other, "detector")],
               "refbuf": [loop_source(other, "refbuf")], "filter": [loop_source(other, "filter")], "bias": bias}
    result = phasenoise.budget(sources, loop)
    print(f"VCO at {vco['f_osc_hz'] / 1e9:.4f} GHz: q_max {vco['q_max_c'] * 1e15:.1f} fC, "
          f"Gamma rms {vco['gamma_rms']:.3f}, Gamma dc {vco['gamma_dc']:.4f}")

    figures = {"rj_ps": result["rj_total_s"] * 1e12}
    print("rj_ps and the per-source figures are estimates from .noise and the impulse sensitivity function (ISF), "
          "not from a noise transient")
    print(f"{'source':10}{'rj (ps)':>10}{'share (%)':>12}{'allocation (ps)':>18}")
    for name in NOISE_SOURCES:
        figures[f"rj_{name}_ps"] = result["rj_s"][name] * 1e12
        figures[f"rj_share_{name}_pct"] = result["share"][name] * 100
        print(f"{name:10}{result['rj_s'][name] * 1e12:10.3f}{result['share'][name] * 100:12.1f}"
              f"{ALLOCATION_PS[name]:18.2f}")
    figures["loop_bw_mhz"] = loop_bw_mhz
    figures["cpu_min_noise"] = float(vco["cpu_min"]) + float(other["cpu_min"])

    columns = [phasenoise.OFFSETS_HZ] + [result["output"][name] for name in NOISE_SOURCES] + [result["total"]]
    np.savetxt(Path(env["dir"]) / "phase_noise_budget.csv", np.column_stack(columns), delimiter=",",
               header=",".join(("offset_hz",) + NOISE_SOURCES + ("total",)), comments="")
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--close-wait", type=int, help="build the logic with this CLOSE_WAIT")
    args = parser.parse_args()

    def body():
        env = ngspice.environment()
        folder = env["dir"]
        from bench import fit
        params_path, notes = fit.fit_corner(env, [EDGE_TEMPS[0], env["temp"], EDGE_TEMPS[1]], FIT_STEP,
                                            folder / "fit")
        fit.print_notes(notes)
        figures = model_figures(params_path, folder / "model", env["temp"], args.close_wait)
        if env["corner"] == NOISE_CORNER:
            figures.update(noise_budget(env, params_path, folder / "noise", figures["bw_mhz"]))
        figures["cpu_min"] = ngspice.cpu_minutes()
        bad = [name for name, value in figures.items() if not math.isfinite(float(value))]
        if bad:
            raise ngspice.BenchError(f"non-finite figures: {', '.join(bad)}")
        ngspice.report(figures)

    ngspice.main(body)


if __name__ == "__main__":
    main()
