#!/usr/bin/env python3
"""Each block's shortest bench once at every crossing corner, or at the corners asked for, outside sign-off."""
import argparse
import hashlib
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CROSSINGS = ["ss_m40C_1v14", "ff_125C_1v14", "ss_125C_1v14_passive_bcs", "ff_m40C_1v26_passive_wcs"]
COMMAND_BENCHES = ["vco", "pd"]

# vco_dev drives vbn from an ideal source, and the vco bench runs the core on its real bias instead.
SKIPPED_DECKS = ["vco"]

# (low, high) of every figure with a limit in the specification or the architecture
LIMITS = {
    ("vco", "fmin_ghz"): (None, 6.24),
    ("vco", "fmax_ghz"): (6.56, None),
    ("vco", "overlap_pct"): (30, None),
    ("vco", "amp_ratio"): (0.9, 1.1),
    ("vco", "amp_ratio_min"): (0.9, 1.1),
    ("vco", "amp_ratio_max"): (0.9, 1.1),
    ("bias", "vlo"): (0.33, 0.37),
    ("bias", "vhi"): (0.83, 0.87),
    ("wincmp", "lo_offset_mv"): (-20, 20),
    ("wincmp", "hi_offset_mv"): (-20, 20),
    ("lpf", "settle_from_0_s"): (None, 0.3e-6),
    ("lpf", "settle_from_vdd_s"): (None, 0.3e-6),
    ("refbuf", "duty_pct"): (45, 55),
    # the helper's least charge outside its zone must beat the detector's largest in the loop
    ("fll", "q_min_active_fc"): (400, None),
    # a missed input cycle reads 32 + 1/n32 or 128 + 1/n128
    ("clockpath", "ratio32"): (31.98, 32.02),
    ("clockpath", "ratio128"): (127.9, 128.1),
    # clk_out must pass 20 and 80 % of vdd in every cycle, with its duty inside the loop bench's row
    ("clockpath", "low_pct"): (None, 20),
    ("clockpath", "high_pct"): (80, None),
    ("clockpath", "out_duty_pct"): (45, 55),
    # outbuf's amplifiers keep Vds above Vdsat by at least 50 mV at rest
    ("clockpath", "margin_amp1"): (0.05, None),
    ("clockpath", "margin_amp2"): (0.05, None),
    ("clockpath", "margin_amp3"): (0.05, None),
    # the first div32 edge after a divider hold must land inside the helper's acquisition zone
    ("realign", "zone_margin_ps"): (50, None),
    # the core's bias: mirror and NMOS out of triode, vbn's start, the disabled core
    ("vbn", "mo7_margin"): (0.05, None),
    ("vbn", "mn_margin"): (0.0, None),
    ("vbn", "start_us"): (None, 0.3),
    ("vbn", "off_core_ua"): (None, 10),
}

