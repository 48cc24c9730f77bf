#!/usr/bin/env python3
"""bank_settle bench: the frequency at code 8 in the trim's window and later, out to 400 ns."""

from tacit_tank.bench import run
from tacit_tank.macro import RUN_NS, SETTLE_NS, oscillate
from tacit_tank.measure import frequency
from tacit_tank.spice import Environment, figure
from tacit_tank.trim import TRIM_VTUNE

CODE = 8
STOP_NS = 400.0
LATER_NS = (100.0, 200.0, 400.0)


def main():
    env = Environment()
    time, _, tank = oscillate(env, CODE, TRIM_VTUNE, stop_ns=STOP_NS, tag="_settle")

    # every window as long as the trim's own
    length = (RUN_NS - SETTLE_NS) * 1e-9
    readings = {}
    for end_ns in (RUN_NS, *LATER_NS):
        inside = (time >= end_ns * 1e-9 - length) & (time <= end_ns * 1e-9)
        readings[end_ns] = frequency(time[inside], tank[inside]) / 1e6
        figure(f"f_{end_ns:g}ns_mhz", readings[end_ns], 7)
    figure("shift_mhz", readings[STOP_NS] - readings[RUN_NS])


if __name__ == "__main__":
    run("bank_settle", main)
