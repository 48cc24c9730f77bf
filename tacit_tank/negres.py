"""Series-feedback negative resistance of one Colpitts half, against the transistors.

One half is the transistor T (C1 across gate and source, the isolated p-well with its tap and box)
with the feedback impedance Z_F (C2, the tail leg and the wire load) in series in its source. T is
taken as a three-port against its source: gate, drain and substrate, since the box junction reaches
the substrate and not the source. The whole half is Z = Z_T + Z_F [ones], and with drain and substrate
at AC ground the gate sees Z_out = Z11 - Z12 Z21 / Z22 in the two-port case ("Chapter 6: Oscillators",
Section 6.1), here the same Schur complement over drain and substrate. Two halves in series across the
tank give Y_out / 2.
"""

import re

import numpy as np

PORTS = ("VDD", "VSS", "TP", "TN", "SP", "SN")


class AnalysisError(RuntimeError):
    pass


def series_feedback(y_transistor, z_feedback):
    """Z_out at the gate from the transistor's y matrix (n x k x k, gate first) and Z_F (n)."""
    size = y_transistor.shape[-1]
    z = np.linalg.inv(y_transistor) + z_feedback[:, None, None] * np.ones((size, size))
    grounded = np.linalg.solve(z[:, 1:, 1:], z[:, 1:, :1])
    return z[:, 0, 0] - (z[:, :1, 1:] @ grounded)[:, 0, 0]


def crossings(freq, y_core, y_load):
    """Frequencies where Im(Y_core + Y_L) rises through zero, with -Re(Y_core)/Re(Y_L) there."""
    imag = (y_core + y_load).imag
    found = []
    for index in np.nonzero((imag[:-1] < 0) & (imag[1:] >= 0))[0]:
        share = -imag[index] / (imag[index + 1] - imag[index])
        at = freq[index] + share * (freq[index + 1] - freq[index])
        core = np.interp(at, freq[index:index + 2], y_core.real[index:index + 2])
        load = np.interp(at, freq[index:index + 2], y_load.real[index:index + 2])
        if load <= 0:
            raise AnalysisError(f"tank loss conductance {load:.3g} S at {at / 1e6:.1f} MHz is not positive")
        found.append((at, -core / load))
    return found


def oscillation_point(freq, y_core, y_load):
    """The single odd-mode resonance: frequency and start-up ratio."""
    found = crossings(freq, y_core, y_load)
    if len(found) != 1:
        raise AnalysisError(f"{len(found)} resonances found in {freq[0] / 1e6:.0f} to {freq[-1] / 1e6:.0f} MHz")
    return found[0]


def even_mode(freq, y_core, y_load):
    """Even-mode negative conductance over loss: at each resonance, or the band's worst if there is none."""
    found = crossings(freq, y_core, y_load)
    if found:
        at, ratio = max(found, key=lambda item: item[1])
        return at, max(ratio, 0.0)
    if np.any(y_load.real <= 0):
        raise AnalysisError("even-mode tank loss is not positive")
    ratio = -y_core.real / y_load.real
    index = int(np.argmax(ratio))
    return freq[index], max(float(ratio[index]), 0.0)


def half_devices(netlist_text):
    """The devices of the TP half of vco_core, split into the transistor side and the feedback side.

    The half is every device on TP or SP, with whatever hangs off them through inner nodes (the
    isolated p-well, its tap and its box). Its feedback side is what joins SP to VSS alone.
    """
    match = re.search(r"^\.subckt\s+vco_core\s+(.*?)^\.ends", netlist_text, re.M | re.S | re.I)
    if not match:
        raise AnalysisError("vco_core not found in the netlist")
    devices = []
    for line in match.group(1).splitlines()[1:]:
        if line.strip() and line[0] not in "*.":
            tokens = line.split()
            positional = [token for token in tokens[1:] if "=" not in token]
            devices.append((tokens, [node.upper() for node in positional[:-1]]))

    # grow the half from TP and SP through inner nodes
    half, inner = set(), set()
    frontier = ["TP", "SP"]
    while frontier:
        node = frontier.pop()
        for index, (_, nodes) in enumerate(devices):
            if index not in half and node in nodes:
                half.add(index)
                fresh = [other for other in nodes if other not in PORTS and other not in inner]
                inner.update(fresh)
                frontier += fresh

    transistor, feedback = [], []
    for index in sorted(half):
        tokens, nodes = devices[index]
        if "SP" in nodes and set(nodes) <= {"SP", "VSS"}:
            side, mapping = feedback, {"VSS": "0", "SP": "SF"}
        else:
            # an extracted core couples a little to the other half: taken to AC ground here
            side, mapping = transistor, {"VDD": "DD", "VSS": "BB", "TP": "TP", "SP": "ST", "TN": "0", "SN": "0"}
        mapping.update({node: node + "_HALF" for node in inner})
        renamed = [tokens[0] + "_HALF"]
        for position, token in enumerate(tokens[1:]):
            renamed.append(mapping.get(token.upper(), token) if position < len(nodes) else token)
        side.append(" ".join(renamed))
    if not any(line.upper().startswith("XM") for line in transistor):
        raise AnalysisError("no transistor on TP in vco_core")
    if not feedback:
        raise AnalysisError("no feedback capacitor on SP in vco_core")
    return transistor, feedback
