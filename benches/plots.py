#!/usr/bin/env python3
"""The datasheet's curves, drawn from the record runs under build/records into doc/.

    python3 benches/plots.py build/records doc
"""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ("slow", "tt", "fast")
COLOURS = {"slow": "tab:blue", "tt": "tab:green", "fast": "tab:red"}
SIZE = (6.0, 3.8)
DPI = 90


def table(path):
    path = Path(path)
    if not path.exists():
        sys.exit(f"plots: {path} is missing; run the make target that writes it")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        sys.exit(f"plots: {path} holds no rows")
    return {key: np.array([float(row[key]) for row in rows]) for key in rows[0]}


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


def tuning(records, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        data = table(records / "sweep-tuning/spec/sweep_tuning" / corner / "tuning.csv")
        for code, style in zip((0, 16, 31), ("--", "-", ":")):
            keep = data["code"] == code
            axes.plot(data["vtune"][keep], data["f_mhz"][keep], style, color=COLOURS[corner],
                      label=f"{corner}, code {code}")
    axes.axhspan(2400, 2484, color="0.9", zorder=0)
    axes.set_xlabel("VTUNE (V)")
    axes.set_ylabel("f (MHz)")
    axes.set_title("Frequency against VTUNE (model, extracted core, bank and varactor)", fontsize=9)
    axes.legend(fontsize=6, ncol=3)
    axes.grid(alpha=0.3)
    save(figure, out / "tuning.png")


def phase_noise(records, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        data = table(records / "noise-curve/spec/noise_curve" / corner / "phase_noise.csv")
        axes.semilogx(data["offset_hz"], data["total_dbc"], color=COLOURS[corner], label=f"{corner}, total")
        if corner == "fast":
            for key, style, label in (("leeson_white", "--", "Leeson, white"), ("nt", "-.", "tail through NT"),
                                      ("gate_bias", ":", "varactor gate bias"), ("source", (0, (1, 3)), "VTUNE source"),
                                      ("vb", (0, (5, 2, 1, 2)), "VB")):
                axes.semilogx(data["offset_hz"], data[f"{key}_dbc"], linestyle=style, color=COLOURS[corner],
                              linewidth=0.9, label=f"fast, {label}")
    axes.plot([1e6], [-110], "kv", label="limit at 1 MHz")
    axes.plot([1e6], [-116], "k^", label="stretch at 1 MHz")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L (dBc/Hz)")
    axes.set_title("Phase noise (model estimate: Leeson's white term, measured low-frequency terms, "
                   "tuning port)", fontsize=8)
    axes.legend(fontsize=6)
    axes.grid(alpha=0.3, which="both")
    save(figure, out / "phase_noise.png")


def start_up(records, out):
    path = records / "startup/spec/vco/tt/vco_tank.txt"
    if not path.exists():
        sys.exit(f"plots: {path} is missing; run make startup")
    data = np.loadtxt(path)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(data[:, 0] * 1e9, data[:, 1], linewidth=0.3, color=COLOURS["tt"])
    axes.set_xlim(0, 60)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("TP - TN (V)")
    axes.set_title("Start-up from the enable edge at 1 ns, tt (transistors, extracted core)", fontsize=9)
    axes.grid(alpha=0.3)
    save(figure, out / "startup.png")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plots.py RECORDS_DIR OUT_DIR")
    records, out = Path(sys.argv[1]), Path(sys.argv[2])
    tuning(records, out)
    phase_noise(records, out)
    start_up(records, out)
