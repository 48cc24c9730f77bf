"""Series-feedback negative resistance of one Colpitts half, against the transistors.

One half is the transistor T (C1 across gate and source) with the feedback impedance Z_F (C2, the
tail leg and the wire load) in series in its source. T is taken as a three-port against its source:
gate, drain and bulk, since the bulk sits at ground and not at the source. The whole half is
Z = Z_T + Z_F [ones], and with drain and bulk at AC ground the gate sees
Z_out = Z11 - Z12 Z21 / Z22 in the two-port case ("Chapter 6: Oscillators", Section 6.1), here the
same Schur complement over drain and bulk. Two halves in series across the tank give Y_out / 2.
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
    """The devices of the TP half of vco_core, split into the transistor side and the feedback side."""
    match = re.search(r"^\.subckt\s+vco_core\s+(.*?)^\.ends", netlist_text, re.M | re.S | re.I)
    if not match:
        raise AnalysisError("vco_core not found in the netlist")
    lines = [line for line in match.group(1).splitlines()[1:] if line.strip() and line[0] not in "*."]
    transistor, feedback = [], []
    for line in lines:
        tokens = line.split()
        nodes = [token for token in tokens[1:] if "=" not in token and token.upper() in PORTS]
        names = {node.upper() for node in nodes}
        if not names & {"TP", "SP"}:
            continue
        mapping = {"VDD": "DD", "VSS": "0", "TP": "TP", "SP": "ST"}
        if tokens[0].upper().startswith("XM"):
            side, mapping = transistor, {"VDD": "DD", "VSS": "BB", "TP": "TP", "SP": "ST"}
        elif names >= {"TP", "SP"}:
            side = transistor
        elif "SP" in names:
            side, mapping = feedback, {"VSS": "0", "SP": "SF"}
        else:
            side = transistor
        renamed = [tokens[0] + "_HALF"] + [mapping.get(token.upper(), token) if "=" not in token and token.upper() in PORTS
                                           else token for token in tokens[1:]]
        side.append(" ".join(renamed))
    if not any(line.upper().startswith("XM") for line in transistor):
        raise AnalysisError("no transistor on TP in vco_core")
    if not feedback:
        raise AnalysisError("no feedback capacitor on SP in vco_core")
    return transistor, feedback
