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


def found(pattern):
    paths = sorted(ROOT.glob(pattern))
    if not paths:
        sys.exit(f"no {pattern}: run the bench first")
    return paths[-1]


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
    model = np.genfromtxt(found(f"{folder}/model/step.csv"), delimiter=",", names=True)["error_deg"]
    fig, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot(transistors - transistors[0], ".-", markersize=3, label="transistor run")
    axis.plot(model - model[0], ".-", markersize=3, label="model")
    axis.set_xlabel("reference cycle")
    axis.set_ylabel("sampled phase, degrees")
    finish(fig, axis, f"Reference step of an eighth of a VCO period (loop bench, {corner}, extracted core)",
           f"step_{corner}.png")


if __name__ == "__main__":
    OUT.mkdir(exist_ok=True)
    tuning()
    lock()
    step()
