#!/usr/bin/env python3
"""Closed-loop development run with chosen blocks as behavioural stand-ins."""
import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from bench import loop, ngspice  # noqa: E402
from pllmeas import measure, raw  # noqa: E402

CELLS = ["refbuf", "sspd", "lpf", "vco_core", "coil", "vcobuf", "div2", "divtspc", "fll", "bias", "outbuf", "wincmp"]
MODELS = ".param gm_pd=0.2m f_top=7.01g f_lsb=19.5meg kvco=80meg vco_amp=0.35\n"


def setup(corner, ideal, folder):
    folder.mkdir(parents=True, exist_ok=True)
    corner_text = (ROOT / "tb" / "corners" / f"{corner}.spice").read_text().replace("$PDK_ROOT", os.environ["PDK_ROOT"])
    (folder / "header.spice").write_text(corner_text)
    cells = "".join((ROOT / "spice" / f"{cell}.sp").read_text() for cell in CELLS if (ROOT / "spice" / f"{cell}.sp").exists())
    (folder / "cells.spice").write_text(MODELS + cells + (ROOT / "tb" / "standins.sp").read_text())
    top = (ROOT / "spice" / "embrix_pll.sp").read_text()
    for cell in ideal:
        top, count = re.subn(rf"^(X\S+ .*) {cell}$", rf"\1 {cell}_ideal", top, flags=re.M)
        if count != 1:
            raise SystemExit(f"no instance of {cell} in the top level")
    (folder / "top.sp").write_text(top)
    vdd = float(re.search(r"\.param vdd=([\d.]+)", corner_text).group(1))
    temp = re.search(r"\.temp (\S+)", corner_text).group(1)
    os.environ.update(SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(folder / "cells.spice"),
                      SIGNOFF_DIR=str(folder), SIGNOFF_CORNER=corner, SIGNOFF_VDD=str(vdd), SIGNOFF_TEMP=temp)
    return ngspice.environment(), folder / "top.sp"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--ideal", default=",".join(CELLS), help="cells to replace, comma-separated, or none")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--code", type=int)
    parser.add_argument("--vtune", type=float, default=0.6)
    parser.add_argument("--stop", type=float, default=700e-9)
    parser.add_argument("--folder", default="/tmp/embrix-dev/loop")
    args = parser.parse_args()
    ideal = [] if args.ideal == "none" else args.ideal.split(",")
    env, top = setup(args.corner, ideal, Path(args.folder))

    if args.code is None:
        code, vtune = loop.preset(env)
    else:
        code, vtune = args.code, args.vtune
    print(f"preset code {code}, vtune {vtune:.3f} V, stand-ins: {', '.join(ideal) or 'none'}")
    data, offset = loop.closed_loop(env, code, vtune, top, args.stop)
    print(f"div32 started {offset * 1e9:.3f} ns from the sampling edge")

    if args.stop >= loop.STOP:
        for name, value in loop.figures(env, data).items():
            print(f"{name} = {value:.6g}")
    else:
        t = raw.vector(data, "time")
        tank_b = raw.vector(data, "v(xpll.tank_b)")
        edges, phase = measure.phase_per_reference(t, raw.vector(data, "v(xpll.ref_clk)"), env["vdd"] / 2,
                                                   tank_b, measure.mean(t, tank_b, args.stop / 2, args.stop))
        final = measure.circular_mean_deg(phase[edges > args.stop * 0.8])
        for edge, value in zip(edges, phase):
            print(f"{edge * 1e9:8.2f} ns {measure.wrap_deg(value - final):8.2f} deg")
    print(f"cpu_min = {ngspice.cpu_minutes():.3f}")


if __name__ == "__main__":
    main()
