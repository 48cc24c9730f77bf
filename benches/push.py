#!/usr/bin/env python3
"""push bench: supply pushing at this corner's process and temperature, code 16 and 0.6 V held."""

from tacit_tank.bench import run
from tacit_tank.macro import oscillation
from tacit_tank.spice import Environment, figure, retargeted
from tacit_tank.trim import TRIM_VTUNE

CODE = 16
SUPPLIES = (1.08, 1.32)


def main():
    env = Environment()
    frequencies = []
    for vdd in SUPPLIES:
        supply = retargeted(env, vdd, env.temp, f"vdd{vdd:g}")
        frequencies.append(oscillation(supply, CODE, TRIM_VTUNE, tag=f"_vdd{vdd:g}")[0])
        figure(f"f_{int(round(vdd * 100))}_mhz", frequencies[-1], 6)
    figure("mhz_per_v", abs(frequencies[1] - frequencies[0]) / (SUPPLIES[1] - SUPPLIES[0]))


if __name__ == "__main__":
    run("push", main)
