"""pd bench: the detector and pump at lock, for the reference spur and the static phase offset."""
import concurrent.futures
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import fit, ngspice, vco  # noqa: E402
from pllmeas import measure, raw, spur  # noqa: E402

F_REF = 200e6
N = 32
F_VCO = N * F_REF
T_REF = 1 / F_REF
T_VCO = 1 / F_VCO

# oscillator runs, at the vco bench's own step
VCO_STEP = 3e-12
SEARCH_CODES = (0, 32, 63)
SEARCH_VTUNE = 0.6
TUNING_POINTS = (0.5, 0.7)
WINDOW = (0.35, 0.85)

# reference and static controls, as the loop bench drives them
REF_OHM = 50
REF_EDGE = 100e-12
REF_FROM = T_REF / 4
DRIVE_OHM = 1e3
DIV_OHM = 100
DIV_EDGE = 30e-12

# detector runs
# The tank is a driven sine here, so the step does not detune it. Against 3 ps, 6 ps moved the offset at
# zero net charge by 0.1 ps and the ripple by 0.2 % at tt, for 60 % of the CPU time.
STEP = 6e-12
# Every run starts and ends in the middle of the reference's low half, and all but the first start from
# the state in which the run before ended. A run is (periods, periods measured at its end). After a phase
# step the pump settles within a period, but the filter's R and C2 (about 3 ns) need two before the
# ripple is steady.
COLD_RUN = (2, 1)
SEARCH_RUN = (3, 1)
FINAL_RUN = (3, 1)
HARMONICS = (1, 2, 3)
# The follower mean (5 kohm, 2 pF) takes some 40 ns to settle from the operating point, where the tank
# does not swing. With no DC current in it, its mean over a reference period settles to the follower's, so
# every run after the first starts it shifted by the difference the last run ended with, on both its
# nodes: the kit's cap_cmim holds its charge on an inner node behind 55 mohm. The runs that give the
# figures must show the two means within this of each other.
FOLLOWER_NODES = ("xpd.fm", "xpd.xcm.1")
FOLLOWER_TOLERANCE = 0.5e-3
# nominal slope of net charge against sampling offset, about 30 uA/rad at tt, for aiming only
SLOPE_GUESS = 6e-3
GUESS_LIMIT = 25e-12
OFFSET_BRACKET = 0.5e-12
CHARGE_SPAN = 1e-15
AIM_SPAN = 10e-15
EXTRAPOLATION = 1e-12
OFFSET_SPREAD = 0.2e-12
OPTIONS = ".option method=trap rshunt=1e9"
TIMEOUT_S = 15 * 60
WORKERS = 2


# oscillator

def nearest_code(codes, frequencies, target=F_VCO):
    """Code whose band holds the target, by 1/f^2 interpolated over the run's codes, clipped to 0..63."""
    codes = np.asarray(codes, dtype=float)
    inverse = 1 / np.asarray(frequencies, dtype=float) ** 2
    if codes.size < 2 or np.any(np.diff(codes) <= 0) or np.any(np.diff(inverse) <= 0):
        raise ngspice.BenchError(f"the oscillator does not fall in frequency as the code rises: "
                                 f"{[f'{f / 1e9:.4f}' for f in frequencies]} GHz at codes {list(codes)}")
    return int(np.clip(round(float(np.interp(1 / target ** 2, inverse, codes))), 0, 63))


def lock_point(vtunes, frequencies, target=F_VCO):
    """(vtune, Kvco in Hz/V) where the chord through two tuning points reaches the target."""
    (v1, v2), (f1, f2) = vtunes, frequencies
    if not (v2 > v1 and f2 > f1):
        raise ngspice.BenchError(f"the oscillator does not rise with vtune: {f1 / 1e9:.4f} GHz at {v1:g} V, "
                                 f"{f2 / 1e9:.4f} GHz at {v2:g} V")
    kvco = (f2 - f1) / (v2 - v1)
    return v1 + (target - f1) / kvco, kvco


def code_step(vtune, kvco, lsb, centre=SEARCH_VTUNE):
    """Codes to move so that the lock vtune comes nearest the centre; a higher code lowers the frequency."""
    return -int(round((vtune - centre) * kvco / lsb))


