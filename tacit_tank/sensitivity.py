"""Frequency sensitivities of the oscillating macro to small DC offsets at its internal ports.

Each sensitivity K = df/dx is a central difference of two short transients of the whole macro, one with the
offset at +d and one at -d, with the step and window of the benches' frequency runs. A third run at +2d gives
the slope over a second d, from -d to +2d, which a curved port moves and a linear one does not; where the two
disagree the figure is refused. The offsets are in place from the DC operating point on, so each run settles to its own bias.
"""

import os
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

import numpy as np

from .macro import SETTLE_NS, oscillate
from .measure import MeasurementError, frequency, fundamental
from .spice import ROOT, SimulationError

TOLERANCE = 0.10          # relative disagreement allowed between the two slopes
RESOLUTION_HZ = 2e3       # frequency difference that two runs of one circuit can show from their step alone
SECOND_STEP = 2.0         # the third run's offset, as a multiple of d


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
    "core_p": Port("core_p", "V", 5e-3, "DC voltage in series with the gates of M1 (TP half)"),
    "core_n": Port("core_n", "V", 5e-3, "DC voltage in series with the gates of M2 (TN half)"),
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
    slope: float                                    # Hz per V or per A, central over +-d
    second: float                                   # the same over -d to +2d
    readings: dict = field(default_factory=dict)    # offset -> f (Hz)
    amplitudes: dict = field(default_factory=dict)  # offset -> the tank's differential peak (V)


def _reading(readings, offset):
    try:
        value = readings[offset]
    except KeyError:
        raise MeasurementError(f"no reading at {offset:g}") from None
    if not isinstance(value, (int, float)) or not np.isfinite(value) or value <= 0:
        raise MeasurementError(f"frequency reading {value!r} is not a positive number")
    return value


def slope(readings, step):
    """Central difference (f(+d) - f(-d)) / 2d from a dict of offset -> frequency."""
    if step <= 0:
        raise MeasurementError("the offset step must be positive")
    return (_reading(readings, step) - _reading(readings, -step)) / (2 * step)


def linear_slope(readings, step, second, tolerance=TOLERANCE, resolution_hz=RESOLUTION_HZ):
    """The central slope over +-step, checked against the slope from -step to +second.

    The two must agree within tolerance of the larger, plus what the frequency resolution allows over the
    step; otherwise the port is curved over d and the figure is refused. A curvature c moves the second slope
    by c (second - step) and leaves the central one, so a quadratic port is caught as well as a cubic one.
    """
    central = slope(readings, step)
    if second <= step:
        raise MeasurementError("the second offset must lie beyond the first")
    across = (_reading(readings, second) - _reading(readings, -step)) / (second + step)
    allowed = tolerance * max(abs(central), abs(across)) + resolution_hz / step
    if abs(central - across) > allowed:
        raise MeasurementError(f"slopes {central:.4g} over +-{step:g} and {across:.4g} from -{step:g} to "
                               f"+{second:g} differ by more than {allowed:.3g}: not linear over d")
    return central, across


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
        missing = ", ".join(node for node, count in moved.items() if not count)
        raise SimulationError(f"vco_core: no core device with its gate on {missing}")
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
    """Frequency (Hz) and differential peak amplitude (V) of the tank in one short run with the offsets in place."""
    extra = probe_bench(env.netlist.read_text(), offsets)
    time, _, tank = oscillate(env, code, vtune + offsets.get("vtune", 0.0), tag=tag, top="tacit_tank_probe",
                              extra=extra)
    start = SETTLE_NS * 1e-9
    f_hz = frequency(time, tank, start)
    return f_hz, float(abs(fundamental(time, tank, f_hz, start)))


def workers():
    """Parallel transients a bench may run: the cores it may use, at most four."""
    return max(1, min(4, len(os.sched_getaffinity(0))))


def measure(env, code, vtune, ports, jobs=None):
    """Sensitivity of every named port at code and vtune: {name: Sensitivity}."""
    plans = []
    for name in ports:
        step = PORTS[name].step
        for offset, label in ((step, "p1"), (-step, "m1"), (SECOND_STEP * step, "p2")):
            plans.append((name, offset, f"_sens_{name}_{label}"))

    def one(plan):
        name, offset, tag = plan
        return run_frequency(env, code, vtune, {name: offset}, tag)

    with ThreadPoolExecutor(max_workers=jobs or workers()) as pool:
        results = list(pool.map(one, plans))

    found = {}
    for name in ports:
        port = PORTS[name]
        runs = {offset: result for (each, offset, _), result in zip(plans, results) if each == name}
        readings = {offset: f for offset, (f, _) in runs.items()}
        try:
            central, across = linear_slope(readings, port.step, SECOND_STEP * port.step)
        except MeasurementError as error:
            raise MeasurementError(f"port {name}: {error}") from None
        found[name] = Sensitivity(port, central, across, readings,
                                  {offset: amplitude for offset, (_, amplitude) in runs.items()})
    return found


def bias_amplitude(sensitivities):
    """The tank's amplitude at the bias: the mean over every port's runs at +d and -d."""
    values = [sensitivity.amplitudes[sign * sensitivity.port.step]
              for sensitivity in sensitivities.values() for sign in (1, -1)]
    if not values:
        raise MeasurementError("no sensitivity runs to take the amplitude from")
    return float(np.mean(values))
