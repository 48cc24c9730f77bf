#!/usr/bin/env python3
"""stress bench: the largest voltages across the core, buffer and bank devices in the vco start-up run."""

import numpy as np

from tacit_tank.bench import run
from tacit_tank.spice import Environment, figure

from benches.vco import EDGE_NS, STOP_NS, start_up

# terminals of each device: drain, gate, source
DEVICES = {
    "core": ("vdd", "x1.tp", "x1.sp"),
    "buffer": ("vdd", "x1.tp", "outp"),
    "buffer_leg": ("outp", "x1.nb", "x1.xbuf.xb1"),
    "bank_on": ("x1.xbank.sp4_0", "b4", "x1.xbank.sn4_0"),
    "bank_off": ("x1.xbank.sp3_0", "b3", "x1.xbank.sn3_0"),
}
# the core's isolated p-well, its box (NWell at VDD) and its source
WELL, BOX, SOURCE = "x1.xcore.pw1a", "vdd", "x1.sp"
VARACTOR = ("x1.xvar.gp", "vtune")


def main():
    env = Environment()
    nodes = sorted({node for terminals in DEVICES.values() for node in terminals} | {WELL, SOURCE, *VARACTOR})
    time, _, _, _, probed = start_up(env, "stress", STOP_NS, [f"v({node})" for node in nodes])

    # from the enable edge on, while the macro runs
    after = time >= EDGE_NS * 1e-9
    volts = {node: probed[f"v({node})"][after] for node in nodes}

    for name, (drain, gate, source) in DEVICES.items():
        figure(f"{name}_vgs_max_v", np.max(np.abs(volts[gate] - volts[source])))
        figure(f"{name}_vgd_max_v", np.max(np.abs(volts[gate] - volts[drain])))
        figure(f"{name}_vds_max_v", np.max(np.abs(volts[drain] - volts[source])))

    # forward voltage is positive: p-well above the box's NWell, or above the source it is tied to
    figure("box_forward_max_v", np.max(volts[WELL] - volts[BOX]))
    figure("well_source_forward_max_v", np.max(volts[WELL] - volts[SOURCE]))
    figure("varactor_gate_well_max_v", np.max(np.abs(volts[VARACTOR[0]] - volts[VARACTOR[1]])))


if __name__ == "__main__":
    run("stress", main)