def vco_table(settings):
    return [(code, vtune, vco.QUICK_START + index * vco.SLOT) for index, (code, vtune) in enumerate(settings)]


def vco_run(env, settings, name):
    """Frequency, tank_b amplitude and tank_b mean of each (code, vtune) setting in one quick-start run."""
    table = vco_table(settings)
    data, freq = vco.run_slots(env, table, name, VCO_STEP, TIMEOUT_S, env["dir"] / name, quick_start=True)
    t = raw.vector(data, "time")
    tank_b = raw.vector(data, "v(tank_b)")
    results = []
    for code, vtune, start in table:
        window = (start + vco.SETTLE, start + vco.SLOT)
        results.append((freq[(code, vtune)], measure.amplitude(t, tank_b, *window), measure.mean(t, tank_b, *window)))
    return results


def oscillator(env):
    """Lock code, vtune, Kvco and tank_b amplitude and mean at the lock point."""
    coarse = vco_run(env, [(code, SEARCH_VTUNE) for code in SEARCH_CODES], "vco_codes")
    frequencies = [result[0] for result in coarse]
    code = nearest_code(SEARCH_CODES, frequencies)
    lsb = (frequencies[0] - frequencies[-1]) / (SEARCH_CODES[-1] - SEARCH_CODES[0])

    # One more run if the interpolated code missed the nearest band at 0.6 V.
    for attempt in range(2):
        fine = vco_run(env, [(code, vtune) for vtune in TUNING_POINTS], f"vco_lock{attempt}")
        vtune, kvco = lock_point(TUNING_POINTS, [result[0] for result in fine])
        move = code_step(vtune, kvco, lsb)
        if move == 0 or attempt == 1 or not 0 <= code + move <= 63:
            break
        code += move
    if not WINDOW[0] <= vtune <= WINDOW[1]:
        raise ngspice.BenchError(f"code {code} locks at {vtune:.3f} V, outside the {WINDOW[0]:g} to {WINDOW[1]:g} V window")
    share = (vtune - TUNING_POINTS[0]) / (TUNING_POINTS[1] - TUNING_POINTS[0])
    amplitude = fine[0][1] + share * (fine[1][1] - fine[0][1])
    level = fine[0][2] + share * (fine[1][2] - fine[0][2])
    return {"code": code, "vtune": vtune, "kvco": kvco, "amplitude": amplitude, "level": level, "lsb": lsb}


def supplies(env):
    vdd = env["vdd"]
    return f"""Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Xbias en ib_sspd ib_vcobuf ib_div2 ib_fll ib_outbuf ib_wincmp vbn vmid vlo vhi vdd 0 bias"""


def loads_deck(env, lock):
    """AC deck: the coil's own differential impedance at 6.4 GHz and the VCO's load on vtune at 200 MHz."""
    vdd = env["vdd"]
    codes = " ".join(str(vdd * ((lock["code"] >> bit) & 1)) for bit in range(5, -1, -1))
    return f"""* pd bench, tank resistance and vtune load at {env['corner']}
.include {env['header']}
.include {env['stdcells']}
.include {env['netlist']}

{supplies(env)}
Rdiv2 ib_div2 0 10k
Rfll ib_fll 0 10k
Routbuf ib_outbuf 0 10k
Rwincmp ib_wincmp 0 10k

* oscillator at rest with the loads of the vco bench
Xcore tank_a tank_b vtune {codes} 0 0 {vdd} {vdd} vbn vdd 0 vco_core
Xcoil tank_a tank_b 0 coil
Xbuf tank_a tank_b ib_vcobuf cml_p cml_n vdd 0 vcobuf
Cnext_p cml_p 0 30f
Cnext_n cml_n 0 30f
Xpd tank_b ref_clk 0 ib_sspd cp_out vdd 0 sspd
Vref ref_clk 0 0
Vfilter cp_out 0 0.6
Vtune vtune 0 dc {lock['vtune']:.6g} ac 1

* the coil alone, between two current sources of opposite sign
Xcoil_alone coil_a coil_b 0 coil
Icoil_a 0 coil_a dc 0 ac 1
Icoil_b 0 coil_b dc 0 ac -1

.option {vco.QUICK_OPTIONS}
.control
ac lin 1 {F_VCO:.6g} {F_VCO:.6g}
let zcoil = v(coil_a) - v(coil_b)
let gcoil = real(1/zcoil)
echo "fig coil_g $&gcoil"
ac lin 1 {F_REF:.6g} {F_REF:.6g}
let yload = -i(vtune)
let cload = imag(yload)/(2*pi*{F_REF:.6g})
let gload = real(yload)
echo "fig vtune_c $&cload"
echo "fig vtune_g $&gload"
.endc
.end
"""


