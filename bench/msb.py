"""msb bench: the overlap of the bands of codes 31 and 32, where the MSB slice takes over from the lower five."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import ngspice, vco  # noqa: E402
from pllmeas import measure  # noqa: E402

CODES = (31, 32)
BAND = (5e9, 8e9)


def carry_overlap(freq, codes=CODES):
    """Overlap of two adjacent bands as a share of their step, in percent, as the vco bench computes it.

    freq maps (code, vtune) to Hz at both ends of the tuning window.
    """
    low, high = [], []
    for code in codes:
        for vtune, ends in zip(vco.VTUNE, (low, high)):
            if (code, vtune) not in freq:
                raise ngspice.BenchError(f"msb: no frequency for code {code} at {vtune:g} V")
            value = freq[(code, vtune)]
            if not BAND[0] < value < BAND[1]:
                raise ngspice.BenchError(f"msb: {value / 1e9:.4g} GHz at code {code}, {vtune:g} V is no "
                                         f"oscillation of this tank")
            ends.append(value)
    return float(measure.band_overlaps(low, high)[0])


def body():
    env = ngspice.environment()

    # codes 28 to 30 only lead in, so that each setting follows the same step as in the vco bench's sweep
    table = vco.slots(vco.lead_in(CODES))
    _, freq = vco.run_slots(env, table, name="msb", timeout_s=8 * 60, quick_start=True)

    figures = {"overlap_pct": carry_overlap(freq)}
    for code in CODES:
        for vtune in vco.VTUNE:
            figures[f"f{code}_{round(vtune * 100):03d}_ghz"] = freq[(code, vtune)] / 1e9
    figures["cpu_min"] = ngspice.cpu_minutes()
    ngspice.report(figures)


if __name__ == "__main__":
    ngspice.main(body)
