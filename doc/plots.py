#!/usr/bin/env python3
"""Plots for the datasheet from the benches' tables in build/ (needs matplotlib): make plots."""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "doc" / "img"
CORNERS = ["tt", "ss_125C_1v14", "ff_m40C_1v26"]

sys.path.insert(0, str(ROOT))
from pllmeas import phasenoise  # noqa: E402


def found(pattern):
    """The newest table that matches, so that a later signoff sim wins over an older full run."""
    paths = list(ROOT.glob(pattern))
    if not paths:
        sys.exit(f"no {pattern}: run the bench first")
    return max(paths, key=lambda path: path.stat().st_mtime)


def tuning():
    fig, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in CORNERS:
        table = np.loadtxt(found(f"build/signoff/*/spec/vco/{corner}/vco_bands.csv"), delimiter=",", skiprows=1)
        axis.fill_between(table[:, 0], table[:, 1] / 1e9, table[:, 2] / 1e9, step="mid", alpha=0.5, label=corner)
    axis.axhspan(6.24, 6.56, color="grey", alpha=0.2, label="6.24 to 6.56 GHz")
    axis.set_xlabel("code[5:0]")
    axis.set_ylabel("frequency, GHz")
    axis.set_title("Bands over vtune 0.35 to 0.85 V (vco bench, extracted core)", fontsize=9)
    axis.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(OUT / "tuning.png")


def finish(fig, axis, title, name):
    axis.set_title(title, fontsize=9)
    axis.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(OUT / name)


def lock(corner="tt"):
    table = np.loadtxt(found(f"build/signoff/*/spec/loop/{corner}/settling/settling_phase.csv"), delimiter=",",
                       skiprows=1)
    edges, phase = table[:, 0], np.degrees(np.unwrap(np.radians(table[:, 1])))
    error = phase - np.mean(phase[-20:])
    fig, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot(edges * 1e9, error, ".-", markersize=3)
    axis.axhspan(-5, 5, color="grey", alpha=0.2, label="within 5 degrees")
    axis.set_xlabel("time, ns")
    axis.set_ylabel("sampled phase error, degrees")
    finish(fig, axis, f"Warm preset lock with the logic (settling run, {corner}, VCO fitted to the extracted core)",
           f"lock_{corner}.png")


def step(corner="tt"):
    folder = f"build/signoff/*/spec/loop/{corner}"
    table = np.loadtxt(found(f"{folder}/loop/transistor_phase.csv"), delimiter=",", skiprows=1)
    transistors = np.degrees(np.unwrap(np.radians(table[:, 1])))
    model = np.genfromtxt(found(f"{folder}/model/model/step.csv"), delimiter=",", names=True)["error_deg"]
    fig, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot(transistors - transistors[0], ".-", markersize=3, label="transistor run")
    axis.plot(model - model[0], ".-", markersize=3, label="model")
    axis.set_xlabel("reference cycle")
    axis.set_ylabel("sampled phase, degrees")
    finish(fig, axis, f"Reference step of an eighth of a VCO period (loop bench, {corner}, extracted core)",
           f"step_{corner}.png")


def phase_noise(corner="tt"):
    table = np.genfromtxt(found(f"build/signoff/*/spec/model/{corner}/**/phase_noise_budget.csv"), delimiter=",",
                          names=True)
    offsets = table["offset_hz"]
    rj_ps = phasenoise.integrate_jitter(offsets, table["total"]) * 1e12
    rj_system_ps = phasenoise.integrate_jitter(offsets, table["system"]) * 1e12
    fig, axis = plt.subplots(figsize=(6, 3.8), dpi=100)

    # single-sideband L(f) is half of the one-sided S_phi
    def draw(name, style, width=1.0, label=None):
        axis.semilogx(offsets, 10 * np.log10(table[name] / 2), style, linewidth=width, label=label or name)

    for name in ("vco", "detector", "refbuf", "filter", "bias"):
        draw(name, "-")
    draw("total", "k-", 2, f"IP total, {rj_ps:.3f} ps")
    draw("reference", "--", label="reference (stated)")
    draw("supply", "--", label="supply (stated)")
    draw("system", "k--", 2, f"system total, {rj_system_ps:.3f} ps")
    axis.set_xlim(1e4, 1e8)
    axis.set_xlabel("offset from 6.4 GHz, Hz")
    axis.set_ylabel("phase noise, dBc/Hz")
    axis.grid(True, which="both", alpha=0.3)
    axis.set_title(f"Phase noise by source, an estimate from .noise, the ISF and step runs (model bench, {corner})\n"
                   f"rms jitter from 10 kHz to 100 MHz: IP {rj_ps:.3f} ps, with the stated reference and supply "
                   f"{rj_system_ps:.3f} ps", fontsize=8)
    axis.legend(fontsize=6, loc="lower left", ncol=2)
    fig.tight_layout()
    fig.savefig(OUT / f"phase_noise_{corner}.png")


if __name__ == "__main__":
    OUT.mkdir(exist_ok=True)
    tuning()
    step()
    phase_noise()
    lock()