def tank_loads(env, lock):
    """(tank_b source resistance, VCO capacitance on vtune) at the corner."""
    log = ngspice.run(loads_deck(env, lock), env["dir"] / "loads", "loads", TIMEOUT_S)
    figures = fit.parse_figures(log, ("coil_g", "vtune_c", "vtune_g"))
    if figures["coil_g"] <= 0 or figures["vtune_c"] <= 0:
        raise ngspice.BenchError(f"the coil conductance {figures['coil_g']:.3g} S and vtune load "
                                 f"{figures['vtune_c']:.3g} F must be positive")
    # The tank resonates out the coil's reactance, leaving its parallel loss resistance 1/G across both nodes.
    # With tank_a in antiphase the coil's centre is a virtual ground, so tank_b sees half of it.
    return 0.5 / figures["coil_g"], figures["vtune_c"]


def lock_and_loads(env):
    lock = oscillator(env)
    return (lock, *tank_loads(env, lock))


# reference buffer alone, for its delay and the steady charge on its input coupling

def reference_points(vdd, stop, start=0.0):
    """Square reference whose rising edges are centred on REF_FROM + k T_REF, from the start level at t = 0."""
    points = [(0.0, start)]
    rise = REF_FROM - REF_EDGE / 2
    while rise < stop:
        points += [(rise, points[-1][1]), (rise + REF_EDGE, vdd),
                   (rise + T_REF / 2, vdd), (rise + T_REF / 2 + REF_EDGE, 0.0)]
        rise += T_REF
    return points


def source_edges(count):
    """Mid-points of the reference source's rising edges."""
    return REF_FROM + np.arange(count) * T_REF


def refbuf_steady(env):
    """(delay from the source's rising edge to ref_clk at vdd/2, input bias at the end of a period), settled.

    The source starts from vdd/2, so the input coupling starts close to its steady charge.
    """
    vdd = env["vdd"]
    cycles = 8
    stop = cycles * T_REF
    deck = f"""* pd bench, reference buffer alone at {env['corner']}
.include {env['header']}
.include {env['netlist']}
Vdd vdd 0 {vdd}
Vref ref_src 0 {ngspice.pwl(reference_points(vdd, stop, vdd / 2))}
Rref ref_src ref_in {REF_OHM}
Xrefbuf ref_in ref_clk clk_logic vdd 0 refbuf
Cref ref_clk 0 40f ; detector and helper clock inputs with their wire
Clogic clk_logic 0 20f
{OPTIONS}
.control
save v(ref_clk) v(xrefbuf.in)
tran {STEP} {stop:.6g} 0 {STEP}
set filetype=binary
write refbuf.raw v(ref_clk) v(xrefbuf.in)
.endc
.end
"""
    folder = env["dir"] / "refbuf"
    ngspice.run(deck, folder, "refbuf", TIMEOUT_S)
    data = raw.read(folder / "refbuf.raw")
    t = raw.vector(data, "time")
    clock = measure.crossings(t, raw.vector(data, "v(ref_clk)"), vdd / 2, "rise")
    delays = [clock[clock > edge][0] - edge for edge in source_edges(cycles)[-4:-1]]
    if np.ptp(delays) > 1e-12:
        raise ngspice.BenchError(f"the reference buffer's delay still moves: {np.round(np.array(delays) * 1e12, 2)} ps")
    return float(np.mean(delays)), float(raw.vector(data, "v(xrefbuf.in)")[-1])


# detector at lock

def tank_delay(zero_crossing):
    """Delay of a SIN source at F_VCO whose rising crossings fall at zero_crossing + k T_VCO.

    The source sits at its mean until its first rising crossing, so the detector's input coupling starts
    without a step.
    """
    return zero_crossing % T_VCO


