#!/usr/bin/env python3
"""fm check: a tone into the SP tail leg against the FM sideband that the leg's measured sensitivity predicts.

A current A sin(2 pi fm t) added to the leg moves f by K A sin(2 pi fm t), so the phase swings by
beta = K A / fm and each first sideband stands at beta / 2 against the carrier. The floor is what the same run
without the tone shows at the sidebands' frequencies.
"""

import math
from concurrent.futures import ThreadPoolExecutor

from tacit_tank.bench import run
from tacit_tank.macro import oscillate
from tacit_tank.measure import sideband_levels
from tacit_tank.sensitivity import measure
from tacit_tank.spice import Environment, figure
from tacit_tank.trim import TRIM_VTUNE

CODE = 16
PORT = "tail_p"
TONE_HZ = 10e6
TONE_PERIODS = 10
START_NS = 30.0          # the tone starts once the tank has settled
TARGET_DBC = -50.0       # sideband the tone is sized for, about 50 dB over the floor
RECORDED = ("tail", "vtune", "vb")   # measured beside it for the record


def tone_run(env, amplitude, tag):
    """The macro with the tone on the leg from START_NS on; returns its sideband levels (dBc)."""
    stop_ns = START_NS + TONE_PERIODS / TONE_HZ * 1e9 + 2.0
    tone = f"ITONE x1.sp 0 sin(0 {amplitude:.6g} {TONE_HZ:g} {START_NS:g}n 0 0)"
    time, _, tank = oscillate(env, CODE, TRIM_VTUNE, stop_ns=stop_ns, tag=tag, extra=[tone])
    return sideband_levels(time, tank, TONE_HZ, START_NS * 1e-9)


def main():
    env = Environment()
    found = measure(env, CODE, TRIM_VTUNE, [PORT, *RECORDED])
    sensitivity = found[PORT].slope
    amplitude = 2 * TONE_HZ * 10 ** (TARGET_DBC / 20) / abs(sensitivity)
    predicted = 20 * math.log10(abs(sensitivity) * amplitude / (2 * TONE_HZ))

    with ThreadPoolExecutor(max_workers=2) as pool:
        tone, quiet = pool.map(lambda job: tone_run(env, *job), [(amplitude, "_tone"), (0.0, "_quiet")])
    carrier, lower, upper = tone
    _, floor_lower, floor_upper = quiet
    floor = max(floor_lower, floor_upper)

    figure("k_mhz_per_ma", sensitivity / 1e9)
    figure("k_tail_mhz_per_ma", found["tail"].slope / 1e9)
    figure("k_vtune_mhz_per_v", found["vtune"].slope / 1e6)
    figure("k_vb_mhz_per_v", found["vb"].slope / 1e6)
    figure("tone_ua", amplitude * 1e6)
    figure("carrier_mhz", carrier / 1e6, 6)
    figure("predicted_dbc", predicted)
    figure("lower_dbc", lower)
    figure("upper_dbc", upper)
    figure("floor_dbc", floor)
    figure("clearance_db", min(lower, upper) - floor)
    figure("error_db", max(abs(lower - predicted), abs(upper - predicted)))


if __name__ == "__main__":
    run("fm_check", main)
