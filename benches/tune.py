#!/usr/bin/env python3
"""tune bench: trim at 1.2 V and 25 C, then hold the code and sweep the tuning port here."""

from tacit_tank.bench import run
from tacit_tank.macro import TUNING, held_code, oscillation
from tacit_tank.spice import Environment, figure
from tacit_tank.trim import TRIM_VTUNE
from tacit_tank.tuning import tuning_figures


def main():
    env = Environment()
    code, _ = held_code(env)
    figure("code", code)

    frequencies = {}
    for vtune in TUNING:
        frequencies[vtune] = oscillation(env, code, vtune)[0]
        figure(f"f_{int(round(vtune * 10)):02d}_mhz", frequencies[vtune], 6)
    figure("f_low_mhz", min(frequencies[TUNING[0]], frequencies[TUNING[-1]]), 6)
    figure("f_high_mhz", max(frequencies[TUNING[0]], frequencies[TUNING[-1]]), 6)
    for name, value in tuning_figures(frequencies, TRIM_VTUNE).items():
        figure(name, value)


if __name__ == "__main__":
    run("tune", main)
