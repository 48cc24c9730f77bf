#!/usr/bin/env python3
"""vco bench: the whole macro from the enable edge, code 16 and 0.6 V tuning."""

import numpy as np

from tacit_tank.bench import run
from tacit_tank.macro import KICK_END_PS, fixture
from tacit_tank.measure import MeasurementError, frequency, settling_time, swing
from tacit_tank.spice import Environment, figure, read_table

CODE = 16
VTUNE = 0.6
EDGE_NS = 1.0
STOP_NS = 200.0   # the row's whole window
SEED_V = 1e-3
STEP_PS = 4
TRIAL_CHARGE = 1e-15


def kick_step(time, tank):
    """Tank differential just after the kick, before the tank has turned far (2.44 GHz is 410 ps)."""
    after = (time >= KICK_END_PS * 1e-12) & (time <= (KICK_END_PS + 20) * 1e-12)
    if not after.any():
        raise MeasurementError("no samples just after the kick")
    return float(np.max(np.abs(tank[after])))


def seed_charge(env, name):
    """The charge that kicks the tank by SEED_V at the enable-low point, where the tank is linear."""
    data = env.folder / f"{name}.txt"
    body = "\n".join([
        fixture(CODE, VTUNE, env.vdd, "low", TRIAL_CHARGE),
        ".control",
        "save v(x1.tp) v(x1.tn)",
        "tran 0.5p 60p 0 0.5p",
        f"wrdata {data.name} v(x1.tp)-v(x1.tn)",
        ".endc",
    ])
    env.run(name, body)
    time, (tank,) = read_table(data, 1)
    step = kick_step(time, tank)
    if step <= 0:
        raise MeasurementError("the trial kick did not move the tank")
    return TRIAL_CHARGE * SEED_V / step


def start_up(env, name, stop_ns, probes=()):
    """Transient from the enable edge; returns time, tank and output differentials, supply current and probes."""
    # seed kicked onto the enable-low operating point, no coil current
    charge = seed_charge(env, f"{name}_seed")

    control = [
        ".control",
        "save v(x1.tp) v(x1.tn) v(outp) v(outn) i(vsup) " + " ".join(sorted(set(probes))),
        f"tran {STEP_PS}p {stop_ns}n 0 {STEP_PS}p",
        f"wrdata {name}_tank.txt v(x1.tp)-v(x1.tn)",
        f"wrdata {name}_out.txt v(outp)-v(outn) i(vsup)",
    ]
    if probes:
        control.append(f"wrdata {name}_probes.txt " + " ".join(probes))
    env.run(name, "\n".join([fixture(CODE, VTUNE, env.vdd, "edge", charge), *control, ".endc"]))

    time, (tank,) = read_table(env.folder / f"{name}_tank.txt", 1)
    out_time, (out, supply) = read_table(env.folder / f"{name}_out.txt", 2)
    if not np.array_equal(time, out_time):
        raise MeasurementError(f"{name}: tank and output samples differ")
    probed = read_table(env.folder / f"{name}_probes.txt", len(probes))[1] if probes else []
    return time, tank, out, supply, dict(zip(probes, probed))


def main():
    env = Environment()
    time, tank, out, supply, _ = start_up(env, "vco", STOP_NS)

    # Before the kick the tank sits at zero with round-off on it, which cycle counting reads as cycles.
    kicked = time >= KICK_END_PS * 1e-12
    edge = EDGE_NS * 1e-9
    near = (time >= edge + 1.8e-9) & (time <= edge + 2.2e-9)
    if not near.any():
        raise MeasurementError("no samples near EN + 2 ns")
    seed = np.max(np.abs(tank[near]))
    steady = STOP_NS * 1e-9 - 40e-9
    figure("kick_mv", kick_step(time, tank) * 1e3)
    figure("seed_mv", seed * 1e3)
    figure("t90_ns", settling_time(time[kicked], tank[kicked], edge) * 1e9)
    # the output's swing over the tank's cycles, so an output that has lost its swing reads as small
    figure("swing_mvpp", swing(time, out, steady, reference=tank) * 1e3)
    figure("f_mhz", frequency(time, tank, steady) / 1e6, 6)

    # average supply power over the settled part
    keep = time >= steady
    current = -np.trapezoid(supply[keep], time[keep]) / (time[keep][-1] - time[keep][0])
    figure("p_mw", current * env.vdd * 1e3)


if __name__ == "__main__":
    run("vco", main)
