"""loop bench: the whole transistor deck locking from a preset code at one corner."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import ngspice, vco  # noqa: E402
from pllmeas import measure, raw  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / 'spice' / 'embrix_pll.sp'
F_REF = 200e6
N = 32
F_VCO = N * F_REF
T_REF = 1 / F_REF
T_VCO = 1 / F_VCO
SEARCH_CODES = (0, 16, 32, 48, 63)
START_PHASE_DEG = 60.0
PREFIX_STOP = 60e-9
PREFIX_REF = 45e-9
ALIGN_FROM = 30e-9
STEP_AT = 350e-9
STOP = 700e-9
STEP = 6e-12
EDGE = 100e-12
SOURCE_OHM = 50
TOL_DEG = 5.0
SETTLED = (300e-9, 345e-9)
END_WINDOW = (500e-9, 700e-9)
POWER_WINDOW = (250e-9, 345e-9)


def vco_frequencies(env, codes, vtunes, name):
    """Frequency of each (code, vtune) in one short transient of the loaded core."""
    table = []
    for code in codes:
        for vtune in vtunes:
            table.append((code, vtune, vco.START + len(table) * vco.SLOT))
    return vco.run_slots(env, table, name, STEP, timeout_s=10 * 60)[1]


def preset(env):
    """Band code and filter voltage for F_VCO, from the bench's own VCO runs."""
    coarse = vco_frequencies(env, SEARCH_CODES, (0.6,), "vco_coarse")
    inverse_square = [1 / coarse[(code, 0.6)] ** 2 for code in SEARCH_CODES]
    guess = int(round(np.interp(1 / F_VCO ** 2, inverse_square, SEARCH_CODES)))
    candidates = sorted({min(63, max(0, guess + step)) for step in (-1, 0, 1)})
    fine = vco_frequencies(env, candidates, vco.VTUNE, "vco_fine")

    best = None
    for code in candidates:
        low, high = fine[(code, vco.VTUNE[0])], fine[(code, vco.VTUNE[1])]
        share = (F_VCO - low) / (high - low)
        if best is None or abs(share - 0.5) < abs(best[2] - 0.5):
            best = (code, low, share)
    code, _, share = best
    if not 0.0 <= share <= 1.0:
        raise ngspice.BenchError(f"no band of codes {candidates} holds {F_VCO / 1e9} GHz inside the tuning window")
    vtune = vco.VTUNE[0] + share * (vco.VTUNE[1] - vco.VTUNE[0])
    return code, vtune


def reference(first_edge, stop, shift_at=None, shift=0.0):
    """Reference square from 0 to vdd with real edges, edges moved by shift after shift_at."""
    points = [(0.0, 0.0)]
    edge = first_edge
    while edge < stop:
        late = shift if shift_at is not None and edge >= shift_at else 0.0
        rise = edge + late
        points += [(rise, 0.0), (rise + EDGE, 1.0), (rise + T_REF / 2, 1.0), (rise + T_REF / 2 + EDGE, 0.0)]
        edge += T_REF
    return points


def loop_deck(env, code, vtune, ref_points, fll_on, stop, name, vectors, top=TOP):
    vdd = env["vdd"]
    code_lines = "\n".join(f"Vcode{bit} code{bit} 0 {vdd * ((code >> bit) & 1)}" for bit in range(6))
    ref = ngspice.pwl([(t, vdd * level) for t, level in ref_points])
    fll_en = ngspice.pwl([(0.0, 0.0), (fll_on, 0.0), (fll_on + EDGE, vdd)]) if fll_on else "0"
    return f"""* loop bench at {env['corner']}
.include {env['header']}
.include {env['stdcells']}
.include {env['netlist']}
.include {top}

Xpll ref_in clk_out_p clk_out_n clk_logic div128 fll_active fll_far win_lo win_hi
+ code5 code4 code3 code2 code1 code0 0 0 vdd vdd en loop_en pd_en fll_en vdd 0 embrix_pll

* supply and controls
Vdd vdd 0 {vdd}
Ven en 0 pwl(0 0 0.5n 0 0.55n {vdd})
Vloop loop_en 0 {vdd}
Vpd pd_en 0 {vdd}
Vfll fll_en 0 {fll_en}
{code_lines}

* reference through 50 ohm
Vref ref_src 0 {ref}
Rref ref_src ref_in {SOURCE_OHM}

* loads: line driver, logic
Cout_p clk_out_p 0 50f
Cout_n clk_out_n 0 50f
Clogic clk_logic 0 20f
Cdiv128 div128 0 10f
Cactive fll_active 0 10f
Cfar fll_far 0 10f
Cwin_lo win_lo 0 10f
Cwin_hi win_hi 0 10f

.ic v(xpll.vtune)={vtune:.4f}
* 1 Tohm node shunts let the operating point converge with the TSPC stages at mid-rail.
* Steps of 6 ps (26 a VCO cycle) and looser tolerances keep the 700 ns run near 30 CPU-minutes;
* the presets come from VCO runs at the same step, so the numerical frequency shift cancels.
.option method=trap rshunt=1e12 reltol=2e-3 abstol=1e-9 vntol=1e-5
.control
save {' '.join(vectors)}
tran {STEP} {stop:.6g} 0 {STEP}
set filetype=binary
write {name}.raw {' '.join(vectors)}
.endc
.end
"""


