"""Frequency sensitivities of the oscillating macro to small DC offsets at its internal ports.

Each sensitivity K = df/dx is a central difference of two short transients of the whole macro, one with the
offset at +d and one at -d, with the same step and window. A second pair at another d must give the same
slope, or the port is not linear over d and the figure is refused. The offsets are in place from the DC
operating point on, so each run settles to its own bias.
"""

import os
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

import numpy as np

from .macro import SETTLE_NS, oscillate
from .measure import MeasurementError, frequency
from .spice import ROOT, SimulationError

TOLERANCE = 0.10          # relative disagreement allowed between the two slopes
RESOLUTION_HZ = 2e3       # frequency difference that two runs of one circuit can show from their step alone
SECOND_STEP = 2.0         # the second d, as a multiple of the first

# The runs are the frequency runs of the benches (28 ns, measured after 16 ns) at twice their step: a 4 ps
# step moves every f by about 2 MHz but the slopes by 0.2% (tail and VTUNE at tt), and halves the cost.
STEP_PS = 4


@dataclass(frozen=True)
class Port:
    name: str
    unit: str
    step: float
    about: str


# The core half is offset in series with its gates. A current beside the channel would only take the same
# DC current from the tail, which the tail ports already cover, while the device's own flicker noise is a
# threshold fluctuation that its conduction over the cycle weights, as a gate offset is.
PORTS = {
    "core_p": Port("core_p", "V", 20e-3, "DC voltage in series with the gates of M1 (TP half)"),
    "core_n": Port("core_n", "V", 20e-3, "DC voltage in series with the gates of M2 (TN half)"),
    "tail_p": Port("tail_p", "A", 50e-6, "DC current added to the tail leg on SP"),
    "tail_n": Port("tail_n", "A", 50e-6, "DC current added to the tail leg on SN"),
    "tail": Port("tail", "A", 50e-6, "DC current added to each tail leg at once"),
    "nb": Port("nb", "V", 10e-3, "DC voltage in series with the buffer legs' gate bias NB"),
    "vb": Port("vb", "V", 5e-3, "DC voltage in series with the varactor gate bias VB"),
    "vtune": Port("vtune", "V", 5e-3, "DC offset on VTUNE"),
}


@dataclass
class Sensitivity:
    port: Port
    slope: float                                    # Hz per V or per A, from the first d
    second: float                                   # the same from the second d
    readings: dict = field(default_factory=dict)    # offset -> f (Hz)


def slope(readings, step):
    """Central difference (f(+d) - f(-d)) / 2d from a dict of offset -> frequency."""
    if step <= 0:
        raise MeasurementError("the offset step must be positive")
    try:
        plus, minus = readings[step], readings[-step]
    except KeyError:
        raise MeasurementError(f"no reading at +-{step:g}") from None
    for value in (plus, minus):
        if not isinstance(value, (int, float)) or not np.isfinite(value) or value <= 0:
            raise MeasurementError(f"frequency reading {value!r} is not a positive number")
    return (plus - minus) / (2 * step)


def linear_slope(readings, step, second, tolerance=TOLERANCE, resolution_hz=RESOLUTION_HZ):
    """The slope at the first step, checked against that at the second.

    The two must agree within tolerance of the larger, plus what the frequency resolution allows over the
    smaller step; otherwise the port is curved over d and the figure is refused.
    """
    first_slope = slope(readings, step)
    second_slope = slope(readings, second)
    allowed = tolerance * max(abs(first_slope), abs(second_slope)) + resolution_hz / min(step, second)
    if abs(first_slope - second_slope) > allowed:
        raise MeasurementError(f"slopes {first_slope:.4g} and {second_slope:.4g} at d = {step:g} and {second:g} "
                               f"differ by more than {allowed:.3g}: not linear over d")
    return first_slope, second_slope


# the macro with its probes

def _subckt(text, name):
    found = re.search(rf"^\.subckt\s+{name}\s+(.*?)$\n(.*?)^\.ends", text, re.M | re.S | re.I)
    if not found:
        raise SimulationError(f"no subcircuit {name} in the netlist")
    return found.group(1).split(), found.group(2).splitlines()


