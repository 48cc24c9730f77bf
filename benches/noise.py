#!/usr/bin/env python3
"""noise bench: the model's phase noise at 1 MHz offset, Leeson's white term and every low-frequency term.

The estimate is linear. ngspice has no periodic noise analysis, so F comes from .noise of the core and its
tail at their DC bias: the core's switching over a cycle and the tail's noise folded from 2 f0 are not in it.
Every noise that moves the frequency from baseband gives K^2 S / (2 fm^2), with K measured on the oscillating
macro (tacit_tank.sensitivity) and S from .noise of its block at its bias. Their sum over Leeson's white term
sets his flicker corner, so no corner is assumed. The tuning port's terms are taken at the model's steepest
Kvco, as the varactor is what they move.
"""

import numpy as np

from tacit_tank.bench import run
from tacit_tank.model import Model, dbc, flicker_corner, leeson, modulation_term
from tacit_tank.noise import check_resistors, low_frequency_noise, tank_at, tuning_noise
from tacit_tank.parameters import VTUNE_POINTS, measure_blocks
from tacit_tank.sensitivity import bias_amplitude, measure
from tacit_tank.spice import Environment, figure
from tacit_tank.trim import TRIM_VTUNE, trim

OFFSET_HZ = 1e6
PORTS = ("core_p", "core_n", "tail_p", "tail_n", "tail", "nb", "vb")
# low-frequency terms: (name, port, density); tail_common is what both legs carry through NT
LOW_FREQUENCY = (("core_p", "core_p", "core_p"), ("core_n", "core_n", "core_n"),
                 ("tail_p", "tail_p", "tail_p"), ("tail_n", "tail_n", "tail_n"),
                 ("nt", "tail", "tail_common"), ("nb", "nb", "nb"), ("vb", "vb", "vb"))
TUNING_PARTS = ("source", "gate_bias", "other")
UNITS = {"V": ("mhz_per_v", 1e6), "A": ("mhz_per_ma", 1e9)}


def peak_kvco(model, code):
    """Steepest |df/dV| between neighbouring driven VTUNE points (Hz/V) and the VTUNE midway there."""
    volts = np.array(VTUNE_POINTS)
    frequencies = np.array([model.frequency(code, vtune) for vtune in volts])
    slopes = np.abs(np.diff(frequencies)) / np.diff(volts)
    index = int(np.argmax(slopes))
    return float(slopes[index]), float(0.5 * (volts[index] + volts[index + 1]))


def estimate(env, offsets):
    """Every term of the phase noise at the trimmed code and 0.6 V, at each offset (linear, per Hz)."""
    check_resistors(env)
    model = Model(measure_blocks(env))
    code = trim(lambda code: model.frequency(code, TRIM_VTUNE) / 1e6).code

    # sensitivities on the oscillating macro; Q, Ps and f0 at the swing its runs show at this corner
    sensitivities = measure(env, code, TRIM_VTUNE, PORTS)
    amplitude = bias_amplitude(sensitivities)
    tank, core = tank_at(env, model, code, TRIM_VTUNE, amplitude)
    f0, quality, power, factor = tank.f0, tank.quality, tank.power, tank.factor

    # densities at the blocks' bias
    densities = low_frequency_noise(env, offsets)
    kvco, v_peak = peak_kvco(model, code)
    tuning = tuning_noise(env, v_peak, offsets)
    # VB reaches the varicaps through their gate-bias filter, so its density is taken at the gates
    density = {name: getattr(densities, name) for name in ("core_p", "core_n", "tail_p", "tail_n", "tail_common", "nb")}
    density["vb"] = tuning.vb

    offsets = np.asarray(offsets, dtype=float)
    terms = {"leeson_white": np.array([leeson(factor, env.temp, power, f0, quality, offset) for offset in offsets])}
    for name, port, source in LOW_FREQUENCY:
        terms[name] = np.array([modulation_term(sensitivities[port].slope, value, offset)
                                for value, offset in zip(density[source], offsets)])
    terms["low_frequency"] = sum(terms[name] for name, _, _ in LOW_FREQUENCY)
    corners = np.array([flicker_corner(white, low, offset)
                        for white, low, offset in zip(terms["leeson_white"], terms["low_frequency"], offsets)])
    terms["leeson"] = np.array([leeson(factor, env.temp, power, f0, quality, offset, corner)
                                for offset, corner in zip(offsets, corners)])
    for part in TUNING_PARTS:
        terms[part] = np.array([modulation_term(kvco, value, offset)
                                for value, offset in zip(getattr(tuning, part), offsets)])
    terms["total"] = terms["leeson"] + sum(terms[part] for part in TUNING_PARTS)

    figures = {
        "code": code, "f0_mhz": f0 / 1e6, "amplitude_v": amplitude,
        "amplitude_model_v": model.steady_state(code, TRIM_VTUNE)[1], "q_load": quality,
        "ps_dbm": 10 * np.log10(power / 1e-3), "noise_factor_db": 10 * np.log10(factor),
        "core_share": float(core.core[0] / core.total[0]),
        "kvco_peak_mhz_per_v": kvco / 1e6, "kvco_peak_at_v": v_peak,
        "core_flicker_share": float(densities.core_flicker[0]), "tail_common_mismatch": densities.common_mismatch,
    }
    for name, sensitivity in sensitivities.items():
        suffix, scale = UNITS[sensitivity.port.unit]
        figures[f"k_{name}_{suffix}"] = sensitivity.slope / scale
    # each density at the first offset, as a root density
    for name, port, source in LOW_FREQUENCY:
        unit, scale = ("pa", 1e12) if sensitivities[port].port.unit == "A" else ("nv", 1e9)
        figures[f"s_{name}_{unit}_rthz"] = float(np.sqrt(density[source][0])) * scale
    return figures, offsets, terms, corners


def main():
    env = Environment()
    figures, _, terms, corners = estimate(env, [OFFSET_HZ])
    for name, value in figures.items():
        figure(name, value, 6)
    figure("flicker_corner_khz", corners[0] / 1e3)
    names = {"leeson_white": "leeson_white", "core_p": "core_p", "core_n": "core_n", "tail_p": "tail_p",
             "tail_n": "tail_n", "nt": "nt", "nb": "nb", "vb": "vb", "low_frequency": "low_frequency",
             "leeson": "leeson", "source": "vtune_source", "gate_bias": "gate_bias", "other": "other"}
    for key, name in names.items():
        figure(f"{name}_dbc", dbc(terms[key][0]))
    figure("pn_1mhz_dbc", dbc(terms["total"][0]))


if __name__ == "__main__":
    run("noise", main)
