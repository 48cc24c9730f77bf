#!/usr/bin/env python3
"""vco bench: the whole macro from the enable edge, code 16 and 0.6 V tuning."""

import numpy as np

from tacit_tank.bench import run
from tacit_tank.macro import fixture, kicked, operating_point
from tacit_tank.measure import MeasurementError, frequency, settling_time, swing
from tacit_tank.spice import Environment, figure, read_table

CODE = 16
VTUNE = 0.6
EDGE_NS = 1.0
STOP_NS = 300.0
SEED_V = 1e-3


def main():
    env = Environment()

    # seed from the enable-low point, no coil current
    start = kicked(operating_point(env, "vco_op", CODE, VTUNE, "low"), SEED_V)

    body = "\n".join([
        fixture(CODE, VTUNE, env.vdd, "edge"),
        *start,
        ".control",
        "save v(x1.tp) v(x1.tn) v(outp) v(outn) i(vsup)",
        f"tran 4p {STOP_NS}n 0 4p uic",
        "wrdata vco_tank.txt v(x1.tp)-v(x1.tn)",
        "wrdata vco_out.txt v(outp)-v(outn) i(vsup)",
        ".endc",
    ])
    env.run("vco", body)
    time, (tank,) = read_table(env.folder / "vco_tank.txt", 1)
    out_time, (out, supply) = read_table(env.folder / "vco_out.txt", 2)

    edge = EDGE_NS * 1e-9
    near = (time >= edge + 1.8e-9) & (time <= edge + 2.2e-9)
    if not near.any():
        raise MeasurementError("no samples near EN + 2 ns")
    seed = np.max(np.abs(tank[near]))
    steady = STOP_NS * 1e-9 - 40e-9
    figure("seed_mv", seed * 1e3)
    figure("t90_ns", settling_time(time, tank, edge) * 1e9)
    figure("swing_mvpp", swing(out_time, out, steady) * 1e3)
    figure("f_mhz", frequency(out_time, out, steady) / 1e6, 6)

    # average supply power over the settled part
    keep = out_time >= steady
    current = -np.trapezoid(supply[keep], out_time[keep]) / (out_time[keep][-1] - out_time[keep][0])
    figure("p_mw", current * env.vdd * 1e3)


if __name__ == "__main__":
    run("vco", main)
