"""Start, end and CPU minutes of every command bench run in signoff runs, read from their folders."""
import argparse
import math
import re
import sys
from collections import defaultdict
from pathlib import Path

CPU_LINE = re.compile(r"^cpu_min = (.*)$", re.MULTILINE)
# a bench that stopped with an error prints this and no CPU time; signoff judges its rows
FAILED_LINE = re.compile(r"^bench failed: ", re.MULTILINE)


class TimesError(Exception):
    """A run folder or a bench log could not be read."""


def cpu_minutes(text, where):
    """The one cpu_min figure that a bench printed."""
    found = CPU_LINE.findall(text)
    if len(found) != 1:
        raise TimesError(f"{where}: {len(found)} cpu_min lines, expected one")
    try:
        value = float(found[0])
    except ValueError:
        raise TimesError(f"{where}: cpu_min = {found[0]!r} is not a number") from None
    if not math.isfinite(value) or value < 0:
        raise TimesError(f"{where}: cpu_min = {value} is no CPU time")
    return value


def bench_runs(folder):
    """Every bench run of one signoff run, its faults' runs included, as dicts of fault ('' for the run itself),
    bench, point, start and end in minutes from the run's start, cpu minutes (None where unreadable or the
    bench failed) and failed, with the list of problems found."""
    folder = Path(folder)
    mark = folder / ".signoff"
    if not mark.is_file():
        raise TimesError(f"{mark} is missing, so {folder} is no signoff run")
    origin = mark.stat().st_mtime
    logs = sorted(folder.glob("spec/*/*/command.log")) + sorted(folder.glob("faults/*/run/spec/*/*/command.log"))
    runs, problems = [], []
    for log in logs:
        parts = log.relative_to(folder).parts
        command = log.with_name("command.log.cmd")
        if not command.is_file():
            raise TimesError(f"{command} is missing, so the run's start is unknown")
        start = (command.stat().st_mtime - origin) / 60
        end = (log.stat().st_mtime - origin) / 60
        if start < 0 or end < start:
            raise TimesError(f"{log}: starts {start:.2f} and ends {end:.2f} minutes after the run's start")
        text = log.read_text(errors="replace")
        failed = bool(FAILED_LINE.search(text)) and not CPU_LINE.search(text)
        cpu = None
        if not failed:
            try:
                cpu = cpu_minutes(text, log)
            except TimesError as error:
                problems.append(str(error))
        runs.append({"fault": parts[1] if parts[0] == "faults" else "", "bench": parts[-3], "point": parts[-2],
                     "start": start, "end": end, "cpu": cpu,
                     "failed": failed})
    if not runs:
        raise TimesError(f"{folder} holds no bench run")
    return runs, problems


def by_bench(runs):
    """Per (fault, bench): runs, mean CPU minutes a run, first start and last end."""
    groups = defaultdict(list)
    for run in runs:
        groups[(run["fault"], run["bench"])].append(run)
    rows = []
    for (fault, bench), chosen in groups.items():
        cpus = [run["cpu"] for run in chosen if run["cpu"] is not None]
        rows.append({"fault": fault, "bench": bench, "runs": len(chosen),
                     "cpu": sum(cpus) / len(cpus) if cpus else None,
                     "start": min(run["start"] for run in chosen), "end": max(run["end"] for run in chosen)})
    return sorted(rows, key=lambda row: (row["fault"], row["start"]))


def figure(value):
    return "-" if value is None else f"{value:.1f}"


def table(runs):
    lines = [f"{'fault':20} {'bench':8} {'runs':>4} {'CPU min a run':>14} {'start':>6} {'end':>6}"]
    for row in by_bench(runs):
        lines.append(f"{row['fault'] or '-':20} {row['bench']:8} {row['runs']:4d} {figure(row['cpu']):>14} "
                     f"{figure(row['start']):>6} {figure(row['end']):>6}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", help="signoff run folders, such as build/signoff/embrix")
    args = parser.parse_args(argv)
    failed = False
    for folder in args.folders:
        print(f"bench runs of {folder}, minutes from the run's start:")
        try:
            runs, problems = bench_runs(folder)
        except TimesError as error:
            print(f"  {error}")
            failed = True
            continue
        print(table(runs))
        for run in runs:
            if run["failed"]:
                print(f"  {run['fault'] or '-'} {run['bench']} at {run['point']}: the bench failed, so it printed no CPU time")
        for problem in problems:
            print(f"  {problem}")
        failed = failed or bool(problems)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