def probe_core(netlist_text, offsets):
    """vco_core_probe: vco_core with a DC source in series with each half's gates (TPG, TNG)."""
    ports, body = _subckt(netlist_text, "vco_core")
    gates = {"TP": "TPG", "TN": "TNG"}
    lines, moved = [], {"TP": 0, "TN": 0}
    for line in body:
        words = line.split()
        if len(words) > 5 and words[5] == "sg13_lv_nmos" and words[2] in gates:
            moved[words[2]] += 1
            words[2] = gates[words[2]]
            line = " ".join(words)
        lines.append(line)
    if not all(moved.values()):
        raise SimulationError(f"vco_core: no core device with its gate on {', '.join(k for k, v in moved.items() if not v)}")
    lines += [f"VGATEP TPG TP dc {offsets.get('core_p', 0.0):.9g}",
              f"VGATEN TNG TN dc {offsets.get('core_n', 0.0):.9g}"]
    return "\n".join([f".subckt vco_core_probe {' '.join(ports)}", *lines, ".ends vco_core_probe"])


def probe_top(offsets):
    """tacit_tank_probe: the top level with the probe core and series sources on VB and NB."""
    ports, body = _subckt((ROOT / "src" / "tacit_tank.spice").read_text(), "tacit_tank")
    lines = []
    for line in body:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[-1] == "vco_core":
            words[-1] = "vco_core_probe"
        elif words[-1] == "vco_tail":
            words = [{"VB": "VBT", "NB": "NBT"}.get(word, word) for word in words]
        lines.append(" ".join(words))
    if not any(line.endswith("vco_core_probe") for line in lines) or not any("VBT" in line for line in lines):
        raise SimulationError("tacit_tank: no core or tail instance to probe")
    lines += [f"VOFFSETVB VB VBT dc {offsets.get('vb', 0.0):.9g}",
              f"VOFFSETNB NB NBT dc {offsets.get('nb', 0.0):.9g}"]
    return "\n".join([f".subckt tacit_tank_probe {' '.join(ports)}", *lines, ".ends tacit_tank_probe"])


def probe_bench(netlist_text, offsets):
    """Bench lines for one run: the probe subcircuits and the tail currents."""
    unknown = set(offsets) - set(PORTS)
    if unknown:
        raise SimulationError(f"no port {', '.join(sorted(unknown))}")
    tail = offsets.get("tail", 0.0)
    return [
        probe_core(netlist_text, offsets),
        probe_top(offsets),
        f"ITAILP x1.sp 0 dc {tail + offsets.get('tail_p', 0.0):.9g}",
        f"ITAILN x1.sn 0 dc {tail + offsets.get('tail_n', 0.0):.9g}",
    ]


def run_frequency(env, code, vtune, offsets, tag):
    """Frequency (Hz) of the tank's differential in one short transient with the offsets in place."""
    extra = probe_bench(env.netlist.read_text(), offsets)
    time, _, tank = oscillate(env, code, vtune + offsets.get("vtune", 0.0), tag=tag, top="tacit_tank_probe",
                              extra=extra, step_ps=STEP_PS)
    return frequency(time, tank, SETTLE_NS * 1e-9)


def workers():
    """Parallel transients a bench may run: the cores it may use, at most four."""
    return max(1, min(4, len(os.sched_getaffinity(0))))


def measure(env, code, vtune, ports, jobs=None):
    """Sensitivity of every named port at code and vtune: {name: Sensitivity}."""
    plans = []
    for name in ports:
        port = PORTS[name]
        for step in (port.step, SECOND_STEP * port.step):
            for sign in (1, -1):
                plans.append((name, sign * step, f"_sens_{name}_{'p' if sign > 0 else 'm'}{step:.3g}"))

    def one(plan):
        name, offset, tag = plan
        return run_frequency(env, code, vtune, {name: offset}, tag)

    with ThreadPoolExecutor(max_workers=jobs or workers()) as pool:
        frequencies = list(pool.map(one, plans))

    found = {}
    for name in ports:
        readings = {offset: f for (each, offset, _), f in zip(plans, frequencies) if each == name}
        port = PORTS[name]
        try:
            first, second = linear_slope(readings, port.step, SECOND_STEP * port.step)
        except MeasurementError as error:
            raise MeasurementError(f"port {name}: {error}") from None
        found[name] = Sensitivity(port, first, second, readings)
    return found