def align(env, code, vtune, top=TOP):
    """Start of the first reference edge (its PWL corner) that samples START_PHASE_DEG after a tank_b rising crossing next to a div32 edge."""
    vdd = env["vdd"]
    points = reference(PREFIX_REF, PREFIX_STOP)
    vectors = ["v(xpll.tank_b)", "v(xpll.div32)", "v(xpll.ref_clk)", "v(ref_in)"]
    text = loop_deck(env, code, vtune, points, None, PREFIX_STOP, "prefix", vectors, top)
    ngspice.run(text, env["dir"], "prefix", timeout_s=10 * 60)
    data = raw.read(env["dir"] / "prefix.raw")
    t = raw.vector(data, "time")

    ref_in = measure.crossings(t, raw.vector(data, "v(ref_in)"), vdd / 2, "rise")
    ref_clk = measure.crossings(t, raw.vector(data, "v(xpll.ref_clk)"), vdd / 2, "rise")
    if ref_in.size == 0 or ref_clk.size == 0:
        raise ngspice.BenchError("prefix run: the reference buffer gave no edge")
    # The buffer can swallow the first edge while its input coupling settles, so the delay may span a
    # whole reference period; the main run swallows its first edge the same way and samples on time.
    delay = ref_clk[ref_clk > ref_in[0]][0] - PREFIX_REF

    div32 = measure.crossings(t, raw.vector(data, "v(xpll.div32)"), vdd / 2, "rise")
    div32 = div32[(div32 > ALIGN_FROM) & (div32 < PREFIX_REF - 2e-9)]
    if div32.size == 0:
        raise ngspice.BenchError("prefix run: div32 gave no rising edge before the reference starts")
    tank_b = raw.vector(data, "v(xpll.tank_b)")
    level = measure.mean(t, tank_b, ALIGN_FROM - 10e-9, PREFIX_REF)
    rising = measure.crossings(t, tank_b, level, "rise")
    target = div32[0] - START_PHASE_DEG / 360 * T_VCO
    crossing = rising[np.argmin(np.abs(rising - target))]
    period = np.median(np.diff(rising[(rising > ALIGN_FROM - 10e-9) & (rising < PREFIX_REF)]))
    sample = crossing + START_PHASE_DEG / 360 * period
    return sample - delay, sample - div32[0], delay


def closed_loop(env, code, vtune, top=TOP, stop=STOP):
    """Align the reference, run the locking transient and read it back."""
    first_edge, div32_offset, ref_delay = align(env, code, vtune, top)
    points = reference(first_edge, stop, STEP_AT, T_VCO / 8)
    vectors = ["v(xpll.tank_b)", "v(xpll.ref_clk)", "v(xpll.vtune)", "v(clk_out_p)", "v(clk_out_n)",
               "v(xpll.div32)", "v(fll_active)", "i(vdd)"]
    text = loop_deck(env, code, vtune, points, first_edge + ref_delay + 2e-9, stop, "loop", vectors, top)
    ngspice.run(text, env["dir"], "loop", timeout_s=45 * 60)
    return raw.read(env["dir"] / "loop.raw"), div32_offset


def figures(env, data):
    """The loop bench's figures from one run."""
    vdd = env["vdd"]
    t = raw.vector(data, "time")

    # sampled phase, one value a reference cycle
    tank_b = raw.vector(data, "v(xpll.tank_b)")
    level = measure.mean(t, tank_b, *SETTLED)
    edges, phase = measure.phase_per_reference(t, raw.vector(data, "v(xpll.ref_clk)"), vdd / 2, tank_b, level)
    final = measure.circular_mean_deg(phase[(edges >= SETTLED[0]) & (edges <= SETTLED[1])])
    acquire = measure.acquire_time(edges, phase, edges[0], SETTLED[1], SETTLED, TOL_DEG)
    initial = measure.wrap_deg(phase[0] - final)
    after = edges >= STEP_AT
    step_peak = np.max(np.abs(measure.wrap_deg(phase[after] - final)))

    # output clocks: swing every cycle, then frequency
    errors = {}
    for name in ("clk_out_p", "clk_out_n"):
        wave = raw.vector(data, f"v({name})")
        measure.swing_check(t, wave, vdd, *END_WINDOW, period=T_VCO)
        errors[name] = measure.ppm_error(measure.frequency(t, wave, vdd / 2, *END_WINDOW), F_VCO)
    _, freq_error = measure.worst({name: abs(value) for name, value in errors.items()}, "max")

    power = measure.supply_power(t, -raw.vector(data, "i(vdd)"), vdd, *POWER_WINDOW)
    vtune_end = measure.mean(t, raw.vector(data, "v(xpll.vtune)"), *END_WINDOW)
    np.savetxt(env["dir"] / "loop_phase.csv", np.column_stack([edges, phase]), delimiter=",",
               header="reference_edge_s,sampled_phase_deg", comments="")
    return {
        "acquire_ns": acquire * 1e9,
        "freq_error_ppm": freq_error,
        "power_mw": power * 1e3,
        "end_vtune_v": vtune_end,
        "start_phase_error_deg": abs(initial),
        "step_peak_deg": step_peak,
    }


def body():
    env = ngspice.environment()
    code, vtune = preset(env)
    data, div32_offset = closed_loop(env, code, vtune)
    result = figures(env, data)
    result.update({"preset_code": code, "start_vtune_v": vtune, "div32_start_offset_ns": div32_offset * 1e9,
                   "cpu_min": ngspice.cpu_minutes()})
    ngspice.report(result)


if __name__ == "__main__":
    ngspice.main(body)
