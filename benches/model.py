#!/usr/bin/env python3
"""model bench: the model's frequency against the transistor transient at three points of this corner."""

from tacit_tank.bench import run
from tacit_tank.macro import TUNING, tank_oscillation
from tacit_tank.model import Model
from tacit_tank.parameters import measure_blocks
from tacit_tank.spice import Environment, figure
from tacit_tank.trim import TRIM_VTUNE, trim

CENTRE_CODE = 16


def main():
    env = Environment()
    model = Model(measure_blocks(env))

    # the code that the trim procedure picks when it reads the model at this corner
    code = trim(lambda code: model.frequency(code, TRIM_VTUNE) / 1e6).code
    figure("model_code", code)

    errors = []
    for each, vtune in [(CENTRE_CODE, TRIM_VTUNE), (code, TUNING[0]), (code, TUNING[-1])]:
        f_hz, amplitude = model.steady_state(each, vtune)
        f_mhz, tank_v = tank_oscillation(env, each, vtune)
        label = f"c{each}_v{int(round(vtune * 10)):02d}"
        figure(f"f_model_{label}_mhz", f_hz / 1e6, 6)
        figure(f"f_transient_{label}_mhz", f_mhz, 6)
        figure(f"amplitude_model_{label}_v", amplitude)
        figure(f"amplitude_transient_{label}_v", tank_v)
        errors.append(abs(f_hz / 1e6 / f_mhz - 1) * 100)
        figure(f"f_err_{label}_pct", errors[-1])
    figure("f_err_pct", max(errors))


if __name__ == "__main__":
    run("model", main)
