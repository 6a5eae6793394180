"""Known-answer tests of the CI time table, on run folders with set file times."""
import os

import pytest

from bench import ci_times
from bench.ci_times import TimesError

ORIGIN = 1_800_000_000.0


def bench_run(folder, bench, point, start_min, end_min, text="cpu_min = 12.5\n", prefix=()):
    place = folder.joinpath(*prefix, "spec", bench, point)
    place.mkdir(parents=True)
    (place / "command.log.cmd").write_text("cd . && python3 bench/x.py\n")
    (place / "command.log").write_text(text)
    os.utime(place / "command.log.cmd", (ORIGIN + 60 * start_min,) * 2)
    os.utime(place / "command.log", (ORIGIN + 60 * end_min,) * 2)


def run_folder(tmp_path, name="embrix", at=ORIGIN):
    folder = tmp_path / name
    folder.mkdir()
    (folder / ".signoff").write_text("")
    os.utime(folder / ".signoff", (at, at))
    return folder


def test_starts_ends_and_cpu_of_each_run(tmp_path):
    folder = run_folder(tmp_path)
    bench_run(folder, "loop", "tt", 2.0, 40.0, "x = 1\ncpu_min = 33.9\n")
    bench_run(folder, "vco", "ff_m40C_1v26", 1.5, 14.0, "cpu_min = 23\n")
    bench_run(folder, "bw", "tt", 50.0, 55.5, "cpu_min = 5.2\n", prefix=("faults", "filter_cap_half", "run"))
    (folder / "faults" / "filter_cap_half" / "run" / ".signoff").write_text("")
    runs, problems = ci_times.bench_runs(folder)
    assert problems == []
    found = {(run["fault"], run["bench"], run["point"]): run for run in runs}
    assert found[("", "loop", "tt")]["start"] == pytest.approx(2.0)
    assert found[("", "loop", "tt")]["end"] == pytest.approx(40.0)
    assert found[("", "loop", "tt")]["cpu"] == pytest.approx(33.9)
    assert found[("", "vco", "ff_m40C_1v26")]["cpu"] == pytest.approx(23.0)
    assert found[("filter_cap_half", "bw", "tt")]["start"] == pytest.approx(50.0)
    assert found[("filter_cap_half", "bw", "tt")]["end"] == pytest.approx(55.5)


def test_per_bench_mean_cpu_first_start_and_last_end(tmp_path):
    folder = run_folder(tmp_path)
    bench_run(folder, "model", "tt", 3.0, 20.0, "cpu_min = 30\n")
    bench_run(folder, "model", "ss_125C_1v14", 1.0, 25.0, "cpu_min = 20\n")
    bench_run(folder, "pd", "tt", 0.5, 4.0, "cpu_min = 2\n")
    rows = {row["bench"]: row for row in ci_times.by_bench(ci_times.bench_runs(folder)[0])}
    assert rows["model"]["runs"] == 2
    assert rows["model"]["cpu"] == pytest.approx(25.0)
    assert rows["model"]["start"] == pytest.approx(1.0)
    assert rows["model"]["end"] == pytest.approx(25.0)
    assert rows["pd"]["cpu"] == pytest.approx(2.0)
    text = ci_times.table(ci_times.bench_runs(folder)[0])
    assert text.index("pd") < text.index("model")


@pytest.mark.parametrize("text, failed, status, message", [
    ("bench failed: BenchError: no lock\n", True, 0, "loop at tt: the bench failed"),
    ("pd_first: sampling offset 1 ps\n", False, 1, "0 cpu_min lines"),
])
def test_a_run_without_cpu_time_is_listed(tmp_path, capsys, text, failed, status, message):
    folder = run_folder(tmp_path)
    bench_run(folder, "loop", "tt", 2.0, 9.0, text)
    bench_run(folder, "vco", "tt", 1.0, 12.0)
    runs, problems = ci_times.bench_runs(folder)
    assert [(run["cpu"], run["failed"]) for run in runs if run["bench"] == "loop"] == [(None, failed)]
    assert len(problems) == (0 if failed else 1)
    assert ci_times.main([str(folder)]) == status
    out = capsys.readouterr().out
    assert "vco" in out and "12.5" in out and message in out


@pytest.mark.parametrize("text, why", [
    ("cpu_min = fast\n", "not a number"),
    ("cpu_min = nan\n", "no CPU time"),
    ("cpu_min = -1\n", "no CPU time"),
    ("cpu_min = 3\ncpu_min = 4\n", "2 cpu_min lines"),
])
def test_garbled_cpu_lines_fail(text, why):
    with pytest.raises(TimesError, match=why):
        ci_times.cpu_minutes(text, "log")


def test_missing_run_mark_fails(tmp_path):
    with pytest.raises(TimesError, match="no signoff run"):
        ci_times.bench_runs(tmp_path)
    assert ci_times.main([str(tmp_path / "absent")]) == 1


def test_missing_start_file_fails(tmp_path):
    folder = run_folder(tmp_path)
    bench_run(folder, "vco", "tt", 1.0, 12.0)
    (folder / "spec" / "vco" / "tt" / "command.log.cmd").unlink()
    with pytest.raises(TimesError, match="start is unknown"):
        ci_times.bench_runs(folder)


def test_end_before_start_fails(tmp_path):
    folder = run_folder(tmp_path)
    bench_run(folder, "vco", "tt", 12.0, 1.0)
    with pytest.raises(TimesError, match="starts 12.00 and ends 1.00"):
        ci_times.bench_runs(folder)


def test_a_run_folder_with_no_bench_fails(tmp_path):
    with pytest.raises(TimesError, match="holds no bench run"):
        ci_times.bench_runs(run_folder(tmp_path))


def test_a_clean_run_passes(tmp_path):
    folder = run_folder(tmp_path)
    bench_run(folder, "vco", "tt", 1.0, 12.0)
    assert ci_times.main([str(folder)]) == 0
