#!/usr/bin/env python3
"""noise bench: the model's phase noise at 1 MHz offset, Leeson's term and each tuning-port term.

The estimate is linear. ngspice has no periodic noise analysis, so F comes from .noise of the core and
its tail at their DC bias: the core's switching over a cycle and the tail's noise folded from 2 f0 are not
in it. Leeson's flicker corner is taken at the core transistor's own, the pessimistic end.
"""

import numpy as np

from tacit_tank.bench import run
from tacit_tank.macro import tank_oscillation
from tacit_tank.model import Model, ModelError, dbc, leeson, noise_factor, tuning_term
from tacit_tank.noise import core_noise_current, resistor_noise_check, tuning_noise
from tacit_tank.parameters import VTUNE_POINTS, measure_blocks
from tacit_tank.spice import Environment, figure
from tacit_tank.trim import TRIM_VTUNE, trim

OFFSET_HZ = 1e6
TUNING_PARTS = ("source", "gate_bias", "vb", "other")


def peak_kvco(model, code):
    """Steepest |df/dV| between neighbouring driven VTUNE points (Hz/V) and the VTUNE midway there."""
    volts = np.array(VTUNE_POINTS)
    frequencies = np.array([model.frequency(code, vtune) for vtune in volts])
    slopes = np.abs(np.diff(frequencies)) / np.diff(volts)
    index = int(np.argmax(slopes))
    return float(slopes[index]), float(0.5 * (volts[index] + volts[index + 1]))


def estimate(env, offsets):
    """Every term of the phase noise at the trimmed code and 0.6 V, at each offset (linear, per Hz)."""
    # the kit's poly resistors must make their thermal noise here, or the tuning terms read low
    for resistor, ratios in resistor_noise_check(env, (env.temp,)).items():
        if not 0.9 < ratios[env.temp] < 1.1:
            raise ModelError(f"{resistor} gives {ratios[env.temp]:.3f} of its thermal noise in .noise")

    model = Model(measure_blocks(env))
    code = trim(lambda code: model.frequency(code, TRIM_VTUNE) / 1e6).code

    # Q, Ps and f0 at the swing the transient shows at this corner
    _, amplitude = tank_oscillation(env, code, TRIM_VTUNE)
    f0 = model.frequency_at(code, TRIM_VTUNE, amplitude)
    loss = model.loss(code, TRIM_VTUNE, f0, amplitude)
    quality = model.quality(code, TRIM_VTUNE, f0, amplitude)
    power = model.signal_power(code, TRIM_VTUNE, f0, amplitude)
    core = core_noise_current(env, [f0])
    factor = noise_factor(core.total[0], env.temp, loss)
    flicker = core.flicker_corner

    # every tuning term at the steepest Kvco of the range
    kvco, v_peak = peak_kvco(model, code)
    tuning = tuning_noise(env, v_peak, offsets)

    offsets = np.asarray(offsets, dtype=float)
    terms = {
        "leeson": np.array([leeson(factor, env.temp, power, f0, quality, offset, flicker) for offset in offsets]),
        "leeson_white": np.array([leeson(factor, env.temp, power, f0, quality, offset) for offset in offsets]),
    }
    for part in TUNING_PARTS:
        terms[part] = np.array([tuning_term(kvco, density, offset)
                                for density, offset in zip(getattr(tuning, part), offsets)])
    terms["total"] = terms["leeson"] + sum(terms[part] for part in TUNING_PARTS)
    figures = {
        "code": code, "f0_mhz": f0 / 1e6, "amplitude_v": amplitude,
        "amplitude_model_v": model.steady_state(code, TRIM_VTUNE)[1], "q_load": quality,
        "ps_dbm": 10 * np.log10(power / 1e-3), "noise_factor_db": 10 * np.log10(factor),
        "core_share": float(core.core[0] / core.total[0]), "flicker_mhz": flicker / 1e6,
        "kvco_peak_mhz_per_v": kvco / 1e6, "kvco_peak_at_v": v_peak,
    }
    return figures, offsets, terms


def main():
    env = Environment()
    figures, _, terms = estimate(env, [OFFSET_HZ])
    for name, value in figures.items():
        figure(name, value, 6)
    names = {"leeson": "leeson", "leeson_white": "leeson_white", "source": "vtune_source",
             "gate_bias": "gate_bias", "vb": "vb", "other": "other"}
    for key, name in names.items():
        figure(f"{name}_dbc", dbc(terms[key][0]))
    figure("pn_1mhz_dbc", dbc(terms["total"][0]))


if __name__ == "__main__":
    run("noise", main)
