#!/usr/bin/env python3
"""The datasheet's curves, drawn from the record runs under build/records into doc/.

    python3 benches/plots.py build/records doc [CURVE...]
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
    columns = {}
    for key in rows[0]:
        try:
            columns[key] = np.array([float(row[key]) for row in rows])
        except ValueError:
            columns[key] = np.array([row[key] for row in rows])
    return columns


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


def isf(records, out):
    folder = records / "isf/spec/isf/tt"
    points = table(folder / "isf.csv")
    cycle = table(folder / "isf_cycle.csv")
    figure, axes = plt.subplots(figsize=SIZE)
    tank = cycle["tank_v"] / np.max(np.abs(cycle["tank_v"]))
    axes.plot(cycle["phase_deg"], 0.4 * tank, color="0.75", linewidth=1, label="TP - TN (scaled)")
    for node, colour in (("tp", "tab:green"), ("sp", "tab:blue")):
        keep = points["node"] == node
        phase = points["phase_deg"][keep]
        closed = np.append(points["gamma"][keep], points["gamma"][keep][0])
        axes.plot(np.append(phase, 360), closed, "-", color=colour)
        axes.plot(phase, points["gamma"][keep], "o", color=colour, markersize=4, label=f"{node.upper()}")
        axes.plot(phase, points["gamma_double"][keep], "x", color=colour, markersize=5,
                  label=f"{node.upper()}, twice the charge")
        failed = keep & (points["passed"] == 0)
        if failed.any():
            axes.plot(points["phase_deg"][failed], points["gamma"][failed], "s", mfc="none", color="tab:red",
                      markersize=9, label="failed")
    axes.plot(cycle["phase_deg"], cycle["gamma_sp"] * cycle["modulation"], "--", color="tab:blue",
              label="SP, times the core's noise modulation")
    axes.axhline(0, color="0.5", linewidth=0.5)
    axes.set_xlim(0, 360)
    axes.set_xticks(range(0, 361, 45))
    axes.set_xlabel("phase after the rising zero crossing of TP - TN (deg)")
    axes.set_ylabel("Gamma")
    axes.set_title("Impulse sensitivity at tt, code 16, 0.6 V (transistors, extracted core)", fontsize=9)
    low, high = axes.get_ylim()
    axes.set_ylim(low - 0.6 * (high - low), high)
    axes.legend(fontsize=6, ncol=2, loc="lower right")
    axes.grid(alpha=0.3)
    save(figure, out / "isf.png")


CURVES = {"tuning": tuning, "phase_noise": phase_noise, "startup": start_up, "isf": isf}

if __name__ == "__main__":
    if len(sys.argv) < 3 or any(name not in CURVES for name in sys.argv[3:]):
        sys.exit(f"usage: plots.py RECORDS_DIR OUT_DIR [{' '.join(CURVES)}]")
    records, out = Path(sys.argv[1]), Path(sys.argv[2])
    for name in sys.argv[3:] or CURVES:
        CURVES[name](records, out)