# scalars that a deck prints as "name = value", by print or by meas
SCALARS = {
    "refbuf": "isup pwr_mw trise tfall thigh tperiod duty_pct tdelay tlogic flogic_mhz",
    "vcobuf": "v(ibias) v(xbuffer.gate_a) cml_high cml_low supply",
    "sspd": "famp ipd_ua phase0 ibal_ua qon_fc qoff_fc qtail_fc qcycle_fc",
    "sspd_load": "c_track_ff c_hold_ff dc_ff dg_us",
    "clockpath": "ma_vcobuf ma_div2 ma_divtspc ma_outbuf n32 ratio32 n128 ratio128 duty_pct delay_ps "
                 "low_p high_p low_n high_n low_pct high_pct out_duty_pct margin_amp1 margin_amp2 margin_amp3",
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ERRORS = re.compile(r"^\s*(error|fatal|bench failed)|timestep too small|simulation interrupted|"
                    r"transient solution failed", re.I)


class CrossingError(Exception):
    """A run whose log cannot be read as figures."""


def corner_values(text):
    """(vdd, temp) from a corner file."""
    vdd = re.search(rf"^\.param\s+vdd\s*=\s*({NUMBER})\s*$", text, re.M)
    temp = re.search(rf"^\.temp\s+({NUMBER})\s*$", text, re.M)
    if not vdd or not temp:
        raise CrossingError("corner file has no .param vdd or no .temp line")
    return float(vdd.group(1)), float(temp.group(1))


def first_error(text):
    for line in text.splitlines():
        if ERRORS.search(line):
            return line.strip()
    return None


def table_row(columns, words):
    """Values of one row of an ngspice print table; a complex value 're, im' keeps its real part."""
    values = []
    imaginary = False
    for word in words[1:]:
        if imaginary:
            imaginary = False
        elif word.endswith(","):
            values.append(float(word[:-1]))
            imaginary = True
        else:
            values.append(float(word))
    if len(values) != len(columns):
        raise CrossingError(f"table row {' '.join(words)} does not match columns {columns}")
    return {f"{name}_at_{values[0]:g}": value for name, value in zip(columns[1:], values[1:])}


def deck_figures(deck, text):
    """Figures a development deck prints: fig lines, row and point lines, print tables and named scalars."""
    figures = {}
    scalars = SCALARS.get(deck, "").split()
    case = ""
    columns = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "Index":
            columns = words[1:]
            continue
        if columns and re.fullmatch(r"\d+", words[0]):
            figures.update(table_row(columns, words))
            continue
        if not set(line.strip()) <= {"-"}:
            columns = None
        scalar = re.match(rf"^(\S+)\s+=\s+({NUMBER})(\s|$)", line)
        if words[0] == "RESULT" and len(words) == 5:
            case = f" ({float(words[4]) / 1e9:g} GHz, {words[2]} V)"
        elif words[0] == "fig" and len(words) == 3:
            figures[words[1]] = float(words[2])
        elif words[0] == "point" and len(words) == 4:
            figures[f"phase_at_{words[1]}"] = float(words[2])
            figures[f"icp_ua_at_{words[1]}"] = float(words[3])
        elif words[0] == "row" and deck != "fll":
            prefix = words[1][:-1] + "_" if words[1].endswith(":") else ""
            for word in words[1:]:
                if "=" in word:
                    name, value = word.split("=", 1)
                    figures[prefix + name] = float(value)
        elif scalar and scalar.group(1) in scalars:
            figures[scalar.group(1) + case] = float(scalar.group(2))
    if deck == "fll":
        figures.update(helper_figures(text, 0.5 * max(
            (float(value) for value in re.findall(r"fll_active=(\S+)", text)), default=0.0)))
    return figures


def zone_edges(points):
    """Edges of the zone where a flag is low, each halfway between the last low and first high offset."""
    inside = [offset for offset, high in points if not high]
    outside = [offset for offset, high in points if high]
    if not inside or any(min(inside) <= offset <= max(inside) for offset in outside):
        raise CrossingError("helper flag is not low over one zone")
    below = [offset for offset in outside if offset < min(inside)]
    above = [offset for offset in outside if offset > max(inside)]
    if not below or not above:
        raise CrossingError("helper sweep does not reach the flag on both sides of its zone")
    return (max(below) + min(inside)) / 2, (max(inside) + min(above)) / 2


def helper_figures(text, threshold):
    """Zone edges and charges from the helper deck's row, off and idd lines."""
    rows, gated, supply = [], [], []
    for line in text.splitlines():
        words = line.split()
        if len(words) < 2 or words[0] not in ("row", "off", "idd") or words[1] == "=":
            continue
        values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        try:
            if words[0] == "idd":
                supply.append(float(values["idd_ua"]))
                continue
            point = tuple(float(values[name]) for name in ("dly_ns", "q_fc", "fll_active", "fll_far"))
        except (KeyError, ValueError):
            raise CrossingError(f"unreadable helper line: {line.strip()}") from None
        (rows if words[0] == "row" else gated).append(point)
    if threshold <= 0 or not rows or not gated:
        raise CrossingError("helper deck printed no sweep")
    acquire = zone_edges([(offset, active > threshold) for offset, _, active, _ in rows])
    far = zone_edges([(offset, far > threshold) for offset, _, _, far in rows])
    active_charges = [abs(charge) for _, charge, active, _ in rows if active > threshold]
    inside_charges = [abs(charge) for _, charge, active, _ in rows if active <= threshold]
    figures = {
        "acquire_low_ns": acquire[0], "acquire_high_ns": acquire[1],
        "far_low_ns": far[0], "far_high_ns": far[1],
        "q_min_active_fc": min(active_charges), "q_max_inside_fc": max(inside_charges),
        "q_max_gated_fc": max(abs(charge) for _, charge, _, _ in gated),
    }
    if supply:
        figures["idd_max_ua"] = max(supply)
    return figures


def landing_margin(helper, realign):
    """Least distance (ps) from the landing window of the first div32 edge after a hold to the zone's edges."""
    try:
        zone = helper["zone_low_ps"], helper["zone_high_ps"]
        window = realign["window_low_ps"], realign["window_high_ps"]
    except KeyError as missing:
        raise CrossingError(f"no figure {missing} for the landing margin") from None
    if not zone[0] < zone[1] or not window[0] < window[1]:
        raise CrossingError(f"zone {zone} or landing window {window} is empty")
    return min(window[0] - zone[0], zone[1] - window[1])


def add_margins(results, corners):
    """The landing margin into each corner's realign figures, from its own helper run."""
    for corner in corners:
        if (corner, "realign") not in results or (corner, "fll") not in results:
            continue
        figures, minutes, error = results[(corner, "realign")]
        helper, _, helper_error = results[(corner, "fll")]
        if error or helper_error:
            continue
        try:
            figures["zone_margin_ps"] = landing_margin(helper, figures)
        except CrossingError as problem:
            results[(corner, "realign")] = (figures, minutes, str(problem))


def command_figures(text):
    return {match.group(1): float(match.group(2))
            for match in re.finditer(rf"^(\w+) = ({NUMBER})$", text, re.M)}


def judge(bench, name, value):
    """(limit text, missed) of a figure; a figure without a limit is never missed, a NaN always is."""
    limit = LIMITS.get((bench, name.split(" (")[0]))
    if limit is None:
        return "", False
    low, high = limit
    if low is None:
        text = f"at most {high:g}"
    elif high is None:
        text = f"at least {low:g}"
    else:
        text = f"{low:g} to {high:g}"
    miss = value != value or (low is not None and value < low) or (high is not None and value > high)
    return text, miss


def cells():
    """The leaf cells as the command benches simulate them, with the drawn core's merged extraction."""
    extracted = ROOT / "build" / "layout" / "vco_core.spice"
    if not extracted.is_file():
        raise CrossingError(f"{extracted} is missing: run make extract first")
    schematics = [path.read_text() for path in sorted((ROOT / "spice").glob("*.sp")) if path.name != "vco_core.sp"]
    return "".join(schematics) + extracted.read_text()


def run(corner, bench, kind, build):
    """Run one bench at one crossing; returns (figures, cpu minutes, error or None)."""
    folder = build / corner / bench
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    corner_text = (ROOT / "tb" / "corners" / f"{corner}.spice").read_text()
    environment = dict(os.environ)
    # --jobs counts ngspice runs, so a bench with its own pool runs its simulations one at a time here
    environment.setdefault("BENCH_WORKERS", "1")
    if kind == "deck":
        command = [str(ROOT / "tb" / "sim.sh"), str(ROOT / "tb" / f"{bench}_dev.sp"), corner, str(folder)]
        log = folder / "deck.log"
    else:
        vdd, temp = corner_values(corner_text)
        header = folder / "header.spice"
        header.write_text(corner_text.replace("$PDK_ROOT", os.environ["PDK_ROOT"]))
        netlist = folder / "cells.spice"
        netlist.write_text(cells())
        environment.update(SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(folder),
                           SIGNOFF_CORNER=corner, SIGNOFF_VDD=f"{vdd:g}", SIGNOFF_TEMP=f"{temp:g}")
        command = [sys.executable, str(ROOT / "bench" / f"{bench}.py")]
        log = folder / "bench.log"

    with open(folder / "run.log" if kind == "deck" else log, "w") as output:
        process = subprocess.Popen(command, stdout=output, stderr=subprocess.STDOUT, env=environment, cwd=ROOT)
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    minutes = (usage.ru_utime + usage.ru_stime) / 60

    # a deck that stops before ngspice starts leaves only sim.sh's own output
    text = (log if log.is_file() else folder / "run.log").read_text()
    error = first_error(text)
    figures = {}
    try:
        figures = deck_figures(bench, text) if kind == "deck" else command_figures(text)
    except (CrossingError, ValueError) as problem:
        error = error or str(problem)
    if code != 0:
        last = text.strip().splitlines()[-1] if text.strip() else "no output"
        error = error or f"exit {code}: {last}"
    unmeasured = [name for name, value in figures.items() if value != value]
    if unmeasured:
        error = error or f"not a number: {', '.join(unmeasured)}"
    if not figures:
        error = error or "no figures in the log"
    return figures, minutes, error


def guarded(*arguments):
    try:
        return run(*arguments)
    except Exception as problem:
        return {}, 0.0, f"{type(problem).__name__}: {problem}"


def summary(results, netlist_hash, corners=CROSSINGS):
    """Markdown table of every figure by bench and corner, misses and failures marked."""
    lines = ["Generated by tb/crossings.py from the runs under build/crossings (the command benches on the extracted "
             f"core, the development decks on the schematic; netlist sha256 {netlist_hash}).", "",
             "| Bench | Figure | Limit | " + " | ".join(corners) + " |",
             "|---|---|---|" + "---|" * len(corners)]
    misses = 0
    for bench in dict.fromkeys(bench for _, bench in results):
        names = dict.fromkeys(name for corner in corners for name in results.get((corner, bench), ({},))[0])
        for name in names:
            cells, limit = [], ""
            for corner in corners:
                figures = results.get((corner, bench), ({},))[0]
                if name not in figures:
                    cells.append("")
                    continue
                limit, miss = judge(bench, name, figures[name])
                misses += miss
                cells.append(f"**{figures[name]:.4g} miss**" if miss else f"{figures[name]:.4g}")
            lines.append(f"| {bench} | {name} | {limit} | " + " | ".join(cells) + " |")
        errors = [results.get((corner, bench), (None, None, None))[2] for corner in corners]
        if any(errors):
            lines.append(f"| {bench} | run | | " + " | ".join(
                f"FAILED: {error.replace('|', '/')}" if error else "" for error in errors) + " |")
        lines.append(f"| {bench} | CPU minutes | | " + " | ".join(
            f"{results[(corner, bench)][1]:.1f}" if (corner, bench) in results else "" for corner in corners) + " |")
    return "\n".join(lines) + "\n", misses


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2, help="simulations at once")
    corners = sorted(path.stem for path in (ROOT / "tb" / "corners").glob("*.spice"))
    parser.add_argument("--corners", nargs="+", default=CROSSINGS, choices=corners,
                        help="any corner file, the four crossings by default")
    parser.add_argument("--benches", nargs="+", help="run only these benches or decks")
    options = parser.parse_args()
    if not os.environ.get("PDK_ROOT"):
        sys.exit("PDK_ROOT is not set")

    decks = sorted(path.name[:-len("_dev.sp")] for path in (ROOT / "tb").glob("*_dev.sp"))
    runs = [(bench, "command") for bench in COMMAND_BENCHES if (ROOT / "bench" / f"{bench}.py").is_file()]
    runs += [(deck, "deck") for deck in decks if deck not in SKIPPED_DECKS]
    if options.benches:
        runs = [(bench, kind) for bench, kind in runs if bench in options.benches]
    jobs = [(corner, bench, kind) for bench, kind in runs for corner in options.corners]
    build = ROOT / "build" / "crossings"

    # command benches first, since the vco bench takes the longest
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        futures = {(corner, bench): pool.submit(guarded, corner, bench, kind, build) for corner, bench, kind in jobs}
        results = {key: future.result() for key, future in futures.items()}
    add_margins(results, options.corners)

    netlist = cells()
    table, misses = summary(results, hashlib.sha256(netlist.encode()).hexdigest()[:12], options.corners)
    (build / "summary.md").write_text(table)
    print(table)
    failed = [f"{bench} at {corner}: {error}" for (corner, bench), (_, _, error) in results.items() if error]
    for line in failed:
        print(f"FAILED {line}", file=sys.stderr)
    print(f"{len(results)} runs, {len(failed)} failed, {misses} figures outside their limits", file=sys.stderr)
    sys.exit(1 if failed or misses else 0)


if __name__ == "__main__":
    main()