def detector_deck(env, lock, setting, stop, measured, initial):
    vdd = env["vdd"]
    ic = " ".join(f"v({node})={value:.6f}" for node, value in sorted(initial.items()))
    record = stop - measured * T_REF - T_VCO
    div32 = setting["clock_delay"] + REF_FROM
    return f"""* pd bench, detector at lock, {env['corner']}
.include {env['header']}
.include {env['stdcells']}
.include {env['netlist']}

* supplies and bias
{supplies(env)}
Rvcobuf ib_vcobuf 0 10k
Rdiv2 ib_div2 0 10k
Routbuf ib_outbuf 0 10k

* static controls from the logic
Vpd_en pd_en_drive 0 {vdd}
Rpd_en pd_en_drive pd_en {DRIVE_OHM:g}
Vloop_en loop_en_drive 0 {vdd}
Rloop_en loop_en_drive loop_en {DRIVE_OHM:g}
Vfll_en fll_en_drive 0 0
Rfll_en fll_en_drive fll_en {DRIVE_OHM:g}
Vdiv_hold div_hold_drive 0 0
Rdiv_hold div_hold_drive div_hold {DRIVE_OHM:g}

* reference through its source resistance and buffer
Vref ref_src 0 {ngspice.pwl(reference_points(vdd, stop))}
Rref ref_src ref_in {REF_OHM}
Xrefbuf ref_in ref_clk clk_logic vdd 0 refbuf
Clogic clk_logic 0 20f ; logic clock input and wire
Cwref ref_clk 0 15f ; wire to detector and helper

* tank_b: a sine at exactly 32 x 200 MHz through the tank's own resistance at resonance
Vtank tank_src 0 sin({lock['level']:.6g} {setting['drive']:.6g} {F_VCO:.6g} {setting['delay']:.6e})
Rtank tank_src tank_b {setting['tank_ohm']:.6g}

* detector into the filter; the ammeter reads the detector's own charge
Xpd tank_b ref_clk pd_en ib_sspd cp_pd vdd 0 sspd
Vcharge cp_pd cp_out 0
Cwcp cp_out 0 10f ; wire, both pumps to the filter
Xlpf cp_out vtune vmid loop_en vdd 0 lpf
Cwtune vtune 0 10f ; wire to varactors and comparators
Cvco vtune 0 {setting['vtune_load']:.6g} ; the varactors' load, from the AC run at this corner

* helper pump off, its divided clock in phase with ref_clk as in lock
Vdiv div_src 0 pulse(0 {vdd} {div32 - DIV_EDGE / 2:.6g} {DIV_EDGE:g} {DIV_EDGE:g} {T_REF / 2 - DIV_EDGE:.6g} {T_REF:.6g})
Rdiv div_src div32 {DIV_OHM}
Cwdiv32 div32 0 8f ; wire to the helper
Xfll ref_clk div32 div_hold fll_en win_lo win_hi ib_fll cp_out fll_active fll_far div_rst vdd 0 fll
Crst div_rst 0 10f ; divider's synchroniser and wire
Cactive fll_active 0 10f ; logic input and wire
Cfar fll_far 0 10f

* window comparator on vtune
Xwin vtune vlo vhi ib_wincmp win_lo win_hi vdd 0 wincmp
Cwin_lo win_lo 0 10f ; logic input and wire
Cwin_hi win_hi 0 10f

.ic {ic}
{OPTIONS}
.control
save all
tran {STEP} {stop:.6g} {record:.6g} {STEP}
set filetype=binary
write pd.raw all
.endc
.end
"""


# Nodes that a source sets, which the next run's .ic must leave alone.
DRIVEN = {"vdd", "en", "ref_src", "tank_src", "div_src", "pd_en_drive", "loop_en_drive", "fll_en_drive", "div_hold_drive",
           "cp_pd"}


def end_state(data, end):
    """Every node's mean over the last VCO period, the start of the next run.

    A run ends in the middle of the reference's low half, where only the tank, the follower and the tracking
    sampler move, so their means are what the next run starts from.
    """
    t = raw.vector(data, "time")
    state = {}
    for key, values in data.items():
        if key.startswith("v(") and "#" not in key and key[2:-1] not in DRIVEN:
            state[key[2:-1]] = measure.mean(t, values, end - T_VCO, end)
    return state


