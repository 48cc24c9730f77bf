#!/usr/bin/env python3
"""Long sweeps on the model, kept outside CI, each checked against the transistors at a few points.

    python3 -m benches.sweep codes    f at 0.6 V for all 32 codes; transient at codes 0, 16 and 31
    python3 -m benches.sweep tuning   f against VTUNE at codes 0, 16 and 31; transient at code 16, 0.2 and 1.0 V
    python3 -m benches.sweep noise    phase noise and its terms from 10 kHz to 10 MHz

Each writes a CSV file into its run folder, which `make plots` reads.
"""

import csv
import sys

import numpy as np

from tacit_tank.bench import run
from tacit_tank.macro import tank_oscillation
from tacit_tank.model import Model, dbc
from tacit_tank.parameters import VTUNE_POINTS, measure_blocks
from tacit_tank.spice import Environment, figure
from tacit_tank.trim import TRIM_VTUNE

from benches.noise import LOW_FREQUENCY, TUNING_PARTS, estimate

CODES = (0, 16, 31)
OFFSETS_HZ = tuple(float(f"{mantissa}e{exponent}") for exponent in range(4, 7) for mantissa in (1, 2, 5)) + (1e7,)


def write(env, name, header, rows):
    with open(env.folder / name, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def check(env, model, code, vtune):
    """Model against the transistor transient at one point: relative error in percent."""
    f_model = model.frequency(code, vtune) / 1e6
    f_transient, _ = tank_oscillation(env, code, vtune)
    label = f"c{code}_v{int(round(vtune * 10)):02d}"
    figure(f"check_{label}_model_mhz", f_model, 6)
    figure(f"check_{label}_transient_mhz", f_transient, 6)
    return [code, vtune, f_model, f_transient, (f_model / f_transient - 1) * 100]


def codes(env):
    model = Model(measure_blocks(env))
    rows = []
    for code in range(32):
        f_hz, amplitude = model.steady_state(code, TRIM_VTUNE)
        rows.append([code, f_hz / 1e6, amplitude])
    write(env, "codes.csv", ["code", "f_mhz", "amplitude_v"], rows)
    steps = -np.diff([row[1] for row in rows])
    figure("f_code0_mhz", rows[0][1], 6)
    figure("f_code31_mhz", rows[-1][1], 6)
    figure("step_least_mhz", steps.min())
    figure("step_most_mhz", steps.max())

    checks = [check(env, model, code, TRIM_VTUNE) for code in CODES]
    write(env, "codes_check.csv", ["code", "vtune", "f_model_mhz", "f_transient_mhz", "error_pct"], checks)
    figure("check_err_pct", max(abs(row[-1]) for row in checks))


def tuning(env):
    model = Model(measure_blocks(env))
    rows = []
    for code in CODES:
        for vtune in VTUNE_POINTS:
            f_hz, amplitude = model.steady_state(code, vtune)
            rows.append([code, vtune, f_hz / 1e6, amplitude])
        span = [row[2] for row in rows if row[0] == code]
        figure(f"c{code}_f02_mhz", span[0], 6)
        figure(f"c{code}_f10_mhz", span[-1], 6)
        figure(f"c{code}_kvco_peak_mhz_per_v", np.max(np.abs(np.diff(span)) / np.diff(VTUNE_POINTS)))
    write(env, "tuning.csv", ["code", "vtune", "f_mhz", "amplitude_v"], rows)

    checks = [check(env, model, 16, vtune) for vtune in (VTUNE_POINTS[0], VTUNE_POINTS[-1])]
    write(env, "tuning_check.csv", ["code", "vtune", "f_model_mhz", "f_transient_mhz", "error_pct"], checks)
    figure("check_err_pct", max(abs(row[-1]) for row in checks))


def noise(env):
    figures, offsets, terms, corners = estimate(env, OFFSETS_HZ)
    for name, value in figures.items():
        figure(name, value, 6)
    keys = ["total", "leeson", "leeson_white", "low_frequency", *[name for name, _, _ in LOW_FREQUENCY],
            *TUNING_PARTS]
    rows = [[offset, corners[index], *[dbc(terms[key][index]) for key in keys]] for index, offset in enumerate(offsets)]
    write(env, "phase_noise.csv", ["offset_hz", "flicker_corner_hz", *[f"{key}_dbc" for key in keys]], rows)
    for offset in (1e5, 1e6, 1e7):
        figure(f"pn_{offset / 1e6:g}mhz_dbc".replace(".", "p"), dbc(terms["total"][list(offsets).index(offset)]))


SWEEPS = {"codes": codes, "tuning": tuning, "noise": noise}

if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in SWEEPS:
        sys.exit(f"usage: python3 -m benches.sweep {'|'.join(SWEEPS)}")
    run(f"sweep {sys.argv[1]}", lambda: SWEEPS[sys.argv[1]](Environment()))
