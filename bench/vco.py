"""vco bench: one transient stepping code[5:0] and vtune through the real drivers."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import ngspice  # noqa: E402
from pllmeas import measure, raw  # noqa: E402

SLOT = 5e-9
START = 20e-9
SETTLE = 3e-9
VTUNE = (0.35, 0.85)
CODES = 64
CENTRE = 32
STEP = 3e-12
EDGE = 50e-12


def slots():
    """(code, vtune, start) of every setting, vtune zigzagging to halve its steps."""
    table = []
    for code in range(CODES):
        order = VTUNE if code % 2 == 0 else VTUNE[::-1]
        for index, vtune in enumerate(order):
            table.append((code, vtune, START + (2 * code + index) * SLOT))
    return table


def deck(env, table, stop, step=STEP, name="vco"):
    vdd = env["vdd"]
    times = [start for _, _, start in table]
    times[0] = 0.0
    vtune = ngspice.steps([v for _, v, _ in table], times, EDGE)
    bits = []
    for bit in range(5, -1, -1):
        levels = [vdd * ((code >> bit) & 1) for code, _, _ in table]
        bits.append(f"Vcode{bit} code{bit} 0 {ngspice.steps(levels, times, EDGE)}")
    code_sources = "\n".join(bits)
    return f"""* vco bench at {env['corner']}
.include {env['header']}
.include {env['stdcells']}
.include {env['netlist']}

* supplies and bias
Vdd vdd 0 {vdd}
Vddvco vdd_vco 0 {vdd}
Ven en 0 pwl(0 0 0.5n 0 0.55n {vdd})
Xbias en ib_sspd ib_vcobuf ib_div2 ib_fll ib_outbuf ib_wincmp vbn vmid vlo vhi vdd 0 bias
Rdiv2 ib_div2 0 10k
Rfll ib_fll 0 10k
Routbuf ib_outbuf 0 10k
Rwincmp ib_wincmp 0 10k

* oscillator and its loads
Xcore tank_a tank_b vtune code5 code4 code3 code2 code1 code0 0 0 vdd vdd vbn vdd_vco 0 vco_core
Xcoil tank_a tank_b 0 coil
Xbuf tank_a tank_b ib_vcobuf cml_p cml_n vdd 0 vcobuf
Cnext_p cml_p 0 30f
Cnext_n cml_n 0 30f
Xpd tank_b ref_clk 0 ib_sspd cp_out vdd 0 sspd
Vfilter filter 0 0.6
Rfilter filter cp_out 2.6k
Cfilter cp_out 0 1.2p
Vref ref_src 0 pulse(0 {vdd} 1n 30p 30p 2.47n 5n)
Rref ref_src ref_clk 200

* stimulus: tuning voltage through 200 ohm, code bits into the drivers
Vtune vtune_src 0 {vtune}
Rtune vtune_src vtune 200
{code_sources}

.option method=trap
.control
save v(tank_a) v(tank_b) i(vddvco)
tran {step} {stop:.6g} 0 {step}
set filetype=binary
write {name}.raw v(tank_a) v(tank_b) i(vddvco)
.endc
.end
"""


def run_slots(env, table, name="vco", step=STEP, timeout_s=25 * 60):
    """Run the stepped transient and measure every setting: (waveforms, {(code, vtune): Hz})."""
    stop = table[-1][2] + SLOT
    ngspice.run(deck(env, table, stop, step, name), env["dir"], name, timeout_s)
    data = raw.read(env["dir"] / f"{name}.raw")
    t = raw.vector(data, "time")
    diff = raw.vector(data, "v(tank_a)") - raw.vector(data, "v(tank_b)")
    freq = {(code, vtune): measure.frequency(t, diff, 0.0, start + SETTLE, start + SLOT)
            for code, vtune, start in table}
    return data, freq


def body():
    env = ngspice.environment()
    table = slots()
    data, freq = run_slots(env, table)
    t = raw.vector(data, "time")
    tank_b = raw.vector(data, "v(tank_b)")
    current = -raw.vector(data, "i(vddvco)")

    f_low = np.array([freq[(code, VTUNE[0])] for code in range(CODES)])
    f_high = np.array([freq[(code, VTUNE[1])] for code in range(CODES)])
    fmin, fmax = measure.band_edges(f_low, f_high)
    worst_pair, overlap = measure.worst_band_pair(f_low, f_high)

    centre = [start for code, _, start in table if code == CENTRE]
    stack = np.mean([measure.mean(t, current, s + SETTLE, s + SLOT) for s in centre])
    swing = np.mean([measure.amplitude(t, tank_b, s + SETTLE, s + SLOT) for s in centre])
    kvco = (f_high[CENTRE] - f_low[CENTRE]) / (VTUNE[1] - VTUNE[0])
    centres = (f_low + f_high) / 2
    lsb = (centres[0] - centres[-1]) / (CODES - 1)

    with open(env["dir"] / "vco_bands.csv", "w") as table_file:
        table_file.write("code,f_vtune_0v35_hz,f_vtune_0v85_hz\n")
        for code in range(CODES):
            table_file.write(f"{code},{f_low[code]:.6e},{f_high[code]:.6e}\n")

    ngspice.report({
        "fmin_ghz": fmin / 1e9,
        "fmax_ghz": fmax / 1e9,
        "overlap_pct": overlap,
        "overlap_worst_code": worst_pair,
        "stack_ma": stack * 1e3,
        "tank_b_amp_v": swing,
        "kvco_mhz_per_v": kvco / 1e6,
        "lsb_mhz": lsb / 1e6,
        "cpu_min": ngspice.cpu_minutes(),
    })


if __name__ == "__main__":
    ngspice.main(body)