def detector_run(env, lock, setting, run, initial, name):
    """Net charge a reference period and sampling offset over the last periods of one detector run."""
    folder = env["dir"] / name
    periods, measured = run
    stop = periods * T_REF
    ngspice.run(detector_deck(env, lock, setting, stop, measured, initial), folder, "pd", TIMEOUT_S)
    data = raw.read(folder / "pd.raw")
    t = raw.vector(data, "time")
    tank_b = raw.vector(data, "v(tank_b)")

    window = (stop - measured * T_REF, stop)
    charge = measure.mean(t, raw.vector(data, "i(vcharge)"), *window) * T_REF
    level = measure.mean(t, tank_b, *window)
    tank_edges = measure.crossings(t, tank_b, level, "rise")
    reference = measure.crossings(t, raw.vector(data, "v(ref_clk)"), env["vdd"] / 2, "rise")
    reference = reference[(reference > window[0]) & (reference < window[1])]
    offsets = spur.sampling_offsets(reference, tank_edges)
    if np.ptp(offsets) > OFFSET_SPREAD:
        raise ngspice.BenchError(f"{name}: the sampling offset still moves ({np.round(offsets * 1e12, 3)} ps)")
    vtune = raw.vector(data, "v(vtune)")
    ripple = {harmonic: spur.fourier_coefficient(t, vtune, harmonic * F_REF, measured * harmonic)
              for harmonic in HARMONICS}
    print(f"{name}: sampling offset {np.mean(offsets) * 1e12:.3f} ps, net charge {charge * 1e15:.3f} fC a period, "
          f"ripple {abs(ripple[1]) * 1e3:.3f} mV", file=sys.stderr)
    return {**ripple, "charge": charge, "offset": float(np.mean(offsets)), "placed": setting["placed"],
            "amplitude": measure.amplitude(t, tank_b, *window),
            "follower_error": measure.mean(t, raw.vector(data, "v(xpd.fm)"), *window)
            - measure.mean(t, raw.vector(data, "v(xpd.fo)"), *window),
            "state": end_state(data, stop)}


def next_start(run):
    """The state a run ended in, with the follower mean moved onto the follower's own mean."""
    missing = [node for node in FOLLOWER_NODES if node not in run["state"]]
    if missing:
        raise ngspice.BenchError(f"the detector deck has no node {', '.join(missing)}")
    state = dict(run["state"])
    for node in FOLLOWER_NODES:
        state[node] -= run["follower_error"]
    return state


def at_zero_charge(first, second, key):
    """A run's figure carried to zero net charge along the line through two runs."""
    span = second["charge"] - first["charge"]
    if abs(span) < CHARGE_SPAN:
        raise ngspice.BenchError(f"two runs {span * 1e15:.3g} fC apart cannot place zero net charge")
    return second[key] - second["charge"] * (second[key] - first[key]) / span


def charge_slope(first, second):
    """-dQ/doffset between two runs, which must be positive for a working detector."""
    slope = -(second["charge"] - first["charge"]) / (second["offset"] - first["offset"])
    if not slope > 0:
        raise ngspice.BenchError(f"the net charge does not fall as the sampling comes later: "
                                 f"{first['charge'] * 1e15:.3g} fC at {first['offset'] * 1e12:.3f} ps, "
                                 f"{second['charge'] * 1e15:.3g} fC at {second['offset'] * 1e12:.3f} ps")
    return slope


