"""core bench: the top band edge of the extracted VCO core with the coil model, its bias and its loads."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import ngspice, vco  # noqa: E402

# code 0 with the tracking bank at vco.TRACK units is the highest band, and 0.85 V its top
CODE = 0
VTUNE = 0.85


def body():
    env = ngspice.environment()
    table = [(CODE, VTUNE, vco.QUICK_START)]
    _, freq = vco.run_slots(env, table, name="core", timeout_s=15 * 60, quick_start=True)
    fmax = freq[(CODE, VTUNE)]
    if not 5e9 < fmax < 8e9:
        raise ngspice.BenchError(f"core: {fmax / 1e9:.3f} GHz is no oscillation of this tank")
    ngspice.report({"fmax_ghz": fmax / 1e9, "cpu_min": ngspice.cpu_minutes()})


if __name__ == "__main__":
    ngspice.main(body)
