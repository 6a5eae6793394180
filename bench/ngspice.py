"""Running ngspice for the command benches under signoff."""
import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


class BenchError(Exception):
    """A simulation failed or a figure could not be measured."""


def environment():
    """The corner and files that signoff hands a command bench."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"]:
        if not Path(os.environ[name]).is_file():
            raise BenchError(f"{name} names a missing file: {os.environ[name]}")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk or not Path(pdk, STDCELLS).is_file():
        raise BenchError("PDK_ROOT does not hold the ihp-sg13g2 standard cells")
    return {
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "dir": Path(os.environ["SIGNOFF_DIR"]),
        "corner": os.environ["SIGNOFF_CORNER"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "stdcells": str(Path(pdk, STDCELLS)),
    }


def write_spiceinit(folder):
    text = (ROOT / "tb" / "spiceinit").read_text()
    (Path(folder) / ".spiceinit").write_text(text)


def run(deck_text, folder, name, timeout_s):
    """Run one deck in batch mode; returns the log text, raises on any error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not on PATH")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=timeout_s)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice ran past {timeout_s} s") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    bad = [line for line in text.splitlines()
           if line.lower().startswith(("error", "fatal")) or "simulation interrupted" in line.lower()
           or "timestep too small" in line.lower()]
    if done.returncode != 0 or bad:
        tail = "\n".join(bad[:5] or text.splitlines()[-10:])
        raise BenchError(f"{name}: ngspice failed (exit {done.returncode}), see {log}\n{tail}")
    return text


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def steps(levels, times, edge):
    """Piecewise-linear source holding each level from its time, with edges of the given length."""
    points = [(0.0, levels[0])]
    for level, time in zip(levels[1:], times[1:]):
        if level != points[-1][1]:
            points += [(time, points[-1][1]), (time + edge, level)]
    return pwl(points)


def workers(default):
    """Worker count of a bench's pool: BENCH_WORKERS where set (to hold a bench to fewer cores), else default."""
    text = os.environ.get("BENCH_WORKERS", "").strip()
    if not text:
        return default
    if not text.isdigit() or int(text) < 1:
        raise BenchError(f"BENCH_WORKERS must be a whole number of at least 1, got {text!r}")
    return int(text)


def cpu_minutes():
    """CPU time of this process and its finished children, in minutes."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60.0


def report(figures):
    """Print figures as 'name = value' lines for signoff."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    sys.stdout.flush()


def main(body):
    """Run a bench body, exiting non-zero with the reason on any failure."""
    try:
        body()
    except Exception as error:
        print(f"bench failed: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
