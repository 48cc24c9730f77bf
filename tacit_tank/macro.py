"""The macro in its bench: supply, reference, enable, trim bits, tuning and the mixer's load."""

import numpy as np

from .measure import frequency, swing
from .spice import SimulationError, read_table

SUPPLY_OHM = 0.5
SOURCE_OHM = 1e3
EDGE = "100p"
LOAD = "0.3p"
SETTLE_NS = 20.0
RUN_NS = 40.0
STEP_PS = 2
TUNING = (0.2, 0.6, 1.0)  # ends and middle of the VTUNE range


def bits(code):
    if not 0 <= code <= 31:
        raise ValueError(f"trim code {code} out of range")
    return [(code >> bit) & 1 for bit in (4, 3, 2, 1, 0)]


def fixture(code, vtune, vdd, enable="high"):
    """Bench around X1: real source impedances and the mixer's gate load."""
    if enable == "high":
        en = f"VEN ENS 0 {vdd}"
    elif enable == "low":
        en = "VEN ENS 0 0"
    else:
        en = f"VEN ENS 0 pulse(0 {vdd} 1n {EDGE} {EDGE} 1 2)"
    lines = [
        f"VSUP SUP 0 {vdd}",
        f"RSUP SUP VDD {SUPPLY_OHM}",
        "IBIAS SUP IREF 100u",
        "RBIAS SUP IREF 10Meg",
        en,
        f"REN ENS EN {SOURCE_OHM}",
        f"VVT VTS 0 {vtune}",
        f"RVT VTS VTUNE {SOURCE_OHM}",
    ]
    for name, level in zip(("B4", "B3", "B2", "B1", "B0"), bits(code)):
        lines += [f"V{name} {name}S 0 {vdd * level}", f"R{name} {name}S {name} {SOURCE_OHM}"]
    lines += [
        f"CLP OUTP 0 {LOAD}",
        f"CLN OUTN 0 {LOAD}",
        "X1 VDD 0 IREF EN VTUNE B4 B3 B2 B1 B0 OUTP OUTN tacit_tank",
    ]
    return "\n".join(lines)


def operating_point(env, name, code, vtune, enable):
    """Solve the DC point and return every node voltage as .ic lines."""
    path = env.folder / f"{name}.ic"
    body = fixture(code, vtune, env.vdd, enable) + f"\n.control\nop\nwrnodev {path.name}\n.endc"
    env.run(name, body)
    if not path.exists():
        raise SimulationError(f"{name}: no operating point written")
    lines = [line for line in path.read_text().splitlines() if line.startswith(".ic ")]
    if not lines:
        raise SimulationError(f"{name}: operating point is empty")
    return lines


def kicked(lines, volts):
    """Move the tank nodes apart by volts, half each way; nothing else changes."""
    moved = []
    found = 0
    for line in lines:
        node, value = line[4:].split("=")
        node = node.strip()
        if node in ("v(x1.tp)", "v(x1.tn)"):
            sign = 1 if node == "v(x1.tp)" else -1
            line = f".ic {node} = {float(value) + sign * volts / 2:.9g}"
            found += 1
        moved.append(line)
    if found != 2:
        raise SimulationError("tank nodes missing from the operating point")
    return moved


def oscillate(env, code, vtune, kick=0.3, stop_ns=RUN_NS, tag=""):
    """Short transient started near the final amplitude; returns time and OUTP - OUTN."""
    name = f"osc_c{code}_v{vtune:g}{tag}"
    start = kicked(operating_point(env, name + "_op", code, vtune, "high"), kick)
    data = env.folder / f"{name}.txt"
    body = "\n".join([
        fixture(code, vtune, env.vdd, "high"),
        *start,
        ".control",
        "save v(outp) v(outn)",
        f"tran {STEP_PS}p {stop_ns}n 0 {STEP_PS}p uic",
        f"wrdata {data.name} v(outp)-v(outn)",
        ".endc",
    ])
    env.run(name, body)
    time, (value,) = read_table(data, 1)
    return time, value


def oscillation(env, code, vtune, tag=""):
    """Frequency in MHz and differential swing in mV over the settled part of a short run."""
    time, value = oscillate(env, code, vtune, tag=tag)
    start = SETTLE_NS * 1e-9
    return frequency(time, value, start) / 1e6, swing(time, value, start) * 1e3