def lock_detector(env, lock, tank_ohm, vtune_load, clock_delay, refbuf_input):
    """Sampling offset and vtune ripple at zero net charge, from three runs, each starting where the last ended.

    The first run starts cold at the ideal lock point and gives the drive, the follower's mean and a first
    guess. The second and third runs settle either side of the guessed zero, and both figures are read
    off the line through them.
    """
    edge = REF_FROM + clock_delay

    def setting(offset, drive, last=None):
        """A run aimed at a measured offset. The buffer alone has its own delay, so the aim is corrected by
        how far the last run landed from where it was placed."""
        placed = offset if last is None else offset + last["placed"] - last["offset"]
        return {"delay": tank_delay(edge - placed), "placed": placed, "drive": drive, "tank_ohm": tank_ohm,
                "vtune_load": vtune_load, "clock_delay": clock_delay}

    cold = {"vtune": lock["vtune"], "xlpf.zero": lock["vtune"], "cp_out": lock["vtune"], "xrefbuf.in": refbuf_input}
    first = detector_run(env, lock, setting(0.0, lock["amplitude"]), COLD_RUN, cold, "pd_first")

    # the drive that gives the VCO run's amplitude behind the detector's input load
    drive = lock["amplitude"] ** 2 / first["amplitude"]
    # the first run's charge is off by its unsettled follower mean, so it only aims the second run
    guess = float(np.clip(first["offset"] + first["charge"] / SLOPE_GUESS, -GUESS_LIMIT, GUESS_LIMIT))
    second = detector_run(env, lock, setting(guess, drive, first), SEARCH_RUN, next_start(first), "pd_second")
    # aim past the zero by the first two runs' slope, or the nominal one where they lie too close
    aim = SLOPE_GUESS
    if abs(second["charge"] - first["charge"]) > AIM_SPAN and second["offset"] != first["offset"]:
        aim = -(second["charge"] - first["charge"]) / (second["offset"] - first["offset"])
        aim = aim if aim > 0 else SLOPE_GUESS
    zero = second["offset"] + second["charge"] / aim
    side = math.copysign(OFFSET_BRACKET, zero - second["offset"])
    final = detector_run(env, lock, setting(zero + side, drive, second), FINAL_RUN, next_start(second), "pd_final")

    slope = charge_slope(second, final)
    offset = at_zero_charge(second, final, "offset")
    low, high = sorted((second["offset"], final["offset"]))
    if not low - EXTRAPOLATION <= offset <= high + EXTRAPOLATION:
        raise ngspice.BenchError(f"zero net charge at {offset * 1e12:.3f} ps lies too far outside the runs at "
                                 f"{low * 1e12:.3f} and {high * 1e12:.3f} ps")
    for run in (second, final):
        if abs(run["follower_error"]) > FOLLOWER_TOLERANCE:
            raise ngspice.BenchError(f"the follower mean is {run['follower_error'] * 1e3:.2f} mV from the "
                                     f"follower's own mean")
    ripple = {harmonic: abs(at_zero_charge(second, final, harmonic)) for harmonic in HARMONICS}
    return offset, slope, ripple


def body():
    env = ngspice.environment()

    # the reference buffer's run needs nothing from the oscillator, so it runs beside the search
    with concurrent.futures.ThreadPoolExecutor(max_workers=ngspice.workers(WORKERS)) as pool:
        search = pool.submit(lock_and_loads, env)
        buffer = pool.submit(refbuf_steady, env)
        try:
            lock, tank_ohm, vtune_load = search.result()
            clock_delay, refbuf_input = buffer.result()
        except BaseException:
            pool.shutdown(wait=True, cancel_futures=True)
            raise

    offset, slope, ripple = lock_detector(env, lock, tank_ohm, vtune_load, clock_delay, refbuf_input)

    figures = {
        "spur_dbc": spur.spur_dbc(lock["kvco"], ripple[1], F_REF),
        # offset_ps is the reference edge at the detector (ref_clk rising through vdd/2) less the nearest
        # rising crossing of tank_b through its mean, at zero net charge. It is positive when the reference
        # comes late.
        "offset_ps": offset * 1e12,
        "kvco_mhz_per_v": lock["kvco"] / 1e6,
        "tank_amp_v": lock["amplitude"],
        "ripple_mv": ripple[1] * 1e3,
    }
    # sidebands at 400 and 600 MHz from the ripple's harmonics
    for harmonic in HARMONICS[1:]:
        figures[f"spur{harmonic}_dbc"] = spur.spur_dbc(lock["kvco"], ripple[harmonic], harmonic * F_REF)
    figures.update({
        "lock_code": lock["code"],
        "lock_vtune_v": lock["vtune"],
        "kpd_ua_per_rad": slope * T_VCO / (2 * math.pi) * F_REF * 1e6,
        "tank_ohm": tank_ohm,
        "vtune_load_ff": vtune_load * 1e15,
        "cpu_min": ngspice.cpu_minutes(),
    })
    ngspice.report(figures)


if __name__ == "__main__":
    ngspice.main(body)
