#!/usr/bin/env python3
"""settle bench: the vco start-up run out to 2 us, to show that the vco run reaches the final amplitude."""

from tacit_tank.bench import run
from tacit_tank.macro import KICK_END_PS
from tacit_tank.measure import settling_time, swing
from tacit_tank.spice import Environment, figure

from benches.vco import EDGE_NS, STOP_NS, start_up

LONG_NS = 2000.0
WINDOW_NS = 40.0


def main():
    env = Environment()
    time, tank, out, _, _ = start_up(env, "settle", LONG_NS)
    kicked = time >= KICK_END_PS * 1e-12
    time, tank, out = time[kicked], tank[kicked], out[kicked]
    edge = EDGE_NS * 1e-9
    short = time <= STOP_NS * 1e-9

    # the 40 ns before the vco run stops against the last 40 ns
    at_stop = swing(time[short], tank[short], (STOP_NS - WINDOW_NS) * 1e-9)
    at_end = swing(time, tank, (LONG_NS - WINDOW_NS) * 1e-9)
    figure("tank_stop_mvpp", at_stop * 1e3)
    figure("tank_2us_mvpp", at_end * 1e3)
    figure("tank_change_pct", (at_end / at_stop - 1) * 100)
    figure("out_stop_mvpp", swing(time[short], out[short], (STOP_NS - WINDOW_NS) * 1e-9) * 1e3)
    figure("out_2us_mvpp", swing(time, out, (LONG_NS - WINDOW_NS) * 1e-9) * 1e3)
    figure("t90_stop_ns", settling_time(time[short], tank[short], edge) * 1e9)
    figure("t90_2us_ns", settling_time(time, tank, edge) * 1e9)


if __name__ == "__main__":
    run("settle", main)
