"""flow bench: the logic through the kit's ORFS flow, with slack read back one corner at a time."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import ngspice  # noqa: E402
from bench.ngspice import BenchError  # noqa: E402

ROOT = ngspice.ROOT
SCRIPT = ROOT / "flow" / "run.sh"
PLATFORM = "ihp-sg13g2"
DESIGN = "embrix_logic"
CORNERS = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
TIMEOUT_S = 40 * 60

NUMBER = r"([-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"
WORST_SLACK = re.compile(rf"worst slack (max|min) {NUMBER}")
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?")


# flow reports

def parse_corner(text, corner):
    """Setup and hold slack (ns) of one corner's report, which must have loaded that corner's Liberty alone."""
    lines = [line.strip() for line in text.splitlines()]
    if f"corner {corner}" not in lines:
        raise BenchError(f"the {corner} timing report does not name its corner")
    liberties = [line.split(None, 1)[1] for line in lines if line.startswith("liberty ") and len(line.split()) == 2]
    if liberties != [CORNERS[corner]]:
        raise BenchError(f"the {corner} timing report loaded {liberties or 'no Liberty'}, not {CORNERS[corner]}")
    problems = [line for line in lines if line.startswith(("Warning: There", "[ERROR", "Error"))]
    if problems:
        raise BenchError(f"the {corner} timing report is not clean: {problems[0]}")
    slack = {}
    for line in lines:
        if line.startswith("worst slack"):
            match = WORST_SLACK.fullmatch(line)
            if not match or match.group(1) in slack:
                raise BenchError(f"garbled or repeated slack line in the {corner} report: {line!r}")
            slack[match.group(1)] = float(match.group(2))
    for side in ("max", "min"):
        if side not in slack:
            raise BenchError(f"the {corner} timing report has no 'worst slack {side}' line")
    return {"setup": slack["max"], "hold": slack["min"]}


def parse_derate(text):
    """Smallest derate (%) in an SDC as written back, over early and late, cells and nets, clock and data.

    Global derates must cover every combination. A derate on named cells or nets only counts if it is smaller."""
    global_margins = {}
    margins = []
    for line in text.replace("\\\n", " ").splitlines():
        words = line.split("[", 1)[0].split()
        if not words or words[0] != "set_timing_derate":
            continue
        flags = {word for word in words[1:] if word.startswith("-")}
        values = [word for word in words[1:] if not word.startswith("-")]
        unknown = flags - {"-early", "-late", "-rise", "-fall", "-clock", "-data", "-cell_delay", "-net_delay",
                           "-cell_check"}
        if unknown or len(values) != 1 or len(flags & {"-early", "-late"}) != 1:
            raise BenchError(f"garbled derate line {line!r}")
        try:
            factor = float(values[0])
        except ValueError:
            raise BenchError(f"garbled derate line {line!r}") from None
        side = "early" if "-early" in flags else "late"
        margin = 100 * (factor - 1) if side == "late" else 100 * (1 - factor)
        if "[" in line:
            margins.append(margin)
            continue
        kinds = [kind for kind in ("cell_delay", "net_delay", "cell_check") if f"-{kind}" in flags]
        for path in [path for path in ("clock", "data") if f"-{path}" in flags] or ["clock", "data"]:
            for edge in [edge for edge in ("rise", "fall") if f"-{edge}" in flags] or ["rise", "fall"]:
                for kind in kinds or ["cell_delay", "net_delay"]:
                    global_margins[side, path, edge, kind] = margin
    for side in ("early", "late"):
        for path in ("clock", "data"):
            for edge in ("rise", "fall"):
                for kind in ("cell_delay", "net_delay"):
                    if (side, path, edge, kind) not in global_margins:
                        raise BenchError(f"no {side} {kind} derate on {edge} {path} paths")
                    margins.append(global_margins[side, path, edge, kind])
    return round(min(margins), 6)


def parse_route(text):
    """Violations left by the detailed router, from its own log of a finished run."""
    if "Complete detail routing" not in text:
        raise BenchError("the detailed route log does not show a finished route")
    counts = []
    for line in text.splitlines():
        if "Number of violations" in line:
            match = VIOLATIONS.search(line)
            if not match:
                raise BenchError(f"garbled violation line {line!r}")
            counts.append(int(match.group(1)))
    if not counts:
        raise BenchError("the detailed route log gives no violation count")
    return counts[-1]


# the run

def read(path):
    if not path.is_file():
        raise BenchError(f"missing flow report {path}")
    return path.read_text(errors="replace")


def run_flow(work, timeout_s=TIMEOUT_S):
    log = work.parent / "flow.log"
    try:
        with open(log, "w") as out:
            done = subprocess.run(["bash", str(SCRIPT), str(work)], cwd=ROOT, stdout=out, stderr=subprocess.STDOUT,
                                  timeout=timeout_s)
    except subprocess.TimeoutExpired:
        raise BenchError(f"the flow ran past {timeout_s} s, see {log}") from None
    if done.returncode != 0:
        tail = "\n".join(log.read_text(errors="replace").splitlines()[-15:])
        raise BenchError(f"the flow failed (exit {done.returncode}), see {log}\n{tail}")


def body():
    if not os.environ.get("SIGNOFF_DIR"):
        raise BenchError("SIGNOFF_DIR is not set")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    work = folder / "work"

    # make would keep the results of an earlier run
    shutil.rmtree(work, ignore_errors=True)
    folder.mkdir(parents=True, exist_ok=True)
    run_flow(work)

    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    figures = {}
    derates = []
    for corner in CORNERS:
        slack = parse_corner(read(reports / f"6_timing_{corner}.rpt"), corner)
        figures[f"setup_slack_{corner}_ns"] = slack["setup"]
        figures[f"hold_slack_{corner}_ns"] = slack["hold"]
        derates.append(parse_derate(read(reports / f"6_timing_{corner}.sdc")))
    figures["route_violations"] = parse_route(read(logs / "5_2_route.log"))
    figures["derate_pct"] = min(derates)
    figures["cpu_min"] = ngspice.cpu_minutes()
    ngspice.report(figures)


if __name__ == "__main__":
    ngspice.main(body)
