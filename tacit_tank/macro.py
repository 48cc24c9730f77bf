"""The macro in its bench: supply, reference, enable, trim bits, tuning and the mixer's load."""

import re

from .measure import frequency, fundamental, swing
from .spice import read_table, retargeted
from .trim import TRIM_TEMP, TRIM_VDD, TRIM_VTUNE, simulated, stepped_trim

SUPPLY_OHM = 0.5
SOURCE_OHM = 1e3
EDGE = "100p"
LOAD = "0.3p"
SETTLE_NS = 16.0
RUN_NS = 28.0
# The frequency runs integrate by the trapezoidal rule at 4 ps, which reads f within 0.03 MHz and the swing
# within 0.02% of gear at 2 ps (tt, slow and fast, codes 0 to 31) in about 60% of the time. Gear at 4 ps
# reads 2.2 MHz low.
STEP_PS = 4
METHOD = "trap"
TUNING = (0.2, 0.6, 1.0)  # ends and middle of the VTUNE range

# The tank is kicked by a short differential charge pulse from the DC operating point, never by .ic
# with uic: under uic the kit's OSDI devices start with no charge, draw it from the bias filters in the
# first step, and leave them off by tens of mV for microseconds.
KICK_AT_PS = 10.0
KICK_EDGE_PS = 1.0
KICK_WIDTH_PS = 2.0
KICK_END_PS = KICK_AT_PS + 2 * KICK_EDGE_PS + KICK_WIDTH_PS
TANK_DIFF_F = 0.7e-12     # differential tank capacitance, only to size a kick near the final amplitude


def bits(code):
    if not 0 <= code <= 31:
        raise ValueError(f"trim code {code} out of range")
    return [(code >> bit) & 1 for bit in (4, 3, 2, 1, 0)]


def kick_source(charge):
    """A pulse of charge (C) into TP and out of TN: a differential step on the tank with no coil current."""
    amps = charge / ((KICK_WIDTH_PS + KICK_EDGE_PS) * 1e-12)
    return (f"IKICK x1.tn x1.tp pulse(0 {amps:.6g} {KICK_AT_PS:g}p {KICK_EDGE_PS:g}p {KICK_EDGE_PS:g}p "
            f"{KICK_WIDTH_PS:g}p 1)")


def fixture(code, vtune, vdd, enable="high", charge=0.0, top="tacit_tank"):
    """Bench around X1: real source impedances, the mixer's gate load and the tank's kick."""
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
        f"X1 VDD 0 IREF EN VTUNE B4 B3 B2 B1 B0 OUTP OUTN {top}",
    ]
    if charge:
        lines.append(kick_source(charge))
    return "\n".join(lines)


def run_macro(env, name, code, vtune, vectors, stop_ns, kick=0.3, step_ps=STEP_PS, method=METHOD, extra=(),
              top="tacit_tank"):
    """The macro in its fixture, kicked near its final amplitude; returns time and each vector asked for.

    extra holds bench lines added to the fixture (subcircuits, offsets, kicks) and top the macro's subcircuit.
    """
    data = env.folder / f"{name}.txt"
    saves = list(dict.fromkeys(node for vector in vectors for node in re.findall(r"v\([^)]*\)", vector)))
    body = "\n".join([
        fixture(code, vtune, env.vdd, "high", kick * TANK_DIFF_F, top),
        *extra,
        ".control",
        "save " + " ".join(saves),
        f"tran {step_ps}p {stop_ns}n 0 {step_ps}p",
        f"wrdata {data.name} " + " ".join(vectors),
        ".endc",
    ])
    env.run(name, body, method=method)
    return read_table(data, len(vectors))


def oscillate(env, code, vtune, kick=0.3, stop_ns=RUN_NS, tag="", top="tacit_tank", extra=(), step_ps=STEP_PS):
    """Short transient kicked near the final amplitude; returns time, OUTP - OUTN and TP - TN."""
    time, (out, tank) = run_macro(env, f"osc_c{code}_v{vtune:g}{tag}", code, vtune,
                                  ["v(outp)-v(outn)", "v(x1.tp)-v(x1.tn)"], stop_ns, kick, step_ps, extra=extra,
                                  top=top)
    return time, out, tank


def oscillation(env, code, vtune, tag=""):
    """Frequency in MHz and differential output swing in mV over the settled part of a short run."""
    time, out, _ = oscillate(env, code, vtune, tag=tag)
    start = SETTLE_NS * 1e-9
    return frequency(time, out, start) / 1e6, swing(time, out, start) * 1e3


def tank_oscillation(env, code, vtune, tag=""):
    """Frequency in MHz and the tank's differential peak amplitude in V (its fundamental) from a short run."""
    time, _, tank = oscillate(env, code, vtune, tag=tag)
    start = SETTLE_NS * 1e-9
    f_hz = frequency(time, tank, start)
    return f_hz / 1e6, float(abs(fundamental(time, tank, f_hz, start)))


def held_code(env):
    """The code that the trim picks at 1.2 V and 25 C at env's process and seed, and the counter it read.

    The part is trimmed once there and keeps the code, so a bench at another supply or temperature holds it.
    """
    tester = retargeted(env, TRIM_VDD, TRIM_TEMP, "trim")
    counter = simulated(lambda code: oscillation(tester, code, TRIM_VTUNE, tag="_trim")[0])
    return stepped_trim(counter).code, counter
