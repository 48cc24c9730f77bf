#!/usr/bin/env python3
"""trim bench: the production trim on the transistors at 0.6 V tuning."""

from tacit_tank.bench import run
from tacit_tank.macro import oscillation
from tacit_tank.spice import Environment, figure
from tacit_tank.trim import TRIM_VTUNE, simulated, trim


def main():
    env = Environment()
    counter = simulated(lambda code: oscillation(env, code, TRIM_VTUNE)[0])
    result = trim(counter)
    figure("code", result.code)
    figure("f_mhz", result.f_mhz, 6)
    figure("err_mhz", result.error_mhz)
    figure("transients", len(counter.counts))


if __name__ == "__main__":
    run("trim", main)
