#!/usr/bin/env python3
"""drive bench: buffered swing into the mixer's gates at the ends of the bank and the tuning range."""

from tacit_tank.bench import run
from tacit_tank.macro import oscillation
from tacit_tank.spice import Environment, figure

POINTS = [(0, 0.2), (0, 1.0), (31, 0.2), (31, 1.0)]


def main():
    env = Environment()
    swings = []
    for code, vtune in POINTS:
        f_mhz, swing_mv = oscillation(env, code, vtune)
        figure(f"swing_c{code}_v{int(vtune * 10):02d}_mvpp", swing_mv)
        swings.append(swing_mv)
    figure("swing_mvpp", min(swings))


if __name__ == "__main__":
    run("drive", main)
