"""bw bench: the model bench's closed-loop bandwidth and peaking, from the oscillator, detector, dividers, filter and
bias fitted at the corner's temperature alone. The step runs in lock with the helper pump off and the enables held,
so the helper, its release and the window comparator tables are written as idle stand-ins, and the bench checks
that they stayed idle."""
import math
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import fit, model, modelsim, ngspice  # noqa: E402

T_REF = model.T_REF
IDLE_TAU = 1e-9


def idle_entries(vdd):
    """Helper, release and window comparator entries that the in-lock step never acts on.

    The helper's zones span the reference's high half, so the step's lock point puts div32 in its middle, clear
    of both reference edges. Its charge tables are zero, the release follows a hold that never comes, and the
    window thresholds sit at the rails.
    """
    entries = {"fll_cp": fit.FLL_LEVELS}
    for index in range(3):
        entries.update({
            f"fll_active_low_t{index}": 0.0, f"fll_active_high_t{index}": T_REF / 2,
            f"fll_far_low_t{index}": 0.0, f"fll_far_high_t{index}": T_REF / 2,
            f"fll_low_offset_t{index}": [0.0], f"fll_high_offset_t{index}": [T_REF / 2],
            f"div32_release_t{index}": T_REF,
            f"win_lo_on_t{index}": 0.0, f"win_lo_off_t{index}": 0.0, f"win_hi_on_t{index}": vdd,
            f"win_hi_off_t{index}": vdd, f"win_lo_tau_t{index}": IDLE_TAU, f"win_hi_tau_t{index}": IDLE_TAU,
        })
        for level in range(len(fit.FLL_LEVELS)):
            entries[f"fll_low_charge_t{index}_v{level}"] = [0.0]
            entries[f"fll_high_charge_t{index}_v{level}"] = [0.0]
    return entries


# record columns that must stay zero, and those that must hold their first value
ZERO_COLUMNS = ("fll_active", "fll_far", "fll_en", "helper_charge_c", "win_lo", "win_hi", "div_rst")
HELD_COLUMNS = ("code", "units", "loop_en", "pd_en")


def check_idle(record):
    """Raise unless the run kept the helper, the window comparators and the bank settings idle."""
    missing = [column for column in ZERO_COLUMNS + HELD_COLUMNS if column not in record]
    if missing:
        raise ngspice.BenchError(f"the step record lacks {', '.join(missing)}")
    # The first row is written at the edge that applies the start state, before the helper's flag has cleared.
    moved = [column for column in ZERO_COLUMNS if np.any(np.asarray(record[column])[1:] != 0)]
    for column in HELD_COLUMNS:
        values = np.asarray(record[column])
        if values.size < 2 or np.any(values != values[0]):
            moved.append(column)
    if moved:
        raise ngspice.BenchError(f"the step run was not the in-lock loop alone: {', '.join(moved)} changed or set")


def loop_figures(params_path, folder, temp, fast_build=True):
    """(bw_mhz, peaking_db) from the model bench's step run on this parameter file."""
    folder = Path(folder)
    binary = modelsim.build(folder / "build", fast_build=fast_build)
    params = modelsim.read_params(params_path)
    bw_hz, peaking_db = model.closed_loop(binary, params_path, params, folder / "bandwidth", temp)
    check_idle(modelsim.read_record(folder / "bandwidth" / "bandwidth.csv"))
    return bw_hz / 1e6, peaking_db


def body():
    env = ngspice.environment()
    folder = env["dir"]
    started = time.monotonic()

    entries, notes = fit.fit_loop(env, model.FIT_STEP, folder / "fit")
    fit.print_notes(notes)
    figures = {"cpu_min_fit": ngspice.cpu_minutes(), "wall_min_fit": (time.monotonic() - started) / 60}

    params_path = fit.write_params(folder / "fit" / "model_params.txt", entries | idle_entries(env["vdd"]))
    figures["bw_mhz"], figures["peaking_db"] = loop_figures(params_path, folder / "model", env["temp"])

    figures["cpu_min"] = ngspice.cpu_minutes()
    figures["wall_min"] = (time.monotonic() - started) / 60
    bad = [name for name, value in figures.items() if not math.isfinite(float(value))]
    if bad:
        raise ngspice.BenchError(f"non-finite figures: {', '.join(bad)}")
    print(f"CPU and wall minutes: fit {figures['cpu_min_fit']:.2f} ({figures['wall_min_fit']:.2f}), "
          f"model {figures['cpu_min'] - figures['cpu_min_fit']:.2f} "
          f"({figures['wall_min'] - figures['wall_min_fit']:.2f}); total {figures['cpu_min']:.2f} "
          f"({figures['wall_min']:.2f})")
    ngspice.report(figures)


if __name__ == "__main__":
    ngspice.main(body)
